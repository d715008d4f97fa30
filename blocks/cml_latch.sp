* HBT CML D latch, transparent while ckp - ckn is high
.subckt cml_latch dp dn ckp ckn qp qn ib vcc gnd hbt_nx=1 tail_w=6u load_r=1000 input_shift_l=12u hold_shift_l=12u shift_cap_w=3u

* loads
* rppd at w=1u is about 257 ohm per square plus 70 ohm for its heads.
xrp vcc qp gnd rppd w=1u l={(load_r-70)/257*1u}
xrn vcc qn gnd rppd w=1u l={(load_r-70)/257*1u}

* base level shift
* A base taken straight from a full-swing output sits a whole swing above the collector it pulls
* down, so a pair device turning on at ss_hot had only about 0.3 V across it. Every pair base
* hangs about 0.15 V lower instead, on a 6.3 kohm rppd over a 92 kohm rhigh (23 uA), and the
* capacitors carry the edges past the divider. The rhigh's temperature coefficient makes the shift
* largest at 105 C, where it is needed. A parent whose inputs already sit lower sets input_shift_l
* shorter, because its clock pair would otherwise lose the same headroom, and a latch with a larger
* swing sets both lengths longer. The 14 fF default passes about 60% of a step at once and the
* rest over some 150 ps. That is fine for full-swing inputs on the clock grid, and a latch that
* must resolve an asynchronous input sets shift_cap_w=10u.
xrshift_dp dp shift_dp gnd rppd w=0.5u l={input_shift_l}
xrshift_dn dn shift_dn gnd rppd w=0.5u l={input_shift_l}
xrground_dp shift_dp gnd gnd rhigh w=0.5u l=28u
xrground_dn shift_dn gnd gnd rhigh w=0.5u l=28u
xcshift_dp dp shift_dp cap_cmim w={shift_cap_w} l={shift_cap_w}
xcshift_dn dn shift_dn cap_cmim w={shift_cap_w} l={shift_cap_w}
xrshift_qp qp shift_qp gnd rppd w=0.5u l={hold_shift_l} ; 0.15 V at ss_hot for 12u
xrshift_qn qn shift_qn gnd rppd w=0.5u l={hold_shift_l}
xrground_qp shift_qp gnd gnd rhigh w=0.5u l=28u
xrground_qn shift_qn gnd gnd rhigh w=0.5u l=28u
xcshift_qp qp shift_qp cap_cmim w={shift_cap_w} l={shift_cap_w}
xcshift_qn qn shift_qn cap_cmim w={shift_cap_w} l={shift_cap_w}

* sample pair
xqsp qn shift_dp ds gnd npn13G2 Nx={hbt_nx}
xqsn qp shift_dn ds gnd npn13G2 Nx={hbt_nx}

* hold pair
xqhp qn shift_qp dh gnd npn13G2 Nx={hbt_nx}
xqhn qp shift_qn dh gnd npn13G2 Nx={hbt_nx}

* clock pair
* The clock pins take the shifted level (about vcc - 1.0 V) from the parent's emitter followers,
* so one follower pair serves every latch on the same clock.
xqcp ds ckp tail gnd npn13G2 Nx={hbt_nx}
xqcn dh ckn tail gnd npn13G2 Nx={hbt_nx}

* tail
* ib is the gate line of the parent's diode (w=2u l=0.5u at 100 uA), so tail_w=2u sinks 100 uA.
xmt tail ib gnd gnd sg13_lv_nmos w={tail_w} l=0.5u

.ends cml_latch

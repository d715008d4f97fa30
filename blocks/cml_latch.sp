* HBT CML D latch, transparent while ckp - ckn is high
.subckt cml_latch dp dn ckp ckn qp qn ib vcc gnd hbt_nx=1 tail_w=6u load_r=1000

* loads
* rppd at w=1u is about 257 ohm per square plus 70 ohm for its heads.
xrp vcc qp gnd rppd w=1u l={(load_r-70)/257*1u}
xrn vcc qn gnd rppd w=1u l={(load_r-70)/257*1u}

* sample pair
xqsp qn dp ds gnd npn13G2 Nx={hbt_nx}
xqsn qp dn ds gnd npn13G2 Nx={hbt_nx}

* hold pair
xqhp qn qp dh gnd npn13G2 Nx={hbt_nx}
xqhn qp qn dh gnd npn13G2 Nx={hbt_nx}

* clock pair
* The clock pins take the shifted level (about vcc - 1.0 V) from the parent's emitter followers,
* so one follower pair serves every latch on the same clock.
xqcp ds ckp tail gnd npn13G2 Nx={hbt_nx}
xqcn dh ckn tail gnd npn13G2 Nx={hbt_nx}

* tail
* ib is the gate line of the parent's diode (w=2u l=0.5u at 100 uA), so tail_w=2u sinks 100 uA.
xmt tail ib gnd gnd sg13_lv_nmos w={tail_w} l=0.5u

.ends cml_latch

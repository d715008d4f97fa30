* hbt_demux14_load: hbt_demux14's data input stage, the flip-flop output load in the skew bench
.subckt hbt_demux14_load dp dn ib vcc gnd

* bias
xmd ib ib gnd gnd sg13_lv_nmos w=2u l=0.5u ; same mirror as hbt_demux14

* 2.5 GHz clock held as cml_div leaves it in reset
xrclock vcc c2n gnd rppd w=1u l=1.75u ; 520 ohm, the divider's load
xmclock c2n ib gnd gnd sg13_lv_nmos w=10u l=0.5u ; 0.5 mA, the divider's tail
xqf2p vcc vcc s2p gnd npn13G2 Nx=1
xqf2n vcc c2n s2n gnd npn13G2 Nx=1
xrd2p s2p k2p gnd rppd w=1u l=1u ; as in hbt_demux14
xrd2n s2n k2n gnd rppd w=1u l=1u
xrf2p k2p gnd gnd rppd w=1u l=18u ; 0.3 mA
xrf2n k2n gnd gnd rppd w=1u l=18u

* the two first-stage latches on dp and dn, one tracking and one holding
xl1 dp dn k2p k2n l1p l1n ib vcc gnd cml_latch hbt_nx=1 tail_w=5u load_r=800 input_shift_l=4u
xl4 dp dn k2n k2p l4p l4n ib vcc gnd cml_latch hbt_nx=1 tail_w=5u load_r=800 input_shift_l=4u
.ends hbt_demux14_load

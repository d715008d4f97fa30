* HBT CML 1:4 demultiplexer
.subckt hbt_demux14 dp dn c2p c2n c4p c4n q0p q0n q1p q1n q2p q2n q3p q3n ib vcc gnd

* bias
xmd ib ib gnd gnd sg13_lv_nmos w=2u l=0.5u ; 100 uA reference, 2u per 100 uA below

* clock followers
* The clock pins hang 0.1 V below the follower emitters, because the latches' shifted bases
* leave their clock pairs that much less headroom. The small tap resistor keeps the RC with the
* clock pins near 20 ps.
xqf2p vcc c2p s2p gnd npn13G2 Nx=1
xqf2n vcc c2n s2n gnd npn13G2 Nx=1
xrd2p s2p k2p gnd rppd w=1u l=1u ; 330 ohm
xrd2n s2n k2n gnd rppd w=1u l=1u
xrf2p k2p gnd gnd rppd w=1u l=18u ; 0.3 mA, five clock pairs at 2.5 GHz
xrf2n k2n gnd gnd rppd w=1u l=18u
ccw_k2p k2p gnd 16f ; 80 um to five latches
ccw_k2n k2n gnd 16f
xqf4p vcc c4p s4p gnd npn13G2 Nx=1
xqf4n vcc c4n s4n gnd npn13G2 Nx=1
xrd4p s4p k4p gnd rppd w=1u l=1u ; 330 ohm
xrd4n s4n k4n gnd rppd w=1u l=1u
xrf4p k4p gnd gnd rppd w=1u l=18u ; 0.3 mA, ten clock pairs at 1.25 GHz
xrf4n k4n gnd gnd rppd w=1u l=18u
ccw_k4p k4p gnd 30f ; 150 um to ten latches
ccw_k4n k4n gnd 30f

* 1:2 on c2
* 0.28 mA on 800 ohm for 220 mV, fast enough for 200 ps input bits. HBT pairs switch fully on
* far less, and a larger swing takes the sample and hold pairs under 0.5 V at ss_hot.
* The flip-flop outputs on dp and dn already sit 0.13 V down, so xl1 and xl4 shift them by 0.05 V.
xl1 dp dn k2p k2n e1p e1n ib vcc gnd cml_latch hbt_nx=1 tail_w=5u load_r=800 input_shift_l=4u
xl2 e1p e1n k2n k2p e2p e2n ib vcc gnd cml_latch hbt_nx=1 tail_w=5u load_r=800
xl3 e2p e2n k2p k2n ep en ib vcc gnd cml_latch hbt_nx=1 tail_w=5u load_r=800
xl4 dp dn k2n k2p l1p l1n ib vcc gnd cml_latch hbt_nx=1 tail_w=5u load_r=800 input_shift_l=4u
xl5 l1p l1n k2p k2n lp ln ib vcc gnd cml_latch hbt_nx=1 tail_w=5u load_r=800

* 1:2 of the early stream on c4
* 0.115 mA on 1.9 kohm for 220 mV, 400 ps bits in and 800 ps bits out
* The output latches keep 2.6 kohm (300 mV), because the converters misread a 220 mV swing in
* the lane. Their bases hang 0.2 V lower to make up for it.
xl6 ep en k4p k4n f1p f1n ib vcc gnd cml_latch hbt_nx=1 tail_w=2u load_r=1900
xl7 f1p f1n k4n k4p f2p f2n ib vcc gnd cml_latch hbt_nx=1 tail_w=2u load_r=1900
xl8 f2p f2n k4p k4n q0p q0n ib vcc gnd cml_latch hbt_nx=1 tail_w=2u load_r=2600 input_shift_l=16u hold_shift_l=18u
xl9 ep en k4n k4p g1p g1n ib vcc gnd cml_latch hbt_nx=1 tail_w=2u load_r=1900
xl10 g1p g1n k4p k4n q2p q2n ib vcc gnd cml_latch hbt_nx=1 tail_w=2u load_r=2600 input_shift_l=16u hold_shift_l=18u

* 1:2 of the late stream on c4
xl11 lp ln k4p k4n h1p h1n ib vcc gnd cml_latch hbt_nx=1 tail_w=2u load_r=1900
xl12 h1p h1n k4n k4p h2p h2n ib vcc gnd cml_latch hbt_nx=1 tail_w=2u load_r=1900
xl13 h2p h2n k4p k4n q1p q1n ib vcc gnd cml_latch hbt_nx=1 tail_w=2u load_r=2600 input_shift_l=16u hold_shift_l=18u
xl14 lp ln k4n k4p m1p m1n ib vcc gnd cml_latch hbt_nx=1 tail_w=2u load_r=1900
xl15 m1p m1n k4p k4n q3p q3n ib vcc gnd cml_latch hbt_nx=1 tail_w=2u load_r=2600 input_shift_l=16u hold_shift_l=18u

.ends hbt_demux14

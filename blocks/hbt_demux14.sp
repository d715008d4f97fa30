* HBT CML 1:4 demultiplexer
.subckt hbt_demux14 dp dn c2p c2n c4p c4n q0p q0n q1p q1n q2p q2n q3p q3n ib vcc gnd

* bias
xmd ib ib gnd gnd sg13_lv_nmos w=2u l=0.5u ; 100 uA reference, 2u per 100 uA below

* clock followers
xqf2p vcc c2p k2p gnd npn13G2 Nx=1
xqf2n vcc c2n k2n gnd npn13G2 Nx=1
xrf2p k2p gnd gnd rppd w=0.5u l=19.2u ; 0.15 mA, five clock pairs at 2.5 GHz
xrf2n k2n gnd gnd rppd w=0.5u l=19.2u
ccw_k2p k2p gnd 16f ; 80 um to five latches
ccw_k2n k2n gnd 16f
xqf4p vcc c4p k4p gnd npn13G2 Nx=1
xqf4n vcc c4n k4n gnd npn13G2 Nx=1
xrf4p k4p gnd gnd rppd w=0.5u l=29u ; 0.1 mA, ten clock pairs at 1.25 GHz
xrf4n k4n gnd gnd rppd w=0.5u l=29u
ccw_k4p k4p gnd 30f ; 150 um to ten latches
ccw_k4n k4n gnd 30f

* 1:2 on c2
* 0.28 mA on 1100 ohm for 300 mV, fast enough for 200 ps input bits
xl1 dp dn k2p k2n e1p e1n ib vcc gnd cml_latch hbt_nx=1 tail_w=5u load_r=1100
xl2 e1p e1n k2n k2p e2p e2n ib vcc gnd cml_latch hbt_nx=1 tail_w=5u load_r=1100
xl3 e2p e2n k2p k2n ep en ib vcc gnd cml_latch hbt_nx=1 tail_w=5u load_r=1100
xl4 dp dn k2n k2p l1p l1n ib vcc gnd cml_latch hbt_nx=1 tail_w=5u load_r=1100
xl5 l1p l1n k2p k2n lp ln ib vcc gnd cml_latch hbt_nx=1 tail_w=5u load_r=1100

* 1:2 of the early stream on c4
* 0.115 mA on 2.6 kohm for 300 mV, 400 ps bits in and 800 ps bits out
xl6 ep en k4p k4n f1p f1n ib vcc gnd cml_latch hbt_nx=1 tail_w=2u load_r=2600
xl7 f1p f1n k4n k4p f2p f2n ib vcc gnd cml_latch hbt_nx=1 tail_w=2u load_r=2600
xl8 f2p f2n k4p k4n q0p q0n ib vcc gnd cml_latch hbt_nx=1 tail_w=2u load_r=2600
xl9 ep en k4n k4p g1p g1n ib vcc gnd cml_latch hbt_nx=1 tail_w=2u load_r=2600
xl10 g1p g1n k4p k4n q2p q2n ib vcc gnd cml_latch hbt_nx=1 tail_w=2u load_r=2600

* 1:2 of the late stream on c4
xl11 lp ln k4p k4n h1p h1n ib vcc gnd cml_latch hbt_nx=1 tail_w=2u load_r=2600
xl12 h1p h1n k4n k4p h2p h2n ib vcc gnd cml_latch hbt_nx=1 tail_w=2u load_r=2600
xl13 h2p h2n k4p k4n q1p q1n ib vcc gnd cml_latch hbt_nx=1 tail_w=2u load_r=2600
xl14 lp ln k4n k4p m1p m1n ib vcc gnd cml_latch hbt_nx=1 tail_w=2u load_r=2600
xl15 m1p m1n k4p k4n q3p q3n ib vcc gnd cml_latch hbt_nx=1 tail_w=2u load_r=2600

.ends hbt_demux14

* Input-stage copies that load the clocks and flip-flop outputs in the skew bench

* cml_div clock input: its followers and the six clock pairs on them
* The clock pairs steer their tails into one emitter node held about one VBE under vcc, which
* puts them near the collector level that they see inside the divider's latches.
.subckt div_clock_load ckp ckn ib vcc gnd
xmd ib ib gnd gnd sg13_lv_nmos w=2u l=0.5u ; 100 uA reference as in cml_div
xqfp vcc ckp ksp gnd npn13G2 Nx=1
xqfn vcc ckn ksn gnd npn13G2 Nx=1
xrfp ksp gnd gnd rppd w=1u l=14u
xrfn ksn gnd gnd rppd w=1u l=14u
ccw_ksp ksp gnd 16f
ccw_ksn ksn gnd 16f
xqcollector vcc vcc pairs gnd npn13G2 Nx=4 ; 2 mA of all six pairs
xq2mp pairs ksp t2m gnd npn13G2 Nx=1
xq2mn pairs ksn t2m gnd npn13G2 Nx=1
xm2m t2m ib gnd gnd sg13_lv_nmos w=10u l=0.5u
xq2sp pairs ksp t2s gnd npn13G2 Nx=1
xq2sn pairs ksn t2s gnd npn13G2 Nx=1
xm2s t2s ib gnd gnd sg13_lv_nmos w=10u l=0.5u
xq1mp pairs ksp t1m gnd npn13G2 Nx=1
xq1mn pairs ksn t1m gnd npn13G2 Nx=1
xm1m t1m ib gnd gnd sg13_lv_nmos w=4u l=0.5u
xq1sp pairs ksn t1s gnd npn13G2 Nx=1
xq1sn pairs ksp t1s gnd npn13G2 Nx=1
xm1s t1s ib gnd gnd sg13_lv_nmos w=4u l=0.5u
xq3mp pairs ksp t3m gnd npn13G2 Nx=1
xq3mn pairs ksn t3m gnd npn13G2 Nx=1
xm3m t3m ib gnd gnd sg13_lv_nmos w=4u l=0.5u
xq3sp pairs ksn t3s gnd npn13G2 Nx=1
xq3sn pairs ksp t3s gnd npn13G2 Nx=1
xm3s t3s ib gnd gnd sg13_lv_nmos w=4u l=0.5u
.ends div_clock_load

* hbt_demux14 data input: its two first-stage latches, with the 2.5 GHz clock held as in reset
.subckt demux_input_load dp dn ib vcc gnd
xmd ib ib gnd gnd sg13_lv_nmos w=2u l=0.5u ; 100 uA reference as in hbt_demux14
xrclock vcc c2n gnd rppd w=1u l=1.75u ; held divider output, 520 ohm
xmclock c2n ib gnd gnd sg13_lv_nmos w=10u l=0.5u ; 0.5 mA
xqf2p vcc vcc k2p gnd npn13G2 Nx=1
xqf2n vcc c2n k2n gnd npn13G2 Nx=1
xrf2p k2p gnd gnd rppd w=0.5u l=19.2u
xrf2n k2n gnd gnd rppd w=0.5u l=19.2u
xl1 dp dn k2p k2n l1p l1n ib vcc gnd cml_latch hbt_nx=1 tail_w=5u load_r=1100
xl4 dp dn k2n k2p l4p l4n ib vcc gnd cml_latch hbt_nx=1 tail_w=5u load_r=1100
.ends demux_input_load

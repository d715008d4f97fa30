* loop: clock edge at half A to tap 1 settled at half B's summing node, both halves with the lane's loads

.param far_end_swing=0.2
.param data_delay=20p
.param clock_edge=26p

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* bias from rx_bias, as in the lane
* The clkbuf output feeds half B's second CTLE. The 13 outputs left over share one diode.
iref vdd iref 100u
xbias iref ib_ctle ib_dfea ib_dfeb ib_erra ib_errb ib_ctle_b ib_spare ib_diva ib_divb
+ ib_dmxa ib_dmxb ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare
+ ib_spare ib_spare ib_spare vdd 0 rx_bias
xmspare ib_spare ib_spare 0 0 sg13_lv_nmos w=52u l=0.5u ng=13

* codes: tap 1 of half B at 63, every other tap off, dlev 32
vhigh high 0 {vdd}

* far end into half A's front end, 50 ohm a side
* 1100 at 10 Gb/s, whose edges reach the summing nodes 100 ps from A's clock crossings, so A
* decides 1, 0, 1, 0 on settled levels and qa toggles at every A edge.
vdatacm datacm 0 {0.725*vcc}
vdata data 0 pulse(-1 1 {100p-data_delay} 30p 30p 170p 400p)
bsrcp srcp 0 v = v(datacm) + {far_end_swing}*v(data)
bsrcn srcn 0 v = v(datacm) - {far_end_swing}*v(data)
rsrcp srcp padp 50
rsrcn srcn padn 50
xterm padp padn vcc 0 rx_term
xctle padp padn ctle_p ctle_n 0 0 0 ib_ctle vcc vdd 0 ctle
cw_ctle_p ctle_p 0 40f
cw_ctle_n ctle_n 0 40f

* half B's inputs from a second front end with the far end held at its common mode
* In the lane B shares A's inputs, and every data edge between two A samples would land on B's
* summing node inside the settling window. Held at zero, B's summing node carries tap 1 alone.
rsrcp_b datacm padp_b 50
rsrcn_b datacm padn_b 50
xterm_b padp_b padn_b vcc 0 rx_term
xctle_b padp_b padn_b ctle_bp ctle_bn 0 0 0 ib_ctle_b vcc vdd 0 ctle
cw_ctle_bp ctle_bp 0 40f
cw_ctle_bn ctle_bn 0 40f

* cka and ckb as clkswap drives them: 75 ohm rppd to a level switching between vcc and vcc - 0.3 V
* cka rises through zero at 15 ps + k 200 ps, ckb 100 ps later.
vcka_p cka_p_source 0 pulse({vcc-0.3} {vcc} {15p-clock_edge/2} {clock_edge} {clock_edge} {100p-clock_edge} 200p)
vcka_n cka_n_source 0 pulse({vcc} {vcc-0.3} {15p-clock_edge/2} {clock_edge} {clock_edge} {100p-clock_edge} 200p)
vckb_p ckb_p_source 0 pulse({vcc-0.3} {vcc} {115p-clock_edge/2} {clock_edge} {clock_edge} {100p-clock_edge} 200p)
vckb_n ckb_n_source 0 pulse({vcc} {vcc-0.3} {115p-clock_edge/2} {clock_edge} {clock_edge} {100p-clock_edge} 200p)
xrcka_p cka_p_source cka_p 0 rppd w=4u l=0.88u ; 75 ohm, clkswap's load
xrcka_n cka_n_source cka_n 0 rppd w=4u l=0.88u
xrckb_p ckb_p_source ckb_p 0 rppd w=4u l=0.88u
xrckb_n ckb_n_source ckb_n 0 rppd w=4u l=0.88u
cw_cka_p cka_p 0 60f
cw_cka_n cka_n 0 60f
cw_ckb_p ckb_p 0 60f
cw_ckb_n ckb_n 0 60f

* half A and half B, wired as in rx_lane
xdfea ctle_p ctle_n qb_p qb_n qa_p qa_n cka_p cka_n qa_p qa_n sum_ap sum_an
+ 0 0 0 0 0 0 0 0 0 0 0 ib_dfea vcc vdd 0 dfe_half
xdfeb ctle_bp ctle_bn qa_p qa_n qb_p qb_n ckb_p ckb_n qb_p qb_n sum_bp sum_bn
+ high high high high high high 0 0 0 0 0 ib_dfeb vcc vdd 0 dfe_half
cw_qa_p qa_p 0 30f
cw_qa_n qa_n 0 30f
cw_qb_p qb_p 0 30f
cw_qb_n qb_n 0 30f
cw_sum_ap sum_ap 0 20f
cw_sum_an sum_an 0 20f
cw_sum_bp sum_bp 0 20f
cw_sum_bn sum_bn 0 20f

* error latch input stages on both summing nodes
xerra sum_ap sum_an cka_p cka_n high 0 0 0 0 0 ib_erra vcc vdd 0 err_latch_load
xerrb sum_bp sum_bn ckb_p ckb_n high 0 0 0 0 0 ib_errb vcc vdd 0 err_latch_load

* demultiplexer input stages on both outputs
xdmxa qa_p qa_n ib_dmxa vcc 0 hbt_demux14_load
xdmxb qb_p qb_n ib_dmxb vcc 0 hbt_demux14_load

* divider clock input stages on both clocks
xdiva cka_p cka_n ib_diva vcc vdd 0 cml_div_load
xdivb ckb_p ckb_n ib_divb vcc vdd 0 cml_div_load

* start for the operating point
* At 105 C no operating point converges from zero. These node sets on the bias lines and the loads'
* thermal nodes come from bench/nodesets.py on this deck's DC temperature sweep from -45 to 105 C at
* ss_hot, with thermal nodes below 0.05 K left out. dfe_half's own thermal nodes get none, because
* an extracted netlist may name its devices otherwise, and the operating point converges without them.
.nodeset v(ib_ctle)=0.79
.nodeset v(ib_ctle_b)=0.79
.nodeset v(ib_dfea)=0.46
.nodeset v(ib_dfeb)=0.46
.nodeset v(ib_diva)=0.755
.nodeset v(ib_divb)=0.755
.nodeset v(ib_dmxa)=0.755
.nodeset v(ib_dmxb)=0.755
.nodeset v(ib_erra)=0.46
.nodeset v(ib_errb)=0.46
.nodeset v(ib_spare)=0.601
.nodeset v(iref)=0.631
.nodeset v(xbias.pref)=0.439
.nodeset v(xctle.mirror_drain)=0.111
.nodeset v(xctle.mirror_gate)=0.633
.nodeset v(xctle.xq1.t)=12.3
.nodeset v(xctle.xq2.t)=14.7
.nodeset v(xctle_b.mirror_drain)=0.111
.nodeset v(xctle_b.mirror_gate)=0.633
.nodeset v(xctle_b.xq1.t)=14
.nodeset v(xctle_b.xq2.t)=14
.nodeset v(xdfea.vbias)=1.35
.nodeset v(xdfeb.vbias)=1.33
.nodeset v(xdiva.xqcn.t)=4.28
.nodeset v(xdiva.xqcollector_diode.t)=11.7
.nodeset v(xdiva.xqfn.t)=3.55
.nodeset v(xdiva.xqfp.t)=3.9
.nodeset v(xdivb.xqcn.t)=4.28
.nodeset v(xdivb.xqcollector_diode.t)=11.7
.nodeset v(xdivb.xqfn.t)=3.55
.nodeset v(xdivb.xqfp.t)=3.9
.nodeset v(xdmxa.xl1.xqcp.t)=1.6
.nodeset v(xdmxa.xl1.xqsn.t)=1.37
.nodeset v(xdmxa.xl1.xqsp.t)=1.38
.nodeset v(xdmxa.xl4.xqcn.t)=1.78
.nodeset v(xdmxa.xl4.xqhn.t)=1.29
.nodeset v(xdmxa.xl4.xqhp.t)=1.29
.nodeset v(xdmxa.xqf2n.t)=2.85
.nodeset v(xdmxa.xqf2p.t)=2.52
.nodeset v(xdmxb.xl1.xqcp.t)=1.6
.nodeset v(xdmxb.xl1.xqsn.t)=1.38
.nodeset v(xdmxb.xl1.xqsp.t)=1.38
.nodeset v(xdmxb.xl4.xqcn.t)=1.78
.nodeset v(xdmxb.xl4.xqhn.t)=1.29
.nodeset v(xdmxb.xl4.xqhp.t)=1.29
.nodeset v(xdmxb.xqf2n.t)=2.85
.nodeset v(xdmxb.xqf2p.t)=2.52
.nodeset v(xerra.vbias)=1.34
.nodeset v(xerra.vthreshold)=2.18
.nodeset v(xerra.xqclock_follower_n.t)=2.87
.nodeset v(xerra.xqclock_follower_p.t)=3.7
.nodeset v(xerra.xqcollector_diode.t)=3.85
.nodeset v(xerra.xqmaster_clock_track.t)=2.38
.nodeset v(xerra.xqmaster_track_n.t)=5.21
.nodeset v(xerra.xqmaster_track_p.t)=0.306
.nodeset v(xerra.xqpre_n.t)=2.37
.nodeset v(xerra.xqpre_p.t)=1.89
.nodeset v(xerra.xqslave_clock_hold.t)=4.69
.nodeset v(xerra.xqthreshold.t)=1
.nodeset v(xerra.xqthreshold_cascode.t)=1.26
.nodeset v(xerrb.vbias)=1.34
.nodeset v(xerrb.vthreshold)=2.18
.nodeset v(xerrb.xqclock_follower_n.t)=2.87
.nodeset v(xerrb.xqclock_follower_p.t)=3.7
.nodeset v(xerrb.xqcollector_diode.t)=3.85
.nodeset v(xerrb.xqmaster_clock_track.t)=2.32
.nodeset v(xerrb.xqmaster_track_n.t)=4.47
.nodeset v(xerrb.xqmaster_track_p.t)=1.17
.nodeset v(xerrb.xqpre_n.t)=2.2
.nodeset v(xerrb.xqpre_p.t)=2.4
.nodeset v(xerrb.xqslave_clock_hold.t)=4.69
.nodeset v(xerrb.xqthreshold.t)=1.05
.nodeset v(xerrb.xqthreshold_cascode.t)=1.26
.nodeset v(xterm.tap)=1.72
.nodeset v(xterm_b.tap)=1.72

.control
set num_threads=1
tran 1p 0.82n 0 2p
linearize

* A's clock at its pins, A's output and B's summing node, for bench/settling.py from 400 ps on
let clock_a = v(cka_p)-v(cka_n)
let q_a = v(qa_p)-v(qa_n)
let sum_b = v(sum_bp)-v(sum_bn)
set wr_singlescale
set wr_vecnames
wrdata tap1_settling.data clock_a q_a sum_b
shell python3 $ROOT/bench/cputime.py --ngspice
.endc
.end

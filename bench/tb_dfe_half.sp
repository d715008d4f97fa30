* tb_dfe_half: both halves behind rx_term and the CTLE, clocked as clkswap drives them, with the lane's loads

.param far_end_swing=0.2
.param data_delay=20p
.param clock_edge=26p
.param tap1_a_code=63

* supplies, half A on its own vcc for its power
vcc vcc 0 {vcc}
vcc_a vcc_a 0 {vcc}
vdd vdd 0 {vdd}

* bias from rx_bias, as in the lane
iref vdd iref 100u
xbias iref ib_ctle ib_dfea ib_dfeb ib_erra ib_errb ib_spare ib_spare ib_diva ib_divb
+ ib_dmxa ib_dmxb ib_dmxe ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare
+ ib_spare ib_spare ib_spare vdd 0 rx_bias
xmspare ib_spare ib_spare 0 0 sg13_lv_nmos w=52u l=0.5u ng=13 ; 13 unused outputs of 100 uA

* codes: CTLE 0, tap 1 of half A set by tap1_a_code (0 or 63), every other tap off, dlev 32
vtap1_a tap1_a 0 {vdd*tap1_a_code/63}
vhigh high 0 {vdd}

* far end, 50 ohm a side, DC-coupled at the pad common mode
* A 2.5 GHz square wave whose edges reach the summing nodes at half A's clock crossings, so that
* half B samples a level that has settled for 100 ps. 0.2 V a side open circuit gives about
* 190 mVppd at the CTLE output, close to what the channel leaves of the far end's 800 mVppd.
vdatacm datacm 0 {0.725*vcc}
vdata data 0 pulse(-1 1 {200p-data_delay} 30p 30p 170p 400p)
bsrcp srcp 0 v = v(datacm) + {far_end_swing}*v(data)
bsrcn srcn 0 v = v(datacm) - {far_end_swing}*v(data)
rsrcp srcp padp 50
rsrcn srcn padn 50

* front end
xterm padp padn vcc 0 rx_term
xctle padp padn ctle_p ctle_n 0 0 0 ib_ctle vcc vdd 0 ctle
cw_ctle_p ctle_p 0 40f
cw_ctle_n ctle_n 0 40f

* cka and ckb as clkswap drives them
* clkswap steers 4 mA through 75 ohm rppd loads on vcc, so each side is 75 ohm to a level that
* switches between vcc and vcc - 0.3 V. The source edge gives about 22.7 mV/ps at the dfe_half pins,
* close to the slowest edge that tb_clkswap measured over the four corners (22.8 mV/ps at ss_hot).
* The loop delay here is therefore a bound at every corner. cka rises through zero at 15 ps + k 200 ps,
* ckb 100 ps later.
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
+ tap1_a tap1_a tap1_a tap1_a tap1_a tap1_a 0 0 0 0 0 ib_dfea vcc_a vdd 0 dfe_half
xdfeb ctle_p ctle_n qa_p qa_n qb_p qb_n ckb_p ckb_n qb_p qb_n sum_bp sum_bn
+ 0 0 0 0 0 0 0 0 0 0 0 ib_dfeb vcc vdd 0 dfe_half
cw_qa_p qa_p 0 30f
cw_qa_n qa_n 0 30f
cw_qb_p qb_p 0 30f
cw_qb_n qb_n 0 30f
cw_sum_ap sum_ap 0 20f
cw_sum_an sum_an 0 20f
cw_sum_bp sum_bp 0 20f
cw_sum_bn sum_bn 0 20f

* error latch on A and its input-stage copy on B
xerr sum_ap sum_an cka_p cka_n err_p err_n high 0 0 0 0 0 ib_erra vcc vdd 0 err_latch
xerrdummy sum_bp sum_bn ckb_p ckb_n high 0 0 0 0 0 ib_errb vcc vdd 0 err_latch_load
cw_err_p err_p 0 20f
cw_err_n err_n 0 20f

* demultiplexers on both halves and the error latch, their clocks held as cml_div holds them in reset
* Each first stage then has one latch tracking and one holding, as hbt_demux14_load has it.
xrhold_top vcc clock_hold 0 rppd w=2u l=2.06u ; 300 ohm over 2 kohm puts the low clock near vcc - 0.32 V
xrhold_bottom clock_hold 0 0 rppd w=0.5u l=3.6u
xdmxa qa_p qa_n vcc clock_hold vcc clock_hold da0_p da0_n da1_p da1_n da2_p da2_n da3_p da3_n ib_dmxa vcc 0 hbt_demux14
xdmxb qb_p qb_n vcc clock_hold vcc clock_hold db0_p db0_n db1_p db1_n db2_p db2_n db3_p db3_n ib_dmxb vcc 0 hbt_demux14
xdmxe err_p err_n vcc clock_hold vcc clock_hold de0_p de0_n de1_p de1_n de2_p de2_n de3_p de3_n ib_dmxe vcc 0 hbt_demux14

* divider clock inputs
* cml_div's clock input stage stands in for the divider on cka as well as on ckb. Its clock pin
* is within 0.1 fF of cml_div's, and the whole divider would add 60 HBTs that load no clock.
xdiva cka_p cka_n ib_diva vcc vdd 0 cml_div_load
xdivb ckb_p ckb_n ib_divb vcc vdd 0 cml_div_load

* start for the operating point
* With self-heating at 105 C no operating point converges from zero, so every run starts from node
* sets on the thermal nodes and bias lines. They come from bench/nodesets.py on a DC sweep of this
* bench from -45 to 105 C in 5 K steps at ss_hot, and thermal nodes below 0.05 K are left at zero.
.nodeset v(ib_ctle)=0.79
.nodeset v(ib_dfea)=0.46
.nodeset v(ib_dfeb)=0.46
.nodeset v(ib_diva)=0.755
.nodeset v(ib_divb)=0.755
.nodeset v(ib_dmxa)=0.755
.nodeset v(ib_dmxb)=0.755
.nodeset v(ib_dmxe)=0.755
.nodeset v(ib_erra)=0.46
.nodeset v(ib_errb)=0.46
.nodeset v(ib_spare)=0.601
.nodeset v(iref)=0.631
.nodeset v(xbias.pref)=0.439
.nodeset v(xctle.mirror_drain)=0.111
.nodeset v(xctle.mirror_gate)=0.633
.nodeset v(xctle.xq1.t)=12.3
.nodeset v(xctle.xq2.t)=14.7
.nodeset v(xdfea.vbias)=1.33
.nodeset v(xdfea.xqclock_follower_n.t)=5.95
.nodeset v(xdfea.xqclock_follower_p.t)=7.55
.nodeset v(xdfea.xqmain_n.t)=7.91
.nodeset v(xdfea.xqmain_p.t)=5.48
.nodeset v(xdfea.xqmaster_clock_track1.t)=3.37
.nodeset v(xdfea.xqmaster_clock_track2.t)=3.37
.nodeset v(xdfea.xqmaster_track_n.t)=4.77
.nodeset v(xdfea.xqmaster_track_p.t)=4.09
.nodeset v(xdfea.xqslave_clock_hold1.t)=6.25
.nodeset v(xdfea.xqslave_clock_hold2.t)=6.25
.nodeset v(xdfea.xqslave_hold_n.t)=5.44
.nodeset v(xdfea.xqtap1_cascode.t)=2.48
.nodeset v(xdfea.xqtap1_n.t)=1.84
.nodeset v(xdfeb.vbias)=1.35
.nodeset v(xdfeb.xqclock_follower_n.t)=5.95
.nodeset v(xdfeb.xqclock_follower_p.t)=7.55
.nodeset v(xdfeb.xqmain_n.t)=7.91
.nodeset v(xdfeb.xqmain_p.t)=5.91
.nodeset v(xdfeb.xqmaster_clock_track1.t)=3.67
.nodeset v(xdfeb.xqmaster_clock_track2.t)=3.67
.nodeset v(xdfeb.xqmaster_track_n.t)=6.06
.nodeset v(xdfeb.xqmaster_track_p.t)=1.38
.nodeset v(xdfeb.xqslave_clock_hold1.t)=6.25
.nodeset v(xdfeb.xqslave_clock_hold2.t)=6.25
.nodeset v(xdfeb.xqslave_hold_n.t)=5.44
.nodeset v(xdiva.xqcn.t)=3.79
.nodeset v(xdiva.xqcollector_diode.t)=12
.nodeset v(xdiva.xqfn.t)=3.54
.nodeset v(xdiva.xqfp.t)=3.88
.nodeset v(xdivb.xqcn.t)=3.79
.nodeset v(xdivb.xqcollector_diode.t)=12
.nodeset v(xdivb.xqfn.t)=3.54
.nodeset v(xdivb.xqfp.t)=3.88
.nodeset v(xdmxa.xl1.xqcp.t)=1.77
.nodeset v(xdmxa.xl1.xqsn.t)=1.75
.nodeset v(xdmxa.xl2.xqcn.t)=2.19
.nodeset v(xdmxa.xl2.xqhn.t)=1.33
.nodeset v(xdmxa.xl3.xqcp.t)=2.19
.nodeset v(xdmxa.xl3.xqsn.t)=1.33
.nodeset v(xdmxa.xl4.xqcn.t)=2.19
.nodeset v(xdmxa.xl4.xqhn.t)=1.33
.nodeset v(xdmxa.xl5.xqcp.t)=2.19
.nodeset v(xdmxa.xl5.xqsn.t)=1.33
.nodeset v(xdmxa.xl6.xqcp.t)=0.8
.nodeset v(xdmxa.xl6.xqsn.t)=0.488
.nodeset v(xdmxa.xl7.xqcn.t)=0.798
.nodeset v(xdmxa.xl7.xqhn.t)=0.49
.nodeset v(xdmxa.xl8.xqcp.t)=0.798
.nodeset v(xdmxa.xl8.xqsn.t)=0.49
.nodeset v(xdmxa.xl9.xqcn.t)=0.798
.nodeset v(xdmxa.xl9.xqhn.t)=0.49
.nodeset v(xdmxa.xl10.xqcp.t)=0.798
.nodeset v(xdmxa.xl10.xqsn.t)=0.49
.nodeset v(xdmxa.xl11.xqcp.t)=0.8
.nodeset v(xdmxa.xl11.xqsn.t)=0.488
.nodeset v(xdmxa.xl12.xqcn.t)=0.798
.nodeset v(xdmxa.xl12.xqhn.t)=0.49
.nodeset v(xdmxa.xl13.xqcp.t)=0.798
.nodeset v(xdmxa.xl13.xqsn.t)=0.49
.nodeset v(xdmxa.xl14.xqcn.t)=0.798
.nodeset v(xdmxa.xl14.xqhn.t)=0.49
.nodeset v(xdmxa.xl15.xqcp.t)=0.798
.nodeset v(xdmxa.xl15.xqsn.t)=0.49
.nodeset v(xdmxa.xqf2n.t)=1.43
.nodeset v(xdmxa.xqf2p.t)=1.28
.nodeset v(xdmxa.xqf4n.t)=0.947
.nodeset v(xdmxa.xqf4p.t)=0.845
.nodeset v(xdmxb.xl1.xqcp.t)=1.77
.nodeset v(xdmxb.xl1.xqsn.t)=1.75
.nodeset v(xdmxb.xl2.xqcn.t)=2.19
.nodeset v(xdmxb.xl2.xqhn.t)=1.33
.nodeset v(xdmxb.xl3.xqcp.t)=2.19
.nodeset v(xdmxb.xl3.xqsn.t)=1.33
.nodeset v(xdmxb.xl4.xqcn.t)=2.19
.nodeset v(xdmxb.xl4.xqhn.t)=1.33
.nodeset v(xdmxb.xl5.xqcp.t)=2.19
.nodeset v(xdmxb.xl5.xqsn.t)=1.33
.nodeset v(xdmxb.xl6.xqcp.t)=0.8
.nodeset v(xdmxb.xl6.xqsn.t)=0.488
.nodeset v(xdmxb.xl7.xqcn.t)=0.798
.nodeset v(xdmxb.xl7.xqhn.t)=0.49
.nodeset v(xdmxb.xl8.xqcp.t)=0.798
.nodeset v(xdmxb.xl8.xqsn.t)=0.49
.nodeset v(xdmxb.xl9.xqcn.t)=0.798
.nodeset v(xdmxb.xl9.xqhn.t)=0.49
.nodeset v(xdmxb.xl10.xqcp.t)=0.798
.nodeset v(xdmxb.xl10.xqsn.t)=0.49
.nodeset v(xdmxb.xl11.xqcp.t)=0.8
.nodeset v(xdmxb.xl11.xqsn.t)=0.488
.nodeset v(xdmxb.xl12.xqcn.t)=0.798
.nodeset v(xdmxb.xl12.xqhn.t)=0.49
.nodeset v(xdmxb.xl13.xqcp.t)=0.798
.nodeset v(xdmxb.xl13.xqsn.t)=0.49
.nodeset v(xdmxb.xl14.xqcn.t)=0.798
.nodeset v(xdmxb.xl14.xqhn.t)=0.49
.nodeset v(xdmxb.xl15.xqcp.t)=0.798
.nodeset v(xdmxb.xl15.xqsn.t)=0.49
.nodeset v(xdmxb.xqf2n.t)=1.43
.nodeset v(xdmxb.xqf2p.t)=1.28
.nodeset v(xdmxb.xqf4n.t)=0.947
.nodeset v(xdmxb.xqf4p.t)=0.845
.nodeset v(xdmxe.xl1.xqcp.t)=1.79
.nodeset v(xdmxe.xl1.xqsn.t)=1.73
.nodeset v(xdmxe.xl2.xqcn.t)=2.19
.nodeset v(xdmxe.xl2.xqhn.t)=1.33
.nodeset v(xdmxe.xl3.xqcp.t)=2.19
.nodeset v(xdmxe.xl3.xqsn.t)=1.33
.nodeset v(xdmxe.xl4.xqcn.t)=2.19
.nodeset v(xdmxe.xl4.xqhn.t)=1.33
.nodeset v(xdmxe.xl5.xqcp.t)=2.19
.nodeset v(xdmxe.xl5.xqsn.t)=1.33
.nodeset v(xdmxe.xl6.xqcp.t)=0.8
.nodeset v(xdmxe.xl6.xqsn.t)=0.488
.nodeset v(xdmxe.xl7.xqcn.t)=0.798
.nodeset v(xdmxe.xl7.xqhn.t)=0.49
.nodeset v(xdmxe.xl8.xqcp.t)=0.798
.nodeset v(xdmxe.xl8.xqsn.t)=0.49
.nodeset v(xdmxe.xl9.xqcn.t)=0.798
.nodeset v(xdmxe.xl9.xqhn.t)=0.49
.nodeset v(xdmxe.xl10.xqcp.t)=0.798
.nodeset v(xdmxe.xl10.xqsn.t)=0.49
.nodeset v(xdmxe.xl11.xqcp.t)=0.8
.nodeset v(xdmxe.xl11.xqsn.t)=0.488
.nodeset v(xdmxe.xl12.xqcn.t)=0.798
.nodeset v(xdmxe.xl12.xqhn.t)=0.49
.nodeset v(xdmxe.xl13.xqcp.t)=0.798
.nodeset v(xdmxe.xl13.xqsn.t)=0.49
.nodeset v(xdmxe.xl14.xqcn.t)=0.798
.nodeset v(xdmxe.xl14.xqhn.t)=0.49
.nodeset v(xdmxe.xl15.xqcp.t)=0.798
.nodeset v(xdmxe.xl15.xqsn.t)=0.49
.nodeset v(xdmxe.xqf2n.t)=1.43
.nodeset v(xdmxe.xqf2p.t)=1.28
.nodeset v(xdmxe.xqf4n.t)=0.947
.nodeset v(xdmxe.xqf4p.t)=0.845
.nodeset v(xerr.vbias)=1.34
.nodeset v(xerr.vthreshold)=2.18
.nodeset v(xerr.xqclock_follower_n.t)=2.87
.nodeset v(xerr.xqclock_follower_p.t)=3.69
.nodeset v(xerr.xqmaster_clock_track1.t)=2.1
.nodeset v(xerr.xqmaster_clock_track2.t)=2.1
.nodeset v(xerr.xqmaster_track_n.t)=3.87
.nodeset v(xerr.xqmaster_track_p.t)=0.731
.nodeset v(xerr.xqpre_n.t)=2.17
.nodeset v(xerr.xqpre_p.t)=2.31
.nodeset v(xerr.xqslave_clock_hold1.t)=2.85
.nodeset v(xerr.xqslave_clock_hold2.t)=2.85
.nodeset v(xerr.xqslave_hold_n.t)=5.25
.nodeset v(xerr.xqthreshold.t)=0.886
.nodeset v(xerr.xqthreshold_cascode.t)=1.11
.nodeset v(xerrdummy.vbias)=1.34
.nodeset v(xerrdummy.vthreshold)=2.18
.nodeset v(xerrdummy.xqclock_follower_n.t)=2.87
.nodeset v(xerrdummy.xqclock_follower_p.t)=3.69
.nodeset v(xerrdummy.xqcollector_diode.t)=4.01
.nodeset v(xerrdummy.xqmaster_clock_track.t)=2.35
.nodeset v(xerrdummy.xqmaster_track_n.t)=4.11
.nodeset v(xerrdummy.xqmaster_track_p.t)=0.0827
.nodeset v(xerrdummy.xqpre_n.t)=2.27
.nodeset v(xerrdummy.xqpre_p.t)=1.87
.nodeset v(xerrdummy.xqslave_clock_hold.t)=3.97
.nodeset v(xerrdummy.xqthreshold.t)=0.838
.nodeset v(xerrdummy.xqthreshold_cascode.t)=1.11
.nodeset v(xterm.tap)=1.72

.control
set num_threads=1

* loop timing: B samples the data and A sees the decision through tap 1
* A's summing node also carries the data, so tap 1 is found as the difference between a run with
* A's tap 1 at code 63 and one with it off. B's taps are off, so B decides alike in both runs.
tran 1p 1.35n 0 2p
linearize
set tap_on = $curplot
alter vtap1_a dc = 0
tran 1p 1.35n 0 2p
linearize
set tap_off = $curplot

let clock_b = v(ckb_p)-v(ckb_n)
let clock_a = v(cka_p)-v(cka_n)
let q_b = v(qb_p)-v(qb_n)
let sum_b = v(sum_bp)-v(sum_bn)
let ctle_out = v(ctle_p)-v(ctle_n)
let sum_tap = {$tap_on}.v(sum_ap)-{$tap_on}.v(sum_an) - (v(sum_ap)-v(sum_an))

* tap 1 for bench/settling.py, which fits its settling after B's clock edges from 0.9 ns on
set wr_singlescale
set wr_vecnames
wrdata tap1_settling.data clock_b q_b sum_tap

* B clock edges at 0.915 ns and 1.115 ns, A samples 100 ps after each
meas tran edge_rise when clock_b=0 rise=5
meas tran sum_before_rise find sum_tap at=edge_rise
meas tran sum_after_rise find sum_tap at=edge_rise+195p
meas tran sample_rise find sum_tap at=edge_rise+100p
meas tran edge_fall when clock_b=0 rise=6
meas tran sum_before_fall find sum_tap at=edge_fall
meas tran sum_after_fall find sum_tap at=edge_fall+195p
meas tran sample_fall find sum_tap at=edge_fall+100p
let settled_rise = (sample_rise - sum_before_rise)/(sum_after_rise - sum_before_rise)
let settled_fall = (sample_fall - sum_before_fall)/(sum_after_fall - sum_before_fall)
let tap1_settled_at_sample_pct = 100*(settled_rise + settled_fall)/2
let tap1_step_mv = 1000*abs(sum_after_rise - sum_before_rise)
echo tap1_settled_at_sample_pct = $&tap1_settled_at_sample_pct
echo tap1_step_mv = $&tap1_step_mv

* main cursor: settled swing of B's summing node against the CTLE output
meas tran sum_high find sum_b at=edge_rise-5p
meas tran sum_low find sum_b at=edge_fall-5p
meas tran input_high find ctle_out at=edge_rise-5p
meas tran input_low find ctle_out at=edge_fall-5p
let main_swing_mv = 1000*abs(sum_high - sum_low)
let ctle_swing_mv = 1000*abs(input_high - input_low)
let summer_gain = abs(sum_high - sum_low)/abs(input_high - input_low)
echo ctle_swing_mv = $&ctle_swing_mv
echo main_swing_mv = $&main_swing_mv
echo summer_gain = $&summer_gain

* clock edges at the dfe_half pins, the slower of rising and falling
let slope_a = deriv(clock_a)
meas tran clock_rise when clock_a=0 rise=5
meas tran clock_fall when clock_a=0 fall=5
meas tran slope_rise find slope_a at=clock_rise
meas tran slope_fall find slope_a at=clock_fall
let clock_edge_mv_per_ps = 1e-9*(slope_rise - slope_fall - abs(slope_rise + slope_fall))/2
echo clock_edge_mv_per_ps = $&clock_edge_mv_per_ps

* half A's power with tap 1 at code 63
setplot $tap_on
let supply_power = -v(vcc_a)*i(vcc_a) + 100e-6*v(vdd)
meas tran average_power avg supply_power from=0.5n to=1.3n
let dfe_power_mw = 1000*average_power
echo dfe_power_mw = $&dfe_power_mw
shell python3 $ROOT/bench/cputime.py --ngspice
.endc
.end

* tb_dfe_half: both halves on one clock pair with their error latches

.param input_cm={vcc-0.22}
.param data_amplitude=0.2
.param q_cm={vcc-0.26} q_swing=0.127

* first stage of an hbt_demux14 input with its 100 um of wire
.subckt demux_input_stub dp dn vcc gnd
xq1 c1 dp tail gnd npn13G2 Nx=2
xq2 c2 dn tail gnd npn13G2 Nx=2
r1 vcc c1 300
r2 vcc c2 300
rtail tail gnd 2.8k
cw_dp dp gnd 20f
cw_dn dn gnd 20f
.ends demux_input_stub

* supplies, one vcc source a half for its power
vcc vcc 0 {vcc}
vcc_a vcc_a 0 {vcc}
vcc_b vcc_b 0 {vcc}
vcc_static vcc_static 0 {vcc}
vdd vdd 0 {vdd}
iib_a vdd ib_a 100u
iib_b vdd ib_b 100u
iib_static vdd ib_static 100u
iib_err_a vdd ib_err_a 100u
iib_err_b vdd ib_err_b 100u
vhigh code_high 0 {vdd}

* 5 GHz CML clocks from 150 ohm, A rising at 15 ps + k 200 ps and B 100 ps later
vcka_p cka_p_source 0 pulse({vcc-0.35} {vcc-0.05} 0 30p 30p 70p 200p)
vcka_n cka_n_source 0 pulse({vcc-0.05} {vcc-0.35} 0 30p 30p 70p 200p)
vckb_p ckb_p_source 0 pulse({vcc-0.35} {vcc-0.05} 100p 30p 30p 70p 200p)
vckb_n ckb_n_source 0 pulse({vcc-0.05} {vcc-0.35} 100p 30p 30p 70p 200p)
rcka_p cka_p_source cka_p 150
rcka_n cka_n_source cka_n 150
rckb_p ckb_p_source ckb_p 150
rckb_n ckb_n_source ckb_n 150
cw_cka_p cka_p 0 20f
cw_cka_n cka_n 0 20f
cw_ckb_p ckb_p 0 20f
cw_ckb_n ckb_n 0 20f

* data for half B: 1010 at 200 mVppd from the 100 ohm CTLE loads, changing midway between B samples
vdata data 0 pulse({-data_amplitude/2} {data_amplitude/2} 0 30p 30p 170p 400p)
bdata_p data_b_p_source 0 v = {input_cm} + 0.5*v(data)
bdata_n data_b_n_source 0 v = {input_cm} - 0.5*v(data)
rdata_b_p data_b_p_source data_b_p 100
rdata_b_n data_b_n_source data_b_n 100

* half A sees no data, so its summing node moves only with tap 1
vdata_a_p data_a_p_source 0 {input_cm}
vdata_a_n data_a_n_source 0 {input_cm}
rdata_a_p data_a_p_source data_a_p 100
rdata_a_n data_a_n_source data_a_n 100

* half A: tap 1 at code 63, tap 2 off
xa data_a_p data_a_n qb_p qb_n qa_p qa_n cka_p cka_n qa_p qa_n sum_a_p sum_a_n
+ code_high code_high code_high code_high code_high code_high 0 0 0 0 0
+ ib_a vcc_a vdd 0 dfe_half

* half B: both taps off
xb data_b_p data_b_n qa_p qa_n qb_p qb_n ckb_p ckb_n qb_p qb_n sum_b_p sum_b_n
+ 0 0 0 0 0 0 0 0 0 0 0
+ ib_b vcc_b vdd 0 dfe_half

* error latch on A and its dummy on B, dlev at code 32
xerr_a sum_a_p sum_a_n cka_p cka_n err_a_p err_a_n code_high 0 0 0 0 0 ib_err_a vcc vdd 0 err_latch
xerr_b sum_b_p sum_b_n ckb_p ckb_n err_b_p err_b_n code_high 0 0 0 0 0 ib_err_b vcc vdd 0 err_latch
xerr_a_load err_a_p err_a_n vcc 0 demux_input_stub
xerr_b_load err_b_p err_b_n vcc 0 demux_input_stub

* output loads: demultiplexer input and 100 um of wire to the other half
xdemux_a qa_p qa_n vcc 0 demux_input_stub
xdemux_b qb_p qb_n vcc 0 demux_input_stub
cw_qa_p qa_p 0 20f
cw_qa_n qa_n 0 20f
cw_qb_p qb_p 0 20f
cw_qb_n qb_n 0 20f

* static half for the tap weights, summing node capacitance and power
* One nested sweep keeps this to a single operating point. control_signs steps through the four
* sign pairs of tap 1 and tap 2 (-1.5, -0.5, 0.5, 1.5), and control_code sets both taps to code 1 or to full code (63 and 31).
vcontrol_signs control_signs 0 1.5
vcontrol_code control_code 0 0
btap1_sign control_tap1_sign 0 v = v(control_signs) > 0 ? 1 : -1
btap2_sign control_tap2_sign 0 v = abs(v(control_signs)) > 1 ? 1 : -1
btap1_code control_tap1_code 0 v = v(control_code)
btap2_code control_tap2_code 0 v = v(control_code) > 2 ? 31 : 1
vstatic_p static_p 0 {input_cm}
vstatic_n static_n 0 {input_cm}
bstatic_t1p static_t1p 0 v = {q_cm} + {q_swing}*v(control_tap1_sign)
bstatic_t1n static_t1n 0 v = {q_cm} - {q_swing}*v(control_tap1_sign)
bstatic_t2p static_t2p 0 v = {q_cm} + {q_swing}*v(control_tap2_sign)
bstatic_t2n static_t2n 0 v = {q_cm} - {q_swing}*v(control_tap2_sign)
istep static_sum_p 0 pulse(0 40u 0.5n 5p 5p 400p 2n)
vstatic_ckp static_ckp 0 {vcc-0.35}
vstatic_ckn static_ckn 0 {vcc-0.05}
bs1_5 s1_5 0 v = {vdd}*(floor((v(control_tap1_code)+0.01)/32)-2*floor((v(control_tap1_code)+0.01)/64))
bs1_4 s1_4 0 v = {vdd}*(floor((v(control_tap1_code)+0.01)/16)-2*floor((v(control_tap1_code)+0.01)/32))
bs1_3 s1_3 0 v = {vdd}*(floor((v(control_tap1_code)+0.01)/8)-2*floor((v(control_tap1_code)+0.01)/16))
bs1_2 s1_2 0 v = {vdd}*(floor((v(control_tap1_code)+0.01)/4)-2*floor((v(control_tap1_code)+0.01)/8))
bs1_1 s1_1 0 v = {vdd}*(floor((v(control_tap1_code)+0.01)/2)-2*floor((v(control_tap1_code)+0.01)/4))
bs1_0 s1_0 0 v = {vdd}*(floor(v(control_tap1_code)+0.01)-2*floor((v(control_tap1_code)+0.01)/2))
bs2_4 s2_4 0 v = {vdd}*(floor((v(control_tap2_code)+0.01)/16)-2*floor((v(control_tap2_code)+0.01)/32))
bs2_3 s2_3 0 v = {vdd}*(floor((v(control_tap2_code)+0.01)/8)-2*floor((v(control_tap2_code)+0.01)/16))
bs2_2 s2_2 0 v = {vdd}*(floor((v(control_tap2_code)+0.01)/4)-2*floor((v(control_tap2_code)+0.01)/8))
bs2_1 s2_1 0 v = {vdd}*(floor((v(control_tap2_code)+0.01)/2)-2*floor((v(control_tap2_code)+0.01)/4))
bs2_0 s2_0 0 v = {vdd}*(floor(v(control_tap2_code)+0.01)-2*floor((v(control_tap2_code)+0.01)/2))
xstatic static_p static_n static_t1p static_t1n static_t2p static_t2n static_ckp static_ckn
+ static_qp static_qn static_sum_p static_sum_n s1_5 s1_4 s1_3 s1_2 s1_1 s1_0 s2_4 s2_3 s2_2 s2_1 s2_0
+ ib_static vcc_static vdd 0 dfe_half

* The operating point fails to converge at ff_cold without the ib nodesets and the higher DC iteration limit.
.options itl1=1000 itl6=200
.nodeset v(ib_a)=0.42 v(ib_b)=0.42 v(ib_static)=0.42 v(ib_err_a)=0.42 v(ib_err_b)=0.42
.nodeset v(qa_p)={vcc-0.13} v(qa_n)={vcc-0.39} v(qb_p)={vcc-0.39} v(qb_n)={vcc-0.13}
.nodeset v(static_qp)={vcc-0.13} v(static_qn)={vcc-0.39}
.nodeset v(err_a_p)={vcc-0.12} v(err_a_n)={vcc-0.36} v(err_b_p)={vcc-0.12} v(err_b_n)={vcc-0.36}

.control
set num_threads=1

* tap weights: change of the summing node when a tap input flips, averaged over the other tap's sign
* points 0-3 are the four sign pairs at code 1, points 4-7 the same at codes 63 and 31
dc vcontrol_signs -1.5 1.5 1 vcontrol_code 1 63 62
let s = v(static_sum_p)-v(static_sum_n)
let tap1_lsb_mv = 500*((s[0]+s[1]) - (s[2]+s[3]))
let tap2_lsb_mv = 500*((s[1]+s[2]) - (s[0]+s[3]))
let tap1_full_scale_mv = 500*((s[4]+s[5]) - (s[6]+s[7]))
let tap2_full_scale_mv = 500*((s[5]+s[6]) - (s[4]+s[7]))
let static_power = -v(vcc_static)*i(vcc_static) + 100e-6*v(vdd)
let dfe_power_mw = 1000*static_power[7]
echo tap1_lsb_mv = $&tap1_lsb_mv
echo tap1_full_scale_mv = $&tap1_full_scale_mv
echo tap2_lsb_mv = $&tap2_lsb_mv
echo tap2_full_scale_mv = $&tap2_full_scale_mv
echo dfe_power_mw = $&dfe_power_mw

* loop timing: B samples the data, A sees it through tap 1
tran 4p 2.0n
let clock_b = v(ckb_p)-v(ckb_n)
let q_b = v(qb_p)-v(qb_n)
let sum_a = v(sum_a_p)-v(sum_a_n)
let sum_b = v(sum_b_p)-v(sum_b_n)

* B clock edges at 1.515 ns and 1.715 ns, A samples 100 ps after each
meas tran edge_rise when clock_b=0 rise=8
meas tran q_rise when q_b=0 cross=1 from=edge_rise
meas tran sum_before_rise find sum_a at=edge_rise
meas tran sum_after_rise find sum_a at=edge_rise+195p
meas tran sample_rise find sum_a at=edge_rise+100p
let target_rise = sum_before_rise + 0.9*(sum_after_rise - sum_before_rise)
meas tran settle_rise when sum_a=target_rise cross=1 from=edge_rise

meas tran edge_fall when clock_b=0 rise=9
meas tran q_fall when q_b=0 cross=1 from=edge_fall
meas tran sum_before_fall find sum_a at=edge_fall
meas tran sum_after_fall find sum_a at=edge_fall+195p
meas tran sample_fall find sum_a at=edge_fall+100p
let target_fall = sum_before_fall + 0.9*(sum_after_fall - sum_before_fall)
meas tran settle_fall when sum_a=target_fall cross=1 from=edge_fall

let ck_to_q_ps = 1e12*((q_rise - edge_rise) + (q_fall - edge_fall))/2
let tap1_settle_ps = 1e12*((settle_rise - q_rise) + (settle_fall - q_fall))/2
let ck_to_q_plus_settle_ps = 1e12*((settle_rise - edge_rise) + (settle_fall - edge_fall))/2
let settled_rise = (sample_rise - sum_before_rise)/(sum_after_rise - sum_before_rise)
let settled_fall = (sample_fall - sum_before_fall)/(sum_after_fall - sum_before_fall)
let tap1_settled_at_sample_pct = 100*(settled_rise + settled_fall)/2
let tap1_step_mv = 1000*abs(sum_after_rise - sum_before_rise)
echo ck_to_q_ps = $&ck_to_q_ps
echo tap1_settle_ps = $&tap1_settle_ps
echo ck_to_q_plus_settle_ps = $&ck_to_q_plus_settle_ps
echo tap1_settled_at_sample_pct = $&tap1_settled_at_sample_pct
echo tap1_step_mv = $&tap1_step_mv

* summing node capacitance from the 40 uA step into the static half at 0.5 ns
meas tran step_base find v(static_sum_p) at=0.495n
meas tran step_final find v(static_sum_p) at=0.895n
let step_target = step_base + 0.632*(step_final - step_base)
meas tran step_time when v(static_sum_p)=step_target cross=1 from=0.5n
let sum_node_resistance = abs(step_final - step_base)/40e-6
let sum_node_cap_ff = 1e15*(step_time - 0.5025n)/sum_node_resistance
echo sum_node_cap_ff = $&sum_node_cap_ff

* main cursor: settled swing of B's summing node for the 200 mVppd input
meas tran sum_high find sum_b at=edge_rise-5p
meas tran sum_low find sum_b at=edge_fall-5p
let data_b = v(data_b_p)-v(data_b_n)
meas tran input_high find data_b at=edge_rise-5p
meas tran input_low find data_b at=edge_fall-5p
let main_swing_mv = 1000*abs(sum_high - sum_low)
let summer_gain = abs(sum_high - sum_low)/abs(input_high - input_low)
echo main_swing_mv = $&main_swing_mv
echo summer_gain = $&summer_gain
shell python3 $ROOT/bench/cputime.py --ngspice
.endc
.end

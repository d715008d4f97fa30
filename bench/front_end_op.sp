* front_end_op: operating point of the front end and both DFE halves under a static input of either sign

* supplies and reference
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref ib_ctle ib_dfea ib_dfeb ib_erra ib_errb ib_spare ib_spare ib_spare ib_spare
+ ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare
+ ib_spare ib_spare ib_spare vdd 0 rx_bias

* spare mirror outputs
xmspare ib_spare ib_spare 0 0 sg13_lv_nmos w=72u l=0.5u ng=12 ; 18 outputs of 100 uA

* far end, 800 mVppd into the matched pads, DC-coupled on the pad common mode
vdatacm datacm 0 {0.725*vcc}
vsrcp srcp datacm 0.4
vsrcn srcn datacm -0.4
rsrcp srcp padp 50
rsrcn srcn padn 50

* clocks stopped at the levels of clkswap's outputs, from its 150 ohm loads
vckap cka_p_source 0 {vcc-0.05}
vckan cka_n_source 0 {vcc-0.35}
vckbp ckb_p_source 0 {vcc-0.35}
vckbn ckb_n_source 0 {vcc-0.05}
rckap cka_p_source cka_p 150
rckan cka_n_source cka_n 150
rckbp ckb_p_source ckb_p 150
rckbn ckb_n_source ckb_n 150

* codes: CTLE 7, tap 1 at 32, tap 2 at 16, dlev 33
vhigh high 0 {vdd}
vlow low 0 0

* front end
xterm padp padn vcc 0 rx_term
xctle padp padn ctle_p ctle_n high high high ib_ctle vcc vdd 0 ctle
cw_ctle_p ctle_p 0 40f
cw_ctle_n ctle_n 0 40f

* 300 um clock wires
cw_cka_p cka_p 0 60f
cw_cka_n cka_n 0 60f
cw_ckb_p ckb_p 0 60f
cw_ckb_n ckb_n 0 60f

* both halves with their error latches
xdfe_a ctle_p ctle_n qb_p qb_n qa_p qa_n cka_p cka_n qa_p qa_n sum_a_p sum_a_n
+ high low low low low low low high low low low ib_dfea vcc vdd 0 dfe_half
xdfe_b ctle_p ctle_n qa_p qa_n qb_p qb_n ckb_p ckb_n qb_p qb_n sum_b_p sum_b_n
+ high low low low low low low high low low low ib_dfeb vcc vdd 0 dfe_half
cw_qa_p qa_p 0 30f
cw_qa_n qa_n 0 30f
cw_qb_p qb_p 0 30f
cw_qb_n qb_n 0 30f
cw_sum_a_p sum_a_p 0 20f
cw_sum_a_n sum_a_n 0 20f
cw_sum_b_p sum_b_p 0 20f
cw_sum_b_n sum_b_n 0 20f
xerr_a sum_a_p sum_a_n cka_p cka_n err_a_p err_a_n high low low low low high ib_erra vcc vdd 0 err_latch
xerr_b sum_b_p sum_b_n ckb_p ckb_n err_b_p err_b_n high low low low low high ib_errb vcc vdd 0 err_latch

.control
set num_threads=1
let ctle_vce_worst = 0
let dfe_vce_worst = 0
let tail_spread_ua = 0
let main_drain_min = 10

* Each operating point comes from a temperature sweep that starts at -45 C and ends at the corner's
* temperature. At 105 C with self-heating neither the direct solution nor gmin or source stepping
* converges, while every sweep point starts from the one before. Figures are read at the last point.
let temp_step = ($temp + 45)/10
set temp_step_value = "$&temp_step"
foreach sign 1 -1
  alter vsrcp dc = $sign*0.4
  alter vsrcn dc = -$sign*0.4
  dc temp -45 $temp $temp_step_value
  let k = length(v(vcc)) - 1

  * CTLE
  let ctle_vce = vector(2)
  let ctle_vce[0] = v(ctle_n)[k]-v(xctle.ep)[k]
  let ctle_vce[1] = v(ctle_p)[k]-v(xctle.en)[k]
  let tail_p_ua = 1e6*@n.xctle.xmtp.nsg13_lv_nmos[ids]
  let tail_n_ua = 1e6*@n.xctle.xmtn.nsg13_lv_nmos[ids]
  print ctle_vce tail_p_ua tail_n_ua v(ib_ctle)[k] v(xctle.tail_p)[k] v(xctle.tail_n)[k] v(ctle_p)[k] v(ctle_n)[k]

  * both halves
  let dfe_vce = vector(44)
  let dfe_vce[0] = v(sum_a_n)[k]-v(xdfe_a.main_emitter_p)[k]
  let dfe_vce[1] = v(sum_a_p)[k]-v(xdfe_a.main_emitter_n)[k]
  let dfe_vce[2] = v(sum_a_p)[k]-v(xdfe_a.tap1_tail)[k]
  let dfe_vce[3] = v(sum_a_n)[k]-v(xdfe_a.tap1_tail)[k]
  let dfe_vce[4] = v(xdfe_a.tap1_tail)[k]-v(xdfe_a.tap1_dac)[k]
  let dfe_vce[5] = v(sum_a_p)[k]-v(xdfe_a.tap2_tail)[k]
  let dfe_vce[6] = v(sum_a_n)[k]-v(xdfe_a.tap2_tail)[k]
  let dfe_vce[7] = v(xdfe_a.tap2_tail)[k]-v(xdfe_a.tap2_dac)[k]
  let dfe_vce[8] = v(vcc)[k]-v(xdfe_a.clock_low_p)[k]
  let dfe_vce[9] = v(vcc)[k]-v(xdfe_a.clock_low_n)[k]
  let dfe_vce[10] = v(xdfe_a.master_n)[k]-v(xdfe_a.master_track)[k]
  let dfe_vce[11] = v(xdfe_a.master_p)[k]-v(xdfe_a.master_track)[k]
  let dfe_vce[12] = v(xdfe_a.master_n)[k]-v(xdfe_a.master_hold)[k]
  let dfe_vce[13] = v(xdfe_a.master_p)[k]-v(xdfe_a.master_hold)[k]
  let dfe_vce[14] = v(xdfe_a.master_track)[k]-v(xdfe_a.master_tail)[k]
  let dfe_vce[15] = v(xdfe_a.master_hold)[k]-v(xdfe_a.master_tail)[k]
  let dfe_vce[16] = v(qa_n)[k]-v(xdfe_a.slave_track)[k]
  let dfe_vce[17] = v(qa_p)[k]-v(xdfe_a.slave_track)[k]
  let dfe_vce[18] = v(qa_n)[k]-v(xdfe_a.slave_hold)[k]
  let dfe_vce[19] = v(qa_p)[k]-v(xdfe_a.slave_hold)[k]
  let dfe_vce[20] = v(xdfe_a.slave_track)[k]-v(xdfe_a.slave_tail)[k]
  let dfe_vce[21] = v(xdfe_a.slave_hold)[k]-v(xdfe_a.slave_tail)[k]
  let dfe_vce[22] = v(sum_b_n)[k]-v(xdfe_b.main_emitter_p)[k]
  let dfe_vce[23] = v(sum_b_p)[k]-v(xdfe_b.main_emitter_n)[k]
  let dfe_vce[24] = v(sum_b_p)[k]-v(xdfe_b.tap1_tail)[k]
  let dfe_vce[25] = v(sum_b_n)[k]-v(xdfe_b.tap1_tail)[k]
  let dfe_vce[26] = v(xdfe_b.tap1_tail)[k]-v(xdfe_b.tap1_dac)[k]
  let dfe_vce[27] = v(sum_b_p)[k]-v(xdfe_b.tap2_tail)[k]
  let dfe_vce[28] = v(sum_b_n)[k]-v(xdfe_b.tap2_tail)[k]
  let dfe_vce[29] = v(xdfe_b.tap2_tail)[k]-v(xdfe_b.tap2_dac)[k]
  let dfe_vce[30] = v(vcc)[k]-v(xdfe_b.clock_low_p)[k]
  let dfe_vce[31] = v(vcc)[k]-v(xdfe_b.clock_low_n)[k]
  let dfe_vce[32] = v(xdfe_b.master_n)[k]-v(xdfe_b.master_track)[k]
  let dfe_vce[33] = v(xdfe_b.master_p)[k]-v(xdfe_b.master_track)[k]
  let dfe_vce[34] = v(xdfe_b.master_n)[k]-v(xdfe_b.master_hold)[k]
  let dfe_vce[35] = v(xdfe_b.master_p)[k]-v(xdfe_b.master_hold)[k]
  let dfe_vce[36] = v(xdfe_b.master_track)[k]-v(xdfe_b.master_tail)[k]
  let dfe_vce[37] = v(xdfe_b.master_hold)[k]-v(xdfe_b.master_tail)[k]
  let dfe_vce[38] = v(qb_n)[k]-v(xdfe_b.slave_track)[k]
  let dfe_vce[39] = v(qb_p)[k]-v(xdfe_b.slave_track)[k]
  let dfe_vce[40] = v(qb_n)[k]-v(xdfe_b.slave_hold)[k]
  let dfe_vce[41] = v(qb_p)[k]-v(xdfe_b.slave_hold)[k]
  let dfe_vce[42] = v(xdfe_b.slave_track)[k]-v(xdfe_b.slave_tail)[k]
  let dfe_vce[43] = v(xdfe_b.slave_hold)[k]-v(xdfe_b.slave_tail)[k]
  let main_drain = vector(2)
  let main_drain[0] = v(xdfe_a.main_drain)[k]
  let main_drain[1] = v(xdfe_b.main_drain)[k]
  print vecmax(dfe_vce) main_drain

  if vecmax(ctle_vce) gt ctle_vce_worst
    let ctle_vce_worst = vecmax(ctle_vce)
  end
  if vecmax(dfe_vce) gt dfe_vce_worst
    let dfe_vce_worst = vecmax(dfe_vce)
  end
  if vecmin(main_drain) lt main_drain_min
    let main_drain_min = vecmin(main_drain)
  end
  if abs(tail_p_ua - tail_n_ua) gt tail_spread_ua
    let tail_spread_ua = abs(tail_p_ua - tail_n_ua)
  end
end

echo ctle_vce_max_v = $&ctle_vce_worst
echo dfe_vce_max_v = $&dfe_vce_worst
echo dfe_main_drain_min_v = $&main_drain_min
echo ctle_tail_spread_ua = $&tail_spread_ua
shell python3 $ROOT/bench/cputime.py --ngspice
.endc
.end

* tb_clkswap: clock swap in both states, driven by clkbuf at trim code 8 and loaded by the lane's clock inputs

.param fclk = 5g

* supplies and bias, clkswap on its own supply sources
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccs vccs 0 {vcc}
vdds vdds 0 {vdd}
iibb vdd ibb 100u
iibs vdds ibs 100u
iibdfea vdd ibdfea 100u
iibdfeb vdd ibdfeb 100u
iiberra vdd iberra 100u
iiberrb vdd iberrb 100u
iibdiva vdd ibdiva 100u
iibdivb vdd ibdivb 100u

* 5 GHz clock, 1.2 Vppd open circuit, 50 ohm a side
* The sources sit on clkbuf's own centre tap instead of behind the lane's 10 pF coupling
* capacitors, which carry no DC and 3 ohm at 5 GHz. Behind capacitors the charge from the
* operating point would need 1 ns to settle, and an offset of about 19 mV skews the odd path by
* about 1 ps. The sine starts at zero, so that the operating point leaves every HBT at the
* temperature of a running clock. From a static clock the delays drift by 0.3 ps/ns for 8 ns.
bsp sp 0 v = v(xbuf.ct) + 0.3*sin(6.2832*{fclk}*time)
bsn sn 0 v = v(xbuf.ct) - 0.3*sin(6.2832*{fclk}*time)
rsp sp ckinp 50
rsn sn ckinn 50

* trim code 8, swap off until 0.8 ns and on from 0.83 ns
* The points of vswap after the swap only place breakpoints, so that no stretch of 2 ps steps
* runs longer than 600 ps. After several hundred such steps the time can arrive a few hundred
* ulps short of the next breakpoint or the stop time, and ngspice then fails on a step of that
* size.
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vswap swap 0 pwl(0 0 800p 0 830p {vdd} 1400p {vdd} 1900p {vdd} 2350p {vdd})

* dividers released early
vrst rst_src 0 pwl(0 0 50p 0 80p {vdd})
rrst rst_src rst_n 500

* clock path
xbuf ckinp ckinn ep en op on trim3 trim2 trim1 trim0 ibb vcc vdd 0 clkbuf
xswap ep en op on swap cka_p cka_n ckb_p ckb_n ibs vccs vdds 0 clkswap

* lane wires
cw_ckinp ckinp 0 20f
cw_ckinn ckinn 0 20f
cw_ep ep 0 10f
cw_en en 0 10f
cw_op op 0 10f
cw_on on 0 10f
cw_cka_p cka_p 0 60f
cw_cka_n cka_n 0 60f
cw_ckb_p ckb_p 0 60f
cw_ckb_n ckb_n 0 60f

* CTLE output, 100 ohm a side, with a small static difference so that both flip-flops hold
vdp dsrcp 0 {vcc-0.25}
vdn dsrcn 0 {vcc-0.3}
rdp dsrcp ctle_p 100
rdn dsrcn ctle_n 100

* cka: half A, the error latch and the divider
xdfea ctle_p ctle_n qb_p qb_n qa_p qa_n cka_p cka_n qa_p qa_n sum_ap sum_an
+ 0 0 0 0 0 0 0 0 0 0 0 ibdfea vcc vdd 0 dfe_half
xerr sum_ap sum_an cka_p cka_n err_p err_n 0 0 0 0 0 0 iberra vcc vdd 0 err_latch
xdiv cka_p cka_n rst_n c2i_p c2i_n c2q_p c2q_n c4i_p c4i_n c4q_p c4q_n ibdiva vcc vdd 0 cml_div

* ckb: half B and the input-stage copies that the lane hangs on it
xdfeb ctle_p ctle_n qa_p qa_n qb_p qb_n ckb_p ckb_n qb_p qb_n sum_bp sum_bn
+ 0 0 0 0 0 0 0 0 0 0 0 ibdfeb vcc vdd 0 dfe_half
xerrdummy sum_bp sum_bn ckb_p ckb_n 0 0 0 0 0 0 iberrb vcc vdd 0 err_latch_load
xdivdummy ckb_p ckb_n ibdivb vcc vdd 0 cml_div_load

* wires on the nets that the clock loads drive
cw_qa_p qa_p 0 30f
cw_qa_n qa_n 0 30f
cw_qb_p qb_p 0 30f
cw_qb_n qb_n 0 30f
cw_sum_ap sum_ap 0 20f
cw_sum_an sum_an 0 20f
cw_sum_bp sum_bp 0 20f
cw_sum_bn sum_bn 0 20f

* The first step of the transient operating point below turned NaN at ff_cold, and 1 Gohm from
* every node to ground (a nanoampere's drop at most) cured it only until the dummies changed.
.option rshunt=1e9 method=gear

.control
* Newton iterations from zero turn the HBT thermal nodes to NaN with these loads, and gmin
* stepping then fails or not with the order of the netlist. The operating point comes from a
* transient with static sources instead, 60 ns for the 7 pF bias line of each dfe_half.
* Whether that transient turns NaN still changes with the step and the netlist, and 50 ps
* starts the four corners, the CI crossing and ss_fastpass_hot.
optran 0 0 0 50p 60n 0
tran 1p 2.4n 0 2p

let failed = 0
let delay_a = vector(2)
let delay_b = vector(2)
let skew = vector(2)
let edge_a = vector(2)
let edge_b = vector(2)
let power = vector(2)
let de = v(ep) - v(en)
let do = v(op) - v(on)
let da = v(cka_p) - v(cka_n)
let db = v(ckb_p) - v(ckb_n)
let sa = deriv(da)
let sb = deriv(db)
let pw = -(i(vccs) * v(vccs) + i(vdds) * v(vdds))

* one window a swap state, from 0.4 ns with the swap off and from 2.0 ns with it on
* The swap-on window starts 1.2 ns after the swap. 0.4 ns after it the select lines were still
* settling at ss_hot, and the edges there were 22.8 against 27.8 mV/ps once settled.
let s = 0
while s < 2
  let wfrom = 400p + s*1600p
  let wto = wfrom + 350p

  * reference edges: even rising and odd falling
  let te = -1
  let to_edge = -1
  meas tran te when de=0 rise=1 td=$&wfrom
  meas tran to_edge when do=0 fall=1 td=$&wfrom

  * output crossings, searched from the even edge
  let tar = -1
  let taf = -1
  let tbr = -1
  let tbf = -1
  meas tran tar when da=0 rise=1 td=$&te
  meas tran taf when da=0 fall=1 td=$&te
  meas tran tbr when db=0 rise=1 td=$&te
  meas tran tbf when db=0 fall=1 td=$&te
  if te < 0 or to_edge < 0 or tar < 0 or taf < 0 or tbr < 0 or tbf < 0
    let failed = failed + 1
  end

  * slopes at the crossings, the slower of rising and falling, in mV/ps
  let sar = 0
  let saf = 0
  let sbr = 0
  let sbf = 0
  meas tran sar find sa at=$&tar
  meas tran saf find sa at=$&taf
  meas tran sbr find sb at=$&tbr
  meas tran sbf find sb at=$&tbf
  if sar <= 0 or saf >= 0 or sbr <= 0 or sbf >= 0
    let failed = failed + 1
  end

  * delays from the path each output takes, skew of the odd output over the even one
  if s = 0
    let delay_a[0] = 1e12 * (tar - te)
    let delay_b[0] = 1e12 * (tbr - to_edge)
    let skew[0] = 1e12 * (tbr - tar) - 100
  else
    let delay_a[1] = 1e12 * (tar - to_edge)
    let delay_b[1] = 1e12 * (tbr - te)
    let skew[1] = 1e12 * (tar - tbr) - 100
  end
  let edge_a[s] = 1e-9 * (sar - saf - abs(sar + saf)) / 2
  let edge_b[s] = 1e-9 * (sbr - sbf - abs(sbr + sbf)) / 2

  let pavg = -1
  meas tran pavg avg pw from=$&wfrom to=$&wto
  if pavg < 0
    let failed = failed + 1
  end
  let power[s] = 1e3 * pavg
  let s = s + 1
end

* largest voltage across any lv device of clkswap over the whole run: its nodes against the
* gnd bulk, the switch drains against their gates, and the driver nodes against vdd
let lv = vector(11)
let lv[0] = vecmax(v(xswap.k0))
let lv[1] = vecmax(v(xswap.k1))
let lv[2] = vecmax(v(xswap.ta))
let lv[3] = vecmax(v(xswap.tb))
let lv[4] = vecmax(v(ibs))
let lv[5] = vecmax(v(xswap.swapb))
let lv[6] = vecmax(abs(v(xswap.k0) - v(xswap.g0)))
let lv[7] = vecmax(abs(v(xswap.k1) - v(xswap.g1)))
let lv[8] = vecmax(abs(v(xswap.ta) - v(ibs)))
let lv[9] = vecmax(v(vdds) - v(xswap.pg0))
let lv[10] = vecmax(v(vdds) - v(xswap.pg1))

* select levels in each state
meas tran sel0_off find v(xswap.sel0) at=700p
meas tran sel1_off find v(xswap.sel1) at=700p
meas tran sel0_on find v(xswap.sel0) at=2300p
meas tran sel1_on find v(xswap.sel1) at=2300p

if failed > 0
  echo error: no figures printed after $&failed failed measurements
  quit 1
end
let d = delay_a[0]
echo delay_a_swap0_ps = $&d
let d = delay_b[0]
echo delay_b_swap0_ps = $&d
let d = delay_a[1]
echo delay_a_swap1_ps = $&d
let d = delay_b[1]
echo delay_b_swap1_ps = $&d
let d = skew[0]
echo skew_swap0_ps = $&d
let d = skew[1]
echo skew_swap1_ps = $&d
let d = edge_a[0]
echo edge_a_swap0_mv_per_ps = $&d
let d = edge_b[0]
echo edge_b_swap0_mv_per_ps = $&d
let d = edge_a[1]
echo edge_a_swap1_mv_per_ps = $&d
let d = edge_b[1]
echo edge_b_swap1_mv_per_ps = $&d
let ea = vecmin(edge_a)
let eb = vecmin(edge_b)
let d = (ea + eb - abs(ea - eb)) / 2
echo edge_min_mv_per_ps = $&d
let d = power[0]
echo power_swap0_mw = $&d
let d = power[1]
echo power_swap1_mw = $&d
echo select_high_v = $&sel0_off
echo select_low_v = $&sel1_off
let d = sel0_on - sel1_on
echo select_swapped_difference_v = $&d
echo lv maxima: k0 k1 ta tb ib swapb, switch k0 k1 and tail drain to gate, vdd over pg0 pg1: $&lv
let d = vecmax(lv)
echo lv_max_v = $&d
shell python3 $ROOT/bench/cputime.py --ngspice
.endc
.end

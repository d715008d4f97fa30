* trim: odd-path delay of clkbuf through clkswap into the lane's clock inputs, codes 0 to 15 in one run

.param fclk = 5g

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iibb vdd ibb 100u
iibs vdd ibs 100u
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

* The trim code counts up from 0 and each code is read on one clock cycle, code 0 on the two
* cycles at 1.03 and 1.23 ns, after the clock's start. A code edge comes 170 ps after the last
* cka crossing read, and the code is read at the cka crossing 430 ps after its edge. Codes 13 to
* 15 get 630 ps, code 4 830 ps, code 12 1030 ps and code 8 1430 ps, because after the edges of
* bits 2 and 3 and near the top of the range the delay still moves by 0.003 to 0.01 ps between
* 430 ps and 1 ns.
vt0 trim0 0 pwl(0 0 1385p 0 1415p {vdd} 1985p {vdd} 2015p 0 2585p 0 2615p {vdd}
+ 3185p {vdd} 3215p 0 4185p 0 4215p {vdd} 4785p {vdd} 4815p 0 5385p 0 5415p {vdd}
+ 5985p {vdd} 6015p 0 7585p 0 7615p {vdd} 8185p {vdd} 8215p 0 8785p 0 8815p {vdd}
+ 9385p {vdd} 9415p 0 10585p 0 10615p {vdd} 11385p {vdd} 11415p 0 12185p 0 12215p {vdd})
vt1 trim1 0 pwl(0 0 1985p 0 2015p {vdd} 3185p {vdd} 3215p 0 4785p 0 4815p {vdd}
+ 5985p {vdd} 6015p 0 8185p 0 8215p {vdd} 9385p {vdd} 9415p 0 11385p 0 11415p {vdd})
vt2 trim2 0 pwl(0 0 3185p 0 3215p {vdd} 5985p {vdd} 6015p 0 9385p 0 9415p {vdd})
vt3 trim3 0 pwl(0 0 5985p 0 6015p {vdd})
* vswap only places a breakpoint every 400 ps. After 540 steps of 2 ps without one the time had
* drifted 5.7e-22 s short of the stop time, and ngspice failed on a last step of that size at
* ss_hot. Each breakpoint restarts the steps small and at first order, which moved a crossing
* within 30 ps after it by up to 0.01 ps. The breakpoints therefore sit 50 ps after every
* second cka crossing, halfway to the next crossing of either clock, and the code edges 30 ps
* before a cka crossing that is never read, so every cycle read sees the same steps.
vswap swap 0 pwl(0 0 80p 0 480p 0 880p 0 1280p 0 1680p 0 2080p 0 2480p 0 2880p 0 3280p 0
+ 3680p 0 4080p 0 4480p 0 4880p 0 5280p 0 5680p 0 6080p 0 6480p 0 6880p 0 7280p 0 7680p 0
+ 8080p 0 8480p 0 8880p 0 9280p 0 9680p 0 10080p 0 10480p 0 10880p 0 11280p 0 11680p 0
+ 12080p 0 12480p 0 12880p 0)

* dividers released early, so that they run as they do during calibration
vrst rst_src 0 pwl(0 0 50p 0 80p {vdd})
rrst rst_src rst_n 500

* clock path
xbuf ckinp ckinn cke_p cke_n cko_p cko_n trim3 trim2 trim1 trim0 ibb vcc vdd 0 clkbuf
xswap cke_p cke_n cko_p cko_n swap cka_p cka_n ckb_p ckb_n ibs vcc vdd 0 clkswap

* lane wires
cw_ckinp ckinp 0 20f
cw_ckinn ckinn 0 20f
cw_cke_p cke_p 0 10f
cw_cke_n cke_n 0 10f
cw_cko_p cko_p 0 10f
cw_cko_n cko_n 0 10f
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

* The first step of the transient operating point below turned NaN at ff_cold and ss_hot with
* trapezoidal integration. Gear integration and 1 Gohm from every node to ground (a nanoampere's
* drop at most) start it at every corner.
.option rshunt=1e9 method=gear

.control
* each code's cycles are read from 100 ps before its first cka crossing on
compose starts values 0.93e-9 1.73e-9 2.33e-9 2.93e-9 3.93e-9 4.53e-9 5.13e-9 5.73e-9 7.33e-9 7.93e-9 8.53e-9 9.13e-9 10.33e-9 11.13e-9 11.93e-9 12.73e-9
compose reads values 2 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let delay = vector(16)
let failed = 0
* Newton iterations from zero turn the HBT thermal nodes to NaN with these loads, and gmin
* stepping then fails or not with the order of the netlist. The operating point comes from a
* transient with static sources instead, 60 ns for the 7 pF bias line of each dfe_half. Steps
* of 100 ps leave every node within 0.5 mV and every HBT within 0.1 mK of the operating point
* from 50 ps steps at the four corners, while steps of 200 ps turned NaN at ss_cold.
optran 0 0 0 100p 60n 0
tran 1p 13n 0 2p

* Each rising crossing of cka read is paired with the next ckb rising crossing and measured as
* one interval, because a time that meas returns keeps only 0.01 ps at 13 ns.
let da = v(cka_p) - v(cka_n)
let db = v(ckb_p) - v(ckb_n)
let k = 0
while k < 16
  let from = starts[k]
  let ncycle = reads[k]
  let sum = 0
  let cycles = vector(ncycle)
  let j = 1
  while j <= ncycle
    let ta = -1
    meas tran ta when da=0 rise=$&j td=$&from
    let after = ta + 50p
    let gap = -1
    meas tran gap trig da val=0 rise=$&j td=$&from targ db val=0 rise=1 td=$&after
    if ta < 0 or gap < 0
      let failed = failed + 1
    end
    let sum = sum + gap
    let cycles[j-1] = 1e12 * (gap - 100p)
    let j = j + 1
  end
  let dk = 1e12 * (sum / ncycle - 100p)
  let delay[k] = dk
  echo code $&k delay_ps $&dk cycles $&cycles
  let k = k + 1
end

* steps from code to code
let step = delay[1,15] - delay[0,14]
if failed > 0
  echo error: no figures printed after $&failed missing crossings
  quit 1
else
  let step_max = vecmax(step)
  let step_min = vecmin(step)
  let span = delay[15] - delay[0]
  let skew8 = delay[8]
  echo step_max_ps = $&step_max
  echo step_min_ps = $&step_min
  echo span_ps = $&span
  echo skew_code8_ps = $&skew8
end
shell python3 $ROOT/bench/cputime.py --ngspice
.endc
.end

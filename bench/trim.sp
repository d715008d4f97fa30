* trim: odd-path delay of clkbuf through clkswap against the trim code

.param code = 0
.param fclk = 5g
.param ccouple = 10p

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iibb vdd ibb 100u
iibs vdd ibs 100u

* 5 GHz clock, 1.2 Vppd open circuit, 50 ohm a side, AC-coupled
vsp sp 0 sin(0 0.3 {fclk})
vsn sn 0 sin(0 -0.3 {fclk})
rsp sp sq 50
rsn sn sr 50
csp sq ckp {ccouple}
csn sr ckn {ccouple}

* The coupling capacitors start with the AC part of their steady-state charge (0.3 V times
* Xc over the 100 ohm loop a side). Started from zero they would hold a differential offset of
* about 19 mV that decays over 1 ns and skews the odd path by about 1 ps.
.ic v(sq)={-0.3/(6.2832*fclk*ccouple*100)} v(sr)={0.3/(6.2832*fclk*ccouple*100)}

* trim code and swap
vt3 trim3 0 {vdd*floor(code/8)}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 trim0 0 {vdd*(code-2*floor(code/2))}
vswap swap 0 0

xbuf ckp ckn ep en op on trim3 trim2 trim1 trim0 ibb vcc vdd 0 clkbuf
xswap ep en op on swap ckap ckan ckbp ckbn ibs vcc vdd 0 clkswap
xloada ckap ckan lane_clock_load
xloadb ckbp ckbn lane_clock_load

* Stand-in for the three clock inputs on each output (dfe_half, err_latch, cml_div), each an
* emitter-follower base of 20 fF and 100 um of wire (20 fF) a side.
.subckt lane_clock_load p n
cdfep p 0 40f
cdfen n 0 40f
cerrp p 0 40f
cerrn n 0 40f
cdivp p 0 40f
cdivn n 0 40f
.ends lane_clock_load

.control
let ncycle = 2
let delay = vector(16)
let failed = 0
let k = 0
while k < 16
  alterparam code = $&k
  reset
  tran 1p 0.58n 0 2p

  * rising crossings of cka after 0.2 ns, each paired with the next ckb rising crossing
  let da = v(ckap) - v(ckan)
  let db = v(ckbp) - v(ckbn)
  let sum = 0
  let j = 1
  while j <= ncycle
    let ta = -1
    meas tran ta when da=0 rise=$&j td=0.2n
    let tstart = ta + 50p
    let tb = -1
    meas tran tb when db=0 rise=1 td=$&tstart
    if ta < 0 or tb < 0
      let failed = failed + 1
    end
    let sum = sum + tb - ta
    let j = j + 1
  end
  let dk = 1e12 * (sum / ncycle - 100p)
  let delay[k] = dk
  echo code $&k delay_ps $&dk
  let k = k + 1
end

* steps from code to code
let step = delay[1,15] - delay[0,14]
if failed > 0
  echo error: no figures printed after $&failed missing crossings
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

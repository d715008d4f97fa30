* tb_clkswap: clock swap in both states, driven by clkbuf at trim code 8

.param swapon = 0
.param fclk = 5g
.param ccouple = 10p

* supplies and bias, clkswap on its own supply sources
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccs vccs 0 {vcc}
vdds vdds 0 {vdd}
iibb vdd ibb 100u
iibs vdds ibs 100u

* 5 GHz clock, 1.2 Vppd open circuit, 50 ohm a side, AC-coupled
vsp sp 0 sin(0 0.3 {fclk})
vsn sn 0 sin(0 -0.3 {fclk})
rsp sp sq 50
rsn sn sr 50
csp sq ckp {ccouple}
csn sr ckn {ccouple}

* Start the coupling capacitors at their steady-state AC charge to avoid a slow input offset.
.ic v(sq)={-0.3/(6.2832*fclk*ccouple*100)} v(sr)={0.3/(6.2832*fclk*ccouple*100)}

* trim code 8 and the swap level
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vswap swap 0 {vdd*swapon}

xbuf ckp ckn ep en op on trim3 trim2 trim1 trim0 ibb vcc vdd 0 clkbuf
xswap ep en op on swap ckap ckan ckbp ckbn ibs vccs vdds 0 clkswap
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
let failed = 0
let delay_a = vector(2)
let delay_b = vector(2)
let skew = vector(2)
let edge_a = vector(2)
let edge_b = vector(2)
let power = vector(2)
let s = 0
while s < 2
  alterparam swapon = $&s
  reset
  tran 1p 0.75n 0 2p

  let de = v(ep) - v(en)
  let do = v(op) - v(on)
  let da = v(ckap) - v(ckan)
  let db = v(ckbp) - v(ckbn)
  let sa = deriv(da)
  let sb = deriv(db)

  * reference edges: even rising and odd falling after 0.4 ns
  let te = -1
  let to = -1
  meas tran te when de=0 rise=1 td=0.4n
  meas tran to when do=0 fall=1 td=0.4n

  * output crossings, searched from the even edge
  let tar = -1
  let taf = -1
  let tbr = -1
  let tbf = -1
  meas tran tar when da=0 rise=1 td=$&te
  meas tran taf when da=0 fall=1 td=$&te
  meas tran tbr when db=0 rise=1 td=$&te
  meas tran tbf when db=0 fall=1 td=$&te
  if te < 0 or to < 0 or tar < 0 or taf < 0 or tbr < 0 or tbf < 0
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
    let delay_b[0] = 1e12 * (tbr - to)
    let skew[0] = 1e12 * (tbr - tar) - 100
  else
    let delay_a[1] = 1e12 * (tar - to)
    let delay_b[1] = 1e12 * (tbr - te)
    let skew[1] = 1e12 * (tar - tbr) - 100
  end
  let edge_a[s] = 1e-9 * (sar - saf - abs(sar + saf)) / 2
  let edge_b[s] = 1e-9 * (sbr - sbf - abs(sbr + sbf)) / 2

  let pw = -(i(vccs) * v(vccs) + i(vdds) * v(vdds))
  let pavg = -1
  meas tran pavg avg pw from=0.35n to=0.75n
  if pavg < 0
    let failed = failed + 1
  end
  let power[s] = 1e3 * pavg

  let pwbuf = -(i(vcc) * v(vcc) + i(vdd) * v(vdd))
  let pbuf = -1
  meas tran pbuf avg pwbuf from=0.35n to=0.75n
  if pbuf < 0
    let failed = failed + 1
  end
  let s = s + 1
end

if failed > 0
  echo error: no figures printed after $&failed failed measurements
else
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
  let d = 1e3 * pbuf
  echo power_clkbuf_mw = $&d
end
shell python3 $ROOT/bench/cputime.py --ngspice
.endc
.end

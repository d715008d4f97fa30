* tb_err_latch: threshold against code, clock to q and power of err_latch

.param code=0
.param ramp_start=-0.04 ramp_rate=40e6
.param toggle_low=0 toggle_high=0
.param input_cm={vcc-0.25}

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

* supplies
vcc vcc 0 {vcc}
vcc_dut vcc_dut 0 {vcc}
vdd vdd 0 {vdd}
iib vdd ib 100u

* threshold code
vdlev5 dlev5 0 {vdd*floor(code/32)}
vdlev4 dlev4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vdlev3 dlev3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vdlev2 dlev2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vdlev1 dlev1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vdlev0 dlev0 0 {vdd*(code-2*floor(code/2))}

* 5 GHz CML clock from 150 ohm, rising crossings at 15 ps + k 200 ps
vckp ckp_source 0 pulse({vcc-0.35} {vcc-0.05} 0 30p 30p 70p 200p)
vckn ckn_source 0 pulse({vcc-0.05} {vcc-0.35} 0 30p 30p 70p 200p)
rckp ckp_source ckp 150
rckn ckn_source ckn 150
cw_ckp ckp 0 20f
cw_ckn ckn 0 20f

* input: a slow ramp on every other sample, below zero on the samples between
* Alternating the sign keeps both preamplifier devices near the same average power, as random data does.
* A plain ramp leaves them heated unequally for the 5 ns thermal time constant and moves the threshold.
bramp ramp 0 v = {ramp_start} + {ramp_rate}*time
vsign sign 0 pulse(-1 1 100p 30p 30p 170p 400p)
vtoggle toggle 0 pulse({toggle_low} {toggle_high} 100p 30p 30p 170p 400p)
bdiff diff 0 v = 0.5*v(ramp)*(1+v(sign)) - 0.5*(abs(v(ramp))+0.02)*(1-v(sign)) + v(toggle)
bsp sp_source 0 v = {input_cm} + 0.5*v(diff)
bsn sn_source 0 v = {input_cm} - 0.5*v(diff)
rsp sp_source sp 300
rsn sn_source sn 300
csp sp 0 40f
csn sn 0 40f

xdut sp sn ckp ckn qp qn dlev5 dlev4 dlev3 dlev2 dlev1 dlev0 ib vcc_dut vdd 0 err_latch
xload qp qn vcc 0 demux_input_stub

.control
set num_threads=1

* threshold: coarse ramp at 16 mV a positive sample, then fine ramp at 2 mV
* Positive samples sit at 215 ps + k 400 ps, where the sign source is high.
foreach code_value 0 32 63
  alterparam code = $code_value
  alterparam toggle_low = 0
  alterparam toggle_high = 0
  alterparam ramp_start = -0.04
  alterparam ramp_rate = 40e6
  reset
  tran 4p 6.4n
  let q_diff = v(qp)-v(qn)
  meas tran coarse_flip when q_diff=0 rise=1 from=0.6n
  let coarse_edge = 215p + 400p*floor((coarse_flip - 215p)/400p)
  let fine_start = -0.04 + 40e6*coarse_edge - 0.032
  set fine_start_value = $&fine_start
  alterparam ramp_start = $fine_start_value
  alterparam ramp_rate = 5e6
  reset
  tran 4p 10.4n
  let q_diff = v(qp)-v(qn)
  meas tran fine_flip when q_diff=0 rise=1 from=0.6n
  let fine_edge = 215p + 400p*floor((fine_flip - 215p)/400p)
  let threshold_mv = 1000*($fine_start_value + 5e6*(fine_edge - 200p))
  echo err_threshold_code{$code_value}_mv = $&threshold_mv
end

* clock to q and power at full threshold with a toggling input
alterparam code = 63
alterparam ramp_start = 0
alterparam ramp_rate = 0
alterparam toggle_low = -0.1
alterparam toggle_high = 0.35
reset
tran 1p 3.2n
let q_diff = v(qp)-v(qn)
let clock_diff = v(ckp)-v(ckn)
meas tran clock_rise when clock_diff=0 rise=10
meas tran q_rise when q_diff=0 rise=1 from=clock_rise
meas tran clock_rise2 when clock_diff=0 rise=11
meas tran q_fall when q_diff=0 fall=1 from=clock_rise2
let ck_to_q_ps = 1e12*((q_rise - clock_rise) + (q_fall - clock_rise2))/2
let supply_power = -v(vcc_dut)*i(vcc_dut) + 100e-6*v(vdd)
meas tran average_power avg supply_power from=1.0n to=3.0n
let power_mw = 1000*average_power
echo "err_ck_to_q_ps = $&ck_to_q_ps"
echo "err_power_mw = $&power_mw"
shell python3 $ROOT/bench/cputime.py --ngspice
.endc
.end

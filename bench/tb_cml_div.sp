* tb_cml_div: reset release, frequencies, quadrature, power and start phase of cml_div

* stand-in for a demultiplexer clock pin (a follower pair, 10k on c2 and 15k on c4)
.subckt demux_pin_load inp inn vcc gnd load=10k
xqp vcc inp ep gnd npn13G2 Nx=1
xqn vcc inn en gnd npn13G2 Nx=1
rep ep gnd {load}
ren en gnd {load}
.ends demux_pin_load

* stand-in for a cml2cmos input, with its 100 um of wire
.subckt converter_load inp inn vcc gnd
xqp vcc inp ep gnd npn13G2 Nx=1
xqn vcc inn en gnd npn13G2 Nx=1
rep ep gnd 15k
ren en gnd 15k
cwp inp gnd 20f
cwn inn gnd 20f
.ends converter_load

* supplies, with the stand-in loads on their own vcc so that power covers the divider alone
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccl vccl 0 {vcc}
iib vdd ib 100u

* cka as a CML clock through 150 ohm, rising through zero at 0 modulo 200 ps
vckp ckp_src 0 pulse({vcc-0.3} {vcc} 185p 30p 30p 70p 200p)
vckn ckn_src 0 pulse({vcc} {vcc-0.3} 185p 30p 30p 70p 200p)
rckp ckp_src ckp 150
rckn ckn_src ckn 150

* rst_n released four times, 25, 75, 125 and 175 ps after a cka rising edge, and asserted
* again 850 ps after each release
vrst rst_src 0 pwl(0 0 1410p 0 1440p {vdd} 2260p {vdd} 2290p 0
+ 3460p 0 3490p {vdd} 4310p {vdd} 4340p 0
+ 5510p 0 5540p {vdd} 6360p {vdd} 6390p 0
+ 7560p 0 7590p {vdd})
rrst rst_src rst_n 500

xdiv ckp ckn rst_n c2ip c2in c2qp c2qn c4ip c4in c4qp c4qn ib vcc vdd 0 cml_div

* c2q to demux A and the error demux, c2i to demux B
xlq2a c2qp c2qn vccl 0 demux_pin_load
xlq2e c2qp c2qn vccl 0 demux_pin_load
xli2b c2ip c2in vccl 0 demux_pin_load
cw_c2qp c2qp 0 40f
cw_c2qn c2qn 0 40f
cw_c2ip c2ip 0 30f
cw_c2in c2in 0 30f

* c4q to demux A, the error demux and a converter, c4i to demux B and a converter
xlq4a c4qp c4qn vccl 0 demux_pin_load load=15k
xlq4e c4qp c4qn vccl 0 demux_pin_load load=15k
xlq4c c4qp c4qn vccl 0 converter_load
xli4b c4ip c4in vccl 0 demux_pin_load load=15k
xli4c c4ip c4in vccl 0 converter_load
cw_c4qp c4qp 0 40f
cw_c4qn c4qn 0 40f
cw_c4ip c4ip 0 30f
cw_c4in c4in 0 30f

* An ideal bias source drives the diode's gate line far off in the first operating point
* iterations and the HBT thermal nodes then turn to NaN, so the operating point starts at 0.68 V.
.nodeset v(ib)=0.68

.control
tran 4p 9.6n

let c2i = v(c2ip)-v(c2in)
let c2q = v(c2qp)-v(c2qn)
let c4i = v(c4ip)-v(c4in)
let c4q = v(c4qp)-v(c4qn)

* held before each release, then the first rise of every output against the cka edge that
* starts the dividers, which is the last cka rising edge before c2i rises
let release = vector(4)
let held = vector(4)
let levels = vector(4)
let starts = vector(16)
let k = 0
while k < 4
  let release[k] = 1425p + k*2050p
  let edge = 1600p + k*2000p
  let from = release[k] - 350p
  let to = release[k]
  meas tran held_c2i pp c2i from=$&from to=$&to
  meas tran held_c2q pp c2q from=$&from to=$&to
  meas tran held_c4i pp c4i from=$&from to=$&to
  meas tran held_c4q pp c4q from=$&from to=$&to
  let levels[0] = held_c2i
  let levels[1] = held_c2q
  let levels[2] = held_c4i
  let levels[3] = held_c4q
  let held[k] = vecmax(levels)
  meas tran rise_c2i when c2i=0 rise=1 td=$&to
  meas tran rise_c2q when c2q=0 rise=1 td=$&to
  meas tran rise_c4i when c4i=0 rise=1 td=$&to
  meas tran rise_c4q when c4q=0 rise=1 td=$&to
  let start_edge = 200p*floor(rise_c2i/200p)
  let starts[k] = 1e12*(rise_c2i - start_edge)
  let starts[k+4] = 1e12*(rise_c2q - start_edge)
  let starts[k+8] = 1e12*(rise_c4i - start_edge)
  let starts[k+12] = 1e12*(rise_c4q - start_edge)
  let offset_ps = 1e12*(release[k] - edge + 200p)
  let start_periods = (start_edge - edge)/200p
  let c2i_start_ps = starts[k]
  let c2q_start_ps = starts[k+4]
  let c4i_start_ps = starts[k+8]
  let c4q_start_ps = starts[k+12]
  echo "release_offset_ps_$&k = $&offset_ps"
  echo "start_periods_$&k = $&start_periods"
  echo "c2i_start_ps_$&k = $&c2i_start_ps"
  echo "c2q_start_ps_$&k = $&c2q_start_ps"
  echo "c4i_start_ps_$&k = $&c4i_start_ps"
  echo "c4q_start_ps_$&k = $&c4q_start_ps"
  let k = k + 1
end
let held_swing_mv = 1000*vecmax(held)
let spread = vector(4)
let k = 0
while k < 4
  let one = starts[4*k,4*k+3]
  let spread[k] = vecmax(one) - vecmin(one)
  let k = k + 1
end
let start_spread_ps = vecmax(spread)
echo "held_swing_mv = $&held_swing_mv"
echo "start_spread_ps = $&start_spread_ps"

* frequency and quadrature after the last release
meas tran c2i_a when c2i=0 rise=1 td=8.0n
meas tran c2i_b when c2i=0 rise=3 td=8.0n
meas tran c4i_a when c4i=0 rise=1 td=8.0n
meas tran c4i_b when c4i=0 rise=2 td=8.0n
meas tran c2q_a when c2q=0 rise=1 td=8.0n
meas tran c4q_a when c4q=0 rise=1 td=8.0n
let c2_freq_ghz = 2e-9/(c2i_b - c2i_a)
let c4_freq_ghz = 1e-9/(c4i_b - c4i_a)
let c2q_lag_ps = 1e12*(c2q_a - c2i_a)
let c4q_lag_ps = 1e12*(c4q_a - c4i_a)
echo "c2_freq_ghz = $&c2_freq_ghz"
echo "c4_freq_ghz = $&c4_freq_ghz"
echo "c2q_lag_ps = $&c2q_lag_ps"
echo "c4q_lag_ps = $&c4q_lag_ps"

* output levels over one 1.25 GHz period
meas tran c2i_high max v(c2ip) from=8.6n to=9.4n
meas tran c2i_low min v(c2ip) from=8.6n to=9.4n
meas tran c2q_low min v(c2qp) from=8.6n to=9.4n
meas tran c4i_high max v(c4ip) from=8.6n to=9.4n
meas tran c4i_low min v(c4ip) from=8.6n to=9.4n
meas tran c4q_low min v(c4qp) from=8.6n to=9.4n
let c2i_swing_mv = 1000*(c2i_high - c2i_low)
let c2q_swing_mv = 1000*(c2i_high - c2q_low)
let c4i_swing_mv = 1000*(c4i_high - c4i_low)
let c4q_swing_mv = 1000*(c4i_high - c4q_low)
echo "c2i_swing_mv = $&c2i_swing_mv"
echo "c2q_swing_mv = $&c2q_swing_mv"
echo "c4i_swing_mv = $&c4i_swing_mv"
echo "c4q_swing_mv = $&c4q_swing_mv"

* power over the same period, bias current included
let supply = -(v(vcc)*i(vcc) + v(vdd)*i(vdd))
meas tran supply_avg avg supply from=8.6n to=9.4n
let power_mw = 1000*supply_avg
echo "power_mw = $&power_mw"
shell python3 $ROOT/bench/cputime.py --ngspice
.endc
.end

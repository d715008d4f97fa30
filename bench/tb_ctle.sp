* tb_ctle: CTLE peaking, gain and input capacitance over the 8 codes

* stand-in for the main-pair inputs of both dfe_half and 100 um of wire
.subckt dfe_input_stand_in inp inn vcc gnd
xqa1 vcc inp ea gnd npn13G2 Nx=4
xqa2 vcc inn ea gnd npn13G2 Nx=4
itaila ea gnd 2m
xqb1 vcc inp eb gnd npn13G2 Nx=4
xqb2 vcc inn eb gnd npn13G2 Nx=4
itailb eb gnd 2m
cwp inp gnd 20f
cwn inn gnd 20f
.ends dfe_input_stand_in

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vdd ib 100u

* code pins
vc2 ctle2 0 0
vc1 ctle1 0 0
vc0 ctle0 0 0

* source, 50 ohm a side, AC-coupled as from the far end
vsp srcp 0 dc 0 ac 1
vsn srcn 0 dc 0 ac 1 180
rsp srcp cp 50
rsn srcn cn 50
ccp cp padp 10n
ccn cn padn 10n

* pads, termination and CTLE
xterm padp padn vcc 0 rx_term
visp padp inp 0
visn padn inn 0
xctle inp inn outp outn ctle2 ctle1 ctle0 ib vcc vdd 0 ctle
xload outp outn vcc_load 0 dfe_input_stand_in
vcc_load vcc_load 0 {vcc}

.control
op
let power_mw = -(i(vcc)*v(vcc) + i(vdd)*v(vdd))*1e3
let tap_v = v(xterm.tap)
let out_cm_v = (v(outp)+v(outn))/2
let tail_drain_v = v(xctle.ep)
let ib_v = v(ib)
print power_mw tap_v out_cm_v tail_drain_v ib_v

* code levels are taken here, because v(vdd) reads zero in the ac plots
let code_high = v(vdd)
set vhigh = "$&code_high"

foreach code 0 1 2 3 4 5 6 7
  let g2 = floor($code/4)*$vhigh
  let g1 = (floor($code/2) - 2*floor($code/4))*$vhigh
  let g0 = ($code - 2*floor($code/2))*$vhigh
  alter vc2 dc = $&g2
  alter vc1 dc = $&g1
  alter vc0 dc = $&g0
  ac lin 3 10meg 5g
  let gain = db(v(outp,outn)/v(inp,inn))
  let dc_gain_c{$code}_db = gain[0]
  let gain_5g_c{$code}_db = gain[2]
  let peaking_c{$code}_db = gain[2] - gain[0]
  let cin_c{$code}_ff = imag(i(visp)/v(inp))[2]/(2*pi*5e9)*1e15
  print dc_gain_c{$code}_db gain_5g_c{$code}_db peaking_c{$code}_db cin_c{$code}_ff
end
shell python3 $ROOT/bench/cputime.py --ngspice
.endc
.end

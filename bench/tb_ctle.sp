* tb_ctle: CTLE peaking, gain and input capacitance over the 8 codes

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref ib ib_dfea ib_dfeb ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare
+ ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare
+ ib_spare ib_spare ib_spare vdd 0 rx_bias
* The unused mirror outputs must be loaded, because a floating one leaves the gate line without a direct operating point.
xmspare ib_spare ib_spare 0 0 sg13_lv_nmos w=80u l=0.5u ng=16 ; 20 outputs of 100 uA
.nodeset v(iref)=0.56 v(xbias.pref)=0.54 v(ib)=0.7 v(ib_dfea)=0.43 v(ib_dfeb)=0.43 v(ib_spare)=0.59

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

* both dfe_half inputs on 200 um of wire, as in the lane, with their clocks and tap inputs held
vcc_load vcc_load 0 {vcc}
vckp ckp_source 0 {vcc-0.05}
vckn ckn_source 0 {vcc-0.35}
rckp ckp_source ckp 150
rckn ckn_source ckn 150
vtap_p tp 0 {vcc-0.13}
vtap_n tn 0 {vcc-0.39}
vhigh high 0 {vdd}
cw_ctle_p outp 0 40f
cw_ctle_n outn 0 40f
xdfe_a outp outn tp tn tp tn ckp ckn qa_p qa_n sum_a_p sum_a_n
+ high 0 0 0 0 0 0 0 0 0 0 ib_dfea vcc_load vdd 0 dfe_half
xdfe_b outp outn tn tp tn tp ckn ckp qb_p qb_n sum_b_p sum_b_n
+ high 0 0 0 0 0 0 0 0 0 0 ib_dfeb vcc_load vdd 0 dfe_half

.control
op
let power_mw = (-i(vcc)*v(vcc) + 100e-6*v(vdd))*1e3
let tap_v = v(xterm.tap)
let out_cm_v = (v(outp)+v(outn))/2
let emitter_v = v(xctle.ep)
let tail_drain_v = v(xctle.tail_p)
let ib_v = v(ib)
print power_mw tap_v out_cm_v emitter_v tail_drain_v ib_v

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

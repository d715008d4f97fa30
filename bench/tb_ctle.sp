* tb_ctle: CTLE peaking, gain and input capacitance over the 8 codes

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref ib ib_dfea ib_dfeb ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare
+ ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare ib_spare
+ ib_spare ib_spare ib_spare vdd 0 rx_bias
* spare mirror outputs
xmspare ib_spare ib_spare 0 0 sg13_lv_nmos w=80u l=0.5u ng=16 ; 20 outputs of 100 uA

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

* start for the operating point
* At ss_hot with self-heating no operating point converges from zero. These node sets on the thermal
* nodes and bias lines come from bench/nodesets.py on this bench's DC temperature sweep from -45 to
* 105 C at ss_hot, and they serve as the start at every corner.
.nodeset v(ib)=0.747
.nodeset v(ib_dfea)=0.46
.nodeset v(ib_dfeb)=0.46
.nodeset v(ib_spare)=0.596
.nodeset v(iref)=0.631
.nodeset v(xbias.pref)=0.439
.nodeset v(xctle.mirror_drain)=0.283
.nodeset v(xctle.mirror_gate)=0.541
.nodeset v(xctle.xq1.t)=13.9
.nodeset v(xctle.xq2.t)=13.9
.nodeset v(xdfe_a.vbias)=1.34
.nodeset v(xdfe_a.xqclock_follower_n.t)=7.8
.nodeset v(xdfe_a.xqclock_follower_p.t)=6.26
.nodeset v(xdfe_a.xqmain_n.t)=6.65
.nodeset v(xdfe_a.xqmain_p.t)=6.93
.nodeset v(xdfe_a.xqmaster_clock_hold1.t)=3.92
.nodeset v(xdfe_a.xqmaster_clock_hold2.t)=3.92
.nodeset v(xdfe_a.xqmaster_clock_track1.t)=0.00165
.nodeset v(xdfe_a.xqmaster_clock_track2.t)=0.00165
.nodeset v(xdfe_a.xqmaster_hold_n.t)=6.56
.nodeset v(xdfe_a.xqmaster_hold_p.t)=0.00881
.nodeset v(xdfe_a.xqmaster_track_n.t)=0.000796
.nodeset v(xdfe_a.xqmaster_track_p.t)=0.000464
.nodeset v(xdfe_a.xqslave_clock_hold1.t)=0.00396
.nodeset v(xdfe_a.xqslave_clock_hold2.t)=0.00396
.nodeset v(xdfe_a.xqslave_clock_track1.t)=6.63
.nodeset v(xdfe_a.xqslave_clock_track2.t)=6.63
.nodeset v(xdfe_a.xqslave_hold_n.t)=0.00104
.nodeset v(xdfe_a.xqslave_hold_p.t)=8.32e-07
.nodeset v(xdfe_a.xqslave_track_n.t)=5.44
.nodeset v(xdfe_a.xqslave_track_p.t)=0.0058
.nodeset v(xdfe_a.xqtap1_cascode.t)=1.28
.nodeset v(xdfe_a.xqtap1_n.t)=0.00049
.nodeset v(xdfe_a.xqtap1_p.t)=0.875
.nodeset v(xdfe_a.xqtap2_cascode.t)=3.48e-05
.nodeset v(xdfe_a.xqtap2_n.t)=3.3e-07
.nodeset v(xdfe_a.xqtap2_p.t)=1.02e-05
.nodeset v(xdfe_b.vbias)=1.34
.nodeset v(xdfe_b.xqclock_follower_n.t)=6.26
.nodeset v(xdfe_b.xqclock_follower_p.t)=7.8
.nodeset v(xdfe_b.xqmain_n.t)=6.93
.nodeset v(xdfe_b.xqmain_p.t)=6.64
.nodeset v(xdfe_b.xqmaster_clock_hold1.t)=0.00159
.nodeset v(xdfe_b.xqmaster_clock_hold2.t)=0.00159
.nodeset v(xdfe_b.xqmaster_clock_track1.t)=3.74
.nodeset v(xdfe_b.xqmaster_clock_track2.t)=3.74
.nodeset v(xdfe_b.xqmaster_hold_n.t)=8.73e-05
.nodeset v(xdfe_b.xqmaster_hold_p.t)=0.00142
.nodeset v(xdfe_b.xqmaster_track_n.t)=2.92
.nodeset v(xdfe_b.xqmaster_track_p.t)=5.43
.nodeset v(xdfe_b.xqslave_clock_hold1.t)=6.65
.nodeset v(xdfe_b.xqslave_clock_hold2.t)=6.65
.nodeset v(xdfe_b.xqslave_clock_track1.t)=0.00361
.nodeset v(xdfe_b.xqslave_clock_track2.t)=0.00361
.nodeset v(xdfe_b.xqslave_hold_n.t)=0.00531
.nodeset v(xdfe_b.xqslave_hold_p.t)=5.4
.nodeset v(xdfe_b.xqslave_track_n.t)=0.000121
.nodeset v(xdfe_b.xqslave_track_p.t)=0.00133
.nodeset v(xdfe_b.xqtap1_cascode.t)=1.28
.nodeset v(xdfe_b.xqtap1_n.t)=0.874
.nodeset v(xdfe_b.xqtap1_p.t)=0.000489
.nodeset v(xdfe_b.xqtap2_cascode.t)=3.48e-05
.nodeset v(xdfe_b.xqtap2_n.t)=1.02e-05
.nodeset v(xdfe_b.xqtap2_p.t)=3.3e-07
.nodeset v(xterm.tap)=1.68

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

* rl: differential return loss of rx_term and ctle from 0.1 to 7.5 GHz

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

* port, 50 ohm a side, 2 V differential open circuit, so gamma = v(padp,padn) - 1
vsp srcp 0 dc 0 ac 1
vsn srcn 0 dc 0 ac 1 180
rsp srcp cp 50
rsn srcn cn 50
ccp cp padp 10n
ccn cn padn 10n

* receiver front end
xterm padp padn vcc 0 rx_term
xctle padp padn outp outn ctle2 ctle1 ctle0 ib vcc vdd 0 ctle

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

* pad and ESD alone, for the capacitance a side
xpad_only tpadp tpadn vcc 0 rx_term
vtp tsrcp 0 dc 0 ac 0.5
vtn tsrcn 0 dc 0 ac 0.5 180
ctp tsrcp tpadp 10n
ctn tsrcn tpadn 10n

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
.nodeset v(xpad_only.tap)=1.75
.nodeset v(xterm.tap)=1.68

.control
op
let code_high = v(vdd)
set vhigh = "$&code_high"

* sweep every code, keep the worst point in shell variables across the ac plots
set worst_db = 1000
set worst_ghz = 0
set worst_code = -1
foreach code 0 1 2 3 4 5 6 7
  let g2 = floor($code/4)*$vhigh
  let g1 = (floor($code/2) - 2*floor($code/4))*$vhigh
  let g0 = ($code - 2*floor($code/2))*$vhigh
  alter vc2 dc = $&g2
  alter vc1 dc = $&g1
  alter vc0 dc = $&g0
  ac lin 75 0.1g 7.5g
  let rl_db = -db(v(padp,padn) - 1)
  let rl_min = vecmin(rl_db)
  if rl_min < $worst_db
    set worst_db = "$&rl_min"
    set worst_code = $code
    let k = 0
    while k < length(rl_db)
      if rl_db[k] = rl_min
        let f_ghz = frequency[k]/1e9
        set worst_ghz = "$&f_ghz"
      end
      let k = k + 1
    end
  end
end

* total and pad-plus-ESD capacitance a side at 5 GHz, code 7
let w5 = 2*pi*5e9
let c_total_ff = 2*imag(-i(vsp)/v(padp,padn))[49]/w5*1e15
let c_pad_esd_ff = imag(-i(vtp)/v(tpadp))[49]/w5*1e15
print c_total_ff c_pad_esd_ff

echo "return_loss_db = $worst_db"
echo "rl_worst_freq_ghz = $worst_ghz"
echo "rl_worst_code = $worst_code"
shell python3 $ROOT/bench/cputime.py --ngspice
.endc
.end

* rl: differential return loss of rx_term and ctle from 0.1 to 7.5 GHz

* stand-in for the main-pair inputs of both dfe_half and 100 um of wire
.subckt rl_dfe_stand_in inp inn vcc gnd
xqa1 vcc inp ea gnd npn13G2 Nx=4
xqa2 vcc inn ea gnd npn13G2 Nx=4
itaila ea gnd 2m
xqb1 vcc inp eb gnd npn13G2 Nx=4
xqb2 vcc inn eb gnd npn13G2 Nx=4
itailb eb gnd 2m
cwp inp gnd 20f
cwn inn gnd 20f
.ends rl_dfe_stand_in

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vdd ib 100u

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
xload outp outn vcc 0 rl_dfe_stand_in

* pad and ESD alone, for the capacitance a side
xpad_only tpadp tpadn vcc 0 rx_term
vtp tsrcp 0 dc 0 ac 0.5
vtn tsrcn 0 dc 0 ac 0.5 180
ctp tsrcp tpadp 10n
ctn tsrcn tpadn 10n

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

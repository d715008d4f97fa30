* tb_cmos_div4: division, reset and power of cmos_div4

.param period=800p edge=30p swing=0.3
.param hi={vcc-0.15+swing/2} lo={vcc-0.15-swing/2}

* supplies, the divider on its own source
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
ibck vdd ibck 100u

* 1.25 GHz CML clock from the 850 ohm loads of cml_div's divide-by-4, through the word-clock converter
vckp srcckp 0 pulse({lo} {hi} 100p {edge} {edge} {period/2-edge} {period})
vckn srcckn 0 pulse({hi} {lo} 100p {edge} {edge} {period/2-edge} {period})
rckp srcckp ckp 850
rckn srcckn ckn 850
xcvck ckp ckn ck ibck vcc vdd 0 cml2cmos
* five cmos_demux14 clock pins and 200 um of wire
cckrest ck 0 60f

* reset held at start, released between clock edges, asserted again while running
vrst rst_n 0 pwl(0 0 2.03n 0 2.06n {vdd} 13.43n {vdd} 13.46n 0 18.03n 0 18.06n {vdd})

xdut ck rst_n clk312 vdut 0 cmos_div4

* word-clock fan-out: nine cmos_demux14 clk312 pins, the logic's clock pin and wire
cload clk312 0 80f

.control
tran 5p 24n
let half = v(vdd)[0]/2

* division and duty cycle
meas tran t_rise1 when v(clk312)=$&half rise=1 td=4n
meas tran t_fall1 when v(clk312)=$&half fall=1 td=$&t_rise1
meas tran t_rise3 when v(clk312)=$&half rise=3 td=4n
let division_ratio = (t_rise3 - t_rise1)/(2*800e-12)
let duty_cycle_pct = 100*(t_fall1 - t_rise1)/((t_rise3 - t_rise1)/2)

* clk312 held low in both resets, the second entered while clk312 was high
meas tran held_start max v(clk312) from=0.5n to=2.03n
meas tran held_running max v(clk312) from=14.5n to=18.03n
let held_max_v = held_start
if held_running gt held_start
  let held_max_v = held_running
end

* restart, in ck periods from the first falling edge of ck after release
meas tran t_first when v(clk312)=$&half rise=1 td=18.03n
meas tran t_clock when v(ck)=$&half fall=1 td=18.03n
let release_to_edge_cycles = (t_first - t_clock)/800e-12
let ck_to_clk312_ps = 1e12*(t_first - t_clock) - 800

* power over two word periods
let t_stop = t_rise1 + 6.4e-9
meas tran i_dut avg i(vdut) from=$&t_rise1 to=$&t_stop
let power_mw = -1e3*i_dut*v(vdd)[0]

echo "division_ratio = $&division_ratio"
echo "duty_cycle_pct = $&duty_cycle_pct"
echo "held_max_v = $&held_max_v"
echo "release_to_edge_cycles = $&release_to_edge_cycles"
echo "ck_to_clk312_ps = $&ck_to_clk312_ps"
echo "power_mw = $&power_mw"
shell python3 $ROOT/bench/cputime.py --ngspice
.endc

.end

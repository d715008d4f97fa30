* tb_cml2cmos: 1.25 GHz CML clock into cml2cmos

.param period=800p swing=0.3 cmdrop=0.15 edge=30p rsource=2.6k

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vdmx vdmx 0 {vdd}
ibias vdd ib 100u

* CML clock, 300 mV a side from the 2.6 kohm load of an hbt_demux14 output stage
vclkp srcp 0 pulse({vcc-cmdrop-swing/2} {vcc-cmdrop+swing/2} 100p {edge} {edge} {period/2-edge} {period})
vclkn srcn 0 pulse({vcc-cmdrop+swing/2} {vcc-cmdrop-swing/2} 100p {edge} {edge} {period/2-edge} {period})
rsrcp srcp inp {rsource}
rsrcn srcn inn {rsource}

xdut inp inn out ib vcc vdd 0 cml2cmos

* a cmos_demux14 data input at the end of 50 um of wire, its shift clock running at the bit rate
vshift shift 0 pulse(0 {vdd} 500p 30p 30p {period/2-30p} {period})
xload out shift 0 q0 q1 q2 q3 vdmx 0 cmos_demux14
cw_out out 0 10f

.control
tran 2p 12n
let half = v(vdd)[0]/2
let vdiff = v(inp) - v(inn)
meas tran t_in_rise when vdiff=0 rise=1 td=8n
meas tran t_out_rise when v(out)=$&half rise=1 td=$&t_in_rise
meas tran t_in_fall when vdiff=0 fall=1 td=$&t_in_rise
meas tran t_out_fall when v(out)=$&half fall=1 td=$&t_in_fall
meas tran t_out_next when v(out)=$&half rise=1 td=$&t_out_fall
meas tran cm_p avg v(xdut.xp) from=8n to=11.2n
meas tran cm_n avg v(xdut.xn) from=8n to=11.2n
meas tran i_vcc avg i(vcc) from=8n to=11.2n
meas tran i_vdd avg i(vdd) from=8n to=11.2n
let delay_rise = t_out_rise - t_in_rise
let delay_fall = t_out_fall - t_in_fall
let cmos_input_cm_v = (cm_p + cm_n)/2
let duty_cycle_pct = 100*(t_out_fall - t_out_rise)/(t_out_next - t_out_rise)
let delay_ps = 1e12*(delay_rise + delay_fall)/2
let delay_skew_ps = 1e12*(delay_fall - delay_rise)
let power_mw = -1e3*(i_vcc*v(vcc)[0] + i_vdd*v(vdd)[0])
echo "cmos_input_cm_v = $&cmos_input_cm_v"
echo "duty_cycle_pct = $&duty_cycle_pct"
echo "delay_ps = $&delay_ps"
echo "delay_skew_ps = $&delay_skew_ps"
echo "power_mw = $&power_mw"
shell python3 $ROOT/bench/cputime.py --ngspice
.endc

.end

* tb_cml2cmos: 1.25 GHz CML clock into cml2cmos, driven and loaded as the ck_b converter

.param period=800p itail=0.35m edge=30p
.param data_swing=0.2 idata={data_swing/2600}

* supplies, the clock source and the loads on their own rails so that power covers the converter alone
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccs vccs 0 {vcc}
vdmx vdmx 0 {vdd}
ibias vdd ib 100u

* c4i as the divide-by-4 slave of cml_div delivers it
* Its 0.35 mA tail switches between two 850 ohm rppd loads, the same devices as in cml_div, so
* the swing follows the resistor corner. 15 fF a side stands for the latch collectors and the
* demultiplexer's clock followers on c4i, which with the 200 um wire gives the 61 ps edge (20 to
* 80%) that c4i shows in the ff_cold lane.
xrsrcp vccs inp 0 rppd w=1u l=3.03u ; 850 ohm, as xr4sp in cml_div
xrsrcn vccs inn 0 rppd w=1u l=3.03u
iclkn inn 0 pulse(0 {itail} 100p {edge} {edge} {period/2-edge} {period})
iclkp inp 0 pulse({itail} 0 100p {edge} {edge} {period/2-edge} {period})
cout_p inp 0 15f
cout_n inn 0 15f
cw_inp inp 0 40f
cw_inn inn 0 40f

xdut inp inn out ib vcc vdd 0 cml2cmos

* a data converter at the smallest swing that the signal-level rules allow
* hbt_demux14's output latch switches its tail between 2.6 kohm loads. Ideal resistors keep the
* swing at data_swing at every corner, and 15 fF a side stands for the latch collectors.
* The pattern has runs of four and isolated bits, one bit per 800 ps from 0.8 ns.
rdatp vccs dinp 2600
rdatn vccs dinn 2600
idatp dinp 0 pwl(0 {idata} 4n {idata} 4.03n 0 4.8n 0 4.83n {idata} 6.4n {idata} 6.43n 0 9.6n 0
+ 9.63n {idata} 10.4n {idata} 10.43n 0 11.2n 0 11.23n {idata})
idatn dinn 0 pwl(0 0 4n 0 4.03n {idata} 4.8n {idata} 4.83n 0 6.4n 0 6.43n {idata} 9.6n {idata}
+ 9.63n 0 10.4n 0 10.43n {idata} 11.2n {idata} 11.23n 0)
cdat_p dinp 0 15f
cdat_n dinn 0 15f
cw_dinp dinp 0 10f
cw_dinn dinn 0 10f
ibias_data vdmx ibd 100u
xdata dinp dinn dout ibd vccs vdmx 0 cml2cmos
cw_dout dout 0 10f

* ck_b: the clock inputs of four CMOS 1:4 at the end of 200 um of wire, one of them the real
* block that takes the data converter's output
vclk312 clk312 0 0
xload0 dout out clk312 q0 q1 q2 q3 vdmx 0 cmos_demux14
xload1 out clk312 vdmx 0 cmos_demux14_load
xload2 out clk312 vdmx 0 cmos_demux14_load
xload3 out clk312 vdmx 0 cmos_demux14_load
cw_out out 0 40f

.control
save all @q.xdut.xqfp.qnpn13g2[ic] @q.xdut.xqfn.qnpn13g2[ic]
tran 2p 12.4n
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
meas tran swing_low min v(inp) from=8n to=11.2n
meas tran swing_high max v(inp) from=8n to=11.2n

* smallest follower current and largest forward Vbc of either follower over two periods
meas tran ifp_min min @q.xdut.xqfp.qnpn13g2[ic] from=8n to=11.2n
meas tran ifn_min min @q.xdut.xqfn.qnpn13g2[ic] from=8n to=11.2n
let vbc_p = v(inp) - v(vcc)
let vbc_n = v(inn) - v(vcc)
meas tran vbc_p_max max vbc_p from=8n to=11.2n
meas tran vbc_n_max max vbc_n from=8n to=11.2n

let delay_rise = t_out_rise - t_in_rise
let delay_fall = t_out_fall - t_in_fall
let cmos_input_cm_v = (cm_p + cm_n)/2
let duty_cycle_pct = 100*(t_out_fall - t_out_rise)/(t_out_next - t_out_rise)
let delay_ps = 1e12*(delay_rise + delay_fall)/2
let delay_skew_ps = 1e12*(delay_fall - delay_rise)
let power_mw = -1e3*(i_vcc*v(vcc)[0] + i_vdd*v(vdd)[0])
let input_swing_mv = 1e3*(swing_high - swing_low)
let follower_min_ua = 1e6*((ifp_min lt ifn_min)*ifp_min + (ifp_min ge ifn_min)*ifn_min)
let follower_vbc_max_v = (vbc_p_max gt vbc_n_max)*vbc_p_max + (vbc_p_max le vbc_n_max)*vbc_n_max
echo "cmos_input_cm_v = $&cmos_input_cm_v"
echo "duty_cycle_pct = $&duty_cycle_pct"
echo "delay_ps = $&delay_ps"
echo "delay_skew_ps = $&delay_skew_ps"
echo "power_mw = $&power_mw"
echo "input_swing_mv = $&input_swing_mv"
echo "follower_min_ua = $&follower_min_ua"
echo "follower_vbc_max_v = $&follower_vbc_max_v"

* data converter: delay of each of its six edges, and every bit where the CMOS 1:4 takes it,
* half a bit after the input edge plus the clock converter's own delay
let ddiff = v(dinp) - v(dinn)
let data_delays = vector(6)
let k = 0
while k lt 6
  let crossing = k + 1
  meas tran t_din when ddiff=0 cross=$&crossing td=3n
  meas tran t_dout when v(dout)=$&half cross=$&crossing td=3n
  let data_delays[k] = t_dout - t_din
  let k = k + 1
end
compose data_bits values 0 0 0 0 1 0 0 1 1 1 1 0 1 0
let data_bit_errors = 0
let k = 0
while k lt 14
  let t_sample = 0.8n + k*0.8n + 0.4n + delay_ps*1e-12
  meas tran d_sample find v(dout) at=$&t_sample
  let data_bit_errors = data_bit_errors + ((d_sample gt half) ne data_bits[k])
  let k = k + 1
end
let data_edge_spread_ps = 1e12*(vecmax(data_delays) - vecmin(data_delays))
let data_lag_ps = 1e12*mean(data_delays) - delay_ps
meas tran dswing_low min v(dinp) from=3n to=12n
meas tran dswing_high max v(dinp) from=3n to=12n
let data_swing_mv = 1e3*(dswing_high - dswing_low)
echo "data_swing_mv = $&data_swing_mv"
echo "data_bit_errors = $&data_bit_errors"
echo "data_edge_spread_ps = $&data_edge_spread_ps"
echo "data_lag_ps = $&data_lag_ps"
shell python3 $ROOT/bench/cputime.py --ngspice
.endc

.end

* tb_rx_bias: every output into a diode-connected NMOS

vdd vdd 0 {vdd}
iref vdd iref 100u

xbias iref pin_ctle pin_dfea pin_dfeb pin_erra pin_errb pin_clkbuf pin_clkswap pin_diva pin_divb
+ pin_dmxa pin_dmxb pin_dmxe pin_cvt0 pin_cvt1 pin_cvt2 pin_cvt3 pin_cvt4 pin_cvt5 pin_cvt6 pin_cvt7
+ pin_cvt8 pin_cvt9 pin_cvt10 vdd 0 rx_bias

* sinks
* Wide and narrow diodes alternate, so the outputs see both ends of the ib window.
vs_ctle pin_ctle sink_ctle 0
xmd_ctle sink_ctle sink_ctle 0 0 sg13_lv_nmos w=10u l=0.5u
vs_dfea pin_dfea sink_dfea 0
xmd_dfea sink_dfea sink_dfea 0 0 sg13_lv_nmos w=2u l=0.5u
vs_dfeb pin_dfeb sink_dfeb 0
xmd_dfeb sink_dfeb sink_dfeb 0 0 sg13_lv_nmos w=10u l=0.5u
vs_erra pin_erra sink_erra 0
xmd_erra sink_erra sink_erra 0 0 sg13_lv_nmos w=2u l=0.5u
vs_errb pin_errb sink_errb 0
xmd_errb sink_errb sink_errb 0 0 sg13_lv_nmos w=10u l=0.5u
vs_clkbuf pin_clkbuf sink_clkbuf 0
xmd_clkbuf sink_clkbuf sink_clkbuf 0 0 sg13_lv_nmos w=2u l=0.5u
vs_clkswap pin_clkswap sink_clkswap 0
xmd_clkswap sink_clkswap sink_clkswap 0 0 sg13_lv_nmos w=10u l=0.5u
vs_diva pin_diva sink_diva 0
xmd_diva sink_diva sink_diva 0 0 sg13_lv_nmos w=2u l=0.5u
vs_divb pin_divb sink_divb 0
xmd_divb sink_divb sink_divb 0 0 sg13_lv_nmos w=10u l=0.5u
vs_dmxa pin_dmxa sink_dmxa 0
xmd_dmxa sink_dmxa sink_dmxa 0 0 sg13_lv_nmos w=2u l=0.5u
vs_dmxb pin_dmxb sink_dmxb 0
xmd_dmxb sink_dmxb sink_dmxb 0 0 sg13_lv_nmos w=10u l=0.5u
vs_dmxe pin_dmxe sink_dmxe 0
xmd_dmxe sink_dmxe sink_dmxe 0 0 sg13_lv_nmos w=2u l=0.5u
vs_cvt0 pin_cvt0 sink_cvt0 0
xmd_cvt0 sink_cvt0 sink_cvt0 0 0 sg13_lv_nmos w=10u l=0.5u
vs_cvt1 pin_cvt1 sink_cvt1 0
xmd_cvt1 sink_cvt1 sink_cvt1 0 0 sg13_lv_nmos w=2u l=0.5u
vs_cvt2 pin_cvt2 sink_cvt2 0
xmd_cvt2 sink_cvt2 sink_cvt2 0 0 sg13_lv_nmos w=10u l=0.5u
vs_cvt3 pin_cvt3 sink_cvt3 0
xmd_cvt3 sink_cvt3 sink_cvt3 0 0 sg13_lv_nmos w=2u l=0.5u
vs_cvt4 pin_cvt4 sink_cvt4 0
xmd_cvt4 sink_cvt4 sink_cvt4 0 0 sg13_lv_nmos w=10u l=0.5u
vs_cvt5 pin_cvt5 sink_cvt5 0
xmd_cvt5 sink_cvt5 sink_cvt5 0 0 sg13_lv_nmos w=2u l=0.5u
vs_cvt6 pin_cvt6 sink_cvt6 0
xmd_cvt6 sink_cvt6 sink_cvt6 0 0 sg13_lv_nmos w=10u l=0.5u
vs_cvt7 pin_cvt7 sink_cvt7 0
xmd_cvt7 sink_cvt7 sink_cvt7 0 0 sg13_lv_nmos w=2u l=0.5u
vs_cvt8 pin_cvt8 sink_cvt8 0
xmd_cvt8 sink_cvt8 sink_cvt8 0 0 sg13_lv_nmos w=10u l=0.5u
vs_cvt9 pin_cvt9 sink_cvt9 0
xmd_cvt9 sink_cvt9 sink_cvt9 0 0 sg13_lv_nmos w=2u l=0.5u
vs_cvt10 pin_cvt10 sink_cvt10 0
xmd_cvt10 sink_cvt10 sink_cvt10 0 0 sg13_lv_nmos w=10u l=0.5u

.control
op
let currents = vector(23)
let pins = vector(23)
let currents[0] = i(vs_ctle)*1e6
let pins[0] = v(pin_ctle)
let currents[1] = i(vs_dfea)*1e6
let pins[1] = v(pin_dfea)
let currents[2] = i(vs_dfeb)*1e6
let pins[2] = v(pin_dfeb)
let currents[3] = i(vs_erra)*1e6
let pins[3] = v(pin_erra)
let currents[4] = i(vs_errb)*1e6
let pins[4] = v(pin_errb)
let currents[5] = i(vs_clkbuf)*1e6
let pins[5] = v(pin_clkbuf)
let currents[6] = i(vs_clkswap)*1e6
let pins[6] = v(pin_clkswap)
let currents[7] = i(vs_diva)*1e6
let pins[7] = v(pin_diva)
let currents[8] = i(vs_divb)*1e6
let pins[8] = v(pin_divb)
let currents[9] = i(vs_dmxa)*1e6
let pins[9] = v(pin_dmxa)
let currents[10] = i(vs_dmxb)*1e6
let pins[10] = v(pin_dmxb)
let currents[11] = i(vs_dmxe)*1e6
let pins[11] = v(pin_dmxe)
let currents[12] = i(vs_cvt0)*1e6
let pins[12] = v(pin_cvt0)
let currents[13] = i(vs_cvt1)*1e6
let pins[13] = v(pin_cvt1)
let currents[14] = i(vs_cvt2)*1e6
let pins[14] = v(pin_cvt2)
let currents[15] = i(vs_cvt3)*1e6
let pins[15] = v(pin_cvt3)
let currents[16] = i(vs_cvt4)*1e6
let pins[16] = v(pin_cvt4)
let currents[17] = i(vs_cvt5)*1e6
let pins[17] = v(pin_cvt5)
let currents[18] = i(vs_cvt6)*1e6
let pins[18] = v(pin_cvt6)
let currents[19] = i(vs_cvt7)*1e6
let pins[19] = v(pin_cvt7)
let currents[20] = i(vs_cvt8)*1e6
let pins[20] = v(pin_cvt8)
let currents[21] = i(vs_cvt9)*1e6
let pins[21] = v(pin_cvt9)
let currents[22] = i(vs_cvt10)*1e6
let pins[22] = v(pin_cvt10)
let ib_min_ua = vecmin(currents)
let ib_max_ua = vecmax(currents)
let pin_min_v = vecmin(pins)
let pin_max_v = vecmax(pins)
let power_mw = -i(vdd)*v(vdd)*1e3
print ib_min_ua ib_max_ua pin_min_v pin_max_v power_mw
shell python3 $ROOT/bench/cputime.py --ngspice
.endc
.end

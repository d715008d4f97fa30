* tb_cml_div: reset release, frequencies, quadrature, power and start phase of cml_div

* supplies, the loads on their own vcc so that power covers the divider alone
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccl vccl 0 {vcc}
vddl vddl 0 {vdd}
iib vdd ib 100u
iibdmxa vddl ibdmxa 100u
iibdmxb vddl ibdmxb 100u
iibdmxe vddl ibdmxe 100u
iibcvta vddl ibcvta 100u
iibcvtb vddl ibcvtb 100u

* cka as clkswap delivers it, 75 ohm a side with 12 ps edges, rising through zero at 0 modulo 200 ps
vckp ckp_src 0 pulse({vcc-0.3} {vcc} 194p 12p 12p 88p 200p)
vckn ckn_src 0 pulse({vcc} {vcc-0.3} 194p 12p 12p 88p 200p)
rckp ckp_src ckp 75
rckn ckn_src ckn 75

* rst_n released four times, 25, 75, 125 and 175 ps after a cka rising edge, and asserted
* again 850 ps after each release
vrst rst_src 0 pwl(0 0 1410p 0 1440p {vdd} 2260p {vdd} 2290p 0
+ 3460p 0 3490p {vdd} 4310p {vdd} 4340p 0
+ 5510p 0 5540p {vdd} 6360p {vdd} 6390p 0
+ 7560p 0 7590p {vdd})
rrst rst_src rst_n 500

xdiv ckp ckn rst_n c2ip c2in c2qp c2qn c4ip c4in c4qp c4qn ib vcc vdd 0 cml_div

* static data into the demultiplexers, as a dfe_half output holds it through 300 ohm
vdp dsrcp 0 {vcc-0.1}
vdn dsrcn 0 {vcc-0.35}
rdp dsrcp dp 300
rdn dsrcn dn 300

* demux A and the error demux on the quadrature clocks, demux B on the in-phase clocks
xdmxa dp dn c2qp c2qn c4qp c4qn a0p a0n a1p a1n a2p a2n a3p a3n ibdmxa vccl 0 hbt_demux14
xdmxe dp dn c2qp c2qn c4qp c4qn e0p e0n e1p e1n e2p e2n e3p e3n ibdmxe vccl 0 hbt_demux14
xdmxb dp dn c2ip c2in c4ip c4in b0p b0n b1p b1n b2p b2n b3p b3n ibdmxb vccl 0 hbt_demux14

* word-clock converters and the lane's clock wires
xcvta c4qp c4qn ck_a ibcvta vccl vddl 0 cml2cmos
xcvtb c4ip c4in ck_b ibcvtb vccl vddl 0 cml2cmos
cw_c2ip c2ip 0 40f
cw_c2in c2in 0 40f
cw_c2qp c2qp 0 40f
cw_c2qn c2qn 0 40f
cw_c4ip c4ip 0 40f
cw_c4in c4in 0 40f
cw_c4qp c4qp 0 40f
cw_c4qn c4qn 0 40f
cw_ck_a ck_a 0 40f
cw_ck_b ck_b 0 40f

* An ideal bias source drives a diode's gate line far off in the first operating point
* iterations and the HBT thermal nodes then turn to NaN, so the lines start near their values.
.nodeset v(ib)=0.68 v(ibdmxa)=0.68 v(ibdmxb)=0.68 v(ibdmxe)=0.68 v(ibcvta)=0.45 v(ibcvtb)=0.45
.nodeset v(xdiv.vb)=1.9 v(xdiv.vbe)=1.1

.control
* device currents for the Vce check
save all
save @q.xdiv.xqfp.qnpn13g2[ic] @q.xdiv.xqfn.qnpn13g2[ic] @q.xdiv.xq2ssp.qnpn13g2[ic]
save @q.xdiv.xq2ssn.qnpn13g2[ic] @q.xdiv.xq2shp.qnpn13g2[ic] @q.xdiv.xq2shn.qnpn13g2[ic]
save @q.xdiv.xq2scp.qnpn13g2[ic] @q.xdiv.xq2scn.qnpn13g2[ic] @q.xdiv.xq2sr.qnpn13g2[ic]
save @q.xdiv.xqgp.qnpn13g2[ic] @q.xdiv.xqgn.qnpn13g2[ic] @q.xdiv.xq4ssp.qnpn13g2[ic]
save @q.xdiv.xq4ssn.qnpn13g2[ic] @q.xdiv.xq4shp.qnpn13g2[ic] @q.xdiv.xq4shn.qnpn13g2[ic]
save @q.xdiv.xq4scp.qnpn13g2[ic] @q.xdiv.xq4scn.qnpn13g2[ic] @q.xdiv.xq4sr.qnpn13g2[ic]
save @q.xdiv.xq2src.qnpn13g2[ic] @q.xdiv.xq4src.qnpn13g2[ic] @q.xdiv.xqb.qnpn13g2[ic] @q.xdiv.xqcp.qnpn13g2[ic]
save @q.xdiv.xqcn.qnpn13g2[ic] @q.xdiv.xqdp.qnpn13g2[ic] @q.xdiv.xqdn.qnpn13g2[ic]
save @q.xdiv.xqd1.qnpn13g2[ic] @q.xdiv.xqd2.qnpn13g2[ic] @q.xdiv.xqdd.qnpn13g2[ic]
save @q.xdiv.xl2m.xqsp.qnpn13g2[ic] @q.xdiv.xl2m.xqsn.qnpn13g2[ic] @q.xdiv.xl2m.xqhp.qnpn13g2[ic]
save @q.xdiv.xl2m.xqhn.qnpn13g2[ic] @q.xdiv.xl2m.xqcp.qnpn13g2[ic] @q.xdiv.xl2m.xqcn.qnpn13g2[ic]
save @q.xdiv.xl4m.xqsp.qnpn13g2[ic] @q.xdiv.xl4m.xqsn.qnpn13g2[ic] @q.xdiv.xl4m.xqhp.qnpn13g2[ic]
save @q.xdiv.xl4m.xqhn.qnpn13g2[ic] @q.xdiv.xl4m.xqcp.qnpn13g2[ic] @q.xdiv.xl4m.xqcn.qnpn13g2[ic]
save @q.xdiv.xlr1m.xqsp.qnpn13g2[ic] @q.xdiv.xlr1m.xqsn.qnpn13g2[ic] @q.xdiv.xlr1m.xqhp.qnpn13g2[ic]
save @q.xdiv.xlr1m.xqhn.qnpn13g2[ic] @q.xdiv.xlr1m.xqcp.qnpn13g2[ic] @q.xdiv.xlr1m.xqcn.qnpn13g2[ic]
save @q.xdiv.xlr1s.xqsp.qnpn13g2[ic] @q.xdiv.xlr1s.xqsn.qnpn13g2[ic] @q.xdiv.xlr1s.xqhp.qnpn13g2[ic]
save @q.xdiv.xlr1s.xqhn.qnpn13g2[ic] @q.xdiv.xlr1s.xqcp.qnpn13g2[ic] @q.xdiv.xlr1s.xqcn.qnpn13g2[ic]
save @q.xdiv.xlr2m.xqsp.qnpn13g2[ic] @q.xdiv.xlr2m.xqsn.qnpn13g2[ic] @q.xdiv.xlr2m.xqhp.qnpn13g2[ic]
save @q.xdiv.xlr2m.xqhn.qnpn13g2[ic] @q.xdiv.xlr2m.xqcp.qnpn13g2[ic] @q.xdiv.xlr2m.xqcn.qnpn13g2[ic]
save @q.xdiv.xlr2s.xqsp.qnpn13g2[ic] @q.xdiv.xlr2s.xqsn.qnpn13g2[ic] @q.xdiv.xlr2s.xqhp.qnpn13g2[ic]
save @q.xdiv.xlr2s.xqhn.qnpn13g2[ic] @q.xdiv.xlr2s.xqcp.qnpn13g2[ic] @q.xdiv.xlr2s.xqcn.qnpn13g2[ic]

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

* Smallest Vce of every npn13G2 in the divider while it carries more than 10 uA, from its
* terminals, after the first release (1.2 ns)
let late = time gt 1.2n
let vce_low = vector(64)
let on = late*(@q.xdiv.xqfp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(vcc) - v(xdiv.ksp))*on + 10*(1 - on))
let vce_low[0] = low
echo vce q.xdiv.xqfp.qnpn13g2 $&low
let on = late*(@q.xdiv.xqfn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(vcc) - v(xdiv.ksn))*on + 10*(1 - on))
let vce_low[1] = low
echo vce q.xdiv.xqfn.qnpn13g2 $&low
let on = late*(@q.xdiv.xq2ssp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(c2in) - v(xdiv.s2ds))*on + 10*(1 - on))
let vce_low[2] = low
echo vce q.xdiv.xq2ssp.qnpn13g2 $&low
let on = late*(@q.xdiv.xq2ssn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(c2ip) - v(xdiv.s2ds))*on + 10*(1 - on))
let vce_low[3] = low
echo vce q.xdiv.xq2ssn.qnpn13g2 $&low
let on = late*(@q.xdiv.xq2shp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(c2in) - v(xdiv.s2dh))*on + 10*(1 - on))
let vce_low[4] = low
echo vce q.xdiv.xq2shp.qnpn13g2 $&low
let on = late*(@q.xdiv.xq2shn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(c2ip) - v(xdiv.s2dh))*on + 10*(1 - on))
let vce_low[5] = low
echo vce q.xdiv.xq2shn.qnpn13g2 $&low
let on = late*(@q.xdiv.xq2scp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.s2ds) - v(xdiv.s2t))*on + 10*(1 - on))
let vce_low[6] = low
echo vce q.xdiv.xq2scp.qnpn13g2 $&low
let on = late*(@q.xdiv.xq2scn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.s2dh) - v(xdiv.s2t))*on + 10*(1 - on))
let vce_low[7] = low
echo vce q.xdiv.xq2scn.qnpn13g2 $&low
let on = late*(@q.xdiv.xq2sr.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.r2c) - v(xdiv.s2t))*on + 10*(1 - on))
let vce_low[8] = low
echo vce q.xdiv.xq2sr.qnpn13g2 $&low
let on = late*(@q.xdiv.xq2src.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.t2p) - v(xdiv.r2c))*on + 10*(1 - on))
let vce_low[9] = low
echo vce q.xdiv.xq2src.qnpn13g2 $&low
let on = late*(@q.xdiv.xqgp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(vcc) - v(xdiv.gsp))*on + 10*(1 - on))
let vce_low[10] = low
echo vce q.xdiv.xqgp.qnpn13g2 $&low
let on = late*(@q.xdiv.xqgn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(vcc) - v(xdiv.gsn))*on + 10*(1 - on))
let vce_low[11] = low
echo vce q.xdiv.xqgn.qnpn13g2 $&low
let on = late*(@q.xdiv.xq4ssp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(c4in) - v(xdiv.s4ds))*on + 10*(1 - on))
let vce_low[12] = low
echo vce q.xdiv.xq4ssp.qnpn13g2 $&low
let on = late*(@q.xdiv.xq4ssn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(c4ip) - v(xdiv.s4ds))*on + 10*(1 - on))
let vce_low[13] = low
echo vce q.xdiv.xq4ssn.qnpn13g2 $&low
let on = late*(@q.xdiv.xq4shp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(c4in) - v(xdiv.s4dh))*on + 10*(1 - on))
let vce_low[14] = low
echo vce q.xdiv.xq4shp.qnpn13g2 $&low
let on = late*(@q.xdiv.xq4shn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(c4ip) - v(xdiv.s4dh))*on + 10*(1 - on))
let vce_low[15] = low
echo vce q.xdiv.xq4shn.qnpn13g2 $&low
let on = late*(@q.xdiv.xq4scp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.s4ds) - v(xdiv.s4t))*on + 10*(1 - on))
let vce_low[16] = low
echo vce q.xdiv.xq4scp.qnpn13g2 $&low
let on = late*(@q.xdiv.xq4scn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.s4dh) - v(xdiv.s4t))*on + 10*(1 - on))
let vce_low[17] = low
echo vce q.xdiv.xq4scn.qnpn13g2 $&low
let on = late*(@q.xdiv.xq4sr.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.r4c) - v(xdiv.s4t))*on + 10*(1 - on))
let vce_low[18] = low
echo vce q.xdiv.xq4sr.qnpn13g2 $&low
let on = late*(@q.xdiv.xq4src.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.t4p) - v(xdiv.r4c))*on + 10*(1 - on))
let vce_low[19] = low
echo vce q.xdiv.xq4src.qnpn13g2 $&low
let on = late*(@q.xdiv.xqcp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.rcp) - v(xdiv.cep))*on + 10*(1 - on))
let vce_low[20] = low
echo vce q.xdiv.xqcp.qnpn13g2 $&low
let on = late*(@q.xdiv.xqcn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.rcn) - v(xdiv.cen))*on + 10*(1 - on))
let vce_low[21] = low
echo vce q.xdiv.xqcn.qnpn13g2 $&low
let on = late*(@q.xdiv.xqdp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(vcc) - v(xdiv.dsp))*on + 10*(1 - on))
let vce_low[22] = low
echo vce q.xdiv.xqdp.qnpn13g2 $&low
let on = late*(@q.xdiv.xqdn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(vcc) - v(xdiv.dsn))*on + 10*(1 - on))
let vce_low[23] = low
echo vce q.xdiv.xqdn.qnpn13g2 $&low
let on = late*(@q.xdiv.xqd1.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.rc) - v(xdiv.de))*on + 10*(1 - on))
let vce_low[24] = low
echo vce q.xdiv.xqd1.qnpn13g2 $&low
let on = late*(@q.xdiv.xqd2.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.dd) - v(xdiv.de))*on + 10*(1 - on))
let vce_low[25] = low
echo vce q.xdiv.xqd2.qnpn13g2 $&low
let on = late*(@q.xdiv.xqdd.qnpn13g2[ic] gt 10u)
let low = vecmin((v(vcc) - v(xdiv.dd))*on + 10*(1 - on))
let vce_low[26] = low
echo vce q.xdiv.xqdd.qnpn13g2 $&low
let on = late*(@q.xdiv.xl2m.xqsp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(c2qp) - v(xdiv.xl2m.ds))*on + 10*(1 - on))
let vce_low[27] = low
echo vce q.xdiv.xl2m.xqsp.qnpn13g2 $&low
let on = late*(@q.xdiv.xl2m.xqsn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(c2qn) - v(xdiv.xl2m.ds))*on + 10*(1 - on))
let vce_low[28] = low
echo vce q.xdiv.xl2m.xqsn.qnpn13g2 $&low
let on = late*(@q.xdiv.xl2m.xqhp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(c2qp) - v(xdiv.xl2m.dh))*on + 10*(1 - on))
let vce_low[29] = low
echo vce q.xdiv.xl2m.xqhp.qnpn13g2 $&low
let on = late*(@q.xdiv.xl2m.xqhn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(c2qn) - v(xdiv.xl2m.dh))*on + 10*(1 - on))
let vce_low[30] = low
echo vce q.xdiv.xl2m.xqhn.qnpn13g2 $&low
let on = late*(@q.xdiv.xl2m.xqcp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.xl2m.ds) - v(xdiv.xl2m.tail))*on + 10*(1 - on))
let vce_low[31] = low
echo vce q.xdiv.xl2m.xqcp.qnpn13g2 $&low
let on = late*(@q.xdiv.xl2m.xqcn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.xl2m.dh) - v(xdiv.xl2m.tail))*on + 10*(1 - on))
let vce_low[32] = low
echo vce q.xdiv.xl2m.xqcn.qnpn13g2 $&low
let on = late*(@q.xdiv.xl4m.xqsp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(c4qp) - v(xdiv.xl4m.ds))*on + 10*(1 - on))
let vce_low[33] = low
echo vce q.xdiv.xl4m.xqsp.qnpn13g2 $&low
let on = late*(@q.xdiv.xl4m.xqsn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(c4qn) - v(xdiv.xl4m.ds))*on + 10*(1 - on))
let vce_low[34] = low
echo vce q.xdiv.xl4m.xqsn.qnpn13g2 $&low
let on = late*(@q.xdiv.xl4m.xqhp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(c4qp) - v(xdiv.xl4m.dh))*on + 10*(1 - on))
let vce_low[35] = low
echo vce q.xdiv.xl4m.xqhp.qnpn13g2 $&low
let on = late*(@q.xdiv.xl4m.xqhn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(c4qn) - v(xdiv.xl4m.dh))*on + 10*(1 - on))
let vce_low[36] = low
echo vce q.xdiv.xl4m.xqhn.qnpn13g2 $&low
let on = late*(@q.xdiv.xl4m.xqcp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.xl4m.ds) - v(xdiv.xl4m.tail))*on + 10*(1 - on))
let vce_low[37] = low
echo vce q.xdiv.xl4m.xqcp.qnpn13g2 $&low
let on = late*(@q.xdiv.xl4m.xqcn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.xl4m.dh) - v(xdiv.xl4m.tail))*on + 10*(1 - on))
let vce_low[38] = low
echo vce q.xdiv.xl4m.xqcn.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr1m.xqsp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.r1mn) - v(xdiv.xlr1m.ds))*on + 10*(1 - on))
let vce_low[39] = low
echo vce q.xdiv.xlr1m.xqsp.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr1m.xqsn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.r1mp) - v(xdiv.xlr1m.ds))*on + 10*(1 - on))
let vce_low[40] = low
echo vce q.xdiv.xlr1m.xqsn.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr1m.xqhp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.r1mn) - v(xdiv.xlr1m.dh))*on + 10*(1 - on))
let vce_low[41] = low
echo vce q.xdiv.xlr1m.xqhp.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr1m.xqhn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.r1mp) - v(xdiv.xlr1m.dh))*on + 10*(1 - on))
let vce_low[42] = low
echo vce q.xdiv.xlr1m.xqhn.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr1m.xqcp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.xlr1m.ds) - v(xdiv.xlr1m.tail))*on + 10*(1 - on))
let vce_low[43] = low
echo vce q.xdiv.xlr1m.xqcp.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr1m.xqcn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.xlr1m.dh) - v(xdiv.xlr1m.tail))*on + 10*(1 - on))
let vce_low[44] = low
echo vce q.xdiv.xlr1m.xqcn.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr1s.xqsp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.r1n) - v(xdiv.xlr1s.ds))*on + 10*(1 - on))
let vce_low[45] = low
echo vce q.xdiv.xlr1s.xqsp.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr1s.xqsn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.r1p) - v(xdiv.xlr1s.ds))*on + 10*(1 - on))
let vce_low[46] = low
echo vce q.xdiv.xlr1s.xqsn.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr1s.xqhp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.r1n) - v(xdiv.xlr1s.dh))*on + 10*(1 - on))
let vce_low[47] = low
echo vce q.xdiv.xlr1s.xqhp.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr1s.xqhn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.r1p) - v(xdiv.xlr1s.dh))*on + 10*(1 - on))
let vce_low[48] = low
echo vce q.xdiv.xlr1s.xqhn.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr1s.xqcp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.xlr1s.ds) - v(xdiv.xlr1s.tail))*on + 10*(1 - on))
let vce_low[49] = low
echo vce q.xdiv.xlr1s.xqcp.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr1s.xqcn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.xlr1s.dh) - v(xdiv.xlr1s.tail))*on + 10*(1 - on))
let vce_low[50] = low
echo vce q.xdiv.xlr1s.xqcn.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr2m.xqsp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.r2mn) - v(xdiv.xlr2m.ds))*on + 10*(1 - on))
let vce_low[51] = low
echo vce q.xdiv.xlr2m.xqsp.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr2m.xqsn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.r2mp) - v(xdiv.xlr2m.ds))*on + 10*(1 - on))
let vce_low[52] = low
echo vce q.xdiv.xlr2m.xqsn.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr2m.xqhp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.r2mn) - v(xdiv.xlr2m.dh))*on + 10*(1 - on))
let vce_low[53] = low
echo vce q.xdiv.xlr2m.xqhp.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr2m.xqhn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.r2mp) - v(xdiv.xlr2m.dh))*on + 10*(1 - on))
let vce_low[54] = low
echo vce q.xdiv.xlr2m.xqhn.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr2m.xqcp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.xlr2m.ds) - v(xdiv.xlr2m.tail))*on + 10*(1 - on))
let vce_low[55] = low
echo vce q.xdiv.xlr2m.xqcp.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr2m.xqcn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.xlr2m.dh) - v(xdiv.xlr2m.tail))*on + 10*(1 - on))
let vce_low[56] = low
echo vce q.xdiv.xlr2m.xqcn.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr2s.xqsp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.rsn) - v(xdiv.xlr2s.ds))*on + 10*(1 - on))
let vce_low[57] = low
echo vce q.xdiv.xlr2s.xqsp.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr2s.xqsn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.rsp) - v(xdiv.xlr2s.ds))*on + 10*(1 - on))
let vce_low[58] = low
echo vce q.xdiv.xlr2s.xqsn.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr2s.xqhp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.rsn) - v(xdiv.xlr2s.dh))*on + 10*(1 - on))
let vce_low[59] = low
echo vce q.xdiv.xlr2s.xqhp.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr2s.xqhn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.rsp) - v(xdiv.xlr2s.dh))*on + 10*(1 - on))
let vce_low[60] = low
echo vce q.xdiv.xlr2s.xqhn.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr2s.xqcp.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.xlr2s.ds) - v(xdiv.xlr2s.tail))*on + 10*(1 - on))
let vce_low[61] = low
echo vce q.xdiv.xlr2s.xqcp.qnpn13g2 $&low
let on = late*(@q.xdiv.xlr2s.xqcn.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.xlr2s.dh) - v(xdiv.xlr2s.tail))*on + 10*(1 - on))
let vce_low[62] = low
echo vce q.xdiv.xlr2s.xqcn.qnpn13g2 $&low
let on = late*(@q.xdiv.xqb.qnpn13g2[ic] gt 10u)
let low = vecmin((v(xdiv.vb) - v(xdiv.vbe))*on + 10*(1 - on))
let vce_low[63] = low
echo vce q.xdiv.xqb.qnpn13g2 $&low
let vce_min_v = vecmin(vce_low)
echo "vce_min_v = $&vce_min_v"
let reset_driver_vce_min_v = vecmin(vce_low[24,25])
echo "reset_driver_vce_min_v = $&reset_driver_vce_min_v"

* power over the same period, bias current included
let supply = -(v(vcc)*i(vcc) + v(vdd)*i(vdd))
meas tran supply_avg avg supply from=8.6n to=9.4n
let power_mw = 1000*supply_avg
echo "power_mw = $&power_mw"
shell python3 $ROOT/bench/cputime.py --ngspice
.endc
.end

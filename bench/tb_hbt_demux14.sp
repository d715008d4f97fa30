* tb_hbt_demux14: divider and both data demultiplexers with marked 5 Gb/s streams, lane map

* dfe_half output: its 160 ohm slave loads swinging 260 mV about vcc - 0.26 V
.subckt flipflop_output pattern outp outn vcc gnd
bp srcp gnd v=v(vcc)-0.26+0.867*v(pattern)
bn srcn gnd v=v(vcc)-0.26-0.867*v(pattern)
rp srcp outp 160
rn srcn outn 160
cwp outp gnd 30f
cwn outn gnd 30f
.ends flipflop_output

* supplies, demux A on its own pair for the power figure
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vcca vcca 0 {vcc}
vdda vdda 0 {vdd}
iibd vdd ibd 100u
iiba vdda iba 100u
iibb vdd ibb 100u
iibe vdd ibe 100u
iibc0 vdd ibc0 100u
iibc1 vdd ibc1 100u
iibc2 vdd ibc2 100u
iibc3 vdd ibc3 100u
iibc4 vdd ibc4 100u
iibc5 vdd ibc5 100u
iibc6 vdd ibc6 100u
iibc7 vdd ibc7 100u
iibc8 vdd ibc8 100u
iibc9 vdd ibc9 100u

* cka as clkswap delivers it, 75 ohm a side with 12 ps edges, rising through zero at 0 modulo 200 ps
vckp ckp_src 0 pulse({vcc-0.3} {vcc} 194p 12p 12p 88p 200p)
vckn ckn_src 0 pulse({vcc} {vcc-0.3} 194p 12p 12p 88p 200p)
rckp ckp_src ckp 75
rckn ckn_src ckn 75

* rst_n released 100 ps after the cka edge at 1000 ps
vrst rst_src 0 pwl(0 0 1085p 0 1115p {vdd})
rrst rst_src rst_n 500

xdiv ckp ckn rst_n c2ip c2in c2qp c2qn c4ip c4in c4qp c4qn ibd vcc vdd 0 cml_div

* PRBS7 from all ones (1111111000000100000110000101000111100100010110011101), one bit per
* 200 ps, changing 40 ps after each cka rising edge for half A and 100 ps later for half B
vpata pata 0 pwl(0p 0.15 1425p 0.15 1455p -0.15 2625p -0.15 2655p 0.15 2825p 0.15 2855p -0.15
+ 3825p -0.15 3855p 0.15 4225p 0.15 4255p -0.15 5025p -0.15 5055p 0.15 5225p 0.15 5255p -0.15
+ 5425p -0.15 5455p 0.15 5625p 0.15 5655p -0.15 6225p -0.15 6255p 0.15 7025p 0.15 7055p -0.15
+ 7425p -0.15 7455p 0.15 7625p 0.15 7655p -0.15 8225p -0.15 8255p 0.15 8425p 0.15 8455p -0.15
+ 8625p -0.15 8655p 0.15 9025p 0.15 9055p -0.15 9425p -0.15 9455p 0.15 10025p 0.15 10055p -0.15
+ 10225p -0.15 10255p 0.15)
vpatb patb 0 pwl(0p 0.15 1425p 0.15 1455p -0.15 2625p -0.15 2655p 0.15 2825p 0.15 2855p -0.15
+ 3825p -0.15 3855p 0.15 4225p 0.15 4255p -0.15 5025p -0.15 5055p 0.15 5225p 0.15 5255p -0.15
+ 5425p -0.15 5455p 0.15 5625p 0.15 5655p -0.15 6225p -0.15 6255p 0.15 7025p 0.15 7055p -0.15
+ 7425p -0.15 7455p 0.15 7625p 0.15 7655p -0.15 8225p -0.15 8255p 0.15 8425p 0.15 8455p -0.15
+ 8625p -0.15 8655p 0.15 9025p 0.15 9055p -0.15 9425p -0.15 9455p 0.15 10025p 0.15 10055p -0.15
+ 10225p -0.15 10255p 0.15) td=100p
xsrca pata da_p da_n vcc 0 flipflop_output
xsrcb patb db_p db_n vcc 0 flipflop_output

* demux A on c2q and c4q, demux B on c2i and c4i
xdmxa da_p da_n c2qp c2qn c4qp c4qn pa0 na0 pa1 na1 pa2 na2 pa3 na3 iba vcca 0 hbt_demux14
xdmxb db_p db_n c2ip c2in c4ip c4in pb0 nb0 pb1 nb1 pb2 nb2 pb3 nb3 ibb vcc 0 hbt_demux14

* 50 um from each demultiplexer output to its converter
cw_pa0 pa0 0 10f
cw_na0 na0 0 10f
cw_pa1 pa1 0 10f
cw_na1 na1 0 10f
cw_pa2 pa2 0 10f
cw_na2 na2 0 10f
cw_pa3 pa3 0 10f
cw_na3 na3 0 10f
cw_pb0 pb0 0 10f
cw_nb0 nb0 0 10f
cw_pb1 pb1 0 10f
cw_nb1 nb1 0 10f
cw_pb2 pb2 0 10f
cw_nb2 nb2 0 10f
cw_pb3 pb3 0 10f
cw_nb3 nb3 0 10f

* converters on every output and on both word clocks, each with 50 um of wire on its output
xca0 pa0 na0 ca0 ibc0 vcc vdd 0 cml2cmos
xca1 pa1 na1 ca1 ibc1 vcc vdd 0 cml2cmos
xca2 pa2 na2 ca2 ibc2 vcc vdd 0 cml2cmos
xca3 pa3 na3 ca3 ibc3 vcc vdd 0 cml2cmos
xcb0 pb0 nb0 cb0 ibc4 vcc vdd 0 cml2cmos
xcb1 pb1 nb1 cb1 ibc5 vcc vdd 0 cml2cmos
xcb2 pb2 nb2 cb2 ibc6 vcc vdd 0 cml2cmos
xcb3 pb3 nb3 cb3 ibc7 vcc vdd 0 cml2cmos
xck_a c4qp c4qn ck_a ibc8 vcc vdd 0 cml2cmos
xck_b c4ip c4in ck_b ibc9 vcc vdd 0 cml2cmos
cw_ca0 ca0 0 10f
cw_ca1 ca1 0 10f
cw_ca2 ca2 0 10f
cw_ca3 ca3 0 10f
cw_cb0 cb0 0 10f
cw_cb1 cb1 0 10f
cw_cb2 cb2 0 10f
cw_cb3 cb3 0 10f
cw_ck_a ck_a 0 40f
cw_ck_b ck_b 0 40f

* the error demultiplexer on the quadrature clocks, its input held by a static error bit
xsrce pate de_p de_n vcc 0 flipflop_output
vpate pate 0 0.15
xdmxe de_p de_n c2qp c2qn c4qp c4qn pe0 ne0 pe1 ne1 pe2 ne2 pe3 ne3 ibe vcc 0 hbt_demux14

* divider output wires
cw_c2qp c2qp 0 40f
cw_c2qn c2qn 0 40f
cw_c2ip c2ip 0 40f
cw_c2in c2in 0 40f
cw_c4qp c4qp 0 40f
cw_c4qn c4qn 0 40f
cw_c4ip c4ip 0 40f
cw_c4in c4in 0 40f

* An ideal bias source drives the diode's gate line far off in the first operating point
* iterations and the HBT thermal nodes then turn to NaN, so the operating point starts at 0.68 V.
.nodeset v(ibd)=0.68 v(iba)=0.68 v(ibb)=0.68 v(ibe)=0.68
.nodeset v(ibc0)=0.45 v(ibc1)=0.45 v(ibc2)=0.45 v(ibc3)=0.45 v(ibc4)=0.45
.nodeset v(ibc5)=0.45 v(ibc6)=0.45 v(ibc7)=0.45 v(ibc8)=0.45 v(ibc9)=0.45
* The divider's reset bias diode starts where tb_cml_div puts it. Without it true gmin stepping
* failed at 105 C with fast HBTs and passives.
.nodeset v(xdiv.vb)=1.9 v(xdiv.vbe)=1.1

.control
tran 4p 8.1n

compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1
let clka = v(c4qp)-v(c4qn)
let clkb = v(c4ip)-v(c4in)
let launcha = 40p
let launchb = 140p

* Bit n of either half is the one launched after the cka or ckb edge n periods after the start
* edge, the last cka rising edge before c2i first rises. Bit k of the pattern follows cka edge k.
let c2i = v(c2ip)-v(c2in)
meas tran c2i_first when c2i=0 rise=1 td=1.1n
let first_edge_bit = floor(c2i_first/200p)
let start_edge_ps = 200*first_edge_bit
echo "start_edge_ps = $&start_edge_ps"
let words = 7
let demux_errors = 0
let settled_min = 1
foreach side a b
  let clk = clk$side
  let launch = launch$side
  let inbit = vector(words)
  let sample = vector(4*words)

* Sample mid-word from the second c4 rising edge after the start edge on, because the first
* word still holds bits from before the start. A missing edge counts as an error.
  let m = 0
  while m < words
    let r = m + 2
    let tedge = 0
    meas tran tedge when clk=0 rise=$&r td=$&c2i_first
    let demux_errors = demux_errors + 1000*(tedge eq 0)
    let ts = tedge + 400p
    let inbit[m] = floor((ts - launch)/200p)
    foreach out 0 1 2 3
      let dq = v(p$side$out) - v(n$side$out)
      let level = 0
      meas tran level find dq at=$&ts
      let sample[$out*words + m] = level gt 0
      let settled_min = (abs(level) lt settled_min)*abs(level) + (abs(level) ge settled_min)*settled_min
    end
    let m = m + 1
  end

* latency of each output in bits, which must be the only one with no mismatch
  foreach out 0 1 2 3
    let best = 99
    let best_lat = -1
    let matches = 0
    let lat = 0
    while lat < 12
      let miss = 0
      let m = 0
      while m < words
        let idx = inbit[m] - lat
        let miss = miss + (sample[$out*words + m] ne bits[idx])
        let m = m + 1
      end
      if miss < best
        let best = miss
        let best_lat = lat
      end
      if miss = 0
        let matches = matches + 1
      end
      let lat = lat + 1
    end
    let demux_errors = demux_errors + best + (matches ne 1)
    let bit = inbit[0] - best_lat - first_edge_bit
    let phase = bit - 4*floor(bit/4)
    echo "first_bit_$side$out = $&bit"
    echo "bit_mod4_$side$out = $&phase"
  end
end
echo "demux_errors = $&demux_errors"

* smallest settled output swing per side at the mid-word samples, which the converters read
let output_swing_min_mv = 1000*settled_min
echo "output_swing_min_mv = $&output_swing_min_mv"

* power of demux A over two output words, bias current included
let supply = -(v(vcca)*i(vcca) + v(vdda)*i(vdda))
meas tran supply_avg avg supply from=6.4n to=8n
let demux_power_mw = 1000*supply_avg
echo "demux_power_mw = $&demux_power_mw"
shell python3 $ROOT/bench/cputime.py --ngspice
.endc
.end

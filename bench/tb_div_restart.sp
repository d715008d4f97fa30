* tb_div_restart: word clock through swap and divider reset at ten phases of cka

.param tseg = 10n
.param thold = 1n
.param tswap = 0.5n
.param tedge = 30p

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iib vdd ib 100u
iibcvta vdd ibcvta 100u
iibcvtb vdd ibcvtb 100u

* cka as clkswap delivers it, 75 ohm a side with 12 ps edges, rising through zero at 0 modulo
* 200 ps with the swap off and at 100 ps with it on. The swap blends the two phases over 30 ps.
vph0 ph0 0 pulse(-0.15 0.15 194p 12p 12p 88p 200p)
vph1 ph1 0 pulse(-0.15 0.15 94p 12p 12p 88p 200p)
bckp ckp_src 0 v = {vcc-0.15} + v(ph0)*(1-v(swap)) + v(ph1)*v(swap)
bckn ckn_src 0 v = {vcc-0.15} - v(ph0)*(1-v(swap)) - v(ph1)*v(swap)
rckp ckp_src ckp 75
rckn ckn_src ckn 75

* Segment k starts at 1 ns + k tseg. The reset is asserted 20k ps into it, the swap changes
* tswap later and the reset is released thold after the assertion, so both edges move through
* ten phases of cka.
vrst rst_src 0 pwl(0 0 1.0n 0 1.03n {vdd}
+ {1e-9+1*tseg+20e-12} {vdd} {1e-9+1*tseg+20e-12+tedge} 0 {1e-9+1*tseg+20e-12+thold} 0 {1e-9+1*tseg+20e-12+thold+tedge} {vdd}
+ {1e-9+2*tseg+40e-12} {vdd} {1e-9+2*tseg+40e-12+tedge} 0 {1e-9+2*tseg+40e-12+thold} 0 {1e-9+2*tseg+40e-12+thold+tedge} {vdd}
+ {1e-9+3*tseg+60e-12} {vdd} {1e-9+3*tseg+60e-12+tedge} 0 {1e-9+3*tseg+60e-12+thold} 0 {1e-9+3*tseg+60e-12+thold+tedge} {vdd}
+ {1e-9+4*tseg+80e-12} {vdd} {1e-9+4*tseg+80e-12+tedge} 0 {1e-9+4*tseg+80e-12+thold} 0 {1e-9+4*tseg+80e-12+thold+tedge} {vdd}
+ {1e-9+5*tseg+100e-12} {vdd} {1e-9+5*tseg+100e-12+tedge} 0 {1e-9+5*tseg+100e-12+thold} 0 {1e-9+5*tseg+100e-12+thold+tedge} {vdd}
+ {1e-9+6*tseg+120e-12} {vdd} {1e-9+6*tseg+120e-12+tedge} 0 {1e-9+6*tseg+120e-12+thold} 0 {1e-9+6*tseg+120e-12+thold+tedge} {vdd}
+ {1e-9+7*tseg+140e-12} {vdd} {1e-9+7*tseg+140e-12+tedge} 0 {1e-9+7*tseg+140e-12+thold} 0 {1e-9+7*tseg+140e-12+thold+tedge} {vdd}
+ {1e-9+8*tseg+160e-12} {vdd} {1e-9+8*tseg+160e-12+tedge} 0 {1e-9+8*tseg+160e-12+thold} 0 {1e-9+8*tseg+160e-12+thold+tedge} {vdd}
+ {1e-9+9*tseg+180e-12} {vdd} {1e-9+9*tseg+180e-12+tedge} 0 {1e-9+9*tseg+180e-12+thold} 0 {1e-9+9*tseg+180e-12+thold+tedge} {vdd}
+ {1e-9+10*tseg+10e-12} {vdd} {1e-9+10*tseg+10e-12+tedge} 0 {1e-9+10*tseg+10e-12+thold} 0 {1e-9+10*tseg+10e-12+thold+tedge} {vdd})
rrst rst_src rst_n 500
vswap swap 0 pwl(0 0
+ {1e-9+1*tseg+20e-12+tswap} 0 {1e-9+1*tseg+20e-12+tswap+tedge} 1
+ {1e-9+2*tseg+40e-12+tswap} 1 {1e-9+2*tseg+40e-12+tswap+tedge} 0
+ {1e-9+3*tseg+60e-12+tswap} 0 {1e-9+3*tseg+60e-12+tswap+tedge} 1
+ {1e-9+4*tseg+80e-12+tswap} 1 {1e-9+4*tseg+80e-12+tswap+tedge} 0
+ {1e-9+5*tseg+100e-12+tswap} 0 {1e-9+5*tseg+100e-12+tswap+tedge} 1
+ {1e-9+6*tseg+120e-12+tswap} 1 {1e-9+6*tseg+120e-12+tswap+tedge} 0
+ {1e-9+7*tseg+140e-12+tswap} 0 {1e-9+7*tseg+140e-12+tswap+tedge} 1
+ {1e-9+8*tseg+160e-12+tswap} 1 {1e-9+8*tseg+160e-12+tswap+tedge} 0
+ {1e-9+9*tseg+180e-12+tswap} 0 {1e-9+9*tseg+180e-12+tswap+tedge} 1
+ {1e-9+10*tseg+10e-12+tswap} 1 {1e-9+10*tseg+10e-12+tswap+tedge} 0)

* divider, word-clock converters and word-clock divider
xdiv ckp ckn rst_n c2ip c2in c2qp c2qn c4ip c4in c4qp c4qn ib vcc vdd 0 cml_div
xcvta c4qp c4qn ck_a ibcvta vcc vdd 0 cml2cmos
xcvtb c4ip c4in ck_b ibcvtb vcc vdd 0 cml2cmos
xdiv4 ck_a rst_n clk312 vdd 0 cmos_div4

* lane wires, and the word-clock fan-out of nine cmos_demux14 clk312 pins and the logic
cw_c2ip c2ip 0 40f
cw_c2in c2in 0 40f
cw_c2qp c2qp 0 40f
cw_c2qn c2qn 0 40f
cw_c4ip c4ip 0 40f
cw_c4in c4in 0 40f
cw_c4qp c4qp 0 40f
cw_c4qn c4qn 0 40f
cw_ck_a ck_a 0 60f
cw_ck_b ck_b 0 40f
cload clk312 0 80f

* Newton iterations from zero turned the HBT thermal nodes to NaN at ss_cold, so the operating
* point comes from a transient with static sources, as in the trim bench.
.option rshunt=1e9

.control
optran 0 0 0 50p 20n 0
tran 5p 107n

* every crossing of clk312 through vdd/2
let half = v(vdd)[0]/2
let times = vector(120)
let n = 0
let found = 1
while found
  let c = n + 1
  let t = -1
  meas tran t when v(clk312)=$&half cross=$&c
  if t gt 0 and n lt 120
    let times[n] = t
    let n = n + 1
  else
    let found = 0
  end
end

* Half-periods within 0.5 ns of a reset assertion were cut by it and are counted apart. At
* ss_cold an edge already on its way still reaches clk312 185 ps after the assertion. The dividers
* need about 2.6 ns from release to the first clk312 edge, so each 10 ns segment gives about
* four whole half-periods.
let asserts = vector(10)
let k = 0
while k lt 10
  let asserts[k] = 1n + (k+1)*10n + 20p*(k+1)
  if k = 9
    let asserts[k] = 1n + 10*10n + 10p
  end
  let k = k + 1
end
let whole_min = 1
let cut_min = 1
let whole = 0
let i = 0
while i lt n - 1
  let t1 = times[i]
  let t2 = times[i+1]
  let cut = 0
  let k = 0
  while k lt 10
    if asserts[k] gt t1 - 500p and asserts[k] lt t2 + 500p
      let cut = 1
    end
    let k = k + 1
  end
  let h = t2 - t1
  if cut
    if h lt cut_min
      let cut_min = h
    end
  else
    let whole = whole + 1
    if h lt whole_min
      let whole_min = h
    end
  end
  let i = i + 1
end

if whole lt 20
  echo error: only $&whole whole clk312 half-periods found
  quit 1
end
let d = 1e12*whole_min
echo clk312_half_min_ps = $&d
let d = 1e12*cut_min
echo clk312_cut_min_ps = $&d
echo clk312_half_periods = $&whole
shell python3 $ROOT/bench/cputime.py --ngspice
.endc
.end

* tb_cmos_demux14: one CMOS 1:4 branch with its converters and divider

.param period=800p edge=30p swing=0.3
.param hi={vcc-0.15+swing/2} lo={vcc-0.15-swing/2}

* supplies, the demultiplexer on its own source
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vdmx vdmx 0 {vdd}
ibck vdd ibck 100u
ibd vdd ibd 100u

* CML bit clock from the 850 ohm loads of cml_div's divide-by-4, rising crossings at 115 ps + n*800 ps
vckp srcckp 0 pulse({lo} {hi} 100p {edge} {edge} {period/2-edge} {period})
vckn srcckn 0 pulse({hi} {lo} 100p {edge} {edge} {period/2-edge} {period})
rckp srcckp ckp 850
rckn srcckn ckn 850

* CML data from the 2.6 kohm loads of the HBT 1:4, 30 ps after each clock rise
* 40 bits of PRBS7 (x^7 + x^6 + 1), about half of them transitions like the
* whole sequence, so that the branch power carries a typical data activity
vdatp srcdp 0 pwl(0 {lo} 0.930n {lo} 0.960n {hi} 1.730n {hi} 1.760n {lo} 2.530n {lo}
+ 2.560n {hi} 3.330n {hi} 3.360n {lo} 5.730n {lo} 5.760n {hi} 8.930n {hi}
+ 8.960n {lo} 10.530n {lo} 10.560n {hi} 11.330n {hi} 11.360n {lo} 13.730n {lo}
+ 13.760n {hi} 14.530n {hi} 14.560n {lo} 15.330n {lo} 15.360n {hi} 16.930n {hi}
+ 16.960n {lo} 18.530n {lo} 18.560n {hi} 20.930n {hi} 20.960n {lo} 21.730n {lo}
+ 21.760n {hi} 22.530n {hi} 22.560n {lo} 23.330n {lo} 23.360n {hi} 24.130n {hi}
+ 24.160n {lo} 25.730n {lo} 25.760n {hi} 29.730n {hi} 29.760n {lo} 30.530n {lo}
+ 30.560n {hi} 31.330n {hi} 31.360n {lo})
bdatn srcdn 0 v = {2*(vcc-0.15)} - v(srcdp)
rdp srcdp dp 2.6k
rdn srcdn dn 2.6k

* divider reset released between clock edges
vrst rst_n 0 pwl(0 0 2.03n 0 2.06n {vdd})

* converters, divider and branch
xcvck ckp ckn ck ibck vcc vdd 0 cml2cmos
xcvd dp dn d ibd vcc vdd 0 cml2cmos
xdiv ck rst_n clk312 vdd 0 cmos_div4
xdut d ck clk312 q0 q1 q2 q3 vdmx 0 cmos_demux14

* the rest of the lane on the clocks and outputs
cckrest ck 0 30f
cwordrest clk312 0 70f
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f

.control
tran 30p 23.3n
let half = v(vdd)[0]/2

* words as the logic takes them, on rising edges 2 to 7 of clk312
let words = 6
* a measure that finds nothing leaves its -1 in place, which stops the deck below
let sampled = vector(4*words)*0 - 1
let edge_times = vector(words)*0 - 1
let n = 0
while n lt words
  let edge_number = n + 2
  meas tran t_edge when v(clk312)=$&half rise=$&edge_number
  meas tran s0 find v(q0) at=$&t_edge
  meas tran s1 find v(q1) at=$&t_edge
  meas tran s2 find v(q2) at=$&t_edge
  meas tran s3 find v(q3) at=$&t_edge
  let edge_times[n] = t_edge
  let sampled[4*n] = s0 gt half
  let sampled[4*n+1] = s1 gt half
  let sampled[4*n+2] = s2 gt half
  let sampled[4*n+3] = s3 gt half
  unlet t_edge s0 s1 s2 s3
  let n = n + 1
end

* best alignment against the pattern, q0 the earliest bit
compose pattern values 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
let demux_errors = 4*words + 1
let offset = 0
while offset le length(pattern) - 4*words
  let errors = 0
  let k = 0
  while k lt 4*words
    let errors = errors + (sampled[k] ne pattern[offset+k])
    let k = k + 1
  end
  if errors lt demux_errors
    let demux_errors = errors
    let best_offset = offset
  end
  let offset = offset + 1
end

* branch power over five whole word periods
* ngspice returns 0 rather than failing for a window outside the run, so a
* short window stops the deck as a missing edge or sample does.
let t_from = edge_times[0]
let t_to = edge_times[words-1]
let window = t_to - t_from
meas tran i_branch avg i(vdmx) from=$&t_from to=$&t_to
let branch_power_uw = -1e6*i_branch*v(vdd)[0]
* where the word register takes the shift register, between two shift clocks
meas tran t_capture when v(xdut.wb)=$&half rise=1 td=$&t_from
meas tran t_shift when v(xdut.ckb)=$&half rise=1 td=$&t_capture
let capture_to_shift_ps = 1e12*(t_shift - t_capture)
let shift_to_capture_ps = 1e12*(t_capture - t_shift) + 800

let valid = (vecmin(edge_times) gt 0) and (vecmin(sampled) ge 0) and (window gt 15e-9) and (branch_power_uw gt 0)
if valid
  echo "demux_errors = $&demux_errors"
  echo "alignment_offset_bits = $&best_offset"
  echo "branch_power_uw = $&branch_power_uw"
  echo "shift_to_capture_ps = $&shift_to_capture_ps"
  echo "capture_to_shift_ps = $&capture_to_shift_ps"
else
  echo "word clock edges, samples or power window missing"
  quit 1
end
shell python3 $ROOT/bench/cputime.py --ngspice
.endc

.end

# Design notes

Each entry is a design failure met while building the lane, with its cause and the fix. Figures come from ngspice on schematic netlists, in the block's own testbench in `bench/` or, under Whole lane, in the lane bench.

## Front end

- **CTLE peaking switch between the emitters.** A switch NMOS across the emitters (about 0.93 V) got only 0.27 V of gate drive from `vdd`. Each emitter now has its own capacitor with a switch to `gnd`, so each pair acts as one half of a capacitor between the emitters.
- **CTLE tail current 14% high.** The tail drains sit at 0.93 V against 0.68 V on the diode, and the short channel raised the current. The tail width was scaled down to match.
- **CTLE bias pin too high at ss_hot.** With a 2u/0.5u diode, `ib` reached 0.77 V against its 0.79 V limit. A 3u diode brings it to 0.67 V.
- **ngspice loops in the front-end benches.** `ac lin 2` returns one point, `v(vdd)` reads zero in an ac plot, and vectors kept in `const` across plots fail. The benches use `lin 3`, take the code level from the operating point, and keep the worst return loss in shell variables.

## Channel

- **Ladder sections past their cutoff.** The first fit put each high-frequency loss branch into a single section, which pushed that section past its cutoff near 10 GHz. Branches at 3 GHz and above are now spread over every section.
- **Coupling capacitors charged by the first bit.** The far end's 10 nF coupling capacitors take their charge from the operating point. A PWL that starts at +-0.4 V keeps the first bit as a baseline offset for about 1 us, so the lane's sources sit at 0 V during the operating point.

## Clock buffer and swap

- **Coupling-capacitor offset skewed the trim bench.** A sine started from zero left 19 mV of differential offset on the 10 pF bench capacitors, decaying over 1 ns, and moved the code-8 skew by 1.3 ps. The bench now starts the capacitors at their steady charge with `.ic`, and the code-8 skew is 0.02 ps.
- **Trim span of only 2.9 ps.** One plain CML stage gave too little delay between the interpolator inputs. MIM capacitors of 42 fF a side on the delay stage's outputs give about 10 ps between them.
- **Uneven trim steps.** The drains of all 16 tail units loaded the interpolator emitters, so steps grew to 0.61 ps near code 13 and one went negative. A 2k/2^b rppd in every branch and one always-on unit per pair bring the largest step to about 1.1 times the mean.
- **clkswap tail at 0.29 V at ss_cold.** The select level from a `vcc` divider sat too low. A divider ratio of 0.58 lifts the tail to 0.38 V. The pull-down switch needs an NMOS cascode with its gate on `vdd`, because an off switch alone would see the 1.5 V select level at ff_cold.

## Dividers and HBT demultiplexers

- **NaN operating point with an ideal bias source.** An ideal 100 uA source into a diode's gate line throws the first iterations far off, and the HBT thermal nodes become NaN. The block benches give `.nodeset v(ib)=0.68`; in the lane the PMOS mirror of `rx_bias` feeds the line.
- **Forcing the divider slaves by current injection.** Pulling a slave output with more than its tail current drove it to 1.62 V, reverse-biased the sample pair and stopped the transient at its first point. A third transistor at the clock level, driven from the retimed reset, now takes the slave's tail while reset is held.
- **Reset driver over the Vce limit.** With its collector on `vcc` the driver sat at 1.63 to 1.77 V. A diode-connected npn in its collector brings it below the limit.
- **Latches near saturation.** At 320 to 366 mV swing the demultiplexer latches had only 0.45 V across collector and emitter. Their loads were cut for about 300 mV.
- **Divide-by-4 edges on demultiplexer B's first-stage changes.** With the /4 stage clocked from c2i, demux B sampled as its first stage changed. The /4 stage now runs from c2q, which leaves at least 148 ps of margin in both demultiplexers.
- **Benches measured against a moving reference.** Phases taken from the first `cka` edge after release jumped by 200 ps when the retiming flip-flops got faster. The benches now measure from the divider's start edge.

## CML to CMOS and the CMOS 1:4

- **Converter duty cycle spread over corners.** One mirror-loaded CMOS stage has unequal rising and falling edges, and the inverter trip point moves with the corner, so the duty cycle spread from 45.9 to 52.9% (44% at ss_cold with 200 mV a side). Two stages of opposite polarity into a cross-coupled pair as strong as the inverters bring it to 48.9 to 51.5%.
- **Converter common mode 70 mV above its reference.** A narrow PMOS load in the loop amplifier left the sense pair in triode. A 4u/0.5u load brings the error to at most 20 mV.
- **Converter CMOS tail in triode.** At a target of 0.70 `vdd` the tail ran at 76% of its current at ss_cold. The target is now 0.75 `vdd`, with 16u/1u bias devices.
- **Word capture 170 ps before the next shift.** With the divide-by-4 on the rising edge of `ck`, extra `clk312` wire would have eaten the hold margin. On the falling edge the capture sits 394 ps after the last shift and 406 ps before the next one at tt (283 and 517 ps at ff_cold).
- **Comparisons read as redirections.** In a `.control` block ngspice takes `>` and `<` as redirections, so an error count silently read 0. The decks use `gt`, `lt`, `le` and `ne`.
- **Measure windows outside the run.** ngspice returns 0 for an average over a window outside the run, and once gave 108 uW from a window starting at 0. The CMOS 1:4 deck presets every sample to -1, checks the windows, and exits non-zero without figures when one is missing.

## DFE halves and error latch

- **Diode-connected npn references went NaN.** The operating point failed at ff_cold, and at tt when fed from ideal sources. The cascode and threshold bias lines now come from rppd dividers (0.57 and 0.92 of `vcc`).
- **Clock follower sinks over the lv limit.** The NMOS drains sat at 1.29 to 1.59 V. rppd drop resistors (1 kohm in `dfe_half`, 2 kohm in `err_latch`) bring them to at most 1.05 V.
- **Tap DAC drains floating up at low codes.** With little current the tap tail rose towards the pair's emitters near 1.6 V. An HBT cascode on the bias line holds every DAC drain at or below 0.97 V.
- **Threshold path over the Vce limit.** One cascode from the preamplifier to the DAC would have seen about 1.8 V. Two stacked HBTs share it.
- **Threshold bench moved by self-heating.** A slow ramp let the HBTs warm (about 5 ns at Nx=1), which moved the threshold by up to 17 mV between runs. Samples of alternating sign keep the devices at one temperature.
- **Repeated operating points were slow.** Each `alterparam`, `reset` and `op` cost about 12 s. One nested `.dc` sweep replaces them.

## Whole lane

- **No operating point for the whole lane.** gmin and source stepping stall once the static CMOS latches of the CMOS 1:4 and the word-clock divider join the few hundred HBTs, and after 10 CPU minutes there was still none. The lane and the SOA bench now take their operating point from ngspice's transient operating point alone (`optran 0 0 0 50p 80n 0`), which is long enough for the slowest bias line (about 5 pF charged from 100 uA in `dfe_half`) to settle.
- **Starting from zero with `uic` starved every block.** With ramped supplies and no operating point, `rx_bias`'s gate line (about 36 pF of PMOS gate on 100 uA) needed some 100 ns to come down, and the supply current sat at 9 mA instead of 47 mA. `.ic` values did not help, because the kit's OSDI devices take no initial condition. This is what led to the transient operating point above.
- **T lines pass no DC in the transient operating point.** The stripline's 700 ps T line and the package's left the pads near 0 V and the receiver's centre tap at 26 mV. Both delays are now lossless LC ladders of 10 ps sections (cutoff near 32 GHz), and the channel's tests still hold its loss and pulse response.
- **Lane map taken from the stand-ins.** On transistors the streams sat in other slots of each octet. The map is now the one that the transistor lane gives, and it agrees with the timing of `cml_div` and `hbt_demux14` from their own benches: B.q0, A.q0, B.q1, A.q1 and so on in time order.
- **Error stream with no edges.** At `dlev` 54 the threshold (about 150 mV) sat above every sample, so `e0` never toggled and the stream could not be timed from its own edges. `e0` is now sampled at `d_a0`'s bit centres (the error demultiplexer is clocked like demultiplexer A), and `dlev` is 33.
- **Small eye at the clock crossing.** With the bench clock at 100 degrees the eye at `cka`'s crossing was 15 mV while every bit was right, because the summing node's eye centre lies 30 to 40 ps after the clock pin's crossing. The clock phase is now 46 degrees. Note that the eye is read at the clock pin's crossing, not at the flip-flop's effective sampling instant, which lies somewhat later.
- **Repeated time points in the waveform file.** ngspice's tiny steps at a breakpoint printed as one time, which the reader took for a broken time axis. It now keeps the last sample of each printed time and still fails on a time that goes back.
- **Open: the ss_hot lane stops at 31.6 ns.** ngspice reports a timestep too small in `cml_div`'s reset driver (`xqd1`), long after the reset was released, and the SOA bench's transient operating point stops the same way in a `cml2cmos` follower at ss_hot. The same stop came with trapezoidal and with Gear integration. The cause is not found yet. `tb_dfe_half` also failed its operating point at ss_hot, with the HBT self-heating model reporting NaN, which points at the self-heating node at 105 degrees C.
- **Open: SOA in the static operating point.** A static 1 from the far end turns one CTLE input transistor off, and its Vce reaches 1.65 to 1.68 V with the collector at `vcc`. The select cascode of `clkswap` holds its drain at the select level, 1.35 to 1.51 V above its bulk. Both need circuit changes: a lower collector level or a higher emitter level in the CTLE, and a select path that keeps lv devices below 1.32 V in `clkswap`.

## Skew bench

Figures here come from `bench/skew.py` on schematic netlists, run by hand or by `signoff sim`, at tt without mismatch unless a seed or corner is named.

- **Master read during tracking.** Reading the master latch 10 ps after the clock pin's crossing put the flip 1.4 to 2.4 ps early, because the master still follows the summing node then. The flip now comes from the flip-flop's decision, and the master reading only interpolates between the two ladder points around it, at the latest delay (up to 30 ps) where neither of them is near saturation.
- **Coarse raw ladder misled the calibration.** The master reading saturates within 0.3 ps on the late side of a flip and is curved on the early side, so with 1 ps between data edges a flip was off by up to 0.3 ps. The raw skew came out -0.36 ps at tt where a ladder with 0.25 ps steps gave -0.19 ps, and the logic moved to code 9 on it. At ff_cold it came out 0.08 ps where the residual ladder measured -0.26 ps at the same code. The raw and residual ladders now have 0.5 ps steps in their middle 2 ps.
- **Latch offset moved flips off the ladder.** The first raw ladder spanned 3 ps either way, and in seed 2 half B's rising flip lay beyond it, because that latch's rising and falling flips were 3.1 ps apart. The raw ladder now spans 5 ps either way, and the residual ladder is centred on each edge's own raw flip rather than on their mean.
- **Trim table read before the MSB had settled.** Stepping the codes in Gray order with 200 ps to settle gave 1.14 ps at code 12, about 1 ps short, because switching eight units disturbs clkbuf's bias line for about 600 ps. Smaller steps settle within about 0.1 ps in 330 ps. The codes now run in reversed Gray order from code 8, and the one MSB change gets 600 ps.
- **Larger time steps stop the run.** A maximum step of 8 ps stopped at 2.9 ns with timestep too small in clkbuf, and 5 ps stopped at 3.2 ns in the CTLE's input pair. The bench keeps 4 ps, as the lane does.
- **Solver tolerance near the flip.** Between `reltol` 1e-3 and 1e-4 the flips moved by up to 0.1 ps on a ladder with 0.1 ps steps. The bench keeps the project's 1e-3. Two residual runs at code 8 on different ladders gave -0.19 and -0.15 ps.
- **Residual ladder too narrow under large offsets.** In seeds 3 and 5 at tt a latch's rising flip moved by 1 to 1.3 ps between the raw run and the residual run, so with 1.2 ps either way seed 5's residual ladder missed it. The residual ladder now reaches 3 ps either way.
- **Open: the flips depend on the order of the ladder.** In seed 4 at tt the raw skews were 0.83 and -0.47 ps with the offsets in ascending order, and 1.95 and 1.00 ps with the same offsets sent outside in, alternating sides. With 1100 at one phase at a time (each latch deciding 1 and 0 in turn, as during calibration) every falling flip lay beyond +5 ps while the rising ones lay within 0 to 2.5 ps. So a latch's decision depends on its earlier decisions by a picosecond or more under mismatch, through the master's memory of its last state or its own heating. The bench keeps the ascending order, in which both flips of a latch see runs of equal decisions, until the latch's memory is understood, and its figures under mismatch carry that uncertainty.
- **Open: latch offsets of tens of millivolts.** Half the distance between a latch's rising and falling flips, times the summing node's slope, gave offsets from -33 to +44 mV over seeds 1 to 6 at tt, against 0.5 to 4 mV at the corners without mismatch. The kit's 10% area mismatch on a single npn13G2 pair accounts for only about 3 mV, so the source is not found yet. These offsets do not fully average out over rising and falling edges. In seed 2 half B's mean flip moved by 1.2 ps between the swap states, the raw skews were 0.69 and -1.65 ps, and the residual at the code found was 1.20 ps.

## Test and CI plumbing

- **A failing verdict passed CI.** `make signoff` piped `signoff run` through `tee`, so the pipeline returned tee's status and a SIGNOFF FAIL left `.ci/run` at exit 0. The Makefile now runs its recipes in bash with `pipefail`.
- **Repeated subcircuits stopped the SOA script.** signoff lists `cml_latch` beside its parents, so the cells file defines it three times. ngspice keeps the first and ignores the rest. The script now does the same when the repeats are identical, and fails when they differ.

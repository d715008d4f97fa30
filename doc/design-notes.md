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

- **clkswap select cascode above the lv limit.** The cascode under each select divider held its drain at the select level (0.58 `vcc`) with its bulk on `gnd`, 1.35 to 1.51 V from drain to bulk. Each select line now hangs from a three-part rppd divider, and a plain NMOS shorts the lowest part (0.26 `vcc`) for the low level. The switch drain then rises to at most @LVK@, and the largest voltage on any lv device of `clkswap` over both swap states is @LVMAX@ (`tb_clkswap`, four corners).
- **Trim bench loaded by capacitors.** `trim.sp` hung 3 x 40 fF a side on each `clkswap` output, where the lane has the clock followers of `dfe_half`, `err_latch` and `cml_div`, whose input capacitance depends on what the followers drive. The trim and swap benches now carry instances of all three on `cka` and their matches on `ckb`, with the lane's wires. @TRIMSHIFT@
- **No operating point with the real clock loads.** Newton iterations from zero turned the HBT thermal nodes to NaN, and gmin stepping then converged or not with small changes to the netlist (a 1 mohm resistor in series with each clock source decided it). A current kick to break the balance of the flip-flops made it worse. Both benches now take their operating point from a transient of 60 ns with static sources (`optran`), long enough for the 7 pF bias line of each `dfe_half`, in about 25 CPU s.
- **Coupling capacitors in a transient operating point.** `optran` charges the 10 pF coupling capacitors only through the 2 kohm centre tap, so after 20 ns the clock input sat at 0.72 V instead of 1.85 V. The bench sources now sit on `clkbuf`'s own centre tap, which the capacitors do in steady state, and the 3 ohm that they add at 5 GHz is the same on both sides.
- **Delays drifted after a static clock.** With the clock at its peak during the operating point, every HBT settled at the temperature of a static state, and the odd-path delay then drifted by 0.3 ps/ns for 8 ns while the devices warmed to a running clock. The sine now starts at zero, so the operating point holds every clock pair at half current, which is close to the running average.
- **Trim steps settle slowly after the MSB.** With the codes stepped by PWL in one transient, the delay after the step from code 7 to 8 still moved by 0.06 ps between two cycles measured 450 ps after the edge (ss_hot). Code 8 now gets 1 ns more to settle and codes 4 and 12 get 0.4 ns more. One transient of 18.2 ns costs @TRIMCPU@ CPU s a corner at tt, against @STATICCPU@ CPU s for each code run on its own from an operating point, and code 7 and 8 agree with such runs within @STATICDIFF@ ps at tt.

## Dividers and HBT demultiplexers

- **NaN operating point with an ideal bias source.** An ideal 100 uA source into a diode's gate line throws the first iterations far off, and the HBT thermal nodes become NaN. The block benches give `.nodeset v(ib)=0.68`; in the lane the PMOS mirror of `rx_bias` feeds the line.
- **Forcing the divider slaves by current injection.** Pulling a slave output with more than its tail current drove it to 1.62 V, reverse-biased the sample pair and stopped the transient at its first point. A third transistor at the clock level, driven from the retimed reset, now takes the slave's tail while reset is held.
- **Reset driver over the Vce limit.** With its collector on `vcc` the driver sat at 1.63 to 1.77 V. A diode-connected npn in its collector brings it below the limit.
- **Latches near saturation.** At 320 to 366 mV swing the demultiplexer latches had only 0.45 V across collector and emitter. Their loads were cut for about 300 mV.
- **Divide-by-4 edges on demultiplexer B's first-stage changes.** With the /4 stage clocked from c2i, demux B sampled as its first stage changed. The /4 stage now runs from c2q, which leaves at least 148 ps of margin in both demultiplexers.
- **Reset driver saturated at ss_hot.** After reset release `xqd1` pulled `rc` down to about 1.2 V while its emitter sat one VBE below the follower output, so it ran at Vce 0.28 V with Vbc +0.50 V at 105 degrees C. The ss_hot divider bench run to 40 ns stopped at 31.285 ns and the lane at 31.6 ns, both with a timestep too small. The driver bases now sit on taps 0.3 V down the follower pull-downs (3 kohm over 12.3 kohm). `tb_cml_div` runs to its end at all four corners and prints the smallest Vce of a conducting npn13G2 in the divider, @VCEMIN@.
- **Divider bench loaded by follower stand-ins.** `tb_cml_div` hung ideal resistors on follower pairs where the lane has three `hbt_demux14` and two `cml2cmos`, and `tb_hbt_demux14` did the same for its converters. Both now carry instances of those blocks, and take `cka` from 75 ohm with 12 ps edges as `clkswap` drives it (35 mV/ps at tt in `tb_clkswap`).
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

## Test and CI plumbing

- **A failing verdict passed CI.** `make signoff` piped `signoff run` through `tee`, so the pipeline returned tee's status and a SIGNOFF FAIL left `.ci/run` at exit 0. The Makefile now runs its recipes in bash with `pipefail`.
- **Repeated subcircuits stopped the SOA script.** signoff lists `cml_latch` beside its parents, so the cells file defines it three times. ngspice keeps the first and ignores the rest. The script now does the same when the repeats are identical, and fails when they differ.

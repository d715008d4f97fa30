# Design notes

Each entry is a design failure met while building the lane, with its cause and the fix. Figures come from ngspice on schematic netlists, in the block's own testbench in `bench/` or, under Whole lane, in the lane bench.

## Front end

- **CTLE peaking switch between the emitters.** A switch NMOS across the emitters (about 0.93 V) got only 0.27 V of gate drive from `vdd`. Each emitter now has its own capacitor with a switch to `gnd`, so each pair acts as one half of a capacitor between the emitters.
- **CTLE tail current 14% high.** The tail drains sit at 0.93 V against 0.68 V on the diode, and the short channel raised the current. The tail width was scaled down to match.
- **CTLE bias pin too high at ss_hot.** With a 2u/0.5u diode, `ib` reached 0.77 V against its 0.79 V limit. A 3u diode brings it to 0.67 V.
- **CTLE input pair above the Vce limit.** A static 1 from the far end starves one input transistor, and with its collector 100 ohm below `vcc` it reached 1.65 to 1.68 V in the lane's operating point. A common 40 ohm rppd above both loads drops 0.18 V on both sides. In `front_end_op` (schematic, static 800 mVppd of either sign) the worst CTLE Vce is now 1.369 V at ss_hot, 1.423 V at ss_cold, 1.424 V at tt and 1.463 V at ff_cold.
- **CTLE tail current moved with the data.** Each tail NMOS sat directly on an emitter, so its drain followed the data and its current changed with it (2.337 against 2.226 mA at ff_cold in the lane). The tails are now cascoded, with the cascode gates on `ib` and a 1.5 kohm rppd between `ib` and the mirror gate. In `front_end_op` the two tails still differ by 51 to 76 uA of 2.3 mA under a static input (ff_cold and ss_hot), so this is only partly fixed. The tails run near 0.1 V, where the cascode gains little, and neither the cascode gates nor the cascode width can go higher (see the next two entries).
- **CTLE bias pin above its limit with a 2 kohm lift.** With 2 kohm between `ib` and the mirror gate the pin reached 0.81 V at ss_hot in `tb_ctle`, above the 0.79 V that the `rx_bias` mirror allows. 1.5 kohm brings it to 0.790 V at ss_hot, at the limit, and 0.75 V or less at the other corners (`tb_ctle`).
- **Wide tail cascodes raised the peaking at code 0.** With 264 um cascodes the two tails differed by at most 18 uA, but the cascode drains added about 200 fF to each emitter and the peaking at code 0 rose from 0.7 to 4.3 dB (`tb_ctle`, tt). 132 um gave 2.5 dB at ss_hot. The cascodes are now 66 um, and `tb_ctle` gives 1.0 to 1.3 dB at code 0 and 10.3 to 11.8 dB at code 7 over the four corners, monotonic in the code.
- **Pad and ESD below the specification's 150 fF.** The pad capacitor was 80 fF, which gave 142 fF a side with the ESD diodes. It is now 88 fF, and `rl` prints 150.0 fF a side at tt (schematic).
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

- **dfe_half main tail near triode after the CTLE change.** The CTLE output common mode fell by about 0.19 V with the new common load, which took the same amount off the main pair's tail drain. The drop resistor is now 250 ohm instead of 400 ohm. In `front_end_op` the main tail drain sits at 0.53 V or more (ss_cold, schematic).
- **No operating point at ss_hot.** With self-heating at 105 C neither the direct solution nor gmin or source stepping converges for the front end with both halves and their error latches, and the transient operating point ends in a timestep too small after minutes of CPU. The VBIC limiter's NaN message comes up at every corner, on the first iteration, and is not the cause by itself. A DC temperature sweep from -45 C to the corner's temperature converges at every point, because each point starts from the one before, so `front_end_op` takes its figures at the last point of such a sweep with self-heating on (30 CPU s at ss_hot). An ac analysis always solves its own operating point, so `rl` and `tb_ctle` start from node sets on every thermal node and bias line, printed by `bench/nodesets.py` from the same sweep of each bench at ss_hot. With them the ss_hot operating point converges in about 50 CPU s, and the other corners still converge.
- **Disabling the fallback starved the operating point.** `optran 0 0 0 100p 2n 0` turns off the direct solution and both stepping methods, so the operating point came from a 2 ns transient and `rx_bias` had not settled. No bench sets `optran` this way.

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

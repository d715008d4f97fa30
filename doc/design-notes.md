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

- **clkswap select cascode above the lv limit.** The cascode under each select divider held its drain at the select level (0.58 `vcc`) with its bulk on `gnd`, 1.35 to 1.51 V from drain to bulk. Each select line now hangs from a three-part rppd divider, and a plain NMOS shorts the lowest part (0.26 `vcc`) for the low level. The switch drain then sits at 0.69 V at ff_cold and peaks at 0.84 V while the swap changes. The largest voltage on any lv device of `clkswap` over both swap states is now the gate-to-drain voltage of the switch that is on, 1.29 V at ff_cold and 1.23 V at tt (`tb_clkswap`, schematic).
- **Trim bench loaded by capacitors.** `trim.sp` hung 3 x 40 fF a side on each `clkswap` output, where the lane has the clock followers of `dfe_half`, `err_latch` and `cml_div`, whose input capacitance depends on what the followers drive. The trim and swap benches now carry instances of all three on `cka`, and on `ckb` half B's `dfe_half` with the lane's input-stage copies (`err_latch_load`, `cml_div_load`), with the lane's wires. On the schematic the largest step is now 0.590 ps at tt and 0.765 ps at ss_hot, the smallest 0.385 ps and the span 6.39 ps at ff_cold (0.599, 0.780, 0.347 and 6.14 ps before).
- **No operating point with the real clock loads.** Newton iterations from zero turned the HBT thermal nodes to NaN, and gmin stepping then converged or not with small changes to the netlist (a 1 mohm resistor in series with each clock source decided it). A current kick to break the balance of the flip-flops made it worse. Both benches now take their operating point from a transient of 60 ns with static sources (`optran`), long enough for the 7 pF bias line of each `dfe_half`, in about 25 CPU s. Its first step still turned NaN at ff_cold and ss_hot with trapezoidal integration. Gear integration with 1 Gohm from every node to ground (`rshunt`) starts the trim bench at all four corners, and the swap bench at all but ss_cold, where only trapezoidal integration starts it. Gear moves the trim steps by about 0.01 ps against trapezoidal at tt.
- **Coupling capacitors in a transient operating point.** `optran` charges the 10 pF coupling capacitors only through the 2 kohm centre tap, so after 20 ns the clock input sat at 0.72 V instead of 1.85 V. The bench sources now sit on `clkbuf`'s own centre tap, which the capacitors do in steady state, and the 3 ohm that they add at 5 GHz is the same on both sides.
- **Open: clock edges at ss_hot.** With the real clock inputs on both outputs, the slowest edge at the `dfe_half` clock pins is 22.8 mV/ps at ss_hot (33.8 mV/ps at tt, 39.9 mV/ps at ff_cold), short of the 25 mV/ps that the skew budget assumes. The select levels also close to 1.23 and 1.06 V there, because the select pair's base current drops the selected level across the 4.9 kohm divider. Tails of 4.5 mA on 67 ohm loads would keep the 300 mV swing and give about 12% more slope for 2.4 mW, and a divider of half the resistance would hold the select levels. Neither is simulated yet.
- **Delays drifted after a static clock.** With the clock at its peak during the operating point, every HBT settled at the temperature of a static state, and the odd-path delay then drifted by 0.3 ps/ns for 8 ns while the devices warmed to a running clock. The sine now starts at zero, so the operating point holds every clock pair at half current, which is close to the running average.
- **Trim steps settle slowly after the MSB.** With the codes stepped by PWL in one transient, the delay after the step from code 7 to 8 still moved by 0.06 ps between two cycles measured 450 ps after the edge (ss_hot). Code 8 now gets 1 ns more to settle and codes 4 and 12 get 0.4 ns more. The two cycles measured for each code now agree within 0.002 ps. One transient of 18.2 ns costs 229 CPU s at tt and 288 CPU s at ss_cold, against about 50 CPU s for each code run on its own from an operating point (800 CPU s for 16 codes).
- **Clock input pair saturated.** With the centre tap at 0.74 `vcc` and the input collectors 250 ohm below `vcc`, the input pair of `clkbuf` ran at Vbc up to 0.56 V with Vce down to 0.40 V at ss_cold and 0.32 V at ss_hot, and the delay stages at Vce 0.49 V at ss_hot (first 2.2 ns of the trim deck, schematic). The centre tap now sits at 0.60 `vcc` and the input stage's common load is 300 ohm, which puts the delay stage bases further below their collectors. In the same deck the worst `clkbuf` HBT then ran at Vce 0.57 V (ss_hot) and Vbc 0.33 V (ff_cold).
- **The ss_hot trim run stopped at its own stop time.** The 18.2 ns transient stopped with a timestep too small of 2.5e-24 s exactly at 18.2 ns, in `xbuf.xqde2`. It also stopped exactly at 18.3 and 18.6 ns, and after the input repair above it stopped at 18.2 ns in `xswap.xqaxn1`, so the device named did not matter. In the 18.3 ns run the last accepted point lay 5.7e-22 s (about 170 ulps) short of the stop time, after some 540 steps of 2 ps since the last breakpoint. That is more than ngspice's end test accepts, so it tried a step of that size, where no Newton iteration converges. A 16 ns trial stopped the same way at a breakpoint 935 ps after the one before. The trim bench now has a breakpoint every 500 ps (the points of `vswap`), and the swap bench one at least every 600 ps. The trim bench then runs through at all four corners.

  | Corner | Largest step | Smallest step | Span | CPU |
  |---|---|---|---|---|
  | tt | 0.615 ps | 0.530 ps | 8.45 ps | 127 s |
  | ss_hot | 0.766 ps | 0.673 ps | 10.71 ps | 102 s |
  | ss_cold | 0.708 ps | 0.578 ps | 9.58 ps | 154 s |
  | ff_cold | 0.478 ps | 0.405 ps | 6.55 ps | 165 s |

- **Trim settles slowly after every code change.** In a run that measured every cycle at ss_hot (schematic), the delay still moved by 0.01 to 0.04 ps between 240 and 440 ps after a code edge, so the trim bench keeps its 18.2 ns schedule. Each tail unit is switched off at its source, so its source node floats up slowly and its charge kicks the 2 pF `ib` line, and the small trim inverters take about 0.5 ns to swing the switch gates of bit 3. We tried steering each bit's current between the pairs with a switch pair above one current device, with scaled inverters. The delay then settled within 0.006 ps 440 ps after an edge and a 10.2 ns bench cost 74 to 102 CPU s a corner. With the bench's 30 ps code edges straight on the gates, the switch drains kicked up to 1.43 V at ff_cold, and rppd filters of 4.2k/2^b on the code inputs brought that to 1.319 V. That version stopped the operating point of the model's clock deck (`blocksim_clock`) at tt with the trim inverter nodes running away, so it was not kept.
- **Slow clock edges right after a swap.** The 22.8 mV/ps at ss_hot came from the second window of `tb_clkswap`, which started 0.37 ns after the swap while the select lines were still settling. Measured every cycle on the circuits of that time, the edges were back at 27.6 mV/ps 0.9 ns after the swap and at 27.8 mV/ps from 1.1 ns on, against 28.0 mV/ps before it. The select dividers now have half the resistance (0.24 mA each), which lifts the high select level at ss_hot from 1.231 to 1.308 V and makes the lines settle faster, and the swapped window starts 1.2 ns after the swap. `tb_clkswap` on the schematic:

  | Corner | Slowest edge | Select high, low | Power | CPU |
  |---|---|---|---|---|
  | tt | 35.2 mV/ps | 1.436, 1.099 V | 21.5 mW | 44 s |
  | ss_hot | 29.2 mV/ps | 1.308, 1.051 V | 19.5 mW | 42 s |
  | ss_cold | 33.5 mV/ps | 1.368, 1.045 V | 19.2 mW | 42 s |
  | ff_cold | 40.5 mV/ps | 1.526, 1.150 V | 23.7 mW | 30 s |
  | ff_cold models, 105 C, vdd 1.14 V, vcc 2.375 V | 34.1 mV/ps | 1.365, 1.047 V | 20.8 mW | 38 s |

  The power is that of `clkswap` alone, and the largest lv voltage in it is 1.27 V (ff_cold). The tt, ss_hot, ss_cold and crossed runs took their operating point with 20 ps `optran` steps, which gave the same edges as the 50 ps steps the bench keeps.
- **`tb_clkswap` start depends on the step of its transient operating point.** Whether the first `optran` step turns NaN changes with the step and with the netlist. With the steering tails above, 50 ps failed at the crossed corner, and 30, 70, 100 and 200 ps each failed at one plain corner or more. With the present `clkbuf`, 50 ps starts all four corners and the crossed one. This is still a fragile start.
- **Model bench at tt on these blocks.** With the repaired `clkbuf` and `clkswap`, `signoff sim ... model --corner tt` trains to the same codes as before (trim 8, settled after 84.2 us, no PRBS error in 6.76 million bits).
- **Select lines with a gap while the swap changes.** The SOA bench found `xclkswap.xqasy1` at 1.607 V Vce at tt and 1.656 V at ff_cold, at 2.40 ns, 50 ps after the swap edge (clean-clone CI run of commit 17b85cd). The switch under `sel0` took its gate straight from `swap`, while the one under `sel1` let go only after the small inverter had pulled `swapb` down, and `sel1` then rose with the RC of its divider. For about 150 ps both select lines sat low, the tail node `ta` followed them down to 0.15 V, and the select transistor that was still off kept its collector on the floating emitters of its clock pair, about 0.7 V below the clock's high level (hand deck of the clock path with the lane's AC-coupled clock, the loads of `tb_clkswap` and the SOA bench's reset and swap sequence, schematic, ss_cold). Each switch gate now has a driver of its own that pulls it down through an NMOS and lets it up through a 4k rppd into 20 fF of MIM, so the switch that lowers a line turns on only after the other line has risen. For 150 to 400 ps, depending on the corner, both multiplexer sides share the tail. They carry two copies of the same 5 GHz clock a few ps apart, so the outputs stay whole. In the same hand deck the select transistors stay under 1.27 V Vce at ff_cold through a swap in each direction, and at ss_cold the lines have changed places about 0.8 ns after the swap edge.
- **Swap drivers kicked above vdd.** In the first form of these drivers each inverter output between a PMOS and an rppd carried only a few fF, and the swap edge pulled it 0.06 V above vdd through the gate-drain capacitance (1.261 V on `xclkswap.xnp1` in the SOA bench at tt). 20 fF of MIM on `swapb`, `pg0` and `pg1` hold the kick to 1.292 V at ff_cold in the hand deck and 1.301 V in `tb_clkswap`, whose swap edge takes 30 ps. The swap inverter's PMOS is 2u so that `g0` falls before `g1` has risen far when the swap goes back to 0.
- **Clock buffer interpolator above 1.6 V at -40 C.** The SOA bench found `xclkbuf.xqof2` at 1.663 V Vce at 284 ps at ss_cold. This is not a start-up effect. In the hand deck the same transistor reached 1.699 V in the first clock period and 1.663 V in steady running. An interpolator transistor that is off has its collector at `vcc`, while the emitters dip to the crossing of `ap` and `am`, about vcc - 0.82 V, less a VBE of up to 0.88 V at -40 C. We first raised the input and delay stages by 0.2 V (200 ohm over the input loads, 300 ohm over the delay loads). That brought the interpolator down to 1.49 V at ss_cold, but at ff_cold it put the delay stages' tail drains at 1.33 V and the drains of the trim units that are off, which sit on the emitters, at 1.375 V, over the 1.32 V lv limit. Each interpolator's loads now hang from a common 75 ohm rppd instead. It lowers the outputs by 0.13 V to a common mode of vcc - 0.29 V and leaves every emitter where it was. `clkswap`'s clock pairs gain the same 0.13 V of Vce.
- **Clock benches stopped at their start on the repaired blocks.** After the two repairs above, the trim bench at ff_cold and `tb_clkswap` at the CI crossing (ff_cold models at 105 C, vdd 1.14 V, vcc 2.375 V) found no operating point with their 50 ps `optran` steps. At that crossing every `optran` of up to 4.95 ns ran and every one from 5.0 ns on turned NaN. By then the electrical nodes had settled, except the centre tap of `clkbuf`, which had reached 1.2 V of its 1.43 V. The benches drive the clock from sources that follow that tap, so until it has charged the input pair takes no current, `ap` and `am` sit at `vcc` and the delay stages run 0.65 V into saturation. They leave it as the tap passes about 1.2 V. The same happens in the product while the tap charges at power-up. A start-up transistor on a 0.5 vcc divider now takes the input stage's tail from `ti` while both clock inputs are low, and sits about 0.24 V below the clock's crossing once the tap has settled. We counted the stops in 10 ns `optran` runs with steps of 20, 30, 40, 50, 60, 70, 100 and 200 ps (hand decks of `tb_clkswap`, schematic):

  | Deck | Blocks before this repair | Repaired, no start-up transistor | With it |
  |---|---|---|---|
  | ff_cold models, 105 C, vdd 1.14 V, vcc 2.375 V | | 50, 60 ps | none |
  | ss_fastpass_hot | 40, 50, 60 ps | none | none |
  | fs_hot_low | 50, 60 ps | 30 ps | 30, 50 ps |

  At fs_hot_low the stops that are left come 2.6 to 2.8 ns in, while the bias lines of `dfe_half`, `err_latch` and `cml_div` are still charging, and the 60 ns start of `tb_clkswap` stops there with 50 ps steps. The trim bench's own deck at ff_cold (60 ns) stopped at 50 and 60 ps without the start-up transistor, and with it at 40 ps only of 30 to 60 ps. Other changes moved the stops around without removing them:

  - 1 Mohm pull-downs on the sources of the trim units that are off, and a static 50 mV clock difference that keeps the clocked latches off balance, both left the CI crossing stopping at 50 and 60 ps.
  - Fixed clock sources in place of the ones that follow the tap stopped at 20 and 40 ps of four steps at ss_fastpass_hot (blocks before this repair).
  - A 2 ns supply ramp stopped at every step tried.
  - A 20k bleed from each multiplexer's emitter nodes to its tail, where the emitters of the side that is off float, cleared the CI crossing but stopped at five of the eight steps at fs_hot_low.
- **Clock path figures after these repairs.** The SOA bench (`signoff sim`, schematic) now finds the largest Vce in `clkbuf`'s interpolator, in the first clock periods after the start, at every corner where it ran:

  | Corner | Largest Vce | Device, instant | CPU |
  |---|---|---|---|
  | tt | 1.452 V | `xclkbuf.xqof2`, 280 ps | 365 s |
  | ss_hot | no figure, the start stopped with NaN | | 27 s |
  | ss_cold | 1.519 V | `xclkbuf.xqof2`, 284 ps | 343 s |
  | ff_cold | 1.492 V | `xclkbuf.xqof2`, 280 ps | 328 s |

  At ss_hot the lane's own start (300 ns transient operating point from zero at 50 ps steps) turned NaN with the start-up transistor in place. The same deck without it was still running without NaN after 150 CPU s when we stopped it, so that corner's start now depends on this transistor the way the clock benches' starts did, and the ss_hot SOA figures are missing. The select transistors of `clkswap` no longer lead at any corner that ran. The trim bench and `tb_clkswap` on the same blocks:

  | Corner | Largest step | Smallest step | Span | Slowest edge | Select high, low | Largest lv in `clkswap` |
  |---|---|---|---|---|---|---|
  | tt | 0.614 ps | 0.528 ps | 8.47 ps | 35.4 mV/ps | 1.433, 1.096 V | 1.241 V |
  | ss_hot | 0.765 ps | 0.675 ps | 10.75 ps | 29.1 mV/ps | 1.305, 1.048 V | 1.179 V |
  | ss_cold | 0.716 ps | 0.577 ps | 9.60 ps | 33.8 mV/ps | 1.364, 1.041 V | 1.183 V |
  | ff_cold | 0.482 ps | 0.407 ps | 6.57 ps | 40.8 mV/ps | 1.524, 1.148 V | 1.301 V |
  | ff_cold models, 105 C, vdd 1.14 V, vcc 2.375 V | | | | 34.3 mV/ps | 1.363, 1.046 V | 1.176 V |

  Each trim run took 151 to 213 CPU s and each `tb_clkswap` run 24 to 42 CPU s.

  The tt lane on these blocks (`signoff sim`, schematic) trained on the model to the same codes as before (ctle 7, tap1 10, dlev 46, trim 8) and compared 264 bits with no error, with an eye of 186.6 mV, 16.98 pJ/bit and the model's eye 4.8% off, in 883 CPU s. The lane has not been run at the other corners or with the swap on since these repairs.
- **Trim bench cost.** In the clean-clone CI run of commit 10538c8 the trim bench cost 178 to 224 CPU s a corner. Run by hand at tt it took 131.6 s, of which the 60 ns `optran` took 14.4 s and the 18.2 ns transient 118.6 s, at 3.5 Newton iterations on each of its 9302 points (hand copy of the deck with `rusage all`, extracted `dfe_half`). The transient steps at its 2 ps maximum almost everywhere, and that step has to stay. At 3 ps the two cycles of a code differed by up to 0.035 ps and the span at tt grew by 0.11 ps. Each code is now read on one cycle instead of two, its edge comes 170 ps after the last crossing read, and it is read 430 ps after its edge, 630 ps near the top of the range, 830 and 1030 ps after the edges of bit 2 and 1430 ps after that of bit 3. Read 230 ps after the edge, code 11 came out 0.025 ps low at ss_hot. Gray order was dropped, because a Gray step moves the delay by up to eight units at once and its slow settling grows with it, so that with settling times chosen by bit code 5 read 0.022 ps high at tt. Single cycles also showed that a breakpoint less than 30 ps before a crossing moves it by up to 0.01 ps, and the breakpoints every 500 ps fell at two phases of the clock. Every breakpoint now sits at one phase, halfway between crossings, and successive cycles then lie within 0.001 ps of a smooth curve (ff_cold). The run takes 13 ns, and the `optran` takes 100 ps steps, which give the same operating point as 50 ps steps in about half the iterations (200 ps turned NaN at ss_cold). At tt the run takes 25674 Newton iterations against 36757, at ff_cold about 31000 against 44266, and at every corner the figures move by 0.006 ps at most (`signoff sim` of commit 275133b against the CI run, extracted `dfe_half`, before / after):

  | Corner | step_max_ps | step_min_ps | span_ps | skew_code8_ps | CPU s |
  |---|---|---|---|---|---|
  | tt | 0.6197 / 0.6217 | 0.5294 / 0.5283 | 8.4787 / 8.4755 | -0.0015 / 0.0009 | 181.5 / 114.2 |
  | ss_hot | 0.7694 / 0.7696 | 0.6732 / 0.6742 | 10.7658 / 10.7600 | -0.0038 / -0.0048 | 178.0 / 108.8 |
  | ss_cold | 0.7066 / 0.7079 | 0.5833 / 0.5807 | 9.6041 / 9.6003 | -0.0057 / -0.0034 | 223.9 / 163.6 |
  | ff_cold | 0.4811 / 0.4807 | 0.4027 / 0.3974 | 6.5749 / 6.5725 | -0.0010 / 0.0040 | 206.3 / 155.9 |

  The CPU before comes from eight runs on the eight cores, and after from a load average of about 5 with the cold corners run two at a time. The bench still costs more than half of what it did, because the start and the codes after the edges of bits 2 and 3 take 5.2 of the 13 ns, and shorter reads moved the figures by more than the bench's 0.01 ps resolution.

## Dividers and HBT demultiplexers

- **NaN operating point with an ideal bias source.** An ideal 100 uA source into a diode's gate line throws the first iterations far off, and the HBT thermal nodes become NaN. The block benches give `.nodeset v(ib)=0.68`; in the lane the PMOS mirror of `rx_bias` feeds the line.
- **Forcing the divider slaves by current injection.** Pulling a slave output with more than its tail current drove it to 1.62 V, reverse-biased the sample pair and stopped the transient at its first point. A third transistor at the clock level, driven from the retimed reset, now takes the slave's tail while reset is held.
- **Reset driver over the Vce limit.** With its collector on `vcc` the driver sat at 1.63 to 1.77 V. A diode-connected npn in its collector brings it below the limit.
- **Latches near saturation.** At 320 to 366 mV swing the demultiplexer latches had only 0.45 V across collector and emitter. Their loads were cut for about 300 mV.
- **Divide-by-4 edges on demultiplexer B's first-stage changes.** With the /4 stage clocked from c2i, demux B sampled as its first stage changed. The /4 stage now runs from c2q, which leaves at least 148 ps of margin in both demultiplexers.
- **Reset driver saturated at ss_hot.** After reset release `xqd1` pulled `rc` down to about 1.2 V while its emitter sat one VBE below the follower output, so it ran at Vce 0.28 V with Vbc +0.50 V at 105 degrees C. The ss_hot divider bench run to 40 ns stopped at 31.285 ns and the lane at 31.6 ns, both with a timestep too small. The driver bases now sit on taps 0.3 V down the follower pull-downs (3 kohm over 12.3 kohm). `tb_cml_div` runs to its end at all four corners, and the driver keeps at least 0.61 V at ss_hot (0.76 V at tt, 0.85 V at ss_cold, 0.88 V at ff_cold). The bench also prints the smallest Vce of any conducting npn13G2 in the divider, and that is still short of 0.5 V in the latches (see the next entry).
- **Open: latch pairs of the divider below 0.5 V.** The sample and hold pairs of every CML latch take their bases from full-swing outputs on the same rail as their collectors, so a conducting device sits at VBE less the 300 mV swing, and lower while it switches. `tb_cml_div` gives 0.40 V at tt, 0.43 V at ss_cold, 0.47 V at ff_cold and 0.29 V at ss_hot (`xl2m`'s sample pair, the divide-by-2 slave's hold pair and the reset retiming latches). A swing cut to 200 mV would hold about 0.5 V at rest at ss_hot but not while switching. Emitter followers between each latch's outputs and the bases it drives would add one VBE to every pair, at the cost of power and a new timing check of the dividers and the demultiplexers, which is not done yet.
- **Runt word clock at reset assertion.** `tb_div_restart` asserts the divider reset at ten phases of `cka`, changes the swap while the dividers are held and releases them. At ss_cold a `clk312` edge already on its way came through 185 ps after the assertion and left a 282 ps high pulse, while every half-period away from the assertions stayed at 1.516 ns or more (35 of them). At ff_cold the figures are 241 ps and 1.565 ns. The pulse reaches only word-clock registers that the logic holds in reset before it asserts `div_rst_n`, so the circuit is left as it is.
- **Divider bench loaded by follower stand-ins.** `tb_cml_div` hung ideal resistors on follower pairs where the lane has three `hbt_demux14` and two `cml2cmos`, and `tb_hbt_demux14` did the same for its converters. Both now carry instances of those blocks, and take `cka` from 75 ohm with 12 ps edges as `clkswap` drives it (35 mV/ps at tt in `tb_clkswap`).
- **Benches measured against a moving reference.** Phases taken from the first `cka` edge after release jumped by 200 ps when the retiming flip-flops got faster. The benches now measure from the divider's start edge.
- **Latch pairs below 0.5 V in the demultiplexers.** A pair device of a CML latch turns on at a clock edge while its partner already holds its collector low. With its base on a full-swing output it then has VBE at 10 uA less the swing across it, about 0.64 V less 0.30 V at ss_hot. A hand deck of `tb_hbt_demux14` that prints the smallest Vce of every conducting npn13G2 (schematic) gave 0.28 V in the 2.5 GHz latches of the error demultiplexer. Every pair base of `cml_latch` now hangs about 0.15 V below the node that drives it, on a 6.3 kohm rppd over a 92 kohm rhigh with a small MIM capacitor across the rppd, and the demultiplexer latches swing 220 mV instead of 300 mV, except the four output latches (see the next entry). The shift takes the same 0.15 V from the clock pairs, and a data input that crosses while the latch tracks takes half its swing more, so the clock pins of `hbt_demux14` now hang 0.1 V below their followers (330 ohm taps at 0.3 mA). `xl1` and `xl4` take the flip-flop outputs, which already sit 0.13 V down, and shift them by only 0.05 V. In the hand deck every demultiplexer device then keeps at least 0.525 V at ss_hot (sample pairs of `xl3` and `xl5`, clock pairs of the output latches 0.541 V), and with all latches at 220 mV every device kept 0.6 V at tt and ss_cold. `tb_hbt_demux14` (`signoff sim`, schematic, output latches still at 220 mV) decoded without error with the same lane map at ss_hot and tt and drew 10.95 and 12.40 mW a demultiplexer, against 6.86 mW at ss_hot before. With the output latches back at 300 mV (next entry) it decodes without error with the same map at tt, with outputs of +-0.25 V and 12.36 mW. The latches of `cml_div` take the same base shift, but its clock followers have no tap, so there its clock pairs lose the 0.15 V (0.41 V at ss_hot in the reset retiming latches in the same hand deck).
- **Converters misread a 220 mV demultiplexer output.** With the output latches at 1.9 kohm the tt lane stopped in its measurement, because `d_a1` and `d_a2` had transitions spread by 218 ps on the 800 ps grid. A copy of the lane deck that saved the demultiplexer's nodes showed clean outputs of demultiplexer A on the clock grid, but only +-0.15 V differential in the lane (+-0.18 V in `tb_hbt_demux14`), and the converters' edges no longer followed them. In `tb_hbt_demux14` at tt the converter delay had already grown from 313 to 340 ps to 376 to 414 ps. The output latches are back at 2.6 kohm, and their bases hang 0.2 V lower (`input_shift_l=16u`, `hold_shift_l=18u`) to keep 0.5 V under the larger swing.
- **Reset steering devices over the Vce limit.** `xq2sr` and `xq4sr` took the slave tails with their collectors on the slave outputs. Once reset was released each sat off with its collector near `vcc` and its emitter on the slave tail, two VBE below it: 1.77 V at tt in `tb_cml_div` and 1.84 V at ss_cold in the SOA bench. Each now pulls a tap 200 ohm (350 ohm in the divide-by-4) down its slave's load, through a cascode whose base is on `vcc`. The off device's collector then sits near one VBE below `vcc`, about one VBE lower than before, and the cascode keeps VBE less 0.12 V across it while reset is held. With the taps at 300 and 500 ohm the cascodes ran at 0.48 V at ss_hot. The other load is split the same way so that both sides stay alike. The held slave now shows about 120 mV instead of 300 mV, which still sets the master. In `tb_cml_div` (schematic, all four corners) the reset cascodes keep at least 0.54 V and the steering devices 0.64 V while conducting (ss_hot), and the reset driver 0.61 V. The SOA checks run on the same deck give 1.47 V at most for any npn13G2 of the divider (`xqd1`, ff_cold). The latch pairs are unchanged (0.297 V at ss_hot, see the open entry above). The tap change cost `tb_cml_div` its operating point at tt (timestep too small at `xqfp`), and node sets on the new bias line bring it back.
- **Level-shift cascodes over the Vce limit.** With the cascode bases at two diode drops the switch drains sat near 0.8 V, so the off cascode had `vcc` less 0.8 V across it (1.76 V at tt in the SOA bench). Its emitter also floated. The off switch pulled it down to 0.7 V and the reset edges kicked it up to 1.54 V, above the lv limit of the switch (`tb_cml_div`, tt). A switch drain must stay below 1.32 V hot while an off cascode must stay within 1.6 V of `vcc` cold, which leaves about 0.3 V for the emitters. A base line from a plain `vcc` divider cannot hold that, because the cascode VBE moves by about 0.3 V from -40 to 105 C. The bases now sit one diode above a tap at two thirds of `vcc` less a VBE, so the diode cancels the cascode VBE and the emitters move with temperature by only a third of a VBE. A 10 uA bleed keeps each cascode on, 50 fF on each emitter and 0.1 pF on the base line take the switch edges, and `rstb` carries 20 fF against the Miller bump of a fast `rst_n` edge. With the first inverter (1 um PMOS) and that capacitor the reset reached the slaves about 0.8 ns after `rst_n` at ss_hot, after the start of the bench's held window, and `held_swing_mv` read 443 mV. An inverter of twice the width brings it back to 33 mV.
- **Divider clock pairs and slaves below 0.5 V.** The latches of `cml_div` took the base shift of `cml_latch`, but the `cka` and `c2q` followers had no tap, so the clock pairs lost the 0.15 V, and the hand-built slaves still took their pair bases from full-swing outputs. `tb_cml_div` at ss_hot (`signoff sim`, schematic) gave 0.358 V in a clock pair of `xlr1m` and 0.37 V in the hold pair of the divide-by-2 slave, and the ss_hot lane stopped at 31.6 ns in `xdiv.xlr2m.xqcp`. The clock pins now hang 0.1 V below both follower pairs (250 ohm at 0.4 mA under the `cka` followers, 400 ohm at 0.25 mA under the `c2q` followers). The divide-by-2 latches swing 220 mV (380 ohm), because their loads take them only on clock pairs, and the reset retiming latches and the level-shift collectors that feed them swing 200 mV (870 ohm and 2 kohm). The divide-by-4 latches keep 300 mV for the converters, so their bases hang 0.2 V lower instead (`input_shift_l=16u`, `hold_shift_l=18u`). The hand-built slaves get the dividers of `cml_latch` (0.15 V in the divide-by-2, 0.2 V in the divide-by-4). The reset level `rc` moves down with the clock pins (1.72 V while asserted, 1.25 V once released), because the steering device would otherwise keep part of the slave tail after release. A first cut that shifted the slow `rcp` and `rcn` inputs of `xlr1m` by only 0.05 V left its sample pair at 0.487 V at ss_hot, and the retiming latches now use the default shifts. `cml_div_load` carries the same taps. In a small-signal hand deck at tt (schematic, reset held, clock pins at their common mode, 1 to 10 GHz) the clock pin of `cml_div` is 2.07 to 2.82 fF and that of `cml_div_load` 2.07 to 2.73 fF.

  | Corner | Smallest conducting Vce | Device | Reset driver | `held_swing_mv` | `start_spread_ps` | Power | CPU |
  |---|---|---|---|---|---|---|---|
  | tt | 0.626 V | `xq2src` | 0.685 V | 45.8 | 0.52 | 14.63 mW | 73 s |
  | ss_hot | 0.519 V | `xq4src` | 0.550 V | 339.7 | 0.97 | 12.88 mW | 129 s |
  | ss_cold | 0.659 V | `xl2m` sample pair | 0.778 V | 79.2 | 1.91 | 12.24 mW | 82 s |
  | ff_cold | 0.684 V | `xlr1m` clock pair | 0.801 V | 34.7 | 0.56 | 16.95 mW | 109 s |

  These are `tb_cml_div` runs (`signoff sim --samples 0`, schematic). The outputs swing 208 to 243 mV (divide-by-2) and 267 to 298 mV (divide-by-4), and at ss_hot the divide-by-2 starts 38 ps after its `cka` edge, against 31.5 ps on the parent commit. The held swing at ss_hot comes from the second release, where `c2q` still moves 340 mV in the window that starts 850 ps after the assertion. The parent commit read 447 mV at ss_hot in the same bench, so this change did not cause it, and its cause has not been looked into. The SOA bench (`signoff sim`, schematic) now puts its smallest conducting Vce outside the divider, in `dfe_half`'s masters (0.490 V at ss_hot, 179 CPU s, and 0.506 V at tt, 165 CPU s), and its largest Vce in `clkswap` (1.457 and 1.564 V). The SOA checks run for 5 ns on the ff_cold deck of `tb_cml_div` give 1.417 V at most for any npn13G2 of the divider (`xq2sr`, whose emitter now sits 0.1 V lower), 0.271 V forward Vbc, no reverse Veb and 1.308 V on the reset inverter (`xmin`). The ss_hot lane (`signoff sim`, schematic, 533 CPU s) still stops at 31.6 ns with a timestep too small, now at the collector of a slave clock pair of the error latch (`xlane.xerr.xqslave_clock_track2`), the instant at which an edge of the far-end source starts (31600 ps). The tt lane compares 264 bits with no error (eye 180.94 mV, 17 and 16 judged error samples with no mismatch, 14.05 pJ/bit, 1037 CPU s). `tb_div_restart` (`signoff sim`, schematic) gives 1519.8 ps at ss_cold, 1547.1 ps at tt and 1566.8 ps at ff_cold for the shortest whole `clk312` half-period (41, 43 and 32 of them, 157 CPU s at ff_cold). The runt at an assertion is 216.7 ps at ss_cold (282 ps before), 248.7 ps at tt and 178.9 ps at ff_cold (241 ps before), and it still reaches only registers that the logic holds in reset. It was not run at ss_hot.

- **Held divider still moving at ss_hot.** `tb_cml_div` read 339.7 mV of held swing at ss_hot, all of it in the window that follows the assertion at 2275 ps, which comes 25 ps before a falling edge of `cka`. In a hand copy of the ss_hot deck with its waveforms kept (schematic), `rst_n` reached the retiming latches as a difference on `rcp` and `rcn` that crossed zero 150 ps after the assertion, because `rstb` took about 120 ps to rise and only then steered the level-shift current onto `rcn`. That crossing came 85 ps before the next falling edge, but the first latch `xlr1m` had only reached +90 mV when it closed, and in its hold phase it decayed towards zero instead of regenerating. Its hold pair takes its bases through the 14 fF shift capacitors of `cml_latch`, which pass about 60% of a step at once and the rest over some 150 ps, so right after a change the hold pair still saw the old state. The first flip-flop lost that cycle, the reset reached the slaves 0.8 ns after the assertion, and `c2q` made its last move inside the window. `cml_latch` now takes `shift_cap_w`, and the four retiming latches of `cml_div` set it to 10u (150 fF), which passes a step at the dividers' DC ratio. In the same hand deck `xlr1m` then regenerated to full swing within its hold phase and the slaves were held 0.55 ns after the assertion. The `rstb` inverter is also twice as wide (4u PMOS), which brought the last window at ss_hot from 84.3 to 57.5 mV. The other latches of the divider and the demultiplexers keep 14 fF, because their inputs change on the clock grid. The wider inverter kicks `rstb` further past the rails on a fast `rst_n` edge. In a hand copy of the ff_cold deck with an ideal 50 ps edge on `rst_n`, as the SOA bench gives it, `rstb` peaks at 1.309 V against 1.298 V with the former inverter, so `xmin` keeps 11 mV to the lv limit. 40 fF on `rstb` would bring it back to 1.298 V, at the former speed. `tb_cml_div` on the schematic (`signoff sim --samples 0`, with the converter change under CML to CMOS below and the taps of the next entry):

  | Corner | `held_swing_mv` | `start_spread_ps` | Smallest conducting Vce | Reset driver | c4i, c4q swing | Power | CPU |
  |---|---|---|---|---|---|---|---|
  | tt | 42.0 | 0.67 | 0.622 V (`xq2src`) | 0.683 V | 276.1, 276.5 mV | 14.60 mW | 93 s |
  | ss_hot | 57.4 | 0.50 | 0.533 V (`xq4src`) | 0.547 V | 280.0, 285.2 mV | 12.85 mW | 85 s |
  | ss_cold | 38.4 | 1.51 | 0.659 V (`xl2m` sample pair) | 0.776 V | 294.0, 295.2 mV | 12.22 mW | 96 s |
  | ff_cold | 34.9 | 0.38 | 0.687 V (`xq2src`) | 0.800 V | 264.4, 259.9 mV | 16.89 mW | 103 s |

  The held swing that remains, 35 to 57 mV of `c2q`, is the master following its held input of about 120 mV in every transparent phase. Both dividers run at 2.50 and 1.25 GHz at every corner. On the same blocks `tb_div_restart` (`signoff sim`, schematic) gives 1519.7 ps at ss_cold and 1566.8 ps at ff_cold for the shortest whole `clk312` half-period (41 and 32 of them, 183 and 195 CPU s), as before, and the shortest pulse cut by an assertion is now 443.9 ps at ss_cold and 224.8 ps at ff_cold (216.7 and 178.9 ps before).
- **Divide-by-4 clock pairs below 0.5 V at hot crossings.** At the crossed corners with bcs passives and HBTs at 105 C and `vcc` 2.375 V (ss_fastpass_hot and ff_hot_low), `tb_cml_div` gave 0.494 V on the clock pairs of `xl4m` and 0.495 V on those of the divide-by-4 slave. Fast rppd makes the 400 ohm taps under the `c2q` followers drop less than their 0.1 V, so the clock pins sit higher against the shifted data bases. The taps are now 560 ohm (0.14 V at 0.25 mA), and the same crossings give 0.506 V (`xq4src`, ss_fastpass_hot) and 0.518 V (`xq2src`, ff_hot_low) as the smallest conducting Vce of the divider (`signoff sim` on the crossed configuration, schematic, 109 and 92 CPU s). The `cka` followers and `cml_div_load` are unchanged. The table in the entry above comes from the blocks with these taps, and the runs of `tb_hbt_demux14` in the next entry from the blocks before them.
- **HBT demultiplexer at the cold corners.** `tb_hbt_demux14` had run at tt and ss_hot only. With the blocks above (`signoff sim --samples 0`, schematic) it decodes both streams without error at all four corners with the same lane map, and it now also prints the smallest settled output swing a side, read where the converters take each word.

  | Corner | Errors | Smallest output swing | Power of demux A | CPU |
  |---|---|---|---|---|
  | tt | 0 | 244.6 mV | 12.38 mW | 137 s |
  | ss_hot | 0 | 258.1 mV | 10.94 mW | 146 s |
  | ss_cold | 0 | 249.1 mV | 9.93 mW | 144 s |
  | ff_cold | 0 | 224.5 mV | 14.43 mW | 183 s |
- **Demultiplexer bench without an operating point at hot crossings.** At ss_fastpass_hot and ff_hot_low `tb_hbt_demux14` found no operating point, with NaN in the self-heating limiter and then a failed true gmin stepping, while `tb_cml_div` started there. The demultiplexer bench lacked the divider bench's node sets on the reset bias diode (`xdiv.vb` at 1.9 V, `xdiv.vbe` at 1.1 V). With them true gmin stepping completes at both crossings, and the bench decodes without error (`signoff sim` on the crossed configuration, schematic, 212.7 and 218.1 mV smallest output swing, 170 and 136 CPU s).

## CML to CMOS and the CMOS 1:4

- **Converter duty cycle spread over corners.** One mirror-loaded CMOS stage has unequal rising and falling edges, and the inverter trip point moves with the corner, so the duty cycle spread from 45.9 to 52.9% (44% at ss_cold with 200 mV a side). Two stages of opposite polarity into a cross-coupled pair as strong as the inverters bring it to 48.9 to 51.5%.
- **Converter common mode 70 mV above its reference.** A narrow PMOS load in the loop amplifier left the sense pair in triode. A 4u/0.5u load brings the error to at most 20 mV.
- **Converter CMOS tail in triode.** At a target of 0.70 `vdd` the tail ran at 76% of its current at ss_cold. The target is now 0.75 `vdd`, with 16u/1u bias devices.
- **Word capture 170 ps before the next shift.** With the divide-by-4 on the rising edge of `ck`, extra `clk312` wire would have eaten the hold margin. On the falling edge the capture sits 394 ps after the last shift and 406 ps before the next one at tt (283 and 517 ps at ff_cold).
- **Comparisons read as redirections.** In a `.control` block ngspice takes `>` and `<` as redirections, so an error count silently read 0. The decks use `gt`, `lt`, `le` and `ne`.
- **Measure windows outside the run.** ngspice returns 0 for an average over a window outside the run, and once gave 108 uW from a window starting at 0. The CMOS 1:4 deck presets every sample to -1, checks the windows, and exits non-zero without figures when one is missing.
- **Converter bench drove the clock converters like data.** `tb_cml2cmos` fed the converter from 300 mV pulses through 2.6 kohm, as an `hbt_demux14` output drives a data converter, and loaded it with one data input of `cmos_demux14`. The converters of `ck_a` and `ck_b` take `c4q` and `c4i` from the divide-by-4 slave of `cml_div` instead, whose 850 ohm loads, latch collectors and 200 um of wire give an edge of 61 ps (20 to 80%) in the ff_cold lane, and they drive the clock inputs of four or five CMOS 1:4. The bench now switches a 0.35 mA tail between two 850 ohm rppd loads with 15 fF a side for the collectors and followers on `c4i` and 40 fF of wire, and loads the output with the four `cmos_demux14_load` of `ck_b` and their wire. It also prints the smallest follower current and the largest forward Vbc of the followers. Each falling input edge outruns the emitter, which only the sink current (about 50 uA) pulls down, so the follower current dips on every falling edge, to 3.9 uA at ss_cold. No row depends on that, and the ss_cold lane of the clean-clone CI run ran to its end.

  | Corner | Duty cycle | Delay | Smallest follower current | Input swing |
  |---|---|---|---|---|
  | tt | 50.88% | 325 ps | 12.4 uA | 297 mV |
  | ff_cold | 51.39% | 284 ps | 17.7 uA | 269 mV |
  | ss_hot | 49.63% | 396 ps | 10.3 uA | 327 mV |
  | ss_cold | 49.27% | 356 ps | 3.9 uA | 322 mV |

  These are `signoff sim` runs of `tb_cml2cmos` on the schematic (the old bench gave 49.8 to 51.7%). The forward Vbc of the followers stays at or below 0 V at every corner, since the high input level is `vcc` itself.
- **ff_cold stops blamed on the `ck_b` converter.** The ff_cold lane stopped at 22.1 ns, and the ff_cold SOA transient at the first step of its transient operating point, both with a timestep too small and ngspice naming `xcvt10.xqfn`. That name follows the netlist order and not the fault, because `xcvt10.xqfn` is the last npn13G2 in `lane/rx_lane.sp`. We reran the SOA bench's ff_cold deck by hand (schematic, about 25 CPU s to the stop). It named the same follower with `xcvt10` moved onto `c4q`, fed from another `rx_bias` output or left without its `ck_b` loads. With `xcvt10` placed ahead of `xcvt0` it named `xcvt9.xqfn`, and with self-heating off in every converter follower it named `xdmxe.xl15.xqcn`, the last HBT ahead of the converters. With KLU it named `xctle.xq1`, the first HBT. The lane deck with the ff_cold codes from the model (7, 7, 1, 40, 8) and its clock phase (201.94 degrees) stopped at 22.12 ns as in CI, and stopped at the same instant with self-heating off in every converter follower. Up to the stop every converter follower of that run stayed between 0.81 and 0.85 V of VBE and within 0.7 K of ambient, and no npn13G2 in the lane had more than 0.36 V of forward Vbc. A deck with `cml_div`, its three demultiplexers, `xcvt9`, `xcvt10` and their lane loads, biased from `rx_bias` and started like the lane, ran 12 ns at ff_cold with the followers between 27 and 92 uA, and 6 ns with a 10 ps maximum step.

  At both stops ngspice reports a NaN in the VBIC temperature limiter. With self-heating off in every HBT the SOA start runs through, and the lane deck runs past 22.12 ns (we stopped it at 23 ns). The SOA start also runs through with self-heating off in the slave latches of `dfe_half` alone (their data pairs or their clock pairs), and it still stops with it off in the CTLE, in the error latches, in `clkbuf` and `clkswap`, or in the rest of `dfe_half`. The start is marginal, though, because leaving out any one converter (`xcvt0` or `xcvt10`) also lets it through. The lane at 22.12 ns is no more telling. The same deck at 202.0 degrees ran to 25 ns. With self-heating off in the slave latches of `dfe_half` it still stopped at 22.12 ns, and with it off in the CTLE's input pair alone (the hottest HBTs, 15.5 K above ambient) it ran to 23 ns, where we stopped it. With self-heating on in the CTLE's input pair alone and off everywhere else it also ran to 23 ns, so neither part carries the stop by itself, and we read it as a marginal Newton failure that small changes to the lane move or remove. The device where the NaN starts is not found yet, and the converter is not changed.
- **Keeper stack nodes past the rails.** The clocked keepers of `cmos_demux14` and `cmos_div4` were stacks of two PMOS and two NMOS. The node inside each stack floated whenever both of its devices were off and was kicked 0.24 V beyond `vdd` or `gnd` by their gate edges, so 1.45 to 1.47 V stood across a keeper device at tt (`tb_cmos_demux14`) and 1.448 V in the SOA bench. Each keeper is now an inverter that always drives, followed by a transmission gate of the least width (0.15 um) onto the storage node, so no node floats.
- **Storage nodes kicked by the latch gates.** `ckd` came from `ckb` through one more inverter. At each edge one device of every latch gate turned off alone, and its charge kicked the storage nodes 0.12 V past the rails at ff_cold. `ckb` and the word clock's `wb` now pass an always-on transmission gate from the inverter that also drives `ckd` and `wd`, so both phases switch together, and `cmos_demux14_load` copies the new clock inputs. Each storage node of the 1:4 carries 3 fF and each keeper output 5 fF (cap_cmim), which keep the remaining kicks and Miller bumps within about 55 mV of the rails at ff_cold. Note that at `vdd` 1.26 V the lv limit leaves 60 mV.
- **Divide-by-4 storage node kicked by reset.** In the NAND and NOR stages of `cmos_div4` the reset device sat next to the rail. When reset switched, the channel of the data device moved by about 0.6 V under its storage-node gate and kicked that node 0.3 V past the rail (1.44 V across `xma_ts_n` at ss_cold in `tb_cmos_div4`). The reset devices now sit next to the outputs. A stack node between two off devices then took the charge of a data device turning off in reset, and the operating point left one at 1.31 V at ss_cold, so a small device now holds each stack node at its rail while reset is asserted. The reset lines carry 10 and 5 fF, the NOR reset PMOS is 0.8 um and `ckd` carries 10 fF, each against a Miller bump on the line or on the gate it drives.
- **Divide-by-4 lost count with storage capacitors.** Stage a took its input straight from `bs`, the storage node of stage b. With 10 fF on every storage node the two nodes shared their charge through the gate, and at ss_hot and ss_cold the divider divided by 10. Stage a now takes a driven copy (`b_out`).
- **Word capture moved by a slower divide-by-4.** With 10 fF on every storage node and on both internal clocks, `clk312` came 180 ps later at ss_cold (`ck_to_clk312_ps` 624 against 447) and the word capture sat 70 ps before the next shift at ss_hot. The divide-by-4 now keeps 3 fF on `am`, `as` and `bm`, none on `bs`, and 10 fF on `ckd` alone. `tb_cmos_demux14` (until now run at tt only) and `tb_cmos_div4` give the figures below (schematic). The SOA checks run on these two decks find at most 1.318 V across an lv device of either block, at ff_cold, where 1.47 V was found at tt before. That leaves 2 mV to the limit.

  | Corner | word errors | branch power | shift to capture, capture to shift | `ck_to_clk312_ps` | divide-by-4 power |
  |---|---|---|---|---|---|
  | tt | 0 | 213.3 uW | 422, 378 ps | 343 ps | 0.164 mW |
  | ss_hot | 0 | 192.4 uW | 599, 201 ps | 486 ps | 0.149 mW |
  | ss_cold | 0 | 192.7 uW | 588, 212 ps | 472 ps | 0.149 mW |
  | ff_cold | 0 | 235.4 uW | 301, 499 ps | 248 ps | 0.179 mW |

  The branch power was 166.1 uW at tt before. The rise adds about 0.04 pJ a bit over the eight branches that the energy row counts, and the lane at tt (schematic, codes from the model) gives 12.297 pJ against 12.23 pJ, with 0 errors in 264 bits.
- **Shorter runt at reset assertion.** With the slower reset lines of `cmos_div4`, `tb_div_restart` at tt (schematic) now finds a `clk312` edge that starts 380 ps after the assertion at 101.01 ns and is cut after 72 ps, while the 41 whole half-periods stay at 1.547 ns or more. As with the runt above, it reaches only word-clock registers that the logic holds in reset. The bench was not run at the other corners.

- **Converter edges late after a run of equal bits.** The converters misread the ±150 mV outputs of `hbt_demux14` in the lane, and the signal-level rules gave no smallest input swing. We drove one converter as a data converter, from 2.6 kohm loads switched by a tail current, with a pattern of runs of five and single bits and the swing stepped from 300 down to 110 mV a side, into one data input of `cmos_demux14` (hand decks, schematic, 80 ns each). At 210 mV a side the edge delays already spread by 78 ps at ss_cold and 80 ps at ss_hot, and at 150 mV by 152 and 156 ps, with three wrong bits at ss_hot. The level shift causes it. Its 40 fF capacitors pass only about half of an edge at once against some 20 fF of gates and drains on `xp` and `xn`, and the rest follows through 12.5 kohm over some 0.6 ns. After a run the difference at the differential stages is larger than after a single bit, so the edge that ends a run comes later. The capacitors are now 150 fF (10u by 10u), which pass about nine tenths of an edge at once. The same decks then give the figures below, as the mean delay over the pattern's edges less that at 300 mV, and the spread of the edge delays.

  | Swing a side | tt | ss_hot | ss_cold | ff_cold |
  |---|---|---|---|---|
  | 300 mV (delay) | 258 ps | 324 ps | 290 ps | 219 ps |
  | 200 mV | +46, 11 ps | +60, 4 ps | +45, 7 ps | +38, 12 ps |
  | 170 mV | +72, 10 ps | +94, 3 ps | +72, 9 ps | +59, 13 ps |
  | 150 mV | +96, 10 ps | +128, 4 ps | +98, 11 ps | +78, 14 ps |
  | 130 mV | +128, 10 ps | +175, 8 ps | +133, 15 ps | +103, 15 ps |

  Every bit came out right down to 110 mV at every corner. We take a swing as read when every bit is right, the edges spread by at most 80 ps (a tenth of a bit) and the delay is at most 100 ps longer than at 300 mV, because the CMOS 1:4 takes each bit on the falling edge of a clock converted from 300 mV. That gives 170 mV at ss_hot and 150 mV at the other three corners. The rule in the signal levels asks 200 mV of every driver, and `tb_cml2cmos` now also drives a data converter at exactly 200 mV. `signoff sim` of `tb_cml2cmos` (schematic):

  | Corner | Duty cycle | Delay | Smallest follower current | Data bits wrong | Data edge spread | Data lag | CPU |
  |---|---|---|---|---|---|---|---|
  | tt | 50.73% | 294 ps | 7.0 uA | 0 | 12.4 ps | 10.8 ps | 27 s |
  | ss_hot | 49.84% | 368 ps | 6.4 uA | 0 | 7.0 ps | 16.6 ps | 31 s |
  | ss_cold | 49.49% | 334 ps | 2.1 uA | 0 | 8.2 ps | 1.0 ps | 36 s |
  | ff_cold | 51.20% | 247 ps | 9.6 uA | 0 | 13.9 ps | 10.3 ps | 38 s |

  The clock converter is 31 ps faster at tt than before. Its followers now dip lower on each falling edge (2.1 uA at ss_cold, against 3.9 uA), because the larger capacitor holds the emitter up a little longer, and no row depends on that.

  With this converter and the divider change above, the SOA bench at tt (`signoff sim`, schematic, 323 CPU s) gives the same worst figures as before (1.607 V in `clkswap`, 0.331 V in `dfe_half`'s master track pair) and finds its largest lv voltage, 1.256 V, on the `rstb` inverter of `cml_div` at the second release. The tt lane (`signoff sim`, schematic, codes from the model) compares 264 bits with no error and 127 histories, judges 20 and 13 error samples with no mismatch, and reads eye 186.66 mV, supply drift -0.06% and 16.92 pJ/bit, at 920 CPU s. Run again with the 560 ohm `c2q` taps of `cml_div` it gives the same bits, eye and judged samples and 16.91 pJ/bit, at 1032 CPU s. The SOA bench has not been run on those taps. The lane does not save the converter inputs, so their swing in the lane is not measured.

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
- **Error latch pairs below 0.5 V.** A hand deck of `err_latch` loaded by `hbt_demux14_load` (schematic, toggling input, 300 ohm drive as in `tb_err_latch`) gave 0.26 V at ss_hot on the master's sampling pair and 0.30 to 0.34 V on the other latch pairs. The pair bases now hang below their drivers as in `cml_latch`: 0.18 V from the preamplifier, 0.15 V from the master outputs for the master's hold pair, 0.2 V for the slave's sampling pair, whose collectors sit lower, and 0.17 V for the slave's hold pair. The master swings 160 mV and the slave 200 mV a side, and the clock pairs hang 0.2 V below their followers (660 ohm taps). The preamplifier pair is then the lowest device at ss_hot with 0.52 V, and every latch pair keeps 0.56 V. The price is at ss_cold, where the master tail drain sits near 0.25 V and its current is about 10% lower.
- **Shift dividers that remembered the last decision.** With 15 fF across each shift resistor the divider passed about two thirds of a step at once and the rest over a few hundred ps, so after a change the master's hold pair still saw the old state and pulled the master back. The latch then missed +-40 mV inputs at code 0, and `tb_err_latch` read 167 mV at code 0 at ss_hot. Capacitors of about 150 fF (10u by 10u), some eleven times the base node's own, match the dividers' DC ratio. The latch then resolves +-5 mV at ss_hot and +-3 mV at tt in the hand deck, where the latch before the change missed +-3 mV at tt. `tb_err_latch` (`signoff sim`, schematic) gives 2.7, 84.7 and 160.7 mV at codes 0, 32 and 63 at tt and -5.3, 78.7 and 162.7 mV at ss_hot, with 28.5 and 34.4 ps from clock to q. The demultiplexer latches keep their small capacitors, because their inputs are full-swing decisions.
- **Block benches driven by stand-ins.** `tb_dfe_half` took its data from an ideal source through 100 ohm and its clocks from pulses through 150 ohm, and `tb_err_latch` and `err_threshold` drove the latch from 300 ohm with 40 fF. All three hung a two-transistor stub on the outputs where the lane has `hbt_demux14`. The three benches now share one front end: the far end through 50 ohm into `rx_term` and the CTLE, both halves wired as in `rx_lane`, `err_latch` on half A and `err_latch_load` on half B, a whole `hbt_demux14` on `qa`, `qb` and the error output, `cml_div_load` on both clocks, the lane's wires, and `rx_bias` for every `ib` pin. The demultiplexer clocks are held at the levels that `cml_div` gives them in reset, so that one first-stage latch tracks and one holds, as in `hbt_demux14_load`. `cml_div_load` also stands in for the divider on `cka`, because the whole divider adds some 60 HBTs that load no clock. Each clock comes from clkswap's 75 ohm rppd load with a 26 ps source edge, which gives 22.5 to 22.8 mV/ps at the `dfe_half` pins, close to the slowest edge that `tb_clkswap` measured (22.8 mV/ps at ss_hot), so the loop delay is a bound at every corner. Half A's summing node now carries the data as well as tap 1, so `tb_dfe_half` takes tap 1 as the difference of two runs with A's tap 1 at code 63 and at 0, while half B's taps stay off and it decides alike in both.
- **No operating point at 105 C with the real front end.** A DC temperature sweep of the new `tb_dfe_half` from -45 to 105 C in 15 K steps at ss_hot stopped at -30 C with a timestep too small in the CTLE input pair (`xctle.xq1`). In 5 K steps every point converges (30 CPU s). Its last point, through `bench/nodesets.py`, gives the node sets on the thermal nodes and bias lines that start `tb_dfe_half`, `tb_err_latch` and `err_threshold`. Thermal nodes below 0.05 K are left out, which halves the list. Self-heating stays on and nothing else is turned off. The direct solution still fails and true gmin stepping finishes the operating point, which takes 60 to 75 CPU s at tt. A `tb_dfe_half` run, with its two operating points, costs 87 to 134 CPU s, and 237 at tt, and `err_threshold` 154 to 299 CPU s.

  | Run (schematic) | ck to q | tap-1 settling | loop delay | clock edge at the pins | CPU |
  |---|---|---|---|---|---|
  | tt | 13.9 ps | 37.0 ps | 51.0 ps | 22.66 mV/ps | 237 s |
  | ss_hot | 18.4 ps | 42.2 ps | 60.5 ps | 22.56 mV/ps | 100 s |
  | ss_cold | 15.1 ps | 40.2 ps | 55.4 ps | 22.55 mV/ps | 134 s |
  | ff_cold | 10.6 ps | 33.0 ps | 43.6 ps | 22.63 mV/ps | 127 s |
  | ff_cold at 105 C, vdd 1.14 V, vcc 2.375 V (`loop_delay_ff_hot_low`) | 13.6 ps | 33.6 ps | 47.2 ps | 22.74 mV/ps | 133 s |
  | tt at 105 C, vdd 1.26 V, vcc 2.375 V (`loop_delay_vdd_high_vcc_low`) | 15.7 ps | 37.9 ps | 53.6 ps | 22.69 mV/ps | 87 s |

  The two crossed rows come from `signoff sim signoff/lane.toml tb_dfe_half`, the four locked corners from ngspice on the same deck with each corner's header, run by hand, because no row of `signoff/lane.toml` reads `tb_dfe_half` at those corners.
- **Error latch threshold with the real drive.** On the shared front end, `err_threshold` gives 127.7 mV at `dlev` 46 at tt (schematic), against 128.7 mV from 300 ohm and 40 fF and about 104 mV where the latch decides in the tt lane. The summing node's real impedance, the kickback of half A's own master onto it, the clock edges and the real loads therefore move the static threshold by about 1 mV and do not close the gap. We also moved the level changes of the same deck from half B's samples to 30 ps after half A's, so that each positive sample comes 170 ps after the edge from its negative neighbour instead of 100 ps. That gave 130.7 mV (tt, 342 CPU s), so settling from the previous sample accounts for about 3 mV. Together with the earlier replay of the lane's recorded summing node and clock into a lone latch (threshold above 123 mV), this leaves the gap with what only the lane has: PRBS7 through the channel at CTLE code 7 and tap 1 at 10, and a reading of 104 mV that comes from fitting a point sampler, which the latch does not follow. The cause is still not found, and the lane keeps judging `e0` against the latch's own decision. At `dlev` 32 the same bench gives 96.7 mV at ss_hot (176 CPU s), 76.5 mV at ss_cold (299 CPU s) and 88.0 mV at ff_cold (154 CPU s), so it starts at all four corners. Note that the lane runs this deck as a side deck at every corner. Run by hand through the lane's side-deck function at tt (`dlev` 46, the lane's cells) it gives the same 127.7 mV at 320 CPU s, where the earlier form cost about 10 CPU s.
- **Error latch bench on the real drive.** `tb_err_latch` on the same front end gives 7.2 mV at `dlev` 0 and 171.1 mV at 63 at tt, which is 2.60 mV a code and puts `dlev` 46 at 126.9 mV, within 1 mV of `err_threshold`. Clock to output is 14.5 ps and the latch draws 7.44 mW with the far end toggling at `dlev` 32. At ss_hot the figures are 6.8 and 182.7 mV, 19.5 ps and 6.64 mW. Each transient needs its own operating point, so the bench now reads codes 0 and 63 only, where it read 0, 32 and 63, and still costs 716 CPU s at tt and 425 at ss_hot. It has not run at ss_cold or ff_cold, where `err_threshold` starts from the same node sets.
- **Master latch averaged against area mismatch.** The kit's 10% area sigma per npn13G2 instance gave latch offsets of tens of mV under mismatch, mostly through the master's hold pair. The hold pair is now two instances a side and the master's clock pairs four (see Skew bench). At tt `tb_dfe_half` gives 16.0 ps from clock to output, 1 ps more than before, and 42.8 ps with the tap-1 settling.
- **Latch pairs of `dfe_half` below 0.5 V.** The master's track pair took its bases from the summing node, which reaches vcc - 0.15 V, while its collectors sat on master outputs whose low level was vcc - 0.44 V at ss_hot (125 ohm common and 250 ohm a side at 1 mA), and which dipped to vcc - 0.57 V while the clock crossing recharged the tail node. A track device that turned on at a clock edge under a collector held low by the hold pair then had about 0.27 V across it. The hold pairs and the slave's pairs took full-swing bases and sat at 0.34 V. We read this from a hand deck of `tb_dfe_half` at ss_hot that prints the smallest Vce of every conducting npn13G2 of both halves (schematic, with the checks of `bench/soa.py`). The summing node takes no divider and no follower, because it is the loop's most delay-critical node, and its level is fixed by the main pair, the tap pairs and `err_latch`. So the master now hangs its 160 ohm loads straight from `vcc` with no common resistor, and its low output stays at or above the summing node's high level. The master's hold pair bases hang 0.13 V below the master outputs. The slave's track pair needs 0.36 V, because `qp` and `qn` keep their levels for the demultiplexer and the tap pairs, so it takes a second divider from the master outputs. The slave's hold pair bases hang 0.18 V below q. Each divider is rppd over rhigh with a MIM capacitor across the rppd (150 to 300 fF, later 870 fF on the master's hold bases, see the uncompensated level shift below). The clock pairs follow their collectors down on taps of the clock follower pull-downs, 0.08 V for the master and 0.19 V for the slave, with 100 fF across each tap. With a 0.35 V slave tap the slave's NMOS tail sat at 0.15 V at ss_cold, so the slave tap was cut to what ss_hot needs. The slave's tail now sits at 0.29 V at ss_cold and the master's at 0.46 V, against 0.52 and 0.56 V before.

  Hand decks of `tb_dfe_half` at each locked corner (schematic, codes and stimulus of the bench, old design on the same decks for comparison) give:

  | Corner | Smallest conducting Vce in `dfe_half` | ck to q | tap-1 settling | loop delay | loop delay before | CPU |
  |---|---|---|---|---|---|---|
  | tt | 0.632 V (`xdfea.xqslave_hold_p`) | 17.5 ps | 35.1 ps | 52.6 ps | 51.9 ps | 113 s |
  | ss_hot | 0.568 V (`xdfeb.xqslave_hold_p`) | 22.7 ps | 40.6 ps | 63.3 ps | 61.6 ps | 88 s |
  | ss_cold | 0.667 V (`xdfea.xqslave_track_p`) | 18.6 ps | 37.9 ps | 56.5 ps | 56.3 ps | 73 s |
  | ff_cold | 0.695 V (`xdfea.xqtap1_p`) | 13.4 ps | 31.4 ps | 44.8 ps | 44.4 ps | 186 s |

  The old design gave 0.266 V at ss_hot and 0.403 V at ss_cold in the same decks. Clock to output grew by 2 to 3 ps and tap-1 settling fell by about 2 ps, so the loop delay moved by at most 1.7 ps. The largest Vce in `dfe_half` is 1.20 V (clock followers, ff_cold) and the clock follower drains stay under 1.01 V. At tt, half B with its taps off resolves a +-8.5 mV alternating input on its summing node, as the old design did, and neither resolves +-4 mV in every sample (hand deck with the far end at 0.02 and 0.01 V). Its output swing at that point is about 10% smaller than before.

  `signoff sim` of `tb_dfe_half` gives 50.3 ps for `loop_delay_ff_hot_low` and 56.4 ps for `loop_delay_vdd_high_vcc_low` (48.2 and 54.6 ps before). In the lane the SOA bench (`signoff sim`, schematic) now finds its smallest conducting Vce outside `dfe_half`, 0.521 V at ss_hot (`xclkswap.xqaxp1`, 338 CPU s) and 0.568 V at tt (`xclkswap.xqbxp1`, 386 CPU s). At ss_cold it gives 0.626 V (328 CPU s) and at ff_cold 0.601 V (`xclkbuf.xqde2`, 395 CPU s). Its largest Vce is 1.545 V at ss_hot (`xclkbuf.xqof2`), 1.607 V at tt and 1.656 V at ff_cold (`xclkswap.xqasy1` while the swap changes) and 1.663 V at ss_cold, all as before. The tt lane (`signoff sim`, codes from the model) compared 264 bits with no error, with eye 186.06 mV, the model's eye 3.8% off and 16.92 pJ/bit (857 CPU s). The ss_hot lane now runs past 31.6 ns but stops at 33.05 ns with a timestep too small of 5e-24 s, at the end of a far-end edge (a corner of the source's PWL), and names `xclkswap.xqaxn1` (866 CPU s, codes from the model with tap 1 at 18). In the SOA run at ss_hot, 4.2 ns of the same lane with the hand-set codes, no HBT conducts below 0.52 V, so the saturation that the 4 ps step was kept to expose is gone from `dfe_half` there. A hand run of the same lane bench at ss_hot with a 3.5 ps maximum step in place of 4 ps (its own training and measurement, schematic, the same codes) ran to its end. It compared 264 bits with no error and 127 histories, judged 20 and 13 error samples with no mismatch, and read eye 183.41 mV, the model's eye 3.3% off, supply drift -0.04% and 14.86 pJ/bit (912 CPU s). The bench keeps its 4 ps step, so `lane` at ss_hot still stops in `signoff sim`.
- **Threshold DAC units mirrored a wider finger.** The DAC's units are single 0.7 um fingers, and they mirrored `xmbias`, whose fingers are 4 um wide. The narrow fingers carry less current at the same gate voltage, and the difference grows at the slow corner: at dlev 63 a unit carried 3.86 uA at tt and 2.99 uA at ss_cold, against 4.4 uA by area (operating point of the `err_threshold` drive, schematic). That, and not the preamplifier, is why dlev 63 gave only about 100% of the main cursor at ss_cold. The units now mirror a diode of 24 such fingers (`xmdac_ref`), which a copy of `xmbias` feeds with 100 uA through a PMOS mirror from `vdd`, for 4.2 uA a unit. Our first try fed the diode with 25 uA and had no capacitor on its gate line, and the model bench at ss_cold stopped because the threshold at dlev 48 still moved by 5.4 mV in the last 150 ps of its setting (2.5 mV with 100 uA and 0.6 pF). Each bit that turns on kicks the gate line through its source device. With 100 uA and about 2.4 pF of MIM capacitor on the line (`xcdac_gate`) the table settles at every corner. `err_latch_load` carries the same DAC, so `pre_p` sits where it sits in `err_latch`.
- **Preamplifier device below 0.5 V at dlev 63.** In a hand deck with the far end toggling (the drive of `tb_err_latch`, schematic), the preamplifier device whose collector also takes the DAC current (`xqpre_n`) ran at 0.450 V while conducting at ss_hot with dlev 63, because the whole DAC current drops across its load. The loads are now 500 ohm instead of 600 ohm, which takes the gain from about 0.9 to about 0.75 and leaves the threshold per unit current unchanged. With the larger DAC current it then keeps 0.505 V at ss_hot.
- **Tails short of drain voltage at ss_cold.** In the same hand deck the master and slave tail drains dipped to 0.222 and 0.215 V at ss_cold while the clock switched (0.365 V at rest, where `vdsat` is 0.16 V and the master tail gives 5% less than its share of `ib`). Each tail sits two VBE and the clock tap below the clock high level, so it loses about 0.25 V between ss_hot and ss_cold. The clock taps are now 0.15 V (500 ohm) and every pair base hangs 0.05 V less below its driver, with each shift capacitor scaled by its divider's ratio, so the clock pairs keep their voltage and the tails gain 0.05 V. The data pairs give up those 0.05 V, and at ss_hot that is all they have.

  | Hand deck, dlev 63, far end toggling (schematic) | Lowest Vce while conducting | Master, slave tail drain (lowest) |
  |---|---|---|
  | ss_hot, before | 0.450 V (`xqpre_n`) | 0.470, 0.458 V |
  | ss_hot | 0.505 V (`xqpre_n`), 0.521 V (`xqmaster_track_n`) | 0.526, 0.515 V |
  | ss_cold, before | 0.612 V (`xqpre_n`) | 0.222, 0.215 V |
  | ss_cold | 0.620 V (`xqmaster_track_n`) | 0.276, 0.268 V |
  | ff_cold | 0.633 V (`xqpre_n`) | 0.542, 0.535 V |

  The clock follower drains reach 1.039 V at ff_cold, under the 1.1 V of the bias rules. The tails now keep about 0.11 V above `vdsat` at ss_cold at the worst instant of the clock. More would need a lower stack, because the data pairs have no voltage left to give at ss_hot.
- **Threshold range after the DAC change.** The model bench (`signoff sim`, schematic) reads the threshold table from `err_latch` and trains on it:

  | Corner | dlev 63 | Training's dlev | Threshold there | dlev 63 against it |
  |---|---|---|---|---|
  | tt | 164.5 mV | 41 | 111.1 mV | 148% |
  | ss_hot | 173.5 mV | 40 | 118.5 mV | 146% |
  | ss_cold | 150.7 mV | 44 | 111.6 mV | 135% |
  | ff_cold | 158.0 mV | 35 | 91.5 mV | 173% |

  Against the mean level of a sampled 1 at ss_cold (121.4 mV, the earlier model bench) the top code gives 124%. Note that the table is linear between dlev 0, 16, 48 and 63, and that it flattens above dlev 16 (3.06 mV a code below, 2.0 to 2.2 above at ss_cold), while `tb_err_latch` reads 170.6 mV at dlev 63 at ss_cold. Training ended with no PRBS7 error at every corner (6.86 million bits at ss_cold), and the ss_cold lane (`signoff sim`, schematic, codes from the model, dlev 44) compared 264 bits with no error, judged 23 and 10 error samples with no mismatch, and read eye 176.04 mV, 14.32 pJ/bit and -0.12% supply drift in 1104.8 CPU s.
- **Error latch benches at the four corners.** `tb_err_latch` found no flip at dlev 63 at ff_cold, because its coarse ramp ends near 0.98 V at the far end. Code 63's coarse ramp now starts 0.5 V higher. The bench also gives the error latch its own `vdd` source, because the DAC reference now draws about 0.2 mA from `vdd`, which the power figure left out. On the present blocks (`signoff sim`, schematic; the ss_cold run came before both bench changes and the ff_cold run before the second):

  | Corner | tb_err_latch dlev 0, 63 | Clock to q | Power | CPU | err_threshold at dlev 32 | CPU |
  |---|---|---|---|---|---|---|
  | tt | 3.0, 181.0 mV | 25.6 ps | 8.22 mW | 1043.9 s | 94.7 mV | 466.8 s |
  | ss_hot | -4.0, 177.4 mV | 31.8 ps | 7.31 mW | 439.2 s | 87.8 mV | 191.6 s |
  | ss_cold | 4.7, 170.6 mV | 27.6 ps | 6.58 mW (without the DAC reference) | 372.4 s | 88.8 mV | 187.4 s |
  | ff_cold | 5.2, 180.1 mV | 20.3 ps | 9.13 mW (without the DAC reference) | 711.3 s | 95.6 mV | 283.3 s |

  At dlev 32, `err_threshold` spread from 76.5 to 96.7 mV over the corners before the DAC change and now from 87.8 to 95.6 mV. The power at tt (8.22 mW, with the DAC reference) and at ff_cold is over the 8 mW planned for the error latch. Clock to q rose from 14.5 to 25.6 ps at tt and from 19.5 to 31.8 ps at ss_hot. Part of that is the smaller overdrive at dlev 32 (the threshold rose by about 13 mV and the preamplifier gain fell), but we have not separated the rest. The error latch is outside the DFE loop, and the ss_cold lane read its decisions 150 ps after the clock with no mismatch. The SOA bench at tt (`signoff sim`, schematic, dlev 33, 362.8 CPU s) gives the same worst figures as before, none of them in `err_latch`.
- **Where the error latch decides in the lane.** We read the ss_cold lane above again, with the summing node taken at half A's sampling instant plus a shift, and looked for the shift at which one threshold separates the latch's decisions (levels over 20 mV, 31 read as 1 and 38 as 0). At the instant itself no threshold does better than 10 misreads, at +21 ps 2, and from +23 to +50 ps only one remains, with the threshold at 111.8 to 114.5 mV. The model's table gives 111.6 mV at dlev 44. The summing node's 1s are still rising at half A's instant, by 0.67 mV/ps on average, so a threshold read there comes out about 20 mV low. The latch therefore decides at least 23 ps after half A's instant. At 0.67 mV/ps, 23 to 35 ps make 15 to 23 mV, which is about the gap between `err_threshold` (127.7 mV at dlev 46 at tt, on the earlier latch) and the 104 mV read at half A's instant in the tt lane. The tt lane has not been read again this way. Part of the delay is in the clock path: in a hand deck at tt the clock crosses at the error latch's clock pairs 11.7 ps after `cka`, against 3.6 ps at half A's, because the 0.3 mA followers drive the pairs through the taps. The other 15 ps or more are not accounted for yet. The slower clock edge at the error latch's pairs is the likely part. The one sample that fits no threshold is a step from -125 mV to +123 mV within 100 ps, which the latch read as 0, so on the steepest edges the preamplifier also lags. Note that the model takes the error sample at half A's instant, so a code trained on the model sits about 20 mV below the level at which the transistor latch balances its errors.
- **Why the block benches' operating points are slow.** The direct solution of the `err_threshold` deck turns NaN in the VBIC temperature limiter on its first iteration. With a node set on every node, taken from a settled operating point at the same corner, Newton converges directly (5 CPU s at tt, hand deck). The tt set does not converge at the other three corners, and leaving out the internal node sets of any one block (the CTLE, either half, either error latch, any demultiplexer or divider load) brings the NaN back, so no single node causes it. Most of the time goes elsewhere. Every operating point that follows a transient and `reset` fails dynamic gmin stepping and ends in true gmin stepping (about 100 CPU s at tt), while one that follows another operating point finishes in dynamic gmin stepping in about 12 s. `tb_err_latch` runs five transients and `err_threshold` two. On the present blocks even the first operating point at tt ends in true gmin stepping, and `err_threshold` took 466.8 CPU s at tt against 223.7 s on the blocks before. We have not changed the start. The benches could take their coarse ramps in one transient, or node sets could be written for each corner, but neither is done.
- **Tap-1 settling read from a fitted tail.** `tb_dfe_half` used to read the 90% point as the first crossing of 90% of the level 195 ps after the clock edge. That level includes the kick that the receiving half's own clock edge puts on its summing node about 100 ps after the edge, which is after that half has sampled. On the same waveforms the single crossing therefore reads 2.2 to 7.4 ps late, and the most with the doubled master track pair, whose kick is larger. The deck now writes the clock, the clocked half's output and the tap-1 difference with `wrdata`, and `bench/settling.py` (the bench's post script) fits a delayed single exponential to each tail between 30% and 98% of the step. The window is placed on the fitted final level and the fit repeated until the window stays put, so that the late kick stays out of the fit. The 90% point comes from the fitted curve. `ck_to_q_plus_settle_ps` keeps its meaning, the mean over a rising and a falling tap step, and the script also prints the worse of the two as `delay_ps`. It fails on a missing or garbled file, on a step under 5 mV, on a fit whose time constant runs to its bounds, and when one step direction is missing. For example, the old block's waveforms at tt at 105 C read 56.4 ps by the single crossing, as the bench printed before this change, and 53.6 ps by the fit.
- **Track and hold groups weighed on the fitted loop delay.** The master's track pair takes its bases from the summing node, so every track device it carries adds to the tap-1 load. We weighed the present groups (two track and four hold devices a side) against one track with four hold and two track with two hold, in scratch copies of the block. The block before the device-group change (one track and two hold a side, slave pairs as one Nx=2 device, one clock follower a side) is shown for comparison. Each line is `signoff sim signoff/lane.toml tb_dfe_half` at the corner named (schematic), at its crossing with 105 C, vdd 1.14 V and vcc 2.375 V, which is how `signoff sim` applies the `loop_delay_ff_hot_low` row there. The crossing with vdd 1.26 V reads 0.2 to 0.5 ps less in every case. The present block's tt line was run again with the post script in place and gave the same figures (110 CPU s). The last column is the loop bench below at the plain corner (tt at 25 C, ss_hot).

  | Track, hold a side | Corner | ck to q | tap-1 settling | Loop delay, fit | Loop delay, single crossing | Power | CPU | Loop bench |
  |---|---|---|---|---|---|---|---|---|
  | 1, 2 (before) | tt | 20.2 ps | 33.4 ps | 53.6 ps | 56.4 ps | 13.88 mW | 68 s | 54.7 ps |
  | 1, 2 (before) | ss_hot | 22.7 ps | 36.7 ps | 59.4 ps | 63.0 ps | 13.18 mW | 65 s | 65.7 ps |
  | 1, 4 | tt | 19.3 ps | 33.7 ps | 53.0 ps | 55.2 ps | 13.96 mW | 112 s | 53.2 ps |
  | 1, 4 | ss_hot | 21.4 ps | 37.3 ps | 58.6 ps | 61.2 ps | 13.26 mW | 87 s | 64.1 ps |
  | 2, 2 | tt | 19.0 ps | 36.0 ps | 55.0 ps | 60.4 ps | 13.96 mW | 86 s | 60.8 ps |
  | 2, 2 | ss_hot | 21.2 ps | 39.3 ps | 60.5 ps | 67.9 ps | 13.26 mW | 83 s | 72.5 ps |
  | 2, 4 (present) | tt | 18.9 ps | 35.9 ps | 54.8 ps | 60.0 ps | 13.96 mW | 93 s | 59.2 ps |
  | 2, 4 (present) | ss_hot | 20.8 ps | 39.6 ps | 60.4 ps | 67.3 ps | 13.26 mW | 95 s | 70.9 ps |

  The second track device a side costs 1.8 ps of fitted loop delay in `tb_dfe_half` and 6 to 7 ps in the loop bench, where the summing node steps through zero. Four hold devices a side are no slower than two, and 1.6 ps faster in the loop bench. With the estimated wire loads the present block stays under 75 ps at ss_hot by both measures (60.4 and 70.9 ps), so we keep the doubled track pair and the four hold devices. Note that the loop bench leaves only 4.1 ps below 75 ps, and the drawn block's own wiring comes on top of that.

  `tb_dfe_half` on the present block at the four locked corners (`signoff sim` of the bench through a configuration outside the repository that holds the lane's corners and cells and none of its crossed rows, schematic):

  | Corner | ck to q | tap-1 settling | Loop delay, fit | Loop delay, single crossing | Power | CPU |
  |---|---|---|---|---|---|---|
  | tt | 16.2 ps | 33.6 ps | 49.9 ps | 55.9 ps | 14.85 mW | 260 s |
  | ss_hot | 20.8 ps | 39.6 ps | 60.4 ps | 67.3 ps | 13.26 mW | 79 s |
  | ss_cold | 16.6 ps | 36.2 ps | 52.8 ps | 59.8 ps | 12.40 mW | 273 s |
  | ff_cold | 12.6 ps | 29.5 ps | 42.2 ps | 48.0 ps | 16.88 mW | 189 s |

  The bench's node sets predate the new device names, so the new clock followers, track, hold and slave devices start without one. Every run above converged.
- **The loop bench of `dfe_half` alone.** `bench/loop.sp` is the bench `loop` of `signoff/dfe_half.toml`, whose `loop_delay` row holds the drawn block to 85 ps. Half A is clocked and its `qp`/`qn` drive half B's tap-1 inputs, as in `rx_lane`. Each half's output carries `hbt_demux14_load` and each summing node `err_latch_load`, both clocks carry `cml_div_load` and come from clkswap's 75 ohm rppd loads to switching levels with 26 ps source edges, and the lane's wire capacitors sit on every net between them. A's data comes through the far end's 50 ohm, `rx_term` and the CTLE. B takes its inputs from a second front end whose far end is held at its common mode, because in the lane every data edge between two of A's samples also lands on B's summing node inside the settling window. B's summing node then carries tap 1 alone, so one transient with B's tap 1 at code 63 is enough. The figure is read on port nets only: A's `ckp`/`ckn`, A's `qp`/`qn` and B's `sump`/`sumn`. The load blocks reach the deck through `[spice] include`, so that `dfe_half` stays the configuration's only cell.

  At 105 C the operating point failed (transient operating point, timestep too small). The deck now starts from node sets on the bias lines and the loads' thermal nodes, from `bench/nodesets.py` on its own DC temperature sweep from -45 to 105 C at ss_hot. `dfe_half`'s own thermal nodes get none, because an extracted netlist may rename merged devices. The same deck with every `npn13G2` of `dfe_half` renamed gave the same figures at ss_hot and ss_cold. A first version held `ckb` low, with B's master tracking, and read 1.2 to 1.8 ps less than the present one, where `ckb` switches 100 ps after `cka`.

  | Corner (`signoff run signoff/dfe_half.toml`, schematic) | ck to q | tap-1 settling | `delay_ps`, worse edge | Time constant | CPU |
  |---|---|---|---|---|---|
  | tt | 16.3 ps | 42.9 ps | 59.2 ps | 19.0 ps | 26 s |
  | ss_hot | 20.9 ps | 49.7 ps | 70.9 ps | 21.6 ps | 13 s |
  | ss_cold | 16.7 ps | 47.3 ps | 64.4 ps | 21.1 ps | 28 s |
  | ff_cold | 12.7 ps | 38.8 ps | 51.5 ps | 17.4 ps | 23 s |

  Earlier runs of the same deck on a less loaded machine cost 10 to 21 CPU s a corner. With B's tap 1 at code 16 (the lane trains 6 to 16) the bench reads 56.9 ps at tt and 67.9 ps at ss_hot, so code 63 bounds the lane's codes.

  The loop bench reads 9 to 12 ps more than `tb_dfe_half`. In `tb_dfe_half` the tap step rides on about 90 mV of data at the summing node, so the node does not pass through zero during the step as it does in the loop bench. With B's far end held at a static 1 instead, the loop bench gives 68.0 and 64.9 ps for the two edges at ss_hot, against 70.9 and 70.5 ps, so the pass through zero accounts for part of the difference. The rest is not separated yet.
- **First layout of `dfe_half`.** `layout/dfe_half.py` draws every device as the kit's `npn13G2` cell or a PCell and wires it on explicit tracks. The first passes met these failures, each fixed in the script before it was committed. Cells at a 7 um pitch left 0.30 um between their implant rings, under the 0.31 um rule (42 errors), so the gaps between neighbours are filled. KLayout's mirror flag flips about the x axis, so the `ckn`-side follower NMOS was drawn upside down over `rcascode`'s resistor and formed extra transistors (51 NMOS against 28 in LVS). The mirror is now combined with a 180 degree rotation. The via at the end of each NMOS source bus had too little metal around it (28 errors), so the bus runs past the first finger and the via. NMOS up to 89 um wide left active area more than 20 um from a substrate tie (22 errors), so each grounded-source device has a tie strip joined to its source bus. Adjacent tracks at 0.7 um pitch coupled `sump` to `sumn` by 6.5 fF and `master_p` to `master_n` by 17 fF, so the two phases of a pair now run on tracks that are not adjacent.
- **Loop delay on the extracted block.** The first clean layout (`signoff run signoff/dfe_half.toml`, extracted, C only) gave 66.3 ps at tt, 68.6 ps at ss_cold, 53.5 ps at ff_cold and 86.2 ps at ss_hot, against 59.2, 64.4, 51.5 and 70.9 ps on the schematic with its estimated wire loads. At ss_hot clock to q rose from about 21 to 30.5 ps. We found where by deleting the extracted capacitors of one group of nets at a time from the ss_hot loop deck (hand runs, extracted): the slave's tails, hold and track nets and `q_shift` gave back 8.8 ps, `sump` and `sumn` with their coupling 8.0 ps, the master's level-shift nets 5.4 ps, the master's tail, hold and track nets 5.1 ps, `qp` and `qn` 3.2 ps, the clock taps 2.1 ps, and `master_p`/`master_n` nothing. Every group together gave 62.9 ps. The level-shift dividers then lay in a column at the block's left edge, so `master_shift`, `master_low` and `q_shift` (21 to 28 fF) ran across the block. They now lie in a row over the latch outputs, beside the bases they drive, with the capacitors of opposite phase 4 um apart and no tap link under the other phase's plate (which had coupled 2.3 to 2.5 fF between the phases). The three level-shift nets fell to 12 to 21 fF and the tails to 39 and 44 fF, while `qp`/`qn` rose to 19 fF. Grouping the clock pairs under their own latches cut 10 fF from each tail but moved the clock taps away from the pairs and read 89.3 ps, so the mirrored clock row stays. A vcc shield track between `master_p` and `master_n` added 7 fF to each and was dropped, and a tidier track order in the bases' channel unbalanced the two edges (77.7 and 81.3 ps) and was dropped. On the final layout (`signoff run signoff/dfe_half.toml`, extracted, MOS fingers merged) the loop delay is 61.8 ps at tt, 78.0 ps at ss_hot, 64.9 ps at ss_cold and 51.3 ps at ff_cold, for 26,116 um2. Hand decks at ss_hot on that extraction gave 76.3 ps with 270 ohm summing-node loads and 78.3 ps with 0.8 mA clock followers, neither of which was taken into the block.
- **Fit of the tap-1 tail stopped by the receiving half's kick.** On the first extracted block the ss_hot loop bench gave no figure: the tail was still at about 92% of its step when half B's own clock edge, 100 ps after half A's, kicked the summing node, so the fit's window never reached 98% of the fitted step. `bench/settling.py` now takes `--fit-until`, the last time after the edge that the fit may use, and fails when the tail has not reached 80% of the step by then or when the fitted final level lies more than 10% of the step from the level at the end of the window. The loop bench fits up to 94 ps. On that block the fit then read 85.9 ps at ss_hot, against 85.4 ps from a crossing of 90% of the level reached 160 to 185 ps after the edge.
- **Split MOS fingers in the extracted netlist.** Magic extracts every gate finger as a device of its own, so each extracted `dfe_half` held 392 NMOS where the schematic has 28. The tt lane run cost 1265.7 CPU s on that netlist (`signoff sim`, extracted, split fingers; it then stopped at its eye plot, because matplotlib was not installed on this machine outside CI), against 779 to 784 CPU s with the fingers merged. `layout/extraction.py` merges parallel fingers (same gate, bulk, source/drain pair, width and length) into one device with `ng` fingers, as the schematic writes them, and passes every HBT and capacitor through. On the ss_hot loop deck this cut the run from 26.6 to 10.8 CPU s and moved `delay_ps` from 85.91 to 86.18 ps (hand runs, extracted). signoff judges this netlist as the block's own extraction (`extracted` in both configurations), against the schematic by LVS and against Magic's capacitance.
- **Device names lost in extraction.** Magic keeps a schematic name only on a device without a parallel twin, so 36 of the 44 HBTs came out as `X433` to `X476`, and their thermal nodes changed name with every layout edit. The skew bench's node sets, which must name every thermal node of the deck, then failed on the extracted block. `layout/extraction.py` now gives each numbered device the name of a schematic device of the same model on the same nets (and the same width, length and fingers for a MOS transistor) that no other device has taken. Parallel twins are alike, so which twin takes which name does not matter, and the node sets written on the schematic hold on the extracted block.
- **Uncompensated level shift on the master's hold bases.** On the extracted block the skew bench missed `residual_skew_corners` at both slow corners without mismatch: 1.744 ps at ss_hot and 1.918 ps at ss_cold (`signoff sim`, extracted, against 0.146 and 0.040 ps on the schematic in run corners5), with raw skews of 1.548 and -0.150 ps at ss_cold, a half-bound skew of 0.85 ps between two identical halves. The flips also moved with where the ladders sat and with the decisions of several periods before (see the skew bench document). The master's hold bases hang on rppd (about 4.9 kohm) over rhigh (about 90 kohm), bridged by a MIM capacitor. Such a divider passes a step at once only where R1 C1 = R2 C2. Four hold bases a side and the drawn `master_shift` wiring (18 to 21 fF) put C2 near 45 fF, which needs about 800 fF against the 300 fF drawn, so after each decision the hold bases lagged by several millivolts for about 1.6 ns, eight periods. The two capacitors are now 24 um square (about 870 fF), with their bottom plates (14 fF to the substrate) on `master_p`/`master_n`, the low-impedance side. In a hand experiment on the extracted netlist with the larger capacitors the ss_cold raw skews became 0.309 and 0.207 ps and the residual 0.230 ps, and tt gave 0.030 ps (`signoff sim`, extracted, capacitors changed in the netlist). The divider of the slave's track bases (150 fF, about 25 fF of base and wire) and that of the slave's hold bases (300 fF, about 27 fF) are close to compensated already. The loop delay on the drawn block with the larger capacitors is 61.3 ps at tt, 77.5 ps at ss_hot, 64.5 ps at ss_cold and 50.8 ps at ff_cold (`signoff run signoff/dfe_half.toml`, extracted).
- **Cost of the extracted block.** In the clean-clone CI run of commit 47960d5 (extracted `dfe_half`, MOS fingers merged) the lane cost 865, 967, 1081 and 1043 CPU s at tt, ss_hot, ss_cold and ff_cold and 665 s swapped, against 56.5 CPU minutes for the four corners on the schematic in the run of d0ff0ac. The skew bench cost 151 to 339 CPU s a run, 80.5 CPU minutes over its 24 runs against 53.3 before, of which the centre runs of the raw and residual decks (2.6 ns each), the two lead periods of the residual ladder and three wide residual ladders (7.6 ns) are new. The SOA bench cost 12.1 CPU minutes, the trim bench 12.0 and the loop bench 1.4 at four corners, and the whole run 190.4 CPU minutes by the benches' own figures. The clean-clone run of commit 19a99da, with the same figures, cost 184.0 CPU minutes (skew 74.7, lane 56.0 and 11.0 swapped). A third run, of commit 10538c8, gave the same figures for 198.8 CPU minutes (skew 82.7, lane 61.9), so the cost of the same tree moves by about 8% between runs. All three are over the 180 of a whole CI, which stands in `signoff/pending`.
- **Resistor bodies left floating by the extraction.** Magic puts each rppd and rhigh body of `dfe_half` on a net of its own, tied off by 1e15 ohm, so its capacitance (65.2 fF over 30 bodies, up to 9.3 fF on the `vbias` divider and about 4 fF on each level-shift divider) reaches neither end of the resistor. We moved every body's capacitance onto the signal net it couples to most strongly, which overstates the load on that end, and ran the ss_hot loop deck by hand on the final extraction: 79.25 ps against 77.98 ps, with clock to q at 28.5 ps. This stays open in `signoff/pending` as a fault of the tool.
- **Resistor ends in either order.** After the second layout, `layout/extraction.py` stopped on an rhigh whose two ends Magic wrote in the order opposite to the schematic's, so no schematic device matched it. A resistor's two ends now match in either order, while a MIM capacitor keeps its top plate first, as LVS reads it.
- **SOA start with the extracted block.** The SOA bench's held-source settle (hand-set codes) stopped 50 ps in with a timestep too small in `clkbuf`'s `xqde1`, at both 200 ps and 50 ps maximum steps, on the extracted block at tt. The same deck ran through with a first step of 20 ps (hand run, 200 ps maximum step). The settle now tries that as its third pair of steps, so the lane and SOA decks that started before keep their start.

## Whole lane

- **No operating point for the whole lane.** gmin and source stepping stall once the static CMOS latches of the CMOS 1:4 and the word-clock divider join the few hundred HBTs, and after 10 CPU minutes there was still none. The lane and the SOA bench now take their operating point from ngspice's transient operating point alone (`optran 0 0 0 50p 80n 0`), which is long enough for the slowest bias line (about 5 pF charged from 100 uA in `dfe_half`) to settle.
- **Starting from zero with `uic` starved every block.** With ramped supplies and no operating point, `rx_bias`'s gate line (about 36 pF of PMOS gate on 100 uA) needed some 100 ns to come down, and the supply current sat at 9 mA instead of 47 mA. `.ic` values did not help, because the kit's OSDI devices take no initial condition. This is what led to the transient operating point above.
- **T lines pass no DC in the transient operating point.** The stripline's 700 ps T line and the package's left the pads near 0 V and the receiver's centre tap at 26 mV. Both delays are now lossless LC ladders of 10 ps sections (cutoff near 32 GHz), and the channel's tests still hold its loss and pulse response.
- **Lane map taken from the stand-ins.** On transistors the streams sat in other slots of each octet. The map is now the one that the transistor lane gives, and it agrees with the timing of `cml_div` and `hbt_demux14` from their own benches: B.q0, A.q0, B.q1, A.q1 and so on in time order.
- **Error stream with no edges.** At `dlev` 54 the threshold (about 150 mV) sat above every sample, so `e0` never toggled and the stream could not be timed from its own edges. `e0` is now sampled at `d_a0`'s bit centres (the error demultiplexer is clocked like demultiplexer A), and `dlev` is 33.
- **Small eye at the clock crossing.** With the bench clock at 100 degrees the eye at `cka`'s crossing was 15 mV while every bit was right, because the summing node's eye centre lies 30 to 40 ps after the clock pin's crossing. The clock phase is now 46 degrees. Note that the eye is read at the clock pin's crossing, not at the flip-flop's effective sampling instant, which lies somewhat later.
- **Repeated time points in the waveform file.** ngspice's tiny steps at a breakpoint printed as one time, which the reader took for a broken time axis. It now keeps the last sample of each printed time and still fails on a time that goes back.
- **The ss_hot lane stopped at 31.6 ns in `cml_div`'s reset driver.** The driver (`xqd1`) saturated after reset release (Vce 0.28 V, Vbc +0.50 V at 105 degrees C), and ngspice reported a timestep too small there with trapezoidal and with Gear integration. Its bases now sit on taps 0.3 V down the follower pull-downs (see Dividers). The ss_hot lane still stops at 31.6 ns, now at the collector of a hold pair in the error demultiplexer (`xdmxe.xl15.xqhp`), because every CML latch's hold pair runs at VBE less the swing. That stays open in `signoff/pending` (`cml_latch_headroom`).
- **SOA in the static operating point.** A static 1 from the far end turned one CTLE input transistor off, and its Vce reached 1.65 to 1.68 V with the collector at `vcc`. The select cascode of `clkswap` held its drain at the select level, 1.35 to 1.51 V above its bulk. The CTLE now has a common load above both sides and `clkswap` a shorted divider tap (see Front end and Clock buffer and swap). The SOA bench now takes the worst over a transient with the clocks running, which finds other devices over the limits while they switch (`signoff/pending`).

- **The transient operating point cost 24 CPU minutes.** We first suspected the lane's running sources, but ngspice's `optran` keeps the circuit time at zero and advances a time of its own, so the 5 GHz sine and the PWL data stay at their values at t = 0 throughout. The cost came from the channel. With the far end at its mid level, as the coupling capacitors need, pure trapezoidal integration keeps a numerical ringing alive in the lossless LC delay ladders against the ESD diodes at the pads, and the operating point followed it with steps of a few ps. A deck of the channel and `rx_term` alone shows it in seconds: 2,511 steps in 12 ns with the far end at mid level, 651 with it at +-0.4 V and 414 without the ESD diodes. Its 80 ns `optran` took 55,088 Newton iterations with 3,860 rejected steps, close to the lane's 52,382 and 4,075. The lane now sets `option xmu=0.49`, a slight damping of the trapezoidal rule. The channel's `optran` then takes 3,537 iterations with 32 rejected steps, and the pads of a 35 ns PRBS7 run at a 4 ps maximum step stay within 4.6 mV of a 0.5 ps reference (4.0 mV with pure trapezoidal integration). Gear integration also removes the ringing but leaves 13 mV at 4 ps, and `xmu=0.45` leaves 14 mV.
- **Whole blocks as dummy loads.** The dummy divider on `ckb` was a whole `cml_div` (63 HBTs) and the dummy error latch a whole `err_latch` (22). `cml_div_load` keeps the divider's clock followers, their pull-downs and wire, and one Nx=6 pair on the sum of the six clock-pair tails (5 HBTs). `err_latch_load` keeps the preamplifier with its threshold DAC, the master's sampling pair and the clock followers, with the clock pairs merged into Nx=2 pairs (13 HBTs). The shared collectors of the merged pairs hang from a diode one VBE below `vcc`, because a resistor would let an off transistor's collector rise to `vcc` and over the Vce limit. We compared the copies with their blocks in a small-signal run at tt (clock pins at their common mode, 1 to 10 GHz): the summing-node input is 3.28 to 3.37 fF on `err_latch` and 3.28 to 3.40 fF on `err_latch_load`, its clock pin 1.96 to 2.11 fF against 1.96 to 2.16 fF, and the clock pin of `cml_div` 2.03 to 2.48 fF against 2.03 to 2.40 fF on `cml_div_load`.
- **Eight CMOS 1:4 clock inputs missing.** `ck_a` carried one `cmos_demux14` where the product has five, and `ck_b` none of its four. `cmos_demux14_load` copies both clock inputs of the block, and the lane places four on each clock, also on `clk312`.
- **SOA transient stopped at 235 ps.** With a 10 ps maximum step the self-heating limiter of the `xcvt10` follower received NaN and the step shrank to 1e-23 s, as in the lane at 8 ps. The SOA bench now uses the lane's 4 ps.
- **SOA operating point as slow as the lane's.** The first transient version of the SOA bench spent over 10 CPU minutes in its transient operating point at tt, because it took the lane's mid-level far end without the lane's `option xmu=0.49`. Holding the far end at its first bit also made it fast (2.8 CPU minutes), but it left 62 mV on the coupling capacitors. The bench now sets the lane's `xmu` and keeps the mid-level far end, and the whole run costs 4.1 CPU minutes at tt.
- **A larger maximum step stopped the lane.** At 8 ps the transient stopped at 0.43 ns, and at 6 ps at 5.01 ns, each time with a timestep too small in the input follower (`xqfn`) of `xcvt10`, the converter of `ck_b`. The lane keeps its 4 ps maximum step.
- **Lane cost by setting.** Runs of `bench/lane.py` at tt on the schematic, with the hand-set codes unless noted. CPU time is getrusage of the script and its children, so it includes the threshold and CMOS 1:4 side decks and, in the last row, the block simulations and training on the model.

  | Loads | Integration, solver, maximum step | Bits compared, errors | Eye | CPU |
  |---|---|---|---|---|
  | whole dummies, first lane | trapezoidal, sparse, 4 ps | 264, 0 | 139.9 mV | 48 min |
  | input-stage copies | trapezoidal, sparse, 4 ps | 264, 0 | 139.85 mV | 39.7 min |
  | input-stage copies | xmu 0.49, sparse, 4 ps | 264, 0 | 139.31 mV | 20.0 min |
  | input-stage copies | xmu 0.49, KLU, 4 ps | 264, 0 | 139.31 mV | 15.2 min |
  | input-stage copies | xmu 0.49, sparse, 6 ps | stopped at 5.01 ns | | |
  | input-stage copies | xmu 0.49, sparse, 8 ps | stopped at 0.43 ns | | |
  | input-stage copies, codes from the model | xmu 0.49, KLU, 4 ps | 264, 0 | 179.83 mV | 16.1 min |
  | input-stage copies, repaired front end and clocks | xmu 0.49, KLU, 4 ps | 264, 0 | 141.04 mV | 14.9 min |
  | the same, codes from the model, 80 ns transient operating point | xmu 0.49, KLU, 4 ps | 264, 0 | 180.84 mV | 10.1 min |
  | the same, DC operating point from node sets | xmu 0.49, KLU, 4 ps | 264, 0 | 187.09 mV | 9.8 min |
  | the same, far end as a B source, clock started late | xmu 0.49, KLU, 4 ps | stopped at 26.3 ns | | 7.0 min |
  | the same, PWL far end, clock started late | xmu 0.49, KLU, 4 ps | 264, 0 | 187.07 mV | 10.0 min |
  | the same, codes from the model, 300 ns transient operating point from zero at 50 ps steps (commit a8ef11a) | xmu 0.49, KLU, 4 ps | 264, 0 | 186.7 mV | 14.7 min |
  | the same, settled start pinned by initial conditions (blocks of commit e3a1faf) | xmu 0.49, KLU, 4 ps | 264, 0 | 186.66 mV | 12.7 min |

  With the same loads, `xmu 0.49` and KLU keep the 264 compared bits and move the eye by 0.54 mV. The transient operating point fell from about 23 to 3.3 CPU minutes. The rest is the 35 ns transient, bound by the 4 ps maximum step.
- **No error sample that should read 1 could be judged.** On the tt lane with the hand-set codes (schematic, 4 ps maximum step) the 16 error samples taken on a 1 all sat within 19 mV of the 94.7 mV threshold at the crossing of `cka`, so only the 17 on a 0 were judged and the lane fails its error-path check. `e0` read 1 on nine of them whose level was below the threshold, so the error latch decides at another instant, or with another threshold, than the summing node shows at the clock crossing. Moving the reading 20 or 35 ps later judged two and one samples on a 1 and found five mismatches. The error latch's own sampling instant is not measured yet. With the codes from the model (`dlev` 46, threshold 128.7 mV) the tt lane judged 24 samples on a 0, none on a 1, and three of the 24 read 1. The swapped lane at tt shows the same three, with 264 bits compared and no stream error.
- **Error bits judged against a threshold the latch does not have.** With the codes from the model (`dlev` 46) the tt lane found three of 24 judged error samples reading 1 below the 128.7 mV that `err_threshold` measures (schematic). The slot was right: against the summing node, `e0` fits slot -6 with one mismatch at best and every other even slot with eight or more. A point sample fits the error bits best about 5 ps before half A's instant with a threshold near 104 mV, 25 mV below the static figure, and with the hand-set codes (`dlev` 33) near 78 mV against 94.7 mV. The latch does not act as a point sampler, though. Samples on a summing node still rising by about 2 mV/ps read 0 at 112 mV while flat ones read 1 at 105 mV. We also drove a lone `err_latch` at `dlev` 46 with the lane's recorded summing node and clock, and it decided 1 on one of 134 samples (threshold above 123 mV), so we have not found what lowers the threshold in the lane. Because `dlev` settles at the mean level of a 1, every 1 sits within about 20 mV of this uncertain threshold and no guard band left a 1 to judge. The lane now saves the error latch output (`err_p - err_n`) and judges each `e0` sample against the latch's own decision, read 150 ps after the `cka` crossing that took it, wherever the output exceeds 100 mV. A decision of 1 where the summing node lies more than 20 mV below zero, under every threshold code, also counts as a mismatch, so a latch with exchanged inputs still fails. The minimum of four judged samples of each value is kept.

  On the integrated front end at tt, with the codes above (the training itself stops, see below), the lane compared 264 bits with no stream error and judged 22 error samples that should read 0 and 11 that should read 1, with no mismatch (eye 177.8 mV, 12.24 pJ/bit, 850 CPU s). Every latch output was above 158 mV 60 ps after its crossing. On the same waveforms a stuck `e0` gives 11 mismatches (low) or 22 (high), and slots -10, -8, -4 and -2 give 17, 15, 10 and 15.
- **ss_hot lane stops at 31.6 ns.** With the reset driver of `cml_div` on its new taps, the ss_hot lane (hand-set codes) still stops at 31.6 ns with a timestep too small of 5e-24 s, now at the collector of a hold-pair transistor in the error demultiplexer (`xdmxe.xl15.xqhp`). The training on the model did not reach the lane there, because the model's threshold table did not settle at `dlev` 48.
- **Training stops on the repaired front end.** With the CTLE, `dfe_half` and `rx_term` of the front-end repair merged, the model's pulse deck (`blocksim_pulse`) fails its transient operating point at tt with a timestep too small, so `make lane` stops before the transistor lane. The same lane with the hand-set codes runs through (last row of the table above). The block simulations now start from node sets (see Model), and the model bench trains at all four corners.
- **First word of the ss_cold lane held a start-up bit.** In the clean-clone CI run at ss_cold (model codes, schematic) the streams compared clean, but the first word, captured at 9.0 ns, read bit 16 wrong in `w0`. That word holds bits shifted in up to 4.4 ns before its capture, so its oldest bit passed the converter at 4.65 ns, while the CMOS 1:4 was still starting and long before the streams' window opens at 8 ns. Word bits older than the oldest bit the streams compare are now left out, as the streams' own are. The same waveforms then give 0 errors in 264 bits at ss_cold and unchanged figures at tt.
- **The lane ran on an operating point that had not settled.** The 80 ns transient operating point left the tt lane far from its DC state. Its vcc current was 37.2 mA when the transient began and still rising at its end (41.5 mA at 8 ns, 49.2 mA at 35 ns), a change of 14.9% across the compared window, and the thermal nodes held about half their DC rise (10.3 K against 16.2 K on the CTLE input pair). Newton on the default solver, started from the node voltages of that point, found the DC operating point in 45 iterations, with 56.6 mA from vcc and 4.96 mA from vdd (hand deck at tt, schematic). The lane and the SOA bench now start from node sets of that DC point (`bench/lane_nodesets.sp`, written by `nodesets.py --raw`). KLU takes no node set on a net without a diagonal element of its own, such as a net between poly resistors only or inductors only, so `lane.py` keeps the node sets on nets that touch a transistor and on the HBT thermal nodes (1376 of 2500). From these, Newton alone does not converge at tt in its 100 iterations, and the 1 ns transient operating point that follows ends within 0.02% of the DC vcc current. The start costs 41.7 CPU s in a hand deck at tt, against 68.3 s for the 80 ns transient operating point.

  The lane now prints `supply_drift_pct`, the change of the mean vcc current per word period across the compared window, and fails above 1%. The tt lane from the node sets read -0.08% and compared 264 bits with no error and 127 histories, and judged 28 error samples that should read 0 and 5 that should read 1 with no mismatch (lane at tt, schematic, codes from the model). Because the lane now draws its full current, its figures moved: eye 187.09 mV (180.84 mV before), 150.0 mW and 15.13 pJ/bit (121.0 mW and 12.23 pJ/bit before), and 4.9% between model and transistor eye (1.7% before). `lane_swapped` has not been run from this start. At ss_hot, ss_cold and ff_cold the start from the node sets of tt fails with NaN in the self-heating limiter (hand decks of the lane's operating point, schematic), and at ss_cold Newton on the default solver from the 80 ns point did not converge within 400 CPU s either. Those corners need node sets of their own, which we have not found yet, so the lane and SOA benches stop at their operating point there.
- **The clock's sine held an offset on its coupling capacitors.** The SOA bench at tt from the settled start found clkbuf's input transistor `xqi2` at 0.296 V Vce and 0.601 V forward Vbc at 117 ps. A sine that starts at its phase holds its first value (0.22 V a side at the hand-set 46 degrees) across the 10 pF coupling capacitors in the operating point, and the clock then swings about that offset until the capacitors discharge. The bench sine now rests at zero and starts after the delay that gives it the same phase. The tt lane was unchanged by it (264 bits, no error, eye 187.07 mV), and the SOA bench at tt then gave 0.453 V forward Vbc on `xqi2` at 320 ps and 0.321 V as the smallest Vce while conducting (half B's master track pair at 31 uA).
- **A far end without breakpoints stopped the lane.** ngspice makes every corner of a PWL source a breakpoint and restarts the step there at a tenth of its size, so the tt lane takes 9,785 time points where its 4 ps maximum step needs 8,800. A B source with the same corners as a function of time sets no breakpoints and cut the points by 9.4%, but the tt lane then stopped at 26.3 ns with a timestep too small in the input follower of the `ck_b` converter (`xcvt10.xqfn`), after NaN in the self-heating limiter. This is the device that stops the ff_cold lane (`cml2cmos_ff_cold` in `signoff/pending`). The same lane with the PWL source ran through, so the lane keeps it.
- **Where the lane's CPU time goes.** At tt the lane bench cost 599.9 CPU s from the settled start. Of this, the block simulations take about 47 s, the training on the model about 10 s, the error threshold and CMOS 1:4 side decks about 15 s, the operating point about 40 s and the 35 ns transient the rest, about 490 s. The 4 ps maximum step sets the transient's cost, and the bits compared set its length. These runs were made on the blocks of commit 6e1ff85 while about six other simulations shared the eight cores, and the clean-clone CI run, with eight at once, gave the lane 15 to 20 CPU minutes a corner on an earlier commit, so the same run can cost more under a heavier load.
- **ss_hot lane after the latch base shift.** With the demultiplexer and error latches shifted (`signoff sim`, schematic, codes from the model), the ss_hot lane still stops at 31.6 ns with a timestep too small, now at the collector of a clock-pair transistor in `cml_div`'s reset retiming latch (`xdiv.xlr2m.xqcp`). The divider's latches take the base shift from `cml_latch`, but its clock followers have no tap, so its clock pairs sit near 0.41 V at ss_hot. The SOA transient at ss_hot (`signoff sim soa`) gives 0.453 V in the divider's own divide-by-2 slave (`xdiv.xq2shn`). Read per block from the same deck, run again by hand with its waveforms kept, the lowest conducting Vce is 0.534 V in `err_latch`, 0.562 to 0.584 V in the three demultiplexers and 0.564 V in `err_latch_load`, against 0.490 V in `dfe_half`'s master and 0.453 V in `cml_div`. At tt the lane compares 264 bits with no error (eye 180.9 mV, 16 and 17 judged error samples with no mismatch, 13.93 pJ/bit against 12.23 before, 682 CPU s).
- **No Newton start at -40 and 105 C.** The node sets of tt start Newton at 25 C only. At ss_cold, ss_hot and ff_cold Newton turned NaN within three iterations even from node sets of the corner's own settled state, and the short transient operating point behind it then failed with a singular matrix in `rx_term` (hand decks of the lane with every source at its value at time zero, schematic, cells before the latch, soa and trim merges). It failed in the same way with the node sets on bias lines and thermal nodes alone, without the thermal nodes, on the default solver in place of KLU, with gmin stepping in place of Newton, with `rshunt` at 1 Tohm and at 1 Gohm, and with self-heating off in the CTLE input pair and in every HBT. With the ss models and supplies at 25 C the same node sets converged at once, and a DC temperature sweep from there stopped at 15 C in the CTLE input pair. Starting from `uic` with initial conditions on every net that touches a transistor turned NaN at the first time point, in the CTLE input pair. The lane and SOA benches therefore start from zero away from 25 C, with a transient operating point long enough for the bias lines to settle, and keep the node-set start at 25 C. Nothing is turned off for either start.

  We ran the lane's operating point by hand from zero, followed by 40 ns with every source held (schematic, same cells). The CPU time is that of the whole deck.

  | Corner | Steps, length | CPU | vcc current at 8 ns | Change from 8 to 35 ns |
  |---|---|---|---|---|
  | ss_cold | 1 ns, 1 us | 79.1 s | 51.49 mA | under 0.01% |
  | ss_cold | 1 ns, 500 ns | 50.2 s | 51.49 mA | under 0.01% |
  | ss_cold | 1 ns, 250 ns | 52.5 s | 51.45 mA | 0.05% |
  | ss_cold | 300 ps, 400 ns | 71.5 s | 51.49 mA | under 0.01% |
  | ff_cold | 1 ns, 1 us | 74.7 s | 61.51 mA | under 0.01% |
  | ff_cold | 300 ps, 400 ns | 78.5 s | 61.51 mA | under 0.01% |
  | ss_hot | 300 ps, 250 ns | 52.5 s | 52.22 mA | 0.23% |
  | ss_hot | 300 ps, 500 ns | 78.8 s | 52.45 mA | under 0.01% |
  | ss_hot | 1 ns or 500 ps, 1 us | stopped with NaN | | |
  | tt | 1 ns, 500 ns | stopped with NaN after 45.8 s | | |

  The cost hardly depends on the length, because the first nanoseconds, while every block turns on, take most of the steps. The lane at ss_cold from 500 ns at 1 ns steps (`signoff sim`, schematic, codes from the model, cells before the merges) compared 264 bits with no error and 127 histories, judged 28 and 5 error samples with no mismatch, and read `supply_drift_pct` -0.14%, eye 176.43 mV, 129.76 mW and 13.09 pJ/bit (1027.8 CPU s, with the new, longer error-threshold side deck). After the latch, soa and trim merges the same start stopped the ss_cold lane with NaN and a timestep too small, and 300 ps steps stopped the SOA bench at ss_hot at its first time point (KLU, and with NaN on the default solver). A hand copy of that SOA deck also stopped with 200 ps steps, each time with ngspice naming `xcvt10.xqfn`, the last HBT of the netlist, and it started with 100 ps steps (58.7 mA from vcc, 170.2 CPU s with a short transient behind it). The benches now run 300 ns at 100 ps steps at -40 and 105 C. That start costs more than twice the 80 ns one, so away from 25 C it misses its cost. The ss_cold lane from it on the merged blocks (`signoff sim`, schematic, codes from the model) compared 264 bits with no error and 127 histories, judged 23 and 10 error samples with no mismatch, and read `supply_drift_pct` -0.11%, eye 176.58 mV and 14.23 pJ/bit, at 1051.3 CPU s. The lane has not been run from this start at ss_hot, where it stops at 31.6 ns for the latch headroom above, or at ff_cold.

  The SOA bench from this start on the merged blocks (`signoff sim`, schematic) ran to its end at ss_hot and at ff_cold, where it used to stop at its first point, and the far end's coupling capacitors started at 0.0 mV differential at both.

  | Corner | Largest Vce | Smallest Vce while conducting | Forward Vbc | Largest lv voltage | CPU |
  |---|---|---|---|---|---|
  | ss_hot | 1.5447 V (`xclkbuf.xqof2`) | 0.2437 V (`xdfeb.xqmaster_track_n`, 33 uA) | 0.4363 V | 1.2238 V (`xdiv4.xma_nand_nr`) | 203.3 s |
  | ff_cold | 1.6556 V (`xclkswap.xqasy1`, at 2.4 ns) | 0.3704 V (`xdfea.xqmaster_track_p`, 32 uA) | 0.4485 V | 1.3139 V (`xdiv4.xma_nand_nr`) | 218.4 s |
- **Node sets after a block change.** `make lane-nodesets` writes `bench/lane_nodesets.sp` again (`bench/nodesets.py --lane tt`). It runs the lane's own 80 ns transient operating point and then Newton on the default solver from its node voltages, and the file's first line says whether Newton converged. Newton from the node sets of the earlier file did not converge in a deck with the clock source at zero (cells before the merges), and a 500 ns transient operating point from zero at 300 ps steps was still running after 4 CPU minutes at tt, after NaN in the self-heating. On the merged blocks Newton converged (110.7 CPU s for the whole script), and the file now holds 3450 node sets. From these the tt lane (`signoff sim`, schematic, codes from the model) compared 264 bits with no error, judged 20 and 13 error samples with no mismatch, and read `supply_drift_pct` -0.11%, eye 187.2 mV and 16.89 pJ/bit, at 947.5 CPU s. Newton alone did not converge there, and the 1 ns transient operating point behind it finished the start.
- **Threshold side deck dropped from the lane.** The lane ran `err_threshold` after its transient only to print the threshold, which it does not judge. On the rebuilt bench, behind the real front end, that side deck cost about 320 CPU s a corner against about 10 before, so the lane no longer runs it. The threshold stays the figure of the `err_threshold` bench.
- **Node-set start lost on the merged blocks.** In the clean-clone CI run of commit 98aff31 the tt lane and the swapped lane stopped in their operating point: Newton from the node sets, written by `make lane-nodesets` on the same blocks, turned NaN in the self-heating limiter of `xctle.xq1`, with KLU and with the default solver alike. The ff_cold lane and SOA runs stopped at the first point of the 300 ns transient operating point at 100 ps steps (`xdiv.xq2src`), and 70 ps steps stopped there too. Hand reruns of the CI decks' operating points found 50 ps steps running through at tt (244 CPU s) and ff_cold (259 CPU s), where 100 ps steps took 138 CPU s at tt. Every corner now starts from zero with 50 ps steps, and the node-set start is kept behind `--nodeset-start`.
- **ff_cold lane runs to its end.** Started from zero with 50 ps steps (`signoff sim` of commit a8ef11a), the ff_cold lane compared 264 bits with no error, eye 163.3 mV, model eye off by 9.0%, 19.46 pJ/bit, in 1058 CPU s. The tt lane gave 0 errors, eye 186.7 mV and 16.92 pJ/bit in 880 CPU s, and the swapped lane 0 errors. The tt energy rose from 12.2 to 16.9 pJ/bit because the lane now runs at its settled current (167.5 mW against 121 mW from the 80 ns start).
- **ss_hot lane stop tied to the step grid.** The ss_hot lane still stops at 31.6 ns with a 5e-24 s step at the start of a far-end edge, naming whichever device comes last in the iteration. A hand rerun of the CI's ss_hot deck with a 3.5 ps maximum step ran to its end, and one with the far-end edges moved 1 ps later stopped earlier. We keep the 4 ps step, because the device named in the CI run, the master of `dfe_half`, still saturates at ss_hot (0.25 V while conducting), and a step that runs through would hide that if it is the cause.
- **Where the 300 ns start spent its CPU time.** We ran the tt lane deck with every source held at its value at time zero as a transient from zero (`tran 50p 300n 0 50p uic`), which starts like the 50 ps transient operating point and ends in the same state, and saved every node (hand deck, schematic, blocks of commit e3a1faf, hand-set codes). It took 6,227 steps and 18,886 Newton iterations in 248 CPU s. Every step converged in three iterations, so the 50 ps step, which `optran` also takes as its largest, set the cost and the circuit did not. The node that settles last is `rx_bias`'s gate line (`xbias.pref`). The first step couples it up to 1.13 V along with `vdd`, and only the 100 uA of the reference mirror pulls it down through about 30 pF of PMOS gate. It reads 0.733 V at 40 ns, 0.577 V at 100 ns, 0.539 V at 200 ns and 0.537 V at 300 ns, and its last approach has a time constant near 35 ns (that gate capacitance on the 1 mS of the diode-connected PMOS). Every `ib_*` line follows it, and the thermal nodes follow their currents with a time constant of about 5 ns. The vcc current reads 21.0 mA at 1 ns, 45.1 mA at 80 ns, 63.15 mA at 200 ns and 63.70 mA at 300 ns. The gate line has to settle, but nothing requires 50 ps steps while it does.
- **Settled start.** The lane and SOA benches now run two decks. The first holds every source at its value at time zero and runs `tran 50p 300n 280n 200p uic` from zero. Its first step is the same 0.5 ps as that of the 50 ps transient operating point, which started at every corner, and later steps grow to 200 ps. The script takes the last point of every net that touches a transistor and of every HBT thermal node (KLU takes no initial condition on a net between resistors or inductors only), and it fails when the vcc current still moves by more than 0.2% over the last 20 ns. The lane deck includes these values as `.ic` cards (`lane_start.ic`). ngspice pins them while it solves the operating point and releases them for the transient, so Newton only solves the devices' internal nodes and the few unpinned nets. A settle that stops is run again at 50 ps steps. Because the settle runs on the present blocks in every run, there are no stored node sets to go stale after a block change. The lane still fails above 1% vcc drift across its compared window.

  Hand decks of the lane with every source held (schematic, blocks of commit e3a1faf, hand-set codes) gave the following. The CPU time of the settle is that of its ngspice run. The vcc current is read at the first point of a 10 ns transient after the pinned operating point, and again at its end.

  | Corner | Settle steps | Settle CPU | Operating point found by | vcc current, change over 10 ns |
  |---|---|---|---|---|
  | tt (500 ps steps) | 965 | 62 s | Newton, 7 iterations | 63.70 mA, +0.012% |
  | ff_cold | 1,818 | 102 s | Newton, 9 iterations | 69.89 mA, +0.005% |
  | ss_cold | 1,840 | 111 s | Newton, 8 iterations | 56.27 mA, +0.005% |
  | ss_hot | 1,860 | 93 s | dynamic gmin stepping after Newton, 236 iterations in all (about 134 s) | 58.81 mA, +0.027% |

  With 500 ps steps the ff_cold settle stopped at 68.1 ns with NaN in the self-heating limiter of `xcvt10.xqfn` and a timestep too small, so the settle takes 200 ps. At 105 C Newton from the pinned state does not converge, without any NaN, in 100 iterations and neither in 300, and ngspice's dynamic gmin stepping then finds the point in 136 more. With Newton limited to 30 iterations the gmin stepping took 206, so the count stays near 236 and the start at 105 C costs about twice as much as at the other corners. Every iteration of the pinned operating point costs about 0.5 CPU s on KLU (3.5 s for the 7 iterations at tt), against about 13 ms for an iteration of a transient step. Pinning only the bias lines and thermal nodes was not enough, because Newton then turned NaN in the self-heating limiter even at tt. Note that `.ic` cards pin only the operating point of a transient, so a plain `op` on the same deck starts from nothing and fails.

  Three other starts did not work. The transient operating point with a supply ramp (`optran 0 0 0 200p 300n 20n`) stopped at its start with a timestep too small, with KLU (which first reported a singular matrix at the internal node of the termination's `rsil`) and with the sparse solver. A transient operating point in a second `tran` of the same run started from zero, not from the state that the first `tran` left (`xbias.pref` at 1.07 V). A transient with `uic` and `.ic` cards on every saved node, without an operating point, stopped after two time points, as the earlier attempt from `uic` did.

  The lane from this start (`signoff sim`, schematic, codes from the model, blocks of commit e3a1faf) compared 264 bits with no error and 127 histories at tt, ss_cold and ff_cold, and found its operating point by Newton at all three. At tt it read an eye of 186.66 mV, `supply_drift_pct` -0.06% and 16.919 pJ/bit in 759.7 CPU s, at ff_cold 163.31 mV, -0.06% and 19.456 pJ/bit in 780.1 CPU s, of which the settle took 90.5 s, and at ss_cold 176.14 mV, -0.11% and 14.251 pJ/bit in 869.4 CPU s, 98.9 s of it in the settle. The ss_cold lane is thus still over 13 CPU minutes. From the 300 ns transient operating point the clean-clone CI run of commit 17b85cd read 186.7 mV at tt, 176.1 mV at ss_cold, 163.3 mV at ff_cold and 16.92 pJ/bit at tt, with a drift of -0.06 to -0.11%, and the `signoff sim` runs of commit a8ef11a cost 880 CPU s at tt and 1058 at ff_cold. The swapped lane at tt, settled with the swap at 1, compared 264 bits with no error and read an eye of 186.45 mV (186.5 mV in the clean-clone CI run) and a drift of -0.11% in 710.5 CPU s, 78.1 s of it in the settle. Six to eight other simulations shared the machine during these runs. At ss_hot the settle ended with the vcc current moving by +0.089% over its last 20 ns (80.3 CPU s), the operating point came from gmin stepping after Newton had not converged, and the transient stopped at 31.6 ns with a timestep too small at `xdfea.xqmaster_hold_p`, the same instant and device as in the clean-clone CI run of commit 17b85cd (733.0 CPU s to the stop).

  The SOA bench settles the same way, with the dividers in reset and the swap at 0 as its sequence begins (`signoff sim`, schematic, hand-set codes). It cost 186.1 CPU s at tt, 108.7 s of it in the settle, and 199.0 s at ff_cold, 98.4 s in the settle, against 4.8 to 5.3 CPU minutes a corner in the clean-clone CI run of commit 17b85cd. Where that run's figures are on record they come out the same to their last digit. At tt it read 1.607 V largest Vce (`xclkswap.xqasy1` at 2.40 ns), 0.3312 V smallest Vce while conducting, 0.4347 V forward Vbc and 1.2541 V on the lv devices, and at ff_cold 1.6556 V, 0.3729 V, 0.4587 V and 1.3137 V. At ss_cold it cost 157.2 CPU s (79.9 s in the settle) and read 1.6626 V, 0.4015 V, 0.4366 V and 1.2446 V. At ss_hot it cost 296 CPU s, because the operating point came from gmin stepping after the settle's 108.1 s, and read 1.5447 V, 0.2531 V, 0.4369 V and 1.2196 V. Its 4.2 ns transient (1,151 instants) costs about 75 s with the reading of the raw file. It holds each swap state for 1.6 ns after a release, two periods of the 1.25 GHz divider outputs, so every divider state comes by twice and the CMOS word clock shows one level. We kept that length, because a shorter run would drop divider states for at most half of those 75 s.
- **The ss_hot lane stopped at a far-end breakpoint.** Once `dfe_half`'s master kept its headroom, the ss_hot lane no longer stopped at 31.6 ns but at 33.05 ns, again with a timestep of 5e-24 s, now naming `xclkswap.xqaxn1` (`signoff sim`, schematic, 4 ps maximum step, blocks of the `dfe_half` repair). 33.05 ns is the end of a far-end edge. The far end's breakpoints lie 50 ps or an odd multiple of it apart (150 to 650 ps), and if the steps after a breakpoint start at a tenth of the maximum and double, with 4 ps they run 0.4, 0.8, 1.6 and 3.2 ps and then 4 ps, which sums to 6 + 4k ps and meets every odd multiple of 50 ps exactly. The time then lands on the next breakpoint only to within the rounding of its additions, and the trim bench showed how a point a few hundred ulps short of a breakpoint stops ngspice. With 3.5 ps the same sum is 5.25 + 3.5k ps, which never meets a multiple of 50 ps. We take this as the likely cause but have not traced the steps of the stopped run. At 3.5 ps the ss_hot lane ran to its end with 0 errors in 264 bits, 127 histories, eye 183.41 mV, model eye 3.3% off and 14.86 pJ/bit (827 CPU s), and the tt lane kept 0 errors with an eye of 186.91 mV against 186.06 mV at 4 ps (879 against 857 CPU s, both under shared load; `signoff sim`, schematic, blocks of the `dfe_half` repair). The lane now runs at 3.5 ps.
- **The ff_cold pulse deck stopped after the dfe_half repair.** In the clean-clone CI run of commit 48636a2 the block simulations' pulse deck stopped 87 ps into its transient at ff_cold, with a timestep too small in the CTLE input pair (`xctle.xq1`), so the model and lane benches at ff_cold gave no figure. Hand reruns of that deck stopped the same way without the node sets and with the default solver, and ran through with 8, 9 and 5 ps maximum steps. The pulse deck now runs at 8 ps, which ran through at all four corners on the CI decks and moved the pulse waveforms by at most 6 mV against 10 ps at tt, ss_hot and ss_cold (hand reruns, schematic). The cause in the CTLE at 87 ps was not found. With 8 ps the clean-clone CI run of commit b724a72 trained at every corner with 0 model PRBS7 errors.

- **Three copies of the halves.** The lane, the skew bench and the block simulations each wrote their own two halves with the error latch, its copy on half B, the divider's clock input on `ckb` and the wires, so a slip in the lane's dummies would never have reached the skew rows. The block simulations' clock deck also carried the error latch's input copy on half A and no HBT 1:4 input on either flip-flop output. All three now instantiate `rx_halves` from `lane/rx_lane.sp`, and the skew bench and block simulations put `hbt_demux14_load` on both flip-flop outputs and on the error latch's output, where the lane has its three demultiplexers. On the new decks the skew bench at tt without mismatch read raw skews of 0.085 and 0.010 ps, trim code 8 and a residual of 0.156 ps (0.027, 0.062 ps, code 8 and 0.047 ps before, `signoff sim`, extracted `dfe_half`, 148 CPU s both). The model bench at tt trained to tap 1 12 instead of 13 (the other codes as before), and the tt lane on those codes compared 264 bits with no error and 127 histories, with eye 181.75 mV (179.33 mV before), the model's eye 2.3% off and 17.062 pJ/bit (17.065), at 822 CPU s (`signoff sim`, extracted `dfe_half`). The real error latch in place of its input copy costs the clock deck little (39 CPU s before, 41 s with it but still without the 1:4 inputs, each deck run alone by hand at tt). The 1:4 inputs were not timed on their own.
- **Settled starts committed.** Every lane and SOA run settled its held deck from zero, 80 to 100 CPU s a run and about 15 CPU minutes over the nine runs of a CI, although nothing in a CI run changes that deck. The settled state of each bench and corner is now committed in `bench/lane_start/` with a SHA-256 of the held deck, its includes written out and its comments left out. `make lane-start` writes all nine files (about 20 CPU minutes) by running the benches with `LANE_WRITE_START=1`, which settle from zero as before, write the state and stop. A run whose held deck has the stored fingerprint pins the committed state, and any other run settles from zero and names the file it could not use, so a stale file costs CPU time but moves no figure. The lane states written from commit 19343bb equal the `lane_start.ic` files of the clean-clone CI run of commit 10538c8 in every printed digit at all four corners. We first tried a 40 ns settle from the tt lane's state for the other decks, but on the SOA deck (hand-set codes, hand deck at tt, 13.8 CPU s) it left `xctle.s1p` and `s1n` 0.87 V and the bit lines of the tap-1 DAC 42 mV away from that deck's own settled state, so each bench keeps a state of its own.
- **Lane transient cut to the compared bits.** On the waveforms of the clean-clone CI run of commit 10538c8, with the dividers released at 2 ns, the streams and words compare without error from 4 ns on at every corner, and every figure but the drift stays the same from 5 ns on. From 4.5 ns the swapped lane's eye takes a bit sent about 2 ns after the data started, before the channel's long tail has filled, and reads 177.29 mV against 179.14 mV, and from 4 ns the supply drift roughly doubles (-0.15 to -0.17%), because the window then takes in the vcc current's fall after the release. The bits are now compared from 5 ns on and the far end sends 320 bits, so the transient runs 32.2 ns instead of 35.2 ns and still compares 264 bits with 127 histories at every corner. Releasing the dividers earlier did not let the window start earlier. With the release at 1 ns (commit 24819de with that one change) the alignment moved by two bits and the error path judged only three samples that should read 1 at tt and ss_cold, under the minimum of four. With the release at 1.2 ns and the bits compared from 4.2 ns (commit af0d556, 31.4 ns in all) the swapped lane's eye again read 177.29 mV, from the same early bit (`signoff sim`, extracted). The swapped lane also no longer runs the CMOS 1:4 side deck, which the swap does not reach and which the lane runs at the same corner, so it prints no energy.

  These are the figures of the clean-clone CI run of commit 10538c8 (before) and of `signoff sim` of commit 24819de for the lane and 5df82fd for the SOA bench (after), all with the extracted `dfe_half` and the codes from the model. The lane of commit 24819de runs the same decks as that of commit e2eb9cf. The CI run shared the eight cores with seven other simulations and ours with about five, so the CPU times come from unequal loads.

  | Figure | tt before | tt after | ss_cold before | ss_cold after |
  |---|---|---|---|---|
  | `bits_checked`, `even_histories` | 264, 127 | 264, 127 | 264, 127 | 264, 127 |
  | `eye_height_mv` | 179.33 | 179.33 | 172.04 | 172.04 |
  | `stream_errors`, `error_mismatches`, `bit_errors` | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
  | `error_judged_0`, `error_judged_1` | 23, 10 | 23, 10 | 25, 8 | 25, 8 |
  | `lane_power_mw` | 168.94 | 168.94 | 141.83 | 141.83 |
  | `supply_drift_pct` | -0.04 | -0.08 | -0.09 | -0.09 |
  | `model_eye_error_pct` | 1.7 | 1.7 | 0.9 | 0.9 |
  | `energy_pj_per_bit` | 17.065 | 17.065 | 14.338 | 14.338 |
  | lane `cpu_s` | 800.8 | 705.5 | 1026.6 | 875.2 |
  | SOA `vce_max_v`, `vce_on_min_v` | 1.4521, 0.5760 | 1.4521, 0.5760 | 1.5190, 0.6275 | 1.5190, 0.6275 |
  | SOA `vbc_max_v`, `veb_max_v`, `lv_max_v` | 0.3004, -0.2311, 1.2559 | the same | 0.3069, -0.3185, 1.2143 | the same |
  | SOA `cpu_s` | 200.9 | 69.9 | 188.9 | 89.2 |

  Of the 705.5 CPU s at tt the transient with its operating point took 623.0, the CMOS 1:4 side deck 11.0 and the block simulations and training on the model the remaining 71.5. At ss_cold the transient took 790.1 of 875.2 CPU s, 24.5 CPU s a simulated nanosecond against 19.3 at tt with the same number of time points, so the ss_cold lane still misses 10 CPU minutes. A spot check of commit b96fdb5 (`signoff sim` at ss_cold, beside one lane run of ours) cost 925.7 CPU s with the same figures as the CI run, 89.4 s of it in the settle. The 31.4 ns lane of commit af0d556 cost 558.2 CPU s at tt and 740.1 at ss_cold under that lighter load, which puts the present 32.2 ns lane near 570 and 760 CPU s there, about a fifth below the spot check. The SOA bench gave the CI run's figures to the last digit at ss_hot in 162.0 CPU s against 279.7, and at tt again in 65.1 CPU s from its state written anew (`signoff sim` of commit fdbe182). At ss_hot gmin stepping still finishes the operating point, which costs about 95 CPU s there. On commit e2eb9cf the ss_hot lane gave 264 bits, 127 histories, eye 172.31 mV, 21 and 12 judged error samples with no mismatch, 148.26 mW, a drift of -0.11%, 4.8% model error and 14.980 pJ/bit in 699.3 CPU s, against 172.31 mV, 22 and 11, 148.23 mW, -0.05%, 14.977 pJ/bit and 867.9 CPU s in the CI run. The ff_cold lane gave 264 bits, 127 histories, eye 154.84 mV, 25 and 8 judged samples with no mismatch, 194.32 mW, -0.08%, 3.2% and 19.621 pJ/bit in 778.3 CPU s, against 154.84 mV, 26 and 7, 194.31 mW, -0.04%, 19.620 pJ/bit and 1021.2 CPU s (`signoff sim`, both beside each other). Run beside each other on commit ef1ef1b (the lane of e2eb9cf), the tt lane gave the figures of the table above in 675.7 CPU s and the swapped lane 264 bits, 127 histories, eye 179.14 mV, 27 and 6 judged samples with no mismatch and a drift of -0.08% in 664.1 CPU s, against 179.14 mV, 25 and 8, -0.04% and 686.1 CPU s in the CI run.

## Logic

Figures here come from the logic bench (Verilator, the RTL around the real-number model on the parameter sets of `tb/cases.py`), which runs at no corner.

- **Estimate off by up to 0.16 ps from where a beat ends.** A beat closed at a word boundary, while the edge crossed phase 0 somewhere inside that word or the one before, so four beats spanned up to 32 periods more or less than four drift periods. Each end of the beat is now moved to the crossing, using the A count of the closing word and the B count of the word before. The direct and swapped estimates of skew_c_pos_d_neg moved from -0.56 and +3.54 ps to -0.54 and +3.52 ps (c + d = -0.5, c - d = +3.5 ps). Over eight seeds at c = +2.45 ps the averages still scatter by about 0.05 ps.
- **Training codes depended on when the far end changed pattern.** The model's far end keeps the phase that 1100 at +200 ppm left it, which moves by 200 ps a microsecond, so a pattern change a few cycles later put the sampling instant up to half a UI off the eye centre. Sign-sign LMS then settled on tap1 10 and dlev 45 in place of 24 and 51, with the error samples balanced. The harness then changed the pattern both ways on a whole microsecond of simulation time, where the far end is back at its starting phase, because a restart that went back to 1100 off the microsecond left tap1 at 48 and the codes unsettled after 300 us. Now that the model starts PRBS7 on its own grid (see Model), the harness changes the pattern whenever the case calls for it.
- **Calibration failed when the skew lay past the trim range.** A move that the range could not make ended in FAIL_CONVERGE, so with 0.36 ps steps a raw skew of +3.6 ps stopped the slice at code 0 with 0.72 ps left, which the link could have run with. The loop now stops at that end of the range with calibration done and a status bit of its own (case trim_0p36_skew_4p4_past_end).
- **Codes never settled at ss_cold.** The CTLE loop follows sgn(e) d(n-3), and at ss_cold the third post-cursor is +1.1 mV at code 6 and -0.3 mV at code 7, so the CTLE moved between them every few hundred microseconds and `dlev` and tap 1 followed by three and four codes (model bench at ss_cold, schematic). ADAPT now ends only once the CTLE has moved and then stayed for 50 us, or after 200 us, and the CTLE is held in RUN while the taps and `dlev` keep tracking. The model bench at ss_cold then settled at 58.9 us with the CTLE held at 6, and 0 PRBS7 errors in 6.97 million bits (schematic).
- **Restart stopped the dividers with the word side still running.** A restart from RUN dropped `word_run` and `div_rst_n` in the same cycle, so a `clk312` pulse cut short by the divider reset could reach the word-side registers (review case S1). The harness's check at every fall of `div_rst_n` caught it in the restart case. A restart now only drops `word_run` and leaves the divider reset to HOLD, two cycles later.
- **APB writes lost in Verilator.** The harness drove the APB with nonblocking assignments right after the rising edge of `clk_ref`, and under `--timing` the register block sometimes saw the next cycle's values, so the PRBS7 bit never arrived and training ended in FAIL_WAIT. The harness now drives the APB on the falling edge.
- **slang refused use before declaration.** Yosys's `read_slang` stops on signals used above their declaration, which Verilator accepts. Declarations now come first.
- **Icarus needs an explicit cast for an enum ternary.** A conditional between two enum constants assigned to an enum failed to elaborate, so the sequencer assigns it in an if statement.
- **A far end with 10 ps rms of jitter calibrated on some seeds.** With that much jitter a beat has phase 0 repeats in 11% to 16% of its words, against the limit of one word in eight, so a few beats of every measurement passed and seeds 1, 2 and 5 of far_end_jitter_10ps calibrated (seed 1 on trim 5 after ten refusals). Their estimate would have been worth little, because one beat scatters by about 0.75 ps there and the eight beats of an iteration still by about 0.27 ps, more than the 0.2 ps allowed for the estimator. A second rule now limits the runs in which repeats start to three in eight words. Those runs are 9 to 21 a beat in the clean cases, including 15 mV latch offsets, which stretch one run rather than add runs, and 120 to 164 at 10 ps, so every beat is refused and seeds 1 to 9 end in FAIL_MEASURE. The first version counted runs of the phase 0 samples, and with 4 ps rms of jitter its calibrations read between 1.12 and 1.64 ps for c = +1.2 ps, four of the five seeds 0.29 to 0.44 ps high. Those runs fall at the ends of beats, so the limit picked beats by where the hysteresis had closed them. Counting at phase 180, in the middle of the beat, gave 1.15 to 1.39 ps on the same seeds.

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
- **No operating point on the repaired front end.** In the clean-clone CI run the skew deck's operating point failed at tt and in 16 of the 20 seeds, with the self-heating of the CTLE's input pair (`xctle.xq1`) turning NaN, as in the model's block simulations. The skew deck now starts from the same node sets of `tb_ctle` on the thermal nodes and bias lines.
- **Latch hysteresis biased the instants.** Every latch favours its previous decision. On a short ladder at tt without mismatch (schematic), half A's flips averaged 22.13 ps when each edge direction ran from early to late and 19.92 ps when it ran from late to early, so the decision moves by about 1.1 ps of edge, or 18 mV at 16.8 mV/ps. The old ladder ran both directions early to late, so both flips of a latch came late by that amount, and under mismatch by a different amount for each latch. The rising ladder now runs early to late and the falling one late to early. The hysteresis then moves a latch's two flips apart by the same amount and leaves the instant alone (mixed order at tt: 21.00 and 120.76 ps, against 21.03 and 120.80 ps for the mean of the two plain orders). It now shows in the offsets instead, with opposite signs in the two swap states, so the model gets each latch's offset averaged over both. This also explains the open ladder-order note above: sending the offsets outside in gives the rising flips the other history, and in sample 130001 it put them 2.4 ps earlier.
- **Source of the latch offsets.** The kit draws every npn13G2 instance's area with a 10% sigma whatever its Nx, so a pair of single instances differs by 3.7 mV in VBE, and the self-heating, whose thermal resistance follows 1/area, adds a few mV more (in sample 130001 the two main-pair transistors of half A sat 1.6 K apart). We measured how far each device reaches the flips with a copy of the kit's HBT model that takes an area offset per instance (tt, short ladder): 20% more area on one hold-pair transistor of the master moved the offset by 17 mV, on one track-pair transistor by 7 mV and on one main-pair transistor by 2 mV. The hold pair weighs most because the master has gained little when it takes over. The tap DACs carry about 1 nA at code 0, and the summer's rppd loads and degeneration give under 2 mV. Over samples 1 to 8 with the new ladder the offsets had an rms of 26.6 mV, worst -64.6 mV (half A of sample 1).
- **Half-bound skew from the latch's own devices.** A latch's instant follows the sum of its devices' areas as well: 20% more area on either track transistor moved both flips 0.27 ps earlier. In sample 13 the half-bound skew was -2.66 ps, while both summing nodes crossed zero 9.63 and 9.69 ps after the source edge. With a second copy of the model, whose area draw can be scaled to zero per instance without moving the other draws, it fell to -0.78 ps with no area mismatch in any HBT of `dfe_half`, to -1.57 ps without it in the master's track and hold pairs, -2.16 ps in the master's clock pairs and -2.13 ps in the clock followers (old ladder). The swap takes this part out of the estimate, so it stays in the residual.
- **Master of `dfe_half` averaged.** The hold pair is now two instances a side and the master's clock pairs four, as in `clkswap`. Over samples 1 and 3 to 8 (new draws, as the netlist changed) the offsets had an rms of 12.3 mV and the half-bound skew 0.34 ps, against 26.6 mV and 0.71 ps over samples 1 to 8 before. `tb_dfe_half` at tt gave 16.0 ps from clock to output (15.0 before) and 42.8 ps with the tap-1 settling (42.7 before), with the summing node unchanged at 26.2 fF. Doubling the track pair as well brought the offsets to 8.6 mV rms and the half-bound skew to 0.43 ps (samples 1, 2 and 4 to 6), but it put 5.5 fF more on each summing node and 11 ps more on the tap-1 settling, so the track pair stays single.
- **Timestep too small in the CTLE's input pair.** Under mismatch about one run in three stopped with a timestep too small, mostly in `xctle.xq1`, at 4 ps and at 3.5 ps alike, and the instant moved with the step. `xmu=0.49` ran some through and not others, `itl4=100` stopped at the same instant, Gear stopped sample 3 at 1.44 ns, `rshunt` lost the operating point, and a 500 mVppd far end stopped sample 3 too. Every case we tried ran through at a smaller step, so the bench repeats a stopped run at 3.5, 3 and 2.5 ps.
- **Residual deck without an operating point.** In sample 2 the residual deck found none (transient operating point, timestep too small). The residual deck now starts from the raw deck's operating point on every thermal node and on the bias lines of `tb_ctle`'s node sets. Node sets on all 830 nodes ran KLU out of memory.
- **KLU halves the run.** With KLU the tt run without mismatch cost 86.9 CPU s against 191 s with the sparse solver, and gave the same residual as the sparse solver after the node-set start (0.327 ps). On a short ladder the flips agreed within 0.01 ps.
- **Open: half-bound skew in a few samples.** With the ladders in both orders and the averaged master, the 20-sample run at tt (schematic and model) still left 1.83 to 4.61 ps in samples 10, 12, 13, 16 and 20, each with a half-bound skew of 1 to 3 ps. In sample 10 half A's instant lies 9.8 ps before its clock pin's crossing and half B's 7.4 ps, in both swap states. In sample 13 the devices of half A up to the master's track pair keep their draws in the new netlist, and half B still samples 2.0 ps later than half A after its pin (2.2 ps before), which points at the summer, the clock followers and the track pair. A second track transistor a side would cover part of it at the cost of summing-node capacitance (see above).
- **Open: runs that still stop.** In the same run sample 15 found no operating point for its raw deck, and in sample 14 half A's falling flip moved by more than 3 ps between the raw and the residual ladder, so the residual ladder missed it. Repeated transients doubled the cost of most runs, and signoff counts a run that repeated one as failed, because the bench prints the stop. Stops were rarer with the earlier bench (3 of 20 samples), so KLU, `xmu=0.49`, the larger `dfe_half` or the new ladder order may have made them more frequent. We have not separated these.
- **Stops from `xmu` and the 4 ps step.** Repeating a stopped transient at a smaller step left signoff without a figure at tt and ff_cold, because it takes none from a run in which ngspice reported an error. Decks of six stopped transients, cut just after the stop, ran through without `xmu=0.49`, three of them having stopped before the first data edge. Without `xmu` the corners still stopped at 4 ps (tt at 4.039 ns, ff_cold at 5.932 ns, late in a data ramp in `xctle.xq1`), at the same instants with the sparse solver and with 51 ps ramps as well. The decks now run on plain trapezoidal integration at a 3 ps maximum step, and a stopped transient fails the run. At 3 ps no transient stopped at the four corners or in the 20 samples at tt, while sample 15 still finds no operating point for its raw deck, with either solver, after a NaN in the temperature limiter.
- **Seed 10 found no operating point.** In the clean-clone CI run of 17b85cd the raw deck of seed 10 failed in every method that ngspice tries (Newton, dynamic and true gmin stepping, source stepping, the transient operating point), with a singular matrix at the emitter of `xerrdummy.xqpre_n` and NaN on every node after that. We found no part off its bias. Every seed and the corner without mismatch meet a NaN in the VBIC temperature limiter on the first Newton step from `tb_ctle`'s start cards, and all of them but seed 10 are then rescued by gmin stepping (3 to 11 CPU s an operating point). Without the start cards seed 10 converges and seed 13 fails, so the failure moves with the start rather than with a device. In the operating point that seed 10 does reach (hand deck, no start cards) the bias lines and tails sit within 0.12 V of the corner without mismatch, and what differs is the state of the latches and the clock path, which mismatch tips to one side at DC. The CTLE input pair runs at 13.6 and 18.1 K above ambient against 16.2 K, which follows its area draws of 1.23 and 0.90 through the thermal resistance. The operating points now start from node sets on every net that touches a transistor and on every thermal node, taken from the operating point of the raw deck at tt without mismatch (`bench/skew_nodesets.sp`, written by `skew.py --write-nodesets`). With these node sets alone the raw deck's operating point converges in all 20 seeds and at the four corners, 18 of the 24 by Newton in 0.9 to 1.4 CPU s and the others after dynamic gmin stepping in 2.2 to 4.3 CPU s (operating points alone, schematic). The decks now also hold the thermal nodes (next entry). KLU refuses a node set on a net between poly resistors or capacitors only, and runs out of memory on one, so those nets are left out.
- **Seed 14's falling flip beyond the raw ladder came from the start.** The operating point tips every latch and the clock path to one side, and the transistors that carry a whole tail heat by up to 12 K more than their partners. The npn13G2 thermal time constant is about 5 ns (`rth` times `cth` of the kit's model at Nx=1), so the first ladder ran while they cooled. In the clean-clone CI run the clock-path delay of seed 13 moved from -3.37 to -2.87 ps during its first ladder, against less than 0.06 ps at tt without mismatch. Started from the same node sets, seed 14 drifted from -2.63 to -2.17 ps and its missing flip came back at +4.09 ps. Both decks now start every thermal node at its value in the operating point without mismatch at the same corner and trim code, held there by `.ic` cards, with that operating point's other nets as node sets. There each pair sits balanced near the mean power it has while the clock runs. The clock-path delay of seed 14 then stayed within -1.60 to -1.56 ps during the first ladder, and that flip lay at +3.84 ps. At tt without mismatch the raw skews moved by 0.003 and 0.004 ps and the residual by 0.007 ps against the clean-clone CI run. In seeds 3 and 13 the raw skew with the swap off moved by 0.10 and 0.87 ps, and the one with the swap on, taken 7 ns later, by at most 0.03 ps, so figures under mismatch from the earlier start carry up to about 0.9 ps of the start.
- **Residual ladder locked by a latch's memory.** With the thermal start, seed 14's residual ladder still missed half A's falling flip by more than 3 ps. Its lead edge sat 3 ps late, as close to the flip as half A's memory reaches in this seed, so the latch kept the new level there and along the whole ladder. The lead edges of every ladder run now sit 9 ps outside the predicted flips, and the flip then lay 0.5 to 1 ps from its raw one.
- **Residual clock path drifted at a code far from 8.** Seed 10 ends on code 2. Started from the temperatures of code 8, its residual deck's clock-path delay drifted from +0.09 to -0.12 ps in 4 ns, against -0.25 ps in the raw deck's trim table. The residual deck now takes its temperatures from an operating point at its own code.
- **Where a run spends its CPU.** At tt without mismatch (run by hand, schematic, 9-point residual ladder) the nominal operating point cost 1.3 s, the raw deck 79.2 s, the model 0.1 s and the residual deck 25.7 s. The transients run at the 3 ps maximum step almost everywhere, so their cost follows their length. The two ladders take 66% of the raw deck's time points, the trim table 28% and the start and swap settling 5%. The operating points from `tb_ctle`'s start cards had cost 3 to 11 s each, three to a run.
- **Raw ladder points that the code depends on.** We read the raw waveforms of the clean-clone CI run again on the ladder without one symmetric pair of points and gave the model each result (model only, no new simulation). Without the points at 1.5, 3 or 4.5 ps the logic ended on another code in two or three of the 22 runs, for example seed 13 on code 14 instead of 13 and seed 18 on code 3 instead of 4, which moves the residual by a whole trim step. Without those at 2 ps every code stayed, but the raw skews moved by up to 0.25 ps, which is as far as a code from its neighbour's boundary can lie. The raw ladder keeps its 15 points. A trim-table transient of its own at a 6 ps maximum step stopped at 0.44 ns with a timestep too small in `xdmxb.xl4.xqcn`, so the table stays in the raw deck at 3 ps.
- **Residual ladder of seven points.** From the thermal start the residual flips of seeds 10, 13 and 14 lay within 1 ps of their raw ones. Read on the points within 1.8 ps only, the residuals of the clean-clone CI run moved by at most 0.044 ps (22 runs) and those of the thermal start by at most 0.035 ps (tt and seeds 10, 13, 14). The residual ladder now has seven points, 0.8 ns shorter.
- **Samples from the held start.** In run samples4 (`signoff sim ... skew --samples 20`, schematic and model) every sample found its operating points and gave a figure. The worst residual is 3.52 ps (sample 16), and samples 10, 13, 15 and 16 miss 1.5 ps (3.10, 3.28, 1.80 and 3.52 ps), each with 1.4 to 2.5 ps of half-bound skew. Over the first ladder the clock-path delay drifted by 0.07 ps on average and 0.23 ps at most (sample 20), against 0.33 and 0.73 ps in the clean-clone CI run. Against that run the raw skew with the swap off moved by 0.61 ps on average and up to 1.12 ps (sample 11), mostly towards a smaller magnitude, and the one with the swap on by 0.09 ps on average.
- **Open: the residual moves with where its ladder sits.** On the raw flips of run corners4 the residual deck of ss_hot gave -0.166 ps with 7 or 9 points, with either lead and with or without the held temperatures, while the clean-clone CI run, whose raw flips lay elsewhere, gave +0.183 ps at the same code. At code 8 the raw skew with the swap off and the residual should agree, and they differ by 0.03 to 0.18 ps in run corners4 and by up to 0.41 ps (ss_hot) in the clean-clone CI run. Each residual edge follows the other phase's edge by 100 ps plus the difference of their centres, so the summing node's settling from that edge may be the cause. We have not tested this.
- **CPU time follows the load.** The same tt run cost 91.6 CPU s in run samples4 and 125.1 s in run corners5, with five to seven other simulations on the machine each time, so single CPU figures of these runs carry about 30%.
- **Skew ladders left behind by the block repairs.** In the clean-clone CI run of commit 48636a2, 16 of the 20 seeds and the ss_hot and ss_cold corners found every falling edge of a raw ladder ahead of the flip. The `dfe_half` headroom change and `clkbuf`'s lower output level had moved every flip about 4 ps later (tt without mismatch: rising and falling flips at 26.3 and 23.9 ps for phase 0, 124.8 and 125.5 ps for phase 180, against the centres of 22.0, 19.9, 119.9 and 121.6 ps). The centres now follow that run, and `signoff sim` of the skew bench then gave figures for samples 1 and 2 at tt (0.569 and 0.338 ps) and for ss_hot and ss_cold (0.146 and 0.040 ps, schematic and model). The centres must be moved again whenever a block of the clock path or the flip-flop changes its delay.
- **Residual ladder missed its flip on the extracted `dfe_half`.** In the first skew run with `dfe_half` simulated from its layout (`signoff sim signoff/lane.toml skew --corner tt --samples 0` at commit 8c47bb1, run tt-extracted-before), the raw skews were 0.637 and 0.534 ps, the logic ended on code 7, and every phase 180 rising edge of the residual ladder fell ahead of the flip, so the run failed. The extracted latches remember their decisions over several periods, not only the last one, and the residual's falling run began one lead period after its rising run, whose decisions they still carried. At code 8, on the raw flips, half B's rising flip lay at 112.86 ps on the raw ladder and beyond 114.8 ps on the residual ladder, while the code and the start moved it as the trim table predicts to within 0.13 ps (decks made by hand from that run). A centre run of the residual deck alone did not help (113.66 ps, and the residual ladder missed it again). The residual ladder now starts each run with two lead periods and is centred on a centre run of its own deck at the code found, and at tt the run then went through. Under mismatch the residual ladder still missed flips in samples 1 to 3 of a first 20-sample run, so a residual ladder that misses a flip is now run again on the raw ladder's 15 offsets. In run samples20 (commit 3636fc4) 13 of the 17 samples that gave a residual needed it, and samples 13 and 19 gave 1.417 and -0.740 ps without it (see the skew bench's Results).
- **Centre ladder sent back and forth.** In sample 3 at tt on the extracted block (a 20-sample run at 963e4e1, stopped after six samples), half A's falling flip lay before every edge of the centre ladder around 17.1 ps and after every edge of the one around 3.1 ps, so the third centre run repeated the first and the run failed. The two ladders overlap by 1 ps and each gives the latch its own history there. A ladder sent back the way it came now moves 7 ps instead of 14. The first guess now holds the centre run's flips of the extracted block at tt (14.9, 10.8, 113.2 and 113.0 ps), 6 to 8 ps earlier than the schematic's.
- **Open: the extracted latch's history moves its flips by picoseconds.** The extracted master follows the summing node slowly. 30 ps after the clock pin's crossing it read 0.08 V for an edge about 6 ps ahead of the flip, where the schematic's master read 0.17 V for one 3.4 ps ahead, and its flips sit 6 to 8 ps earlier against the clock source than the schematic's (about 2 ps of that in the summing node's later crossing). A master that has gained little passes the slave's own offset and memory to the input, so the flips follow the ladder. At tt without mismatch the raw skew with the swap off was 0.637 ps with the old first guess, -0.582 ps with the new one (run tt-extracted-final) and -0.35 ps on the raw ladder centred on the raw flips, and the residual ladder gave -0.106 ps at the same code 8. Under mismatch the flips moved further: in sample 2 the wide residual ladder found half A's rising and falling flips 14.4 ps apart and two flips 3.8 and 4.8 ps from the residual centre run's. So figures of the extracted block carry about a picosecond of the ladder at tt, far beyond the 0.4 ps we took as the bench's reproducibility, and the master of the drawn `dfe_half` needs to regain the schematic's gain before its skew figures mean much. These runs were on the 300 fF hold-base capacitors. With the compensated 870 fF ones (see the uncompensated level shift under DFE halves and error latch) the clean-clone CI run of commit 47960d5 gave every seed and corner a figure, with the wide residual ladder in three samples, and 0.05 to 1.18 ps without mismatch, so part of this memory was the divider's. Whether the master's gain still moves the flips by the ladder has not been measured again.
- **Raw ladder missed its flips after the device-group change.** On the schematic with the new groups the tt skew run failed in its raw ladder (every falling edge behind the instant), because the latches now sample 4 to 9 ps earlier against the clock pin, while the pin's crossing stayed at 29.0 ps. The node-set file also lacked the 24 thermal nodes of the new instances and was written again. The ladders are now centred from a centre run of each deck.
- **Skew bench read its extracted latches in the middle of each bracket.** The master of the extracted `dfe_half` regenerates slowly, and 30 ps after the clock pin's crossing its reading still disagreed with the decision for 117 of the 192 raw flips of the clean-clone CI run of commit 10538c8, so each of those flips went to the middle of its ladder step (up to 0.25 ps off on the fine steps and 1 ps on the outer ones). The master is now read up to 80 ps after the crossing, where it agrees with the decision (35 ps at tt and 70 ps at ss_hot near the flip). Read that way, the same waveforms give raw skews 0.18 ps (rms) and up to 0.47 ps, and residuals up to 0.51 ps, from the figures of that run.
- **Skew bench cost.** The skew bench took 82.7 CPU minutes in the clean-clone CI run of commit 10538c8 (24 runs, 31 ns of transients a run and 7.6 ns more in 3 of them). With the late master reading the ladders could narrow: the centre run's predictions are moved by the mean bias of the raw flips from them in that CI run (up to 1.6 ps, because the coarse ladder gives the latches a stronger memory), the raw ladders have 7 offsets with the swap off and 9 with it on (0.5 ps apart), the residual runs on the ladder with the swap on around the raw flips, the odd phase moved by 1.23 times the trim table's step, and at code 8 the residual is the raw skew with the swap off. The residual centre run and the wide residual ladder are gone, and the decks after the centre run take their node sets from its initial transient solution, which saved the gmin stepping of the raw and most residual decks under mismatch (14 CPU s each in sample 18). A run now has 18.4 ns of transients, 23.2 ns off code 8. Side by side, tt took 111.2 CPU s against 164.6 s before (run pair-tt, by hand), and run after20 (20 samples at tt, `signoff sim` at commit 3a6d727 beside three to five other simulations) took 145.6 s a sample against 207.7 s in the CI run, and ss_hot 190.1 s against 321.2 s. A 7-offset ladder with the swap on (ss_hot) and a 7-offset residual ladder (sample 18) missed flips, 1 ps steps moved raw skews by up to 0.32 ps, and a trim table from five codes by superposition was off by up to 0.73 ps, so those were left out. The figures move with the ladders: against the CI run the raw skews moved by 0.27 ps (rms) and up to 0.56 ps, the code by one in samples 1 and 12 and at ss_hot (each estimate within 0.3 ps of its boundary), and the residuals by 0.60 ps (rms) and up to 1.30 ps (sample 12). The bench before moved as far on its own: with its first guess 1 ps later (by hand) sample 2's residual went from -1.167 to -1.994 ps and sample 11's raw skew with the swap on from -3.618 to -2.792 ps, where the present figures are -2.449 and -3.155 ps. The worst residual is 2.882 ps (sample 10) against 3.184 ps. See the skew bench document, Accuracy.
- **Open: the trim code moves the odd sampler 1.25 times as far as the trim table says.** With the present residual ladder the phase 180 instant followed the trim code by 1.25 times the step of the clock pins' delay in the trim table (0.15 ps rms around that, 19 samples of run after20), and the phase 0 instant by -0.107 times. The model's trim table holds the pins' delay, so the logic over-corrects large raw skews by about a quarter: sample 18 ends on code 0 with a raw skew of 5.07 ps and a residual of -1.86 ps. Four of the seven samples over 1.5 ps in run after20 (1, 10, 18 and 20) have raw skews of 2.7 ps or more.

## Test and CI plumbing

- **A failing verdict passed CI.** `make signoff` piped `signoff run` through `tee`, so the pipeline returned tee's status and a SIGNOFF FAIL left `.ci/run` at exit 0. The Makefile now runs its recipes in bash with `pipefail`.
- **Repeated subcircuits stopped the SOA script.** signoff lists `cml_latch` beside its parents, so the cells file defines it three times. ngspice keeps the first and ignores the rest. The script now does the same when the repeats are identical, and fails when they differ.
- **Copies of `cml_latch` never compared in the lane.** The lane ran on whichever copy ngspice kept. `bench/lane.py` now compares every repeated subcircuit of the cells file and stops before simulating when two differ.
- **CPU time taken from file dates.** `bench/cputime.py` took the gap between a run's command file and its log, which is wall time and grows with the load from other jobs. Every bench now prints `cpu_s`, and the script adds those up. ngspice's own `rusage` figures cannot serve: on this build its "analysis time" follows the wall clock (4.7 s reported for 2.2 s of CPU with two runs sharing one core). A deck therefore ends its control block with `shell python3 $ROOT/bench/cputime.py --ngspice`, which reads the kernel's count for the ngspice process that started it.
- **Words compared however they were launched.** The lane timed `w0..w3` from their own transitions, so a word launched on the capture edge still compared clean. The words are now sampled at the rising crossings of `clk312`, where the logic captures them, and `demux_errors` of the CMOS 1:4 bench fails the lane.
- **A stuck error bit passed.** With `dlev` at the mean level of a 1, most judged error samples should read 0, so `e0` stuck low gave no mismatch. The lane now counts the judged samples that should read 0 and 1 apart, and fails when either count is below four.
- **Failed runs printed no CPU figure.** In the clean-clone CI run `bench/cputime.py` stopped on the logic bench, which printed no `cpu_s`, and would have stopped next on the skew runs that failed, which printed theirs only after a result. The logic runner now prints its figure, and the skew, SOA and model scripts print it on every exit, a failed run too.
- **Planted fault aimed at a row that already failed.** The window-counter fault (`tests/faults/logic_windows_fixed.patch`) was aimed at `logic_failures`, which fails on the clean logic too while `far_end_jitter_10ps` misses, so it could not turn a passing item into a failing one. It is now aimed at `make logic-r1`, the two cases with unequal clock-path and half-bound skew alone, which pass on the clean logic and both fail with the patch applied (checked on a patched copy, and caught in the clean-clone CI run).
- **CI showed no CPU budget.** `bench/cputime.py` printed every run and a total, but not what each bench costs over its corners and seeds, or whether the run stayed within the 150 CPU minutes that leave room for the drawn block, the flow and the faults. It now prints the sum of each bench and the total against that budget (`--budget` sets another). It does not fail CI on the budget, because `ci_time` stands in `signoff/pending`.
- **CPU time of the lane's settle.** The settle deck ends with the `cputime.py --ngspice` line, so `lane_settle.log` shows its own CPU time. `bench/cputime.py` reads only the bench's command log, whose `cpu_s` already holds the settle as a child of the script, so it is not counted twice.
- **A post script without a CPU figure.** The clean-clone CI run of commit 47960d5 passed every signoff check and then exited 1, because `bench/cputime.py` fails on a log without `cpu_s`, and the loop bench's and `tb_dfe_half`'s post script `bench/settling.py` printed none. The script now prints its own CPU time from getrusage, also when it fails, and the clean-clone run of 19a99da exited 0.
- **Block simulations stopped on a load missing from the cells.** The first tt lane on `rx_halves` failed in its training with `unknown subckt` on `hbt_demux14_load`, because signoff writes only a bench's listed cells into its netlist and that load was listed only for the skew bench. The lane, swapped lane and model benches now list it too (`signoff sim`, 9 CPU minutes lost to the run).
- **CI over its CPU budget with the drawn block.** The three clean-clone CI runs with the extracted `dfe_half` cost 184.0 to 198.8 CPU minutes. The skew bench now reads its masters late enough and runs shorter ladders with the residual on the raw ladder, the lane and SOA benches start from committed settled states, the lane's transient is 32.2 ns instead of 35.2 ns, and the trim bench reads one cycle a code (see the entries under Skew bench, Whole lane and Clock buffer and swap). The clean-clone CI run of commit 29241c1 then cost 151.4 CPU minutes and exited 0 after 29 minutes on 8 cores, and a second one of commit 17e9072, which changes only documents and `signoff/pending`, cost 171.1 CPU minutes with the same figures (32 minutes).

  | Bench | 10538c8 (CPU min) | 29241c1 (CPU min) | 17e9072 (CPU min) |
  |---|---|---|---|
  | skew, 24 runs | 82.7 | 59.4 | 70.0 |
  | lane, four corners | 61.9 | 49.7 | 54.1 |
  | lane_swapped | 11.4 | 11.3 | 11.7 |
  | SOA | 14.2 | 7.0 | 8.2 |
  | trim | 13.2 | 7.4 | 7.6 |
  | model | 4.0 | 6.4 | 7.5 |
  | the rest (rl, block benches, loop, logic) | 11.4 | 10.2 | 12.1 |
  | total | 198.8 | 151.4 | 171.1 |

  The model bench's rise is not explained. Its clock deck cost 39 CPU s before `rx_halves` and 41 s after it (without the 1:4 inputs), and its pulse deck 19 s both times, each run alone by hand at tt, so the load of the CI run may account for part of it. The lane still costs 13.8 and 14.9 CPU minutes at ss_cold and 13.6 and 14.9 at ff_cold in the two runs, where its transient takes about 25 CPU s a simulated nanosecond against 19 at tt, and the whole run stays over the 135 CPU minutes that would leave room for the flow and the two circuit faults.

## Model

- **First pulse deck cost 316 CPU seconds at tt.** Each CTLE code waited out the channel's 750 ps delay and a 2 ns tail in its own window. The steps are now launched 1 ns apart, so each one travels down the channel while the last code is still on the summing node, and the earlier steps are taken out of every window by superposition. Each code is seen to an age of 1.5 ns and shares the last code's slow tail beyond.
- **Tails of -30 mV on every pulse.** The first way of taking out the earlier steps fitted a straight line to the 150 ps before each step and extended it over the window, which missed the channel's slow tail by up to 30 mV by the end of a 3 ns window. Superposition with the measured steps, repeated until the shared tail stops changing, leaves under 0.3 mV on a synthetic case of the same shape.
- **Summing node offset by 150 mV in the clock deck.** The data PWL started at a full level, so the coupling capacitors of the far-end driver took that level as their charge, and every later bit swung about it. The source now starts at its middle level, as the lane's does.
- **First clock deck cost 263 CPU seconds at tt.** Two whole `cml_div` and a whole error latch and its dummy hung on the clocks and summing nodes. The deck now uses the input-stage copies `cml_div_load` and `err_latch_load` on both clocks, which load them the same way, and costs about 70 CPU seconds.
- **Timestep too small at 178 ps in `xdfea.xqmain_p`.** With a 20 ps maximum step the pulse deck stopped before any data arrived. It runs through at 10 ps.
- **Trim table scattered by 0.5 ps.** One clock period a code, read on the rising crossing only, gave steps between -1 and +1.1 ps. Each code now holds two periods and the table averages the rising and falling crossings of the last. In binary order the carry from 7 to 8 still left code 8 0.9 ps short, because a DAC bit turning off settles slowly, so the codes now step in Gray order. The MSB turning on alone left code 12 a picosecond short, so that code is held five periods. The table at tt is then monotonic with steps of 0.34 to 0.67 ps (model bench at tt, schematic).
- **Threshold DAC not settled.** Going from dlev 21 to 42 turns three bits off and three on, and the threshold was still moving by 15 mV after 300 ps. The settings now only turn bits on (0, 16, 48, 63), and each reading is checked against the one 150 ps earlier.
- **Model twice as slow as needed.** The pulse of the present CTLE code was read from a queue inside an array of queues on every one of 30 terms a UI, and the sampled bit was found by a search of the history. The present pulse is now copied into a plain array when the code changes, and the sampled bit comes from the bit period, which halved the CPU time of a training run.
- **Verilator 5.046 stops with an internal error** on a whole-queue copy out of a string-keyed table of queues. The params reader copies value by value.
- **First post-cursor at the summing node against the pads.** A held-out cursor check put the channel's first post-cursor at 0.45 of the main cursor at the pads, while the summing node's eye suggested about 0.8 there. The model's pulse responses (model bench at tt, schematic) show that the CTLE and the summer add almost no first post-cursor of their own: at CTLE code 0 it is 0.43 of the main cursor at the summing node, and codes 4 and 7 bring it to 0.08 and -0.05. Their bandwidth is therefore not what closes the eye. The eye also holds the precursor (0.17 to 0.19 of the main cursor at every code) and the stripline's long tail (post-cursors 2 to 15 add up to 0.65 of the main cursor at code 0 and 0.32 at code 4), and an eye read as one post-cursor lumps all of these together.
- **Block simulations over their budget.** After the restructuring above the two decks still took 152 to 181 CPU s a corner against 120. Most of it was the default sparse solver on the channel's long ladder: with `option klu` the pulse deck runs in 18 s instead of 95 at tt, the clock deck in 49 s instead of 65, and the tables agree within 0.1 mV and 0.01 ps. Both decks found their operating points on KLU at all four corners.
- **Threshold DAC still settling at ss_hot.** Turning on dlev bit 5 moved the threshold by 3.6 mV in the last 150 ps of a 300 ps hold at ss_hot, against under 0.5 mV at tt. Each setting is now held 500 ps.
- **Word clock restarted straight after every divider release.** The first word's slot was a static variable with an initializer inside the UI loop, so it was set once at time zero and `divider_start_ps` had no effect on any later release (Verilator's IMPLICITSTATIC warning). The logic bench's no_word_clock case reached RUN where FAIL_CLOCK was due. The slot is now assigned apart from its declaration, and the case ends in FAIL_CLOCK.
- **PRBS7 started at the phase 1100 left behind.** The far end went on launching from wherever 1100 at +200 ppm had drifted (200 ps a microsecond), so the sampling point under PRBS7 depended on when the pattern changed. With the change 250 ns off the microsecond, training ended on tap1 50 and dlev 34 instead of 24 and 51, still with no PRBS7 error. PRBS7 now runs on its own grid from `far_end_phase_ps` at `ppm_prbs`, and its first bit goes on the next grid point. The logic bench's case pattern_change_mid_drift checks the codes after such a change.
- **Open: the threshold DAC's range is short at ss_cold.** At ss_cold dlev 63 gives 122.6 mV at the summing node, against a mean level of a sampled 1 of 121.4 mV with the codes trained there, so `dlev` settles at its top code and sign-sign LMS on it has no room (model bench at ss_cold, schematic). The plan asks for 120% of the main cursor, and the DAC gives about 100% at that corner. `err_latch` needs a larger unit current or load at ss_cold. With the CTLE now held at 6 there, the latest model bench at ss_cold ends on `dlev` 57, which leaves the loop six codes of room, but the DAC's range is unchanged.
- **CTLE code dithered at ss_cold.** The CTLE loop follows sgn(e) d(n-3), and at ss_cold the third post-cursor is +1.1 mV at code 6 and -0.3 mV at code 7, so the code moved between them every few hundred microseconds. `dlev` and tap 1 followed by four and three codes, and `settle_us` read 800 (the whole run) in both runs on KLU. The logic now holds the CTLE in RUN once it has moved and then stayed for 50 us (see Logic). The model bench at ss_cold (schematic) then holds it at 6 from 50.2 us, keeps tap 1 within 10 to 11 and `dlev` within 56 to 57 after 100 us, and gives `settle_us` 55.2 with 0 PRBS7 errors in 7.00 million bits.
- **No operating point for the block simulations on the repaired front end.** With the cascoded CTLE tails, the pulse deck's operating point failed at tt with a timestep too small, and the HBT self-heating of the CTLE input pair (`xctle.xq1`) turned NaN. The clock deck still started at tt, but not at ss_hot or ff_cold. We first gave both decks the lane's transient operating point (`optran` of 80 ns). The pulse deck then started at every corner, the clock deck still not at ss_hot (`xerrdummy`) or ff_cold (`xclkbuf.xqde1`), and where they started they were unsettled. The pulse deck drew 9.1 mA from `vcc` against 21.3 mA in a true operating point, and the clock deck 22.9 against 44.5 mA at tt, so 80 ns is far too short for these decks to settle. On those tables, training ended at `dlev` 63 and the tap DACs read 0.43 mV a code against 1.14 mV. A 300 ns `optran` settled the clock deck (44.4 mA) but cost 147 CPU s for that deck alone. Both decks now take the node sets of `tb_ctle` (made by `bench/nodesets.py` at ss_hot) on the thermal nodes and bias lines, and find a true operating point at all four corners. The pulse deck keeps the lane's `xmu=0.49` because it carries the channel's LC ladders. The model bench (schematic) then spends 70 to 79 CPU s a corner on the two decks.
- **Training trace without a trim move.** The plot of the codes during training came from a model bench run before the present codes (tap 1 at 10 to 11), and at tt without mismatch the trim never leaves code 8, so the plot showed no calibration step. `make training-trace` now runs the model bench at tt with `--samples 4` and plots the run without mismatch beside that of seed 4, on which the trim table puts code 8 at 0.47 ps and the calibration steps to code 7 at 11.2 us (model bench, extracted `dfe_half`). Of seeds 1 to 8 only seed 4 moved the trim. The model bench takes its skew from the trim table alone, and on the other seeds code 8 lay within 0.24 ps of zero, inside the 0.39 ps at which the calibration stops.

## Energy

- **Energy per bit from 12.2 to 17.1 pJ.** At tt the lane's energy rose from 12.23 pJ/bit (121.0 mW in the lane, clean-clone CI run of commit b024e4e) to 17.07 pJ/bit (168.94 mW, clean-clone CI run of commit 10538c8). 2.90 pJ of that is no repair. The 121.0 mW came from a lane that started from its 80 ns transient operating point and had not settled, and the first lane started from node sets of its DC point read 150.0 mW and 15.13 pJ/bit on the same blocks (lane transients at tt, schematic). The other 1.93 pJ come from the repairs below: 18.94 mW more in the lane, and 0.38 mW more in the eight CMOS 1:4 branches that the energy row adds.

  For the table we measured the supply currents of each lane instance at tt on the commit of each repair and on its parent, in a hand deck of its own. It holds the block's schematic on its own `vcc` and `vdd` sources, 100 uA into its `ib` pin, and every input at its voltage in the settled tt lane (the lane bench's start cards from the CI run of 10538c8), and finds the `op` from node sets of that lane. Current that a block draws through its inputs, such as the base-shift dividers on the demultiplexer inputs, counts as that block's `vcc` current, because the driver's loads take it from `vcc`. Every current is from `op` except those of `cml_div`, whose operating point in reset follows its reset path, which changed several times. Its currents come from a 40 ns transient with static clocks and `rst_n` released at 1 ns, started from an 80 ns transient operating point in reset on the older commits, which gives the same 5.765 mA as an `op` with `rst_n` high on the present block. The CMOS 1:4 branch power is from `tb_cmos_demux14` transients. The present `dfe_half` draws the same 5.582 mA extracted as in its schematic. Multiple instances show the first instance's currents, and mW and pJ/bit (at 10 Gb/s) cover all of them.

  | Repair | Block (instances) | vcc before, after (mA) | vdd before, after (mA) | mW | pJ/bit | Commit |
  |---|---|---|---|---|---|---|
  | Latch pair bases shifted, clock followers at 0.3 mA | `hbt_demux14` (3) | 2.963, 5.027 | 0, 0 | +15.56 | +1.556 | c0e45b2 |
  | Latch pair bases shifted | `err_latch` | 2.936, 2.977 | 0, 0 | +0.10 | +0.010 | c0e45b2 |
  | Latch pair bases shifted | `err_latch_load` | 2.936, 2.882 | 0, 0 | -0.13 | -0.013 | c0e45b2 |
  | Latch bases shifted and reset path cascoded, both together | `cml_div` | 5.179, 5.558 | 0, 0 | +0.95 | +0.095 | c0e45b2, aba1cc9, 19fce4a, merged in 0b32564 |
  | Error latch shift dividers compensated | `err_latch` | 2.977, 3.021 | 0, 0 | +0.11 | +0.011 | 07f4451 |
  | Hold pair of two instances a side | `dfe_half` (2) | 5.534, 5.540 | 0, 0 | +0.03 | +0.003 | 3d9103c |
  | Demultiplexer output latches back to 300 mV | `hbt_demux14` (3) | 5.027, 5.014 | 0, 0 | -0.10 | -0.010 | 9f386f4 |
  | Clock input pair out of saturation | `clkbuf` | 8.140, 7.804 | 0, 0 | -0.84 | -0.084 | 39bb499 |
  | Select dividers at half the resistance | `clkswap` | 8.207, 8.565 | 0, 0 | +0.90 | +0.090 | 967a981 |
  | Divider clock pins on follower taps | `cml_div` | 5.558, 5.785 | 0, 0 | +0.57 | +0.057 | 834385a |
  | Divider clock pins on follower taps | `cml_div_load` | 3.392, 3.342 | 0, 0 | -0.12 | -0.012 | 834385a |
  | Switched trim tails kept | `clkbuf` | 7.804, 7.962 | 0, 0 | +0.40 | +0.040 | da050db |
  | Common load resistor, make-before-break select switches | `clkbuf`, `clkswap` | 7.962, 7.962 and 8.565, 8.565 | 0, 0 | 0.00 | 0.000 | 8bf1f64 |
  | Reset retiming | `cml_div` | 5.785, 5.784 | 0, 0 | 0.00 | 0.000 | 3e7ea93 |
  | Converter level shift | `cml2cmos` (11) | 0.107, 0.107 | 0.232, 0.232 | 0.00 | 0.000 | 3e7ea93 |
  | Threshold DAC on a reference of its own | `err_latch` | 3.021, 3.083 | 0, 0.210 | +0.41 | +0.041 | 9067a21 |
  | Threshold DAC on a reference of its own | `err_latch_load` | 2.882, 2.941 | 0, 0.210 | +0.40 | +0.040 | 9067a21 |
  | Latch pair bases shifted, clocks tapped | `dfe_half` (2) | 5.540, 5.553 | 0, 0 | +0.06 | +0.006 | a0dcd5a |
  | Wider taps under the `c2q` followers | `cml_div` | 5.784, 5.766 | 0, 0 | -0.04 | -0.004 | afad720 |
  | Start-up transistor in the input stage | `clkbuf` | 7.962, 8.214 | 0, 0 | +0.63 | +0.063 | f9b54c5 |
  | Separate Nx=1 device groups, hold pair four a side | `dfe_half` (2) | 5.553, 5.582 | 0, 0 | +0.15 | +0.015 | fa9d983 |
  | Gate keepers, matched clock phases (branch power 0.166, 0.214 mW) | CMOS 1:4 branches (8) | | | +0.38 | +0.038 | 44606dd |
  | All repairs | | | | +19.38 | +1.938 | |

  Over all instances the decks give 147.8 mW on the blocks of b024e4e and 166.8 mW on the present ones, with the dividers running. The lane transients read about 2.2 mW more at both ends (150.0 and 168.94 mW), which is the switching that an `op` does not see. With the dividers in reset as in the lane's settle, the present decks draw 64.30 mA from `vcc` against 64.05 mA at the end of the settle in the 10538c8 run. Four fifths of the repairs' share is the demultiplexers' latch base shift. Each `hbt_demux14` draws 2.06 mA more, about 0.7 mA of it in the clock followers that went from 0.15 and 0.1 mA to 0.3 mA a side, and the rest in the base-shift dividers of its 15 latches, part of it drawn through its inputs. Taken apart, the divider's three changes give +0.22, -0.33 and +0.05 mA, but together they give +0.38 mA, so the table shows them as one row. The CTLE's cascoded tails (f2ad470 to 9e020c4, 4.334 to 4.631 mA) and the shorter main drop of `dfe_half` in f2ad470 (5.476 to 5.534 mA each) came before b024e4e, so the 121.0 mW already held them.

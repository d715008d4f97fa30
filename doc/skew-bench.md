# Skew bench

The skew bench (`bench/skew.py`, bench `skew`) measures how far the two DFE latches sit from half a period apart, before and after the logic has calibrated the trim on the model. It holds `clkbuf`, `clkswap` and both `dfe_half` with every load that either half or either clock carries in the lane, so anything that belongs to one half shows up as it would on the chip.

## What the deck holds

| Part | Instance | Why |
|---|---|---|
| 5 GHz clock | sine of 1.2 Vppd open circuit, 50 ohm a side, 10 pF coupling, 20 fF of pad wire | the lane's clock source |
| far end, pads and CTLE | `far_end`, `rx_term`, `ctle` at code 5 | the data reaches the `dfe_half` inputs through the CTLE's own output |
| clock path | `clkbuf`, `clkswap`, the lane's `cw_*` on every clock net | what is trimmed and swapped |
| half A | `dfe_half`, `err_latch` on its summing node and `cka` | |
| half B | `dfe_half`, `err_latch_load` on its summing node and `ckb` | the dummy of the lane |
| divider | `cml_div_load` on both `cka` and `ckb` | no divider runs here, so both clocks carry its clock input stage |
| 1:4 inputs | `hbt_demux14_load` on both flip-flop outputs | the first-stage latches with the 2.5 GHz clock held as in reset |
| bias | `rx_bias` from a 100 uA reference | |

There is no channel, so the data edges at the summing nodes (about 16 mV/ps at tt) are steeper than those of 1100 after the stripline. The taps are at code 0, as during calibration, and the swap and trim are driven by PWL sources.

## Effective sampling instant

A latch's effective sampling instant is where its decision flips as a data edge moves past it. The bench sends data edges at both clock phases of every 200 ps period, each at a known offset from a predicted instant, and reads the flip-flop's decision 100 ps after its clock edge. Along a ladder of offsets the decision changes once, and the master latch's differential voltage, read 10 to 30 ps after the clock pin's crossing, interpolates between the two points around the change. It is read at the latest delay at which neither point is near saturation, because earlier the master still tracks the summing node.

Each latch is measured on rising and on falling edges. A latch offset moves the two flips in opposite directions, so their mean is the instant and half their difference, times the summing node's slope, is the offset. The skew is then

    skew = t(phase 180) - t(phase 0) - 100 ps

by clock phase, so with the swap on phase 0 belongs to half B. A positive skew means the odd sampler is late, as in the logic's estimate.

The latches have a memory. Each one favours its previous decision by about 18 mV at the summing node (1.1 ps of edge at tt), so a flip depends on the decisions that came before it. The rising ladder therefore runs from early to late edges and the falling ladder from late to early. Every latch then meets one edge direction in each order, and the memory moves its two flips apart by the same amount and leaves the instant where it is. During calibration each latch decides 1 and 0 in turn, which cancels the memory in the same way. The memory adds to the offset of one swap state and takes from the other, so the offsets given to the model are the mean over both.

For example, the raw ladder at tt without mismatch, with the swap off, found half A's rising flip at 22.01 ps (early to late) and its falling flip at 20.15 ps (late to early) after the clock source's rising zero crossing, and half B's flips at 120.02 and 121.71 ps. The instants are 21.08 and 120.87 ps, so the skew at code 8 is -0.215 ps.

## Run

Each run makes two transients, one ngspice at a time.

| Transient | Content | Length |
|---|---|---|
| raw | ladder of 15 offsets (0.5 ps apart in the middle 4 ps, reaching 6.5 ps either way) with the swap off, the 16 trim codes, the swap turned on, the same ladder again | 21.4 ns |
| residual | ladder of 9 offsets (0.5 ps apart in the middle 2 ps, reaching 3 ps either way) at the code found with the swap off, each edge centred on its own raw flip moved by the trim table | 4.8 ns |

The trim table is the delay from `cka`'s rising crossing to `ckb`'s, less 100 ps, with the swap off, at each code. The codes run in reversed Gray order from code 8 so that every step flips one bit. The step that flips the MSB gets 600 ps to settle and the others 200 ps, each before a 200 ps measurement.

The raw transient starts from `tb_ctle`'s node sets and writes its operating point, and the residual transient starts from that operating point on every thermal node and bias line. Both run on KLU with plain trapezoidal integration and a 3 ps maximum step. A transient that stops fails the run: the bench exits with 1 and prints ngspice's own message and its CPU figure, and signoff takes no figure from that run.

Between the two transients the logic calibrates on the model (`build/model/Vtb_top +case=calibrate`). The bench writes the model's params file from its own figures: the trim table, the clock-path skew and the half-bound part from the two raw skews, both latch offsets, and ideal 1100 edges with the swing and steepest slope of half A's summing node. The model runs at +200 ppm with 0.3 ps of random jitter and the run's seed. The taps are zero during calibration, so their tables are zero in that file.

## Printed figures

| Figure | Meaning |
|---|---|
| `raw_skew_direct_ps`, `raw_skew_swapped_ps` | skew at code 8 with the swap off and on, by clock phase |
| `trim_span_ps` | delay from code 0 to code 15 at the clock pins |
| `summing_slope_mv_per_ps` | steepest slope of half A's summing node on the ladder's edges |
| `estimate_ps` | the logic's first estimate on the model, at code 8 |
| `trim_code` | the code that the logic found |
| `residual_ps`, `residual_signed_ps` | skew at that code, magnitude and sign |
| `cpu_s` | CPU time of the run's children (ngspice and the model), from getrusage |

Rows `residual_skew` (20 mismatch seeds at tt) and `residual_skew_corners` (every corner without mismatch) judge `residual_ps`. The kit's mismatch comes in through signoff's header, which takes the `_mismatch` model sections and sets `.option seed` from the sample number.

## Results

Schematic netlists, run by `signoff sim signoff/lane.toml skew` on KLU at a 3 ps maximum step, at each corner without mismatch (`--samples 0`, run corners3) and over the 20 samples of the typical corner (`--samples 20`, run samples3). No transient stopped in either run, and sample 15 failed in its operating point.

| Run | Raw skew, swap off (ps) | Raw skew, swap on (ps) | Code | Residual (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt | -0.21 | -0.14 | 8 | -0.24 | 108 |
| ss_hot | -0.26 | -0.13 | 8 | -0.10 | 113 |
| ss_cold | -0.10 | -0.14 | 8 | 0.07 | 126 |
| ff_cold | -0.02 | -0.08 | 8 | -0.05 | 113 |
| tt sample 1 | 1.86 | 2.26 | 5 | 0.21 | 170 |
| tt sample 2 | 2.18 | 1.09 | 5 | 0.55 | 135 |
| tt sample 3 | -0.27 | -0.25 | 8 | -0.33 | 121 |
| tt sample 4 | -1.65 | -1.28 | 11 | -0.13 | 118 |
| tt sample 5 | 0.48 | -0.93 | 8 | 0.68 | 123 |
| tt sample 6 | 0.07 | -0.04 | 8 | -0.01 | 133 |
| tt sample 7 | -1.33 | -1.31 | 11 | 0.12 | 146 |
| tt sample 8 | -1.80 | -2.75 | 13 | 0.77 | 114 |
| tt sample 9 | -0.29 | -0.05 | 8 | -0.30 | 99 |
| tt sample 10 | 7.46 | 1.51 | 1 | 3.79 | 111 |
| tt sample 11 | -2.81 | -2.97 | 14 | 0.32 | 107 |
| tt sample 12 | 3.00 | 0.96 | 5 | 1.82 | 124 |
| tt sample 13 | -5.22 | -0.13 | 14 | -3.23 | 136 |
| tt sample 14 | -3.29 | -1.01 | 12 | failed, half A's falling flip lay outside the residual ladder | 151 |
| tt sample 15 | | | | failed, no operating point for the raw deck | 31 |
| tt sample 16 | 3.57 | -1.96 | 6 | 3.41 | 143 |
| tt sample 17 | -2.27 | -1.07 | 11 | -1.10 | 129 |
| tt sample 18 | 3.53 | 2.59 | 3 | 0.96 | 161 |
| tt sample 19 | 0.08 | -0.60 | 8 | 0.31 | 154 |
| tt sample 20 | 4.99 | 2.54 | 2 | 2.27 | 126 |

Every corner meets the 1.5 ps limit, with 0.24 ps at tt the worst, and signoff judged row `residual_skew_corners` met. Of the 20 samples 18 ran to the end. The worst residual is 3.79 ps (sample 10), and samples 10, 12, 13, 16 and 20 miss the limit (3.79, 1.82, 3.23, 3.41 and 2.27 ps), so row `residual_skew` is not measured and would fail. In each of them the raw skews differ between the swap states by 2 to 6 ps, so a half-bound skew of 1 to 3 ps stays after calibration. Sample 14 failed because half A's falling flip moved by more than 3 ps between the raw and the residual ladder, and sample 15 found no operating point for its raw deck (a transient operating point that ended in a timestep too small), as with the earlier settings.

The corners cost 108 to 126 CPU s. The samples that ran to the end cost 99 to 170 CPU s, 131 s on average, and all 20 samples 127 s on average.

## Accuracy

A flip is known to about 0.1 ps, which is how far the flips moved between `reltol` 1e-3 and 1e-4, and two residual runs at code 8 on different ladders gave -0.19 and -0.15 ps. The raw ladder has coarser outer steps, and its error reaches the calibration as estimator error but not the residual, because the residual is measured again on its own finer ladder. With 1 ps steps it had been off by up to 0.34 ps (ff_cold).

The latches' memory no longer reaches the instants, because every latch meets one edge direction in each order. A flip that a latch's memory and offset move far from its prediction still has to lie inside the raw ladder. The widest in the 20-sample run lay 5.2 ps early and 4.3 ps late (sample 10), against the 6.5 ps that the raw ladder reaches.

Note that the trim code also moves the even sampler a little. With the earlier ladder at tt the phase 0 instant was 21.47 ps at code 8 and 21.57 ps at code 9. The model does not know about this, and the residual run includes it.

## Residual skew under mismatch

Under mismatch the residual is mostly the half-bound skew, the part of the raw skew that follows a latch through the swap. The swap takes it out of the logic's estimate, so the trim cannot correct it. It comes from the kit's 10% area sigma on every npn13G2 instance, which moves a latch's sampling instant and its offset (see the design notes, Skew bench). Three changes were tried against it, each measured on short ladders in both swap states at tt.

| Attempt | Change | Samples | Offset, rms | Half-bound skew, rms | Kept |
|---|---|---|---|---|---|
| 1 | ladders in both orders, so a latch's memory no longer moves its instant | 1 to 8 | 26.6 mV | 0.71 ps | yes |
| 2 | master hold pair of two instances a side and master clock pairs of four, on top of 1 | 1, 3 to 8 | 12.3 mV | 0.34 ps | yes |
| 3 | master track pair of two instances a side as well | 1, 2, 4 to 6 | 8.6 mV | 0.43 ps | no, it put 5.5 fF more on each summing node and 11 ps more on the tap-1 settling of `tb_dfe_half` at tt |

The samples differ between the rows because the draw follows the netlist. With attempts 1 and 2 the 20-sample run gave the residuals in the table above.

## Stopped transients

With `xmu=0.49` and a 4 ps maximum step, 16 of the 20 samples had a transient that stopped with a timestep too small, most of them in the CTLE's input pair (`xctle.xq1`). The bench then repeated it at a smaller step, which signoff does not accept. We cut the decks of stopped runs a little after the stop and ran them again by hand with one setting changed, all at 4 ps (schematic).

| Deck | Stopped at (ns) | KLU, `xmu=0.49` | KLU | Sparse, `xmu=0.49` | Sparse |
|---|---|---|---|---|---|
| sample 10, raw | 0.341 | stops | runs to 1.5 ns | stops at 0.341 ns | runs to 1.5 ns |
| sample 20, raw | 0.637 | stops | runs to 1.2 ns | | |
| sample 4, raw | 0.938 | stops | runs to 1.2 ns | | |
| sample 1, residual | 0.141 | stops | runs to 0.8 ns | | |
| sample 11, residual | 0.241 | stops | runs to 0.8 ns | | |
| sample 16, residual | 0.541 | stops | runs to 0.8 ns | | |
| tt, raw | 4.039 | | stops | | stops at 4.039 ns |
| ff_cold, raw | 5.932 | | stops | | stops at 5.932 ns |
| ff_cold, raw, 51 ps data ramps | 6.632 | | stops | | stops at 6.632 ns |
| tt, residual, 51 ps data ramps | 2.840 (in `xdmxb`) | | stops | | stops at 2.840 ns |

So `xmu=0.49` adds stops of its own. Three of the six came before the first data edge, where only the clock moves. The solver makes no difference: with the sparse solver every stop fell at the same instant as with KLU. Without `xmu` the corners still stopped at 4 ps, at tt and ff_cold, late in a data ramp, and lengthening the ramps from 50 to 51 ps did not help. In the tt deck that stopped at 4.039 ns the input pair reached 0.97 V base-emitter and 0.29 V forward base-collector on the data edges, just outside the model's 0.96 V, because the bench drives the CTLE with the far end's full edges and no channel. We have not shown that this is the cause.

In the tt deck every step shorter than the maximum either lands on a ramp corner or restarts after one, so the instants that a run visits follow the schedule rather than the circuit. That is why every raw transient repeated at 3.5 ps stopped on the same ramp corner at 17.847 ns. At 3 ps no transient of the runs in the results stopped. We did not separate whether the larger `dfe_half`, the ladder order or the wider ladder had raised the rate of stops, since the 3 ps step runs through with all of them.

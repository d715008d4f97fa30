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

For example, the raw ladder at tt without mismatch, with the swap off, found half A's rising flip at 21.94 ps (early to late) and its falling flip at 19.82 ps (late to early) after the clock source's rising zero crossing, and half B's flips at 119.91 and 121.54 ps. The instants are 20.88 and 120.72 ps, so the skew at code 8 is -0.16 ps.

## Run

Each run makes two transients, one ngspice at a time.

| Transient | Content | Length |
|---|---|---|
| raw | ladder of 15 offsets (0.5 ps apart in the middle 4 ps, reaching 6.5 ps either way) with the swap off, the 16 trim codes, the swap turned on, the same ladder again | 21.4 ns |
| residual | ladder of 9 offsets (0.5 ps apart in the middle 2 ps, reaching 3 ps either way) at the code found with the swap off, each edge centred on its own raw flip moved by the trim table | 4.8 ns |

The trim table is the delay from `cka`'s rising crossing to `ckb`'s, less 100 ps, with the swap off, at each code. The codes run in reversed Gray order from code 8 so that every step flips one bit. The step that flips the MSB gets 600 ps to settle and the others 200 ps, each before a 200 ps measurement.

The raw transient starts from `tb_ctle`'s node sets and writes its operating point, and the residual transient starts from that operating point on every thermal node and bias line. Both run on KLU with `xmu=0.49` and a 4 ps maximum step. About one run in three stops with a timestep too small, mostly in the CTLE's input pair, at an instant that moves with the step, so a run that stops that way is repeated at 3.5, 3 and 2.5 ps.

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

Schematic netlists, run by `signoff sim signoff/lane.toml skew` with the ladders in both orders and the averaged master of `dfe_half`, at each corner without mismatch (`--samples 0`) and over the 20 samples of the typical corner (`--samples 20`). A repeated transient is one that stopped with a timestep too small and ran again at the next smaller step.

| Run | Raw skew, swap off (ps) | Raw skew, swap on (ps) | Code | Residual (ps) | Transients repeated | CPU (s) |
|---|---|---|---|---|---|---|
| tt | -0.16 | -0.13 | 8 | -0.07 | 3 | 249 |
| ss_hot | -0.23 | -0.04 | 8 | -0.32 | 0 | 104 |
| ss_cold | -0.12 | -0.20 | 8 | -0.07 | 0 | 105 |
| ff_cold | -0.12 | -0.20 | 8 | 0.01 | 1 | 173 |
| tt sample 1 | 1.97 | 2.35 | 5 | 0.11 | 1 | 166 |
| tt sample 2 | 2.18 | 1.06 | 6 | 1.30 | 2 | 203 |
| tt sample 3 | -0.29 | -0.16 | 8 | -0.33 | 0 | 146 |
| tt sample 4 | -1.64 | -1.29 | 11 | -0.09 | 2 | 260 |
| tt sample 5 | 0.44 | -1.03 | 8 | 0.75 | 1 | 156 |
| tt sample 6 | 0.08 | -0.02 | 8 | 0.19 | 2 | 301 |
| tt sample 7 | -1.33 | -1.34 | 11 | 0.16 | 3 | 284 |
| tt sample 8 | -1.81 | -2.93 | 13 | 0.89 | 0 | 113 |
| tt sample 9 | -0.29 | -0.06 | 8 | -0.37 | 2 | 238 |
| tt sample 10 | 7.42 | 1.38 | 2 | 4.61 | 3 | 272 |
| tt sample 11 | -2.77 | -2.89 | 13 | -0.21 | 1 | 116 |
| tt sample 12 | 3.05 | 0.98 | 5 | 1.83 | 2 | 289 |
| tt sample 13 | -5.05 | -0.06 | 13 | -3.76 | 0 | 123 |
| tt sample 14 | -3.15 | -1.01 | 12 | stopped, half A's falling flip lay outside the residual ladder | 3 | 346 |
| tt sample 15 | | | | stopped, no operating point for the raw deck | 0 | 28 |
| tt sample 16 | 3.60 | -1.97 | 6 | 3.36 | 1 | 155 |
| tt sample 17 | -2.27 | -1.06 | 11 | -1.16 | 2 | 357 |
| tt sample 18 | 3.54 | 2.50 | 3 | 1.08 | 1 | 180 |
| tt sample 19 | 0.26 | -0.62 | 8 | 0.40 | 2 | 329 |
| tt sample 20 | 4.99 | 2.53 | 2 | 2.31 | 3 | 295 |

Of the 20 samples 18 ran to the end, 15 of them after repeating at least one transient. The worst residual is 4.61 ps (sample 10), and samples 10, 12, 13, 16 and 20 miss the 1.5 ps limit (4.61, 1.83, 3.76, 3.36 and 2.31 ps). In each of them the raw skews differ between the swap states by 2 to 6 ps, so a half-bound skew of 1 to 3 ps stays after calibration. In sample 10, for example, half A's instant lies 9.8 ps before its clock pin's rising crossing and half B's 7.4 ps, in both swap states. Sample 14 stopped because half A's falling flip moved by more than 3 ps between the raw and the residual ladder, and sample 15 found no operating point for its raw deck. Every corner meets the limit, with 0.32 ps at ss_hot the worst.

Note that signoff counts every run that repeated a transient as failed, because the bench prints the stopped transient's message. In these two runs it therefore took figures only from ss_hot, ss_cold and samples 3, 8 and 13, and rows `residual_skew` and `residual_skew_corners` were not measured. The figures above come from the bench's own output in each run folder.

Runs that repeated no transient cost 104 to 146 CPU s (118 s on average), and a repeated transient adds up to its own length again, so the runs above cost about 200 CPU s on average and up to 357 s.

## Accuracy

A flip is known to about 0.1 ps, which is how far the flips moved between `reltol` 1e-3 and 1e-4, and two residual runs at code 8 on different ladders gave -0.19 and -0.15 ps. The raw ladder has coarser outer steps, and its error reaches the calibration as estimator error but not the residual, because the residual is measured again on its own finer ladder. With 1 ps steps it had been off by up to 0.34 ps (ff_cold).

The latches' memory no longer reaches the instants, because every latch meets one edge direction in each order. A flip that a latch's memory and offset move far from its prediction still has to lie inside the raw ladder. The widest in the 20-sample run lay 5.3 ps early and 4.2 ps late (sample 10), against the 6.5 ps that the raw ladder reaches.

Note that the trim code also moves the even sampler a little. With the earlier ladder at tt the phase 0 instant was 21.47 ps at code 8 and 21.57 ps at code 9. The model does not know about this, and the residual run includes it.

## Residual skew under mismatch

Under mismatch the residual is mostly the half-bound skew, the part of the raw skew that follows a latch through the swap. The swap takes it out of the logic's estimate, so the trim cannot correct it. It comes from the kit's 10% area sigma on every npn13G2 instance, which moves a latch's sampling instant and its offset (see the design notes, Skew bench). Three changes were tried against it, each measured on short ladders in both swap states at tt.

| Attempt | Change | Samples | Offset, rms | Half-bound skew, rms | Kept |
|---|---|---|---|---|---|
| 1 | ladders in both orders, so a latch's memory no longer moves its instant | 1 to 8 | 26.6 mV | 0.71 ps | yes |
| 2 | master hold pair of two instances a side and master clock pairs of four, on top of 1 | 1, 3 to 8 | 12.3 mV | 0.34 ps | yes |
| 3 | master track pair of two instances a side as well | 1, 2, 4 to 6 | 8.6 mV | 0.43 ps | no, it put 5.5 fF more on each summing node and 11 ps more on the tap-1 settling of `tb_dfe_half` at tt |

The samples differ between the rows because the draw follows the netlist. With attempts 1 and 2 the 20-sample run gave the residuals in the table above.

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

For example, at tt without mismatch a residual ladder at code 8 found the phase 0 sampler flipping 21.70 ps (rising edges) and 21.24 ps (falling edges) after the clock source's rising zero crossing, and the phase 180 sampler at 121.57 and 121.00 ps. The instants are 21.47 and 121.28 ps, so the skew at code 8 is -0.19 ps.

## Run

Each run makes two transients, one ngspice at a time.

| Transient | Content | Length |
|---|---|---|
| raw | ladder of 13 offsets (0.5 ps apart in the middle 2 ps, reaching 5 ps either way) with the swap off, the 16 trim codes, the swap turned on, the same ladder again | 20 ns |
| residual | ladder of 9 offsets (0.5 ps apart in the middle 2 ps, reaching 3 ps either way) at the code found with the swap off, each edge centred on its own raw flip moved by the trim table | 5 ns |

The trim table is the delay from `cka`'s rising crossing to `ckb`'s, less 100 ps, with the swap off, at each code. The codes run in reversed Gray order from code 8 so that every step flips one bit. The step that flips the MSB gets 600 ps to settle and the others 200 ps, each before a 200 ps measurement.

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

Schematic netlists, run by `signoff sim signoff/lane.toml skew` at tt with seeds 1 to 8 and at each corner without mismatch.

| Run | Raw skew, swap off (ps) | Raw skew, swap on (ps) | Code | Residual (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt | -0.32 | -0.31 | 9 | 0.35 | 191 |
| tt seed 1 | -1.33 | -1.05 | 11 | 0.05 | 177 |
| tt seed 2 | 0.69 | -1.65 | 8 | 1.20 | 253 |
| tt seed 3 | 2.18 | 1.37 | 5 | 1.12 | 222 |
| tt seed 4 | 0.83 | -0.47 | 8 | 1.25 | 194 |
| tt seed 5 | 2.67 | 1.01 | 5 | 1.49 | 191 |
| tt seed 6 | 3.46 | 2.00 | 4 | 1.97 | 212 |
| tt seed 7 | 2.07 | 1.97 | 5 | 0.48 | 184 |
| tt seed 8 | 3.68 | 0.56 | 5 | 2.76 | 214 |
| ss_hot | -0.35 | -0.35 | 9 | 0.58 | 333 |
| ss_cold | -0.28 | -0.32 | 8 | 0.25 | 234 |
| ff_cold | -0.13 | -0.20 | 8 | 0.07 | 230 |

Seeds 6 and 8 miss the 1.5 ps limit. In them the raw skews differ by 1.5 and 3.1 ps between the swap states, so half of that difference belongs to one half, and the swap averages it out of the estimate. Every run also costs more than the 2 CPU minutes that the run-time plan gives the bench.

## Accuracy

A flip is known to about 0.1 ps, which is how far the flips moved between `reltol` 1e-3 and 1e-4, and two residual runs at code 8 on different ladders gave -0.19 and -0.15 ps. The raw ladder has coarser outer steps, and its error reaches the calibration as estimator error but not the residual, because the residual is measured again on its own finer ladder. With 1 ps steps it had been off by up to 0.34 ps (ff_cold), and with the present steps the ff_cold raw skew (-0.13 ps) and the residual at the same code (-0.07 ps) agree within 0.06 ps.

Under mismatch the flips also depend on the order in which the ladder sends its offsets, by a picosecond or more (see the design notes, Skew bench), so figures from seeds are less certain than those at the corners.

Note that the trim code also moves the even sampler a little. At tt the phase 0 instant was 21.47 ps at code 8 and 21.57 ps at code 9. The model does not know about this, and the residual run includes it.

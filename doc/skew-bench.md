# Skew bench

The skew bench (`bench/skew.py`, bench `skew`) measures how far the two DFE latches sit from half a period apart, before and after the logic has calibrated the trim on the model. It holds `clkbuf`, `clkswap` and both `dfe_half` with every load that either half or either clock carries in the lane, so anything that belongs to one half shows up as it would on the chip.

## What the deck holds

| Part | Instance | Why |
|---|---|---|
| 5 GHz clock | sine of 1.2 Vppd open circuit, 50 ohm a side, 10 pF coupling, 20 fF of pad wire | the lane's clock source |
| far end, pads and CTLE | `far_end`, `rx_term`, `ctle` at code 5 | the data reaches the `dfe_half` inputs through the CTLE's own output |
| clock path | `clkbuf`, `clkswap`, the lane's `cw_*` on every clock net | what is trimmed and swapped |
| both halves | `rx_halves` from `lane/rx_lane.sp`: two `dfe_half`, `err_latch` on half A's summing node and `cka`, `err_latch_load` on half B's and `ckb`, `cml_div_load` on `ckb`, and the lane's wires | the lane's own subcircuit, so a change to a dummy reaches this bench |
| divider | `cml_div_load` on `cka` | no divider runs here, so `cka` carries its clock input stage as `ckb` does |
| 1:4 inputs | `hbt_demux14_load` on both flip-flop outputs and on the error latch's output | the first-stage latches with the 2.5 GHz clock held as in reset |
| bias | `rx_bias` from a 100 uA reference | |

There is no channel, so the data edges at the summing nodes (about 16 mV/ps at tt) are steeper than those of 1100 after the stripline. The taps are at code 0, as during calibration, and the swap and trim are driven by PWL sources.

## Effective sampling instant

A latch's effective sampling instant is where its decision flips as a data edge moves past it. The bench sends data edges at both clock phases of every 200 ps period, each at a known offset from a predicted instant, and reads the flip-flop's decision 100 ps after its clock edge. Along a ladder of offsets the decision changes once, and the master latch's differential voltage, read 10 to 80 ps after the clock pin's crossing, interpolates between the two points around the change. It is read at the latest delay at which both points agree in sign with their decisions and neither is near saturation (45% of the largest reading on the ladder), because earlier the master still tracks the summing node.

The extracted `dfe_half` regenerates slowly. Near its flip the master agrees with the decision only about 35 ps after the crossing at tt and 70 ps at ss_hot, where one point of the pair is close to metastable. Until the read reached 80 ps, no reading agreed with the decisions for 117 of the 192 raw flips of the clean-clone CI run of commit 10538c8, and each of those flips was put in the middle of its bracket, up to 0.25 ps from where it lay on the 0.5 ps steps and up to 1 ps on the outer ones. Read up to 80 ps, one flip of the 192 falls back to the middle and ten take their least saturated reading.

Each latch is measured on rising and on falling edges. A latch offset moves the two flips in opposite directions, so their mean is the instant and half their difference, times the summing node's slope, is the offset. The skew is then

    skew = t(phase 180) - t(phase 0) - 100 ps

by clock phase, so with the swap on phase 0 belongs to half B. A positive skew means the odd sampler is late, as in the logic's estimate.

The latches have a memory. Each one favours its previous decision by about 18 mV at the summing node (1.1 ps of edge at tt), so a flip depends on the decisions that came before it. The rising ladder therefore runs from early to late edges and the falling ladder from late to early. Every latch then meets one edge direction in each order, and the memory moves its two flips apart by the same amount and leaves the instant where it is. During calibration each latch decides 1 and 0 in turn, which cancels the memory in the same way. The memory adds to the offset of one swap state and takes from the other, so the offsets given to the model are the mean over both. Each run of a ladder starts with an unmeasured edge 9 ps outside the predicted flip, so that the first measured edge has a known history. Under mismatch the memory can reach 3 ps (half A of seed 14), and a run that starts closer than that can keep the wrong decision all along.

For example, the raw ladder at tt without mismatch (run skew20, see Results), with the swap off, found half A's rising flip at 20.11 ps (early to late) and its falling flip at 17.81 ps (late to early) after the clock source's rising zero crossing, and half B's flips at 118.19 and 119.60 ps. The instants are 18.96 and 118.90 ps, so the skew at code 8 is -0.06 ps.

## Run

Each run makes one or two operating points and two or three transients, one ngspice at a time, and runs the model between them.

| ngspice run | Content | Length |
|---|---|---|
| nominal operating point | the raw deck at code 8 with the kit's nominal models | |
| centre | ladder of 4 offsets (5 ps apart, reaching 7.5 ps either way) with the swap off at code 8, around a first guess | 2.6 ns |
| raw | ladder of 7 offsets (0.5 ps apart, reaching 1.5 ps either way) with the swap off, the 16 trim codes, the swap turned on, a ladder of 9 offsets (reaching 2 ps) with the swap on, each edge centred on its own flip predicted by the centre run | 15.8 ns |
| nominal operating point, unless the code found is 8 | the residual deck at the code found, with the kit's nominal models | |
| residual, unless the code found is 8 | the 9-offset ladder at the code found with the swap off, each edge centred on its raw flip moved by the trim table | 4.8 ns |

A raw or residual ladder that misses its flip (all its decisions on one side) is moved 3.5 ps that way and its deck runs again, three runs at most, after which the run fails. The bench prints which flips a run missed.

At code 8 the residual deck would be the raw deck's first ladder again from the same start, so the residual is then the raw skew with the swap off and no residual deck runs.

The trim table is the delay from `cka`'s rising crossing to `ckb`'s, less 100 ps, with the swap off, at each code. The codes run in reversed Gray order from code 8 so that every step flips one bit. The step that flips the MSB gets 600 ps to settle and the others 200 ps, each before a 200 ps measurement.

Every transient runs on KLU with plain trapezoidal integration and a 3 ps maximum step. A transient that stops fails the run: the bench exits with 1 and prints ngspice's own message and its CPU figure, and signoff takes no figure from that run.

Between the two transients the logic calibrates on the model (`build/model/Vtb_top +case=calibrate`). The bench writes the model's params file from its own figures: the trim table, the clock-path skew and the half-bound part from the two raw skews, both latch offsets, and ideal 1100 edges with the swing and steepest slope of half A's summing node. The model runs at +200 ppm with 0.3 ps of random jitter and the run's seed. The taps are zero during calibration, so their tables are zero in that file.

## Ladder centres

The raw ladders are centred on the flips of the deck itself, so that a schematic, an extracted block, a corner and a mismatch seed each get their own. The centre run starts from the same held start as the raw run (see Start) and runs the raw deck's first ladder coarsely: four edges 5 ps apart for each clock phase and edge direction, with the swap off at code 8. Its flips give the centres of the raw ladder with the swap off.

With the swap on, each latch samples the other clock phase, so the centres follow from the same run. Each latch keeps its instant relative to the clock pin it is on, and its offset, which moves its rising and falling flips apart. Its memory does not stay with it: the phase 0 ladder meets rising edges early to late and the phase 180 ladder falling ones, so the memory widens the rising-to-falling spread of a latch on one phase and narrows it on the other. With `d` the delay from `cka`'s rising crossing to `ckb`'s in the centre run, `u` the instant of phase 180 less that of phase 0 less `d`, and `m` the memory (15 mV over the summing node's steepest slope, 0.94 ps at tt), the instant of phase 0 moves by `u` and takes half B's spread plus `4m`, and the instant of phase 180 moves by `-u` and takes half A's spread less `4m`.

The coarse ladder gives each latch a stronger memory than the fine one, because its decisions before the flip come from edges several picoseconds away, so its spreads come out larger than the raw ladder's. On the extracted block the raw flips lay from the centre run's predictions by the amounts below on average over the 24 runs of the clean-clone CI run of commit 10538c8 (4 corners and the 20 samples at tt, its own waveforms read up to 80 ps). The bench adds them to the predictions. The flips then lay within 0.3 to 0.7 ps (one standard deviation) and 1.65 ps at most of their centres in that run.

| Swap | Phase | Rising (ps) | Falling (ps) |
|---|---|---|---|
| off | 0 | -0.84 | +1.11 |
| off | 180 | -0.19 | +0.32 |
| on | 0 | -1.62 | +1.53 |
| on | 180 | +0.50 | +0.07 |

The swap moves each latch's flips by its half-bound part as well, which nothing before the raw deck measures, so the ladder with the swap on reaches 2 ps against 1.5 ps with the swap off. Predicted from the raw flips with the swap off instead of the centre run, the flips with the swap on scattered just as widely (0.64 ps, one standard deviation, in the same CI run).

The centre ladders themselves sit around a first guess, the centre run's flips at tt without mismatch on the extracted `dfe_half` (run tt-extracted-before, see Results). The schematic's flips lie 6 to 8 ps later, so a run of the schematic can need a second centre run. A ladder whose edges all fall on one side of its flip is moved 14 ps that way and the centre run is made again, three runs at most, after which the run fails. A ladder sent back the way it came moves 7 ps instead. Two ladders 14 ps apart overlap by 1 ps, and a flip there can lie outside both, because each ladder gives the latch its own history. In sample 3 at tt on the extracted block, half A's falling flip lay before every edge of the ladder centred at 17.1 ps and after every edge of the one at 3.1 ps, and the third run repeated the first.

## Residual ladder

The residual ladder has the 9 offsets of the raw deck's ladder with the swap on and one lead period, and runs with the swap off at the code found, from the residual deck's own held start. Its edges are centred on the raw flips with the swap off, with the phase 180 ones moved by 1.23 times the trim table's step from code 8 to the code found. A step of the trim code moves the odd sampler's instant by more than the clock pins' delay: over the 20 samples of the clean-clone CI run of commit 10538c8, the phase 180 instant moved by 1.23 times the trim table's step (0.17 ps standard deviation around that, 0.40 ps at most), while the phase 0 instant moved by 0.32 ps (standard deviation) without following the code. For example, at code 4 and tt without mismatch (by hand on the raw figures of a tt run), the trim table moved `ckb` by -2.31 ps and the residual came out at -3.21 ps against a raw skew of 0.04 ps at code 8.

The extracted `dfe_half` remembers its decisions over several periods, not only the last one, so a flip moves with the ladder that leads up to it. Before, the residual ladder had 7 points, two lead periods and a centre run of its own, and under mismatch it still needed a second run on the raw ladder's 15 offsets in 3 of the 24 runs of the clean-clone CI run. With the raw ladder's own shape and lead, the residual flips follow the raw ones: at tt without mismatch and code 8, residual ladders of 5, 7 and 9 points centred on the raw flips gave -0.005, 0.000 and -0.001 ps, and at code 4 ladders of 5 and 7 points gave -3.17 and -3.21 ps (by hand on the figures of one tt run of the 9-point raw ladder).

## Start

Each transient starts from the operating point of its own deck without mismatch, at the same corner and trim code. The thermal node of every npn13G2 is held there by an `.ic` card, and every other net that touches a transistor gets its value as a node set. The header of that operating point is signoff's own with each of the kit's `_mismatch` sections replaced by its nominal one. The operating point at the code found starts from the node sets of the one at code 8.

From those node sets ngspice finds the first time point of a deck with mismatch only by gmin stepping, which cost 14 of the 15 CPU s of a 3 ps run of sample 18's centre deck at tt. The decks after the centre run therefore take their node sets from the centre run's initial transient solution, which ngspice prints in its log, with the thermal nodes still held at the nominal operating point. From there the raw deck of sample 18 found its first time point in 49 iterations and its residual deck at code 0 in 70. The residual deck of sample 13 at code 12 still needed gmin stepping. At ss_hot every transient needs gmin stepping, without mismatch too, and in a hand run it needed it even with node sets or `.ic` cards on every node from the deck's own initial solution. We have not found why. Note that the cards that start the coupling capacitors at their AC charge put about 19 mV between the clock inputs at the first time point, which the operating point does not have.

We hold the temperatures because mismatch tips every latch and the clock path to one side at DC, where the transistor that carries a whole tail heats by up to 12 K more than its partner. The kit's npn13G2 cools with a time constant of about 5 ns, as long as a ladder, so a run that starts from its own operating point measures while the clock path and the latches drift. In the clean-clone CI run of 17b85cd the clock-path delay of seed 13 moved by 0.50 ps during the first ladder, and a flip of seed 14 left the raw ladder. Without mismatch every pair sits balanced, near the mean power it dissipates while the clock runs. From this start the clock-path delay of seed 14 stays within 0.05 ps during the first ladder.

The operating points themselves start from `bench/skew_nodesets.sp`, node sets of the raw deck at tt without mismatch on every net that touches a transistor and on every thermal node. `python3 bench/skew.py --write-nodesets` rewrites it, with signoff's environment of the tt corner, from `tb_ctle`'s start cards. The file must hold exactly one node set on every such net of the deck. A node set on a net that the deck does not have, or a net without one, fails the run with the nets' names (for example `skew_nodesets.sp misses 24 transistor net(s) or thermal node(s) of the deck: xdfea.xqclock_follower_n2.t, ...`), and the file must then be written again. Every ngspice run of the bench also fails when its log shows that ngspice dropped a `.nodeset` or `.ic` card on a node the circuit does not have. From `tb_ctle`'s start cards alone the operating point cost 3 to 11 CPU s and failed in seed 10 (see the design notes, Skew bench).

## Drawn block

Before anything is simulated, the bench counts the npn13G2 instances of `dfe_half` in the netlist that signoff simulates (`$SIGNOFF_NETLIST`, which holds the extracted block once it is drawn) and in `blocks/dfe_half.sp`, and prints both counts. A difference fails the run. The kit draws the area of every instance with its own 10% sigma, so only separate instances average, and a pair that extraction merged into one device (or one instance of Nx above 1) averages nothing. Such instances are named in the line. The lane bench makes the same check.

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

### Present method on the extracted `dfe_half`

The runs below simulate `dfe_half` from its drawn layout and the other blocks as schematics. Each cell gives the clean-clone CI run of commit 10538c8 first and the present method second: run after20 (`signoff sim signoff/lane.toml skew --corner tt --samples 20 -j 3` at commit 3a6d727, which also ran tt without mismatch) and run aftercorners (the same with `--corner ss_hot,ss_cold,ff_cold --samples 0`). The column before the CPU figures gives the residual of the clean-clone CI run read again from its own waveforms with the master read up to 80 ps. Every run found its operating points, no transient stopped, no centre run had to be repeated and no ladder missed its flip.

| Run | Raw skew, swap off (ps) | Raw skew, swap on (ps) | h (ps) | Code | Residual (ps) | Residual read to 80 ps, before | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.027 / 0.020 | 0.062 / 0.116 | -0.02 / -0.05 | 8 / 8 | 0.047 / 0.020 | 0.102 | 148 / 118 |
| ss_hot | -0.105 / -0.017 | 0.900 / 0.750 | -0.50 / -0.38 | 7 / 8 | -1.177 / -0.017 | -1.081 | 321 / 190 |
| ss_cold | -0.469 / 0.007 | 0.264 / -0.037 | -0.37 / 0.02 | 8 / 8 | -0.093 / 0.007 | 0.137 | 169 / 132 |
| ff_cold | 0.065 / 0.046 | 0.002 / -0.041 | 0.03 / 0.04 | 8 / 8 | -0.122 / 0.046 | 0.029 | 170 / 138 |
| tt sample 1 | 2.372 / 2.732 | 3.297 / 3.578 | -0.46 / -0.42 | 4 / 3 | -0.817 / -2.020 | -0.806 | 264 / 131 |
| tt sample 2 | -0.073 / 0.098 | 3.169 / 3.036 | -1.62 / -1.47 | 5 / 5 | -1.167 / -2.449 | -1.315 | 209 / 107 |
| tt sample 3 | -0.600 / -0.694 | -0.509 / -0.091 | -0.05 / -0.30 | 9 / 9 | 0.134 / 0.104 | 0.097 | 225 / 100 |
| tt sample 4 | 0.236 / -0.001 | -2.321 / -2.308 | 1.28 / 1.15 | 10 / 10 | 2.110 / 1.446 | 1.823 | 172 / 154 |
| tt sample 5 | 0.077 / 0.257 | -1.593 / -2.121 | 0.83 / 1.19 | 10 / 10 | 2.187 / 1.757 | 2.165 | 195 / 145 |
| tt sample 6 | -0.376 / -0.746 | -1.124 / -0.798 | 0.37 / 0.03 | 10 / 10 | 0.547 / 0.879 | 0.611 | 266 / 145 |
| tt sample 7 | -0.723 / -0.812 | -1.183 / -0.850 | 0.23 / 0.02 | 10 / 10 | 1.122 / 0.739 | 0.997 | 191 / 100 |
| tt sample 8 | -2.235 / -2.372 | 0.174 / 0.264 | -1.20 / -1.32 | 10 / 10 | -0.754 / -1.061 | -0.973 | 185 / 102 |
| tt sample 9 | -0.804 / -1.214 | 0.073 / 0.315 | -0.44 / -0.76 | 9 / 9 | -0.599 / -0.575 | -0.542 | 300 / 186 |
| tt sample 10 | 3.154 / 3.353 | 6.039 / 6.134 | -1.44 / -1.39 | 1 / 1 | -3.184 / -2.882 | -2.981 | 202 / 185 |
| tt sample 11 | -2.330 / -2.863 | -3.618 / -3.155 | 0.64 / 0.15 | 14 / 14 | 1.560 / 1.345 | 1.316 | 228 / 167 |
| tt sample 12 | 2.038 / 2.198 | 1.771 / 1.888 | 0.13 / 0.16 | 5 / 4 | 0.284 / -1.019 | 0.148 | 160 / 135 |
| tt sample 13 | -2.811 / -2.632 | -0.976 / -1.177 | -0.92 / -0.73 | 12 / 12 | 0.543 / 0.539 | 0.523 | 183 / 188 |
| tt sample 14 | -3.372 / -3.697 | -0.377 / -0.268 | -1.50 / -1.71 | 12 / 12 | -0.978 / -0.515 | -0.944 | 208 / 146 |
| tt sample 15 | 0.187 / 0.150 | 0.204 / 0.157 | -0.01 / -0.00 | 8 / 8 | 0.246 / 0.150 | -0.064 | 182 / 124 |
| tt sample 16 | 0.784 / 1.343 | 1.055 / 0.667 | -0.14 / 0.34 | 6 / 6 | 0.472 / -0.104 | 0.161 | 188 / 138 |
| tt sample 17 | -1.537 / -1.569 | 0.454 / 0.346 | -1.00 / -0.96 | 9 / 9 | -0.554 / -0.728 | -0.720 | 189 / 147 |
| tt sample 18 | 5.076 / 5.071 | 5.061 / 4.815 | 0.01 / 0.13 | 0 / 0 | -1.350 / -1.863 | -1.841 | 244 / 147 |
| tt sample 19 | 0.373 / 0.353 | 1.747 / 1.604 | -0.69 / -0.63 | 6 / 6 | -1.092 / -1.527 | -1.085 | 186 / 196 |
| tt sample 20 | 4.990 / 4.655 | 6.110 / 6.216 | -0.56 / -0.78 | 0 / 0 | -2.449 / -1.878 | -1.937 | 180 / 168 |

Over the 20 samples h has an rms of 0.87 ps (1.71 ps at most, sample 14) against 0.85 ps (1.62 ps, sample 2) before. The worst residual is 2.882 ps (sample 10) against 3.184 ps, and 7 samples miss the 1.5 ps limit against 5, so row `residual_skew` still fails. Without mismatch every corner meets 1.5 ps, with 0.046 ps at ff_cold the largest. The residual at ss_hot fell from -1.177 to -0.017 ps because the logic now ends on code 8 there (see Accuracy). Accuracy explains the other differences.

### Schematic

The present `dfe_half` has two Nx=1 clock followers a side, a master track pair of two instances a side, a master hold pair of four a side and slave pairs of two Nx=1 instances a side, 44 npn13G2 in all. Its schematic netlists were run by `signoff sim signoff/lane.toml skew --corner tt --samples 20 -j 4` at commit b6c663e (run skew20), which also ran tt without mismatch, and by `--samples 0` at tt once more (run tt0). Every run found its operating points, no transient stopped and no centre run had to be repeated. The half-bound skew h is half the raw skew with the swap off less the one with the swap on.

| Run | Raw skew, swap off (ps) | Raw skew, swap on (ps) | h (ps) | Code | Residual (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt, skew20 | -0.06 | -0.31 | 0.12 | 8 | -0.01 | 137 |
| tt, tt0 | -0.06 | -0.31 | 0.12 | 8 | -0.01 | 126 |
| tt sample 1 | 3.50 | 2.52 | 0.49 | 4 | 0.53 | 133 |
| tt sample 2 | 1.32 | 1.19 | 0.06 | 6 | -0.03 | 115 |
| tt sample 3 | 0.03 | -1.46 | 0.74 | 9 | 0.72 | 121 |
| tt sample 4 | -0.96 | -2.39 | 0.72 | 11 | 1.11 | 119 |
| tt sample 5 | -0.68 | -2.18 | 0.75 | 11 | 1.45 | 121 |
| tt sample 6 | -2.09 | -0.09 | -1.00 | 10 | -0.65 | 153 |
| tt sample 7 | -0.92 | -1.56 | 0.32 | 11 | 1.26 | 130 |
| tt sample 8 | -0.76 | -2.39 | 0.82 | 11 | 1.34 | 121 |
| tt sample 9 | -1.57 | -0.22 | -0.67 | 10 | -0.23 | 151 |
| tt sample 10 | 5.71 | 2.67 | 1.52 | 2 | 1.11 | 190 |
| tt sample 11 | -2.47 | -3.52 | 0.52 | 14 | 1.08 | 151 |
| tt sample 12 | 1.80 | 1.76 | 0.02 | 5 | -0.15 | 200 |
| tt sample 13 | -0.62 | -3.79 | 1.58 | 12 | 1.92 | 264 |
| tt sample 14 | -3.82 | -1.08 | -1.37 | 13 | -0.50 | 151 |
| tt sample 15 | -0.19 | 0.00 | -0.09 | 8 | -0.15 | 152 |
| tt sample 16 | 0.60 | 1.45 | -0.43 | 6 | -0.64 | 253 |
| tt sample 17 | -0.97 | -0.74 | -0.11 | 10 | 0.35 | 166 |
| tt sample 18 | 5.61 | 3.08 | 1.26 | 1 | 0.79 | 224 |
| tt sample 19 | 0.23 | 1.73 | -0.75 | 6 | -1.53 | 203 |
| tt sample 20 | 5.21 | 4.53 | 0.34 | 0 | -0.51 | 264 |

Over the 20 samples h has an rms of 0.82 ps (1.58 ps at most, sample 13), against 1.10 ps (2.52 ps, sample 16) in run samples4 below. The worst residual is 1.92 ps (sample 13), and samples 13 and 19 miss the 1.5 ps limit (1.92 and -1.53 ps), so row `residual_skew` still fails, where samples4 had four samples over it and 3.52 ps at worst. The kit draws the mismatch per instance, so the draw follows the netlist, and a sample here is not the same draw as the sample of that number in samples4. Without mismatch the residual at tt is -0.01 ps, against -0.08 ps before.

The CPU figures carry the load of other work on the eight cores: the same tt deck cost 137 s in skew20 and 126 s in tt0, which gave the same figures to the last digit, and the samples cost 115 to 264 s, 169 s on average. Before the present device groups, run samples4 took 92 s at tt and 95 to 158 s a sample (124 s on average).

In skew20 the raw flips lay within 2 ps of their centres in 165 of the 168 flips, and within 3.55 ps in all of them (sample 18, phase 0 with the swap off), so every flip stayed 2.9 ps or more inside its ladder. A first 20-sample run of this bench at commit 9001e7f, which predicted the spreads with the swap on from the other phase, put the swap-on flips of samples 13 and 20 5.3 and 5.5 ps from their centres. Its raw skews with the swap off were the same, while those with the swap on differed from skew20 by 0.79 ps in sample 20 and by 0.2 to 0.4 ps in seven others, and six codes moved by one. A flip in the coarse outer steps of the raw ladder is read that much less accurately.

### Extracted `dfe_half`

From commit 8c47bb1 the lane configuration simulates `dfe_half` from its drawn layout (capacitance only, each MOS transistor's fingers merged), with the schematic's device and net names. The runs below are `signoff sim signoff/lane.toml skew --corner tt` on that netlist, with the other blocks as schematics. Run tt-extracted-before (commit 8c47bb1, `--samples 0`) failed in its residual ladder. Run tt-extracted-final (commit ed306c6, `--samples 0`) and run samples20 (commit 3636fc4, `--samples 20 -j 4`, which also ran tt without mismatch and gave the same figures at 155 CPU s) have the residual centre run and two lead periods, and samples20 also the wide residual ladder. Each run found its operating points and no transient stopped.

| Run | Raw skew, swap off (ps) | Raw skew, swap on (ps) | h (ps) | Code | Residual (ps) | Wide residual | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, tt-extracted-before | 0.637 | 0.534 | 0.05 | 7 | none, a flip outside the ladder | | 158 |
| tt, tt-extracted-final | -0.582 | 0.032 | -0.31 | 8 | 0.007 | no | 193 |
| tt sample 13, samples20 | -1.752 | -1.273 | -0.24 | 11 | 1.417 | no | 199 |
| tt sample 19, samples20 | -1.383 | 2.097 | -1.74 | 8 | -0.740 | no | 153 |

The raw skews at tt differ by 1.2 ps between the first two runs, whose only difference on the way to the raw ladders is the first guess (see Ladder centres), so on the extracted block the raw figures follow where the ladders sit (see the design notes, Skew bench). In samples20, 17 of the 20 samples gave a residual. Samples 8, 18 and 20 found a flip outside the raw ladder with the swap on, 6.5 ps or more from its predicted centre. Thirteen of the 17 needed the wide residual ladder, and 10 of them miss the 1.5 ps limit, with 4.56 ps at worst (sample 4) and a mean of 1.64 ps, positive in all but two. Over the 17, h has an rms of 1.05 ps. The samples cost 153 to 445 CPU s, 239 s on average, against 169 s for the schematic in run skew20.

### Extracted `dfe_half` with the compensated hold-base dividers

The master's hold-base capacitors are 870 fF from commit c16d121 (see the design notes, Drawn dfe_half). The runs below are the skew bench of the clean-clone CI run of commit 47960d5 (extracted `dfe_half`, the other blocks schematic). Every run gave a residual, and three samples needed the wide residual ladder.

| Run | Raw skew, swap off (ps) | Raw skew, swap on (ps) | h (ps) | Code | Residual (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0.027 | 0.062 | -0.02 | 8 | 0.047 | 151 |
| ss_hot | -0.105 | 0.900 | -0.50 | 7 | -1.177 | 339 |
| ss_cold | -0.469 | 0.264 | -0.37 | 8 | -0.093 | 200 |
| ff_cold | 0.065 | 0.002 | 0.03 | 8 | -0.122 | 192 |
| tt sample 1 | 2.372 | 3.297 | -0.46 | 4 | -0.817 | 234 |
| tt sample 2 | -0.073 | 3.169 | -1.62 | 5 | -1.167 | 196 |
| tt sample 3 | -0.600 | -0.509 | -0.05 | 9 | 0.134 | 226 |
| tt sample 4 | 0.236 | -2.321 | 1.28 | 10 | 2.110 | 164 |
| tt sample 5 | 0.077 | -1.593 | 0.83 | 10 | 2.187 | 167 |
| tt sample 6 | -0.376 | -1.124 | 0.37 | 10 | 0.547 | 242 |
| tt sample 7 | -0.723 | -1.183 | 0.23 | 10 | 1.122 | 182 |
| tt sample 8 | -2.235 | 0.174 | -1.20 | 10 | -0.754 | 168 |
| tt sample 9 | -0.804 | 0.073 | -0.44 | 9 | -0.599 | 299 |
| tt sample 10 | 3.154 | 6.039 | -1.44 | 1 | -3.184 | 217 |
| tt sample 11 | -2.330 | -3.618 | 0.64 | 14 | 1.560 | 223 |
| tt sample 12 | 2.038 | 1.771 | 0.13 | 5 | 0.284 | 164 |
| tt sample 13 | -2.811 | -0.976 | -0.92 | 12 | 0.543 | 176 |
| tt sample 14 | -3.372 | -0.377 | -1.50 | 12 | -0.978 | 187 |
| tt sample 15 | 0.187 | 0.204 | -0.01 | 8 | 0.246 | 157 |
| tt sample 16 | 0.784 | 1.055 | -0.14 | 6 | 0.472 | 164 |
| tt sample 17 | -1.537 | 0.454 | -1.00 | 9 | -0.554 | 156 |
| tt sample 18 | 5.076 | 5.061 | 0.01 | 0 | -1.350 | 232 |
| tt sample 19 | 0.373 | 1.747 | -0.69 | 6 | -1.092 | 184 |
| tt sample 20 | 4.990 | 6.110 | -0.56 | 0 | -2.449 | 211 |

Over the 20 samples h has an rms of 0.85 ps (1.62 ps at most, sample 2). The worst residual is 3.184 ps (sample 10), and samples 20, 5, 4 and 11 also miss 1.5 ps, so row `residual_skew` still fails. Without mismatch the residual stays within 1.5 ps at every corner, with 1.177 ps at ss_hot, where the two raw skews differ by 1.0 ps between two identical halves. The samples cost 156 to 299 CPU s, 197 s on average.

### Before the present device groups

The `dfe_half` of these runs had one clock follower a side, one master track pair, a master hold pair of two instances a side and single slave devices. Schematic netlists, run by `signoff sim signoff/lane.toml skew` on KLU at a 3 ps maximum step, at each corner without mismatch (`--samples 0`, run corners5) and over the 20 samples of the typical corner (`--samples 20`, run samples4, which also ran tt without mismatch). Every run found its operating points and no transient stopped.

| Run | Raw skew, swap off (ps) | Raw skew, swap on (ps) | h (ps) | Code | Residual (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | -0.15 | -0.15 | 0.00 | 8 | -0.08 | 125 |
| ss_hot | -0.06 | -0.30 | 0.12 | 8 | -0.16 | 150 |
| ss_cold | -0.09 | -0.15 | 0.03 | 8 | 0.09 | 126 |
| ff_cold | 0.01 | -0.11 | 0.06 | 8 | -0.02 | 154 |
| tt sample 1 | 1.01 | 1.97 | -0.48 | 5 | -0.89 | 103 |
| tt sample 2 | 1.51 | 1.02 | 0.25 | 6 | 0.50 | 109 |
| tt sample 3 | -0.11 | -0.14 | 0.02 | 8 | -0.09 | 136 |
| tt sample 4 | -0.88 | -1.22 | 0.17 | 10 | 0.31 | 125 |
| tt sample 5 | 0.97 | -0.83 | 0.90 | 8 | 1.15 | 110 |
| tt sample 6 | 0.29 | 0.10 | 0.10 | 8 | 0.47 | 147 |
| tt sample 7 | -0.64 | -0.97 | 0.17 | 10 | 0.49 | 99 |
| tt sample 8 | -0.95 | -2.68 | 0.87 | 12 | 1.45 | 153 |
| tt sample 9 | -0.05 | 0.06 | -0.06 | 8 | -0.01 | 123 |
| tt sample 10 | 6.26 | 1.26 | 2.50 | 2 | 3.10 | 118 |
| tt sample 11 | -1.52 | -2.63 | 0.56 | 12 | 0.75 | 142 |
| tt sample 12 | 2.23 | 0.71 | 0.76 | 5 | 0.76 | 144 |
| tt sample 13 | -4.34 | 0.01 | -2.18 | 12 | -3.28 | 158 |
| tt sample 14 | -2.49 | -0.81 | -0.84 | 11 | -1.34 | 115 |
| tt sample 15 | 1.32 | -1.50 | 1.41 | 8 | 1.80 | 121 |
| tt sample 16 | 3.20 | -1.84 | 2.52 | 7 | 3.52 | 110 |
| tt sample 17 | -1.24 | -0.97 | -0.14 | 10 | -0.42 | 95 |
| tt sample 18 | 2.33 | 2.37 | -0.02 | 4 | 0.29 | 152 |
| tt sample 19 | 0.27 | -0.68 | 0.48 | 8 | 0.42 | 113 |
| tt sample 20 | 4.13 | 2.19 | 0.97 | 2 | 0.93 | 103 |

The half-bound skew h is computed here from the rounded raw skews. Every corner meets the 1.5 ps limit, with 0.16 ps at ss_hot the worst, and signoff judged row `residual_skew_corners` met. The tt run of samples4 gave the same figures at 92 CPU s. All 20 samples gave a figure. The worst residual is 3.52 ps (sample 16), and samples 10, 13, 15 and 16 miss the 1.5 ps limit (3.10, 3.28, 1.80 and 3.52 ps), so row `residual_skew` fails. In each of them the raw skews differ between the swap states by 2.8 to 5.0 ps, so a half-bound skew of 1.4 to 2.5 ps stays after calibration.

Under mismatch these figures differ from those of the clean-clone CI run of 17b85cd, because that run started each transient from its own operating point. There the clock-path delay drifted by 0.33 ps on average over the first ladder of each sample (0.73 ps at most, sample 20), towards a smaller skew in every sample whose clock path started more than 0.3 ps off, against 0.07 ps on average (0.23 ps at most, sample 20) in run samples4. Over the 18 samples that gave figures in both runs, the raw skew with the swap off moved by 0.61 ps on average and 1.12 ps at most (sample 11), towards a smaller magnitude in 11 of the 12 samples where it moved by more than 0.3 ps, and the one with the swap on, taken 14 ns into the run, by 0.09 ps on average and 0.21 ps at most. The codes and residuals followed. Without mismatch the start does not matter: at tt every figure moved by less than 0.01 ps.

## Cost

A run's CPU goes into its transients, which step at the 3 ps maximum nearly everywhere, so their cost follows their length, and into the first time point of each transient wherever ngspice needs gmin stepping to find it (see Start). The table gives a run's transients before (the clean-clone CI run of commit 10538c8) and now.

| Transient | Before (ns) | Now (ns) |
|---|---|---|
| centre | 2.6 | 2.6 |
| raw | 21.4 | 15.8 |
| residual centre | 2.6 | none |
| residual | 4.4 | 4.8, none at code 8 |
| wide residual | 7.6, in 3 of the 24 runs | none |

In the raw deck the two ladders went from 6.6 ns each to 3.4 ns (swap off) and 4.2 ns (swap on). The trim table keeps its 6.6 ns, because each code settles 320 ps before the crossing that is read, which is about where the trim bench still sees 0.01 to 0.04 ps of drift. The start (0.4 ns), the swap's settling (0.8 ns) and the closing period (0.2 ns) are unchanged. A raw deck now has 5860 time points at tt against 8093 before.

The CPU figures below come from runs beside other simulations on the eight cores, and the same deck costs 20 to 40% more under a heavier load, so only runs made side by side compare well. Runs pair-tt and pair-s7 ran the deck before (commit b96fdb5) and now (commit 3a6d727) at the same time, by hand on the headers and netlists of the clean-clone CI run.

| Run | Before (CPU s) | Now (CPU s) |
|---|---|---|
| tt, pair-tt | 164.6 | 111.2 |
| tt sample 7, pair-s7 | 177.8 | 133.8 |
| tt, signoff sim (runs before-tt and after20) | 142.4 | 118.1 |
| ss_hot, signoff sim (runs before-sshot and aftercorners) | 330.7 | 190.1 |
| ss_cold, clean-clone CI and aftercorners | 169.0 | 132.4 |
| ff_cold, clean-clone CI and aftercorners | 170.4 | 137.6 |
| 20 samples at tt, mean, clean-clone CI and after20 | 207.7 | 145.6 |

Run after20 is `signoff sim signoff/lane.toml skew --corner tt --samples 20 -j 3` at commit 3a6d727, and run aftercorners the same with `--corner ss_hot,ss_cold,ff_cold --samples 0`, both beside three to five other simulations. The clean-clone CI run had eight. ss_hot gains most, because the residual centre run, the wide residual ladder and the second operating point each needed gmin stepping there, and it now ends on code 8.

What was tried and left out:

| Change | Result |
|---|---|
| ladder with the swap on of 7 offsets | ss_hot missed its phase 180 falling flip, and the second raw run, with that ladder moved, missed the rising flip of the same latch (hand run on the clean-clone CI run's netlists) |
| residual ladder of 7 offsets | sample 18 at code 0 missed its phase 0 rising flip (hand run) |
| ladders of 1 ps steps | the raw waveforms of the clean-clone CI run, read on every second point of their 0.5 ps ladders, gave raw skews 0.04 ps (median) and 0.32 ps at most from those of every point |
| trim table from codes 8, 9, 10, 12 and 0 by superposition | the tables of the clean-clone CI run are off by up to 0.73 ps at the other codes (ss_cold), so every code is still measured |
| a one-step transient to find the first time point before the centre run | costs a gmin stepping of its own, and at ss_hot the decks after it still needed gmin stepping from its 3 ps state |
| node sets of the centre deck from an operating point with mismatch | sample 18's centre deck still needed gmin stepping (by hand, 3 ps) |
| `uic` with `.ic` cards on every node from the held start | stopped at the first time point with a timestep too small in `xdmxa.xl4.xqhp` (by hand, sample 18) |
| `itl1` of 300 or 1000, `gminfactor` of 3 or 100 | the same gmin stepping, 660 to 789 iterations (by hand, sample 18's centre deck, 3 ps) |

## Accuracy

A flip is known to about 0.1 ps, which is how far the flips moved between `reltol` 1e-3 and 1e-4, as long as the master's reading agrees with the decision (see Effective sampling instant). Read up to 30 ps only, 117 of the 192 raw flips of the clean-clone CI run lay in the middle of their bracket. Read again up to 80 ps, the same waveforms gave raw skews 0.18 ps (rms) and up to 0.47 ps (sample 20, swap off) from the figures of that run, and residuals 0.22 ps (rms) and up to 0.51 ps (sample 20).

The ladders now keep 0.5 ps steps everywhere and reach 1.5 ps (swap off) and 2 ps (swap on and residual) from centres that lie within 0.3 to 0.7 ps (one standard deviation) of the flips. In the 24 runs of after20 and aftercorners the farthest raw flip of a run lay 0.45 to 1.76 ps (ss_hot) from its centre, the farthest residual flip 0.14 to 1.09 ps, and no ladder missed its flip.

Where a ladder sits and how it leads up to the flip move the extracted block's flips by more than the interpolation does, because its latches remember their decisions over several periods. Against the clean-clone CI run read again up to 80 ps, the raw skews of run after20 moved by 0.28 ps (rms) and 0.75 ps at most (sample 11 with the swap off), with the 15-point ladders there and the 7- and 9-point ones here on the same netlists. Against the clean-clone CI run as printed they moved by 0.27 ps (rms) and 0.56 ps at most. The logic ended on another code in samples 1 (4 to 3) and 12 (5 to 4) and at ss_hot (7 to 8). In each the estimate had lain within 0.3 ps of where the code changes (2.81 and 3.08 ps in sample 1, 1.93 and 2.08 ps in sample 12, 0.464 and 0.366 ps at ss_hot, before and now), well inside how far the ladders move the raw skews.

The method before moved its own figures as far when only its first guess moved. Run shift (the bench of commit b96fdb5 with every first guess 1 ps later, by hand on the headers and netlists of the clean-clone CI run) gave sample 2 raw skews of -0.452 and 3.409 ps and a residual of -1.994 ps at code 5, against -0.073, 3.169 and -1.167 ps in the CI run, and sample 11 raw skews of -2.801 and -2.792 ps and a residual of 1.422 ps at code 14, against -2.330, -3.618 and 1.560 ps. The present figures of those samples (0.098, 3.036 and -2.449 ps, and -2.863, -3.155 and 1.345 ps) differ from the CI run's by 0.13 to 1.28 ps, and those of run shift by 0.14 to 0.83 ps. Under mismatch on the extracted block the bench is therefore reproducible to about 0.8 ps, not the 0.4 ps found on the schematic.

The residual moved further, by 0.60 ps (rms) and 1.30 ps at most against the clean-clone CI run. Part of that is the code in samples 1 and 12 and the read in samples 18 and 20. The rest is the old residual ladder's own placement. The trim code moves mainly the odd sampler. With the present residual ladder the phase 0 instant follows the code by -0.107 times the trim table's step, within 0.06 ps (rms) and 0.17 ps at most, over the 19 samples of run after20 that ended off code 8, and the phase 180 instant by 1.25 times the step within 0.15 ps (rms). The old residual ladder, with its own centre run and two lead periods, put the phase 0 instant 0.33 ps (rms) and up to 0.94 ps from such a line (-0.80 ps from its raw one in sample 2, whose residual is now -2.449 ps against -1.167 ps). At code 8 the residual is now the raw skew with the swap off, so the two agree by construction, where the clean-clone CI run had them 0.02 ps (tt) to 0.38 ps (ss_cold) apart.

Note that the trim code also moves the even sampler a little. The model does not know about this, and the residual run includes it.

## Residual skew under mismatch

Under mismatch the residual is mostly the half-bound skew, the part of the raw skew that follows a latch through the swap. The swap takes it out of the logic's estimate, so the trim cannot correct it. It comes from the kit's 10% area sigma on every npn13G2 instance, which moves a latch's sampling instant and its offset (see the design notes, Skew bench). Three changes were tried against it, each measured on short ladders in both swap states at tt.

| Attempt | Change | Samples | Offset, rms | Half-bound skew, rms | Kept |
|---|---|---|---|---|---|
| 1 | ladders in both orders, so a latch's memory no longer moves its instant | 1 to 8 | 26.6 mV | 0.71 ps | yes |
| 2 | master hold pair of two instances a side and master clock pairs of four, on top of 1 | 1, 3 to 8 | 12.3 mV | 0.34 ps | yes |
| 3 | master track pair of two instances a side as well | 1, 2, 4 to 6 | 8.6 mV | 0.43 ps | no, it put 5.5 fF more on each summing node and 11 ps more on the tap-1 settling of `tb_dfe_half` at tt |

The samples differ between the rows because the draw follows the netlist. The three attempts were measured from each deck's own operating point, before the held start, so their figures with the swap off carry the drift described under Results. With attempts 1 and 2 the 20-sample run gave the residuals in the table above.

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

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

The latches have a memory. Each one favours its previous decision by about 18 mV at the summing node (1.1 ps of edge at tt), so a flip depends on the decisions that came before it. The rising ladder therefore runs from early to late edges and the falling ladder from late to early. Every latch then meets one edge direction in each order, and the memory moves its two flips apart by the same amount and leaves the instant where it is. During calibration each latch decides 1 and 0 in turn, which cancels the memory in the same way. The memory adds to the offset of one swap state and takes from the other, so the offsets given to the model are the mean over both. Each run of a ladder starts with an unmeasured edge 9 ps outside the predicted flip, so that the first measured edge has a known history (two such periods in the residual ladder, see Residual ladder centres). Under mismatch the memory can reach 3 ps (half A of seed 14), and a run that starts closer than that can keep the wrong decision all along.

For example, the raw ladder at tt without mismatch (run skew20, see Results), with the swap off, found half A's rising flip at 20.11 ps (early to late) and its falling flip at 17.81 ps (late to early) after the clock source's rising zero crossing, and half B's flips at 118.19 and 119.60 ps. The instants are 18.96 and 118.90 ps, so the skew at code 8 is -0.06 ps.

## Run

Each run makes two operating points and four transients (five when the residual ladder misses a flip), one ngspice at a time, and runs the model between them.

| ngspice run | Content | Length |
|---|---|---|
| nominal operating point | the raw deck at code 8 with the kit's nominal models | |
| centre | ladder of 4 offsets (5 ps apart, reaching 7.5 ps either way) with the swap off at code 8, around a first guess | 2.6 ns |
| raw | ladder of 15 offsets (0.5 ps apart in the middle 4 ps, reaching 6.5 ps either way) with the swap off, the 16 trim codes, the swap turned on, the same ladder again, each edge centred on its own flip from the centre run | 21.4 ns |
| nominal operating point | the residual deck at the code found, with the kit's nominal models | |
| residual centre | the centre run's ladder at the code found, around the raw flips with the swap off moved by the trim table | 2.6 ns |
| residual | ladder of 7 offsets (0.5 ps apart in the middle 2 ps, reaching 1.8 ps either way) at the code found with the swap off, two lead periods a run, each edge centred on its own flip from the residual centre run | 4.4 ns |
| wide residual, only if the residual ladder missed a flip | the same with the raw ladder's 15 offsets | 7.6 ns |

The trim table is the delay from `cka`'s rising crossing to `ckb`'s, less 100 ps, with the swap off, at each code. The codes run in reversed Gray order from code 8 so that every step flips one bit. The step that flips the MSB gets 600 ps to settle and the others 200 ps, each before a 200 ps measurement.

Every transient runs on KLU with plain trapezoidal integration and a 3 ps maximum step. A transient that stops fails the run: the bench exits with 1 and prints ngspice's own message and its CPU figure, and signoff takes no figure from that run.

Between the two transients the logic calibrates on the model (`build/model/Vtb_top +case=calibrate`). The bench writes the model's params file from its own figures: the trim table, the clock-path skew and the half-bound part from the two raw skews, both latch offsets, and ideal 1100 edges with the swing and steepest slope of half A's summing node. The model runs at +200 ppm with 0.3 ps of random jitter and the run's seed. The taps are zero during calibration, so their tables are zero in that file.

## Ladder centres

The raw ladders are centred on the flips of the deck itself, so that a schematic, an extracted block, a corner and a mismatch seed each get their own. The centre run starts from the same held start as the raw run (see Start) and runs the raw deck's first ladder coarsely: four edges 5 ps apart for each clock phase and edge direction, with the swap off at code 8. Its flips give the centres of the raw ladder with the swap off.

With the swap on, each latch samples the other clock phase, so the centres follow from the same run. Each latch keeps its instant relative to the clock pin it is on, and its offset, which moves its rising and falling flips apart. Its memory does not stay with it: the phase 0 ladder meets rising edges early to late and the phase 180 ladder falling ones, so the memory widens the rising-to-falling spread of a latch on one phase and narrows it on the other. With `d` the delay from `cka`'s rising crossing to `ckb`'s in the centre run, `u` the instant of phase 180 less that of phase 0 less `d`, and `m` the memory (15 mV over the summing node's steepest slope, 0.94 ps at tt), the instant of phase 0 moves by `u` and takes half B's spread plus `4m`, and the instant of phase 180 moves by `-u` and takes half A's spread less `4m`.

For example, the raw ladders of sample 4 in the first 20-sample run of this bench (commit 9001e7f, which predicted the swapped spreads from the other phase, without the memory) found half A's spread at 3.78 ps on phase 0 and 1.72 ps on phase 180, and half B's at -4.61 ps on phase 180 and -0.54 ps on phase 0. Over the 20 samples of that run, half A's spread changed with the swap by -2.87 ps on average (-1.69 to -4.50 ps) and half B's by +4.51 ps (+3.90 to +5.49 ps), which is a memory of 0.72 and 1.13 ps, or 11 and 18 mV at 15.9 mV/ps.

The centre ladders themselves sit around a first guess, the centre run's flips at tt without mismatch on the extracted `dfe_half` (run tt-extracted-before, see Results). The schematic's flips lie 6 to 8 ps later, so a run of the schematic can need a second centre run. A ladder whose edges all fall on one side of its flip is moved 14 ps that way and the centre run is made again, three runs at most, after which the run fails. A ladder sent back the way it came moves 7 ps instead. Two ladders 14 ps apart overlap by 1 ps, and a flip there can lie outside both, because each ladder gives the latch its own history. In sample 3 at tt on the extracted block, half A's falling flip lay before every edge of the ladder centred at 17.1 ps and after every edge of the one at 3.1 ps, and the third run repeated the first. The centre run needs no accuracy of its own beyond keeping the raw flips in the fine middle of their ladders. In the first 20-sample run (commit 9001e7f, schematic) its instants came within 0.7 ps of the raw ones in 18 of the 20 samples (1.6 and 1.7 ps in samples 13 and 18), while its spreads (rising less falling flip) came out larger by 1.4 ps on phase 0 and 0.6 ps on phase 180 on average, with a standard deviation of about 0.9 ps.

## Residual ladder centres

The residual ladder is centred on a centre run of the residual deck itself, made like the raw deck's (four edges 5 ps apart for each clock phase and edge direction) at the code found with the swap off, from the residual deck's own held start. Its ladders sit around the raw flips with the swap off, the phase 180 ones moved by the trim table from code 8 to the code found, and a ladder that misses its flip moves 14 ps as in the raw deck's centre run. Each run of the residual ladder then starts with two unmeasured lead periods instead of one.

We need both because the extracted `dfe_half` remembers its decisions over several periods, not only the last one, so a flip moves with the ladder that leads up to it. The residual's falling run starts one period after the rising run, and with a single lead period its first edges still carried the rising run's decisions. The table below gives half B's rising flip (phase 180, swap off) at tt without mismatch on the extracted block. The decks were made by hand from the failing run's netlists and raw figures (those of run tt-extracted-before, see Results), each from the held start at its own code. The raw flip there was 113.02 ps.

| Code | Ladder | Lead periods | Centred on | Flip (ps) |
|---|---|---|---|---|
| 8 | raw, 15 points | 1 | raw flips | 112.86 |
| 8 | residual, 7 points | 1 | raw flips | beyond 114.8 |
| 8 | residual, 7 points | 3 | raw flips | 112.98 |
| 8 | residual, 7 points | 6 | raw flips | 111.35 |
| 8 | residual, 7 points | 1 | residual centre run | beyond 115.4 |
| 8 | residual, 7 points | 2 | residual centre run | 113.18 |
| 7 | raw, 15 points | 1 | raw flips moved by the trim table (112.40) | 112.27 |

The code and the start moved the flip as the trim table predicts, to within 0.13 ps (last row), and the ladder did the rest. A centre run alone did not help, because its own flips came from a different history (113.66 ps at code 8). With two lead periods the residual flips lay within 0.64 ps of the residual centre run's at code 7 and 0.48 ps at code 8, and with three within 1.26 ps. The residual itself agreed within 0.05 ps between two and three lead periods (-0.857 and -0.910 ps at code 7, -0.106 and -0.126 ps at code 8), and within 0.02 ps when the centre run had three lead periods as well.

Under mismatch that is not enough. In samples 1 to 3 at tt (a 20-sample run at commit ed306c6, stopped after three samples) a flip of the residual ladder lay beyond its reach, and in sample 2 the raw ladder's 15 offsets around the same centres found half B's rising flip 4.8 ps and half A's falling flip 3.8 ps from the residual centre run's. A residual ladder that misses a flip is therefore run again with the raw ladder's offsets around the same centres, which costs about twice the residual deck once more. The bench prints which flips the first ladder missed. A flip beyond the wide ladder, or decisions that do not flip once, fail the run as before.

## Start

Each transient starts from the operating point of its own deck without mismatch, at the same corner and trim code. The thermal node of every npn13G2 is held there by an `.ic` card, and every other net that touches a transistor gets its value as a node set. The header of that operating point is signoff's own with each of the kit's `_mismatch` sections replaced by its nominal one.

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

A run's CPU goes into its transients, which step at the 3 ps maximum nearly everywhere, so their cost follows their length. At tt without mismatch (run by hand, schematic, with the 9-point residual ladder of the time) the nominal operating point cost 1.3 CPU s, the raw deck 79.2 s, the model 0.1 s and the residual deck 25.7 s. The two ladders take 66% of the raw deck's time points, the trim table 28%, and the start and the swap's settling 5%.

| Change | Effect |
|---|---|
| node sets on every transistor net in place of `tb_ctle`'s start cards | operating points of 1 to 4 CPU s in place of 3 to 11 s |
| no separate operating point before the raw transient | one operating point a run |
| residual ladder of 7 points in place of 9 | 0.8 ns of 4.8 ns, 17% of the residual deck's time points |
| two nominal operating points | 1 to 4 CPU s each, added |
| residual centre run of 2.6 ns and a second lead period in the residual ladder | 13.1 CPU s for the centre run, and 1.2 and 5.0 s more for the residual deck in two repeats against the old one, by hand on the decks of a tt run of the extracted block at commit 963e4e1, beside other simulations |
| centre run of 2.6 ns before the raw transient | 1009 time points at tt against 8078 in the raw and 1610 in the residual transient, 10% more, and 13.6 CPU s when run by hand with five other simulations on the machine |

The 24 runs that CI makes (the 20 samples of samples4 and the four corners of corners5) cost 50.5 CPU minutes, 126 s a run on average, against 51.9 minutes and 130 s in the clean-clone CI run of 17b85cd. Both were made with five to seven other simulations on the eight cores, and the same tt run cost 92 s in samples4 and 125 s in corners5, so the CPU figures carry about 30%. Newton iterations do not depend on the load. Seed 8's decks took 41702 iterations in the clean-clone CI run (4592 of them in its three operating points) and 37113 from the held start (1332 in its four), 11% fewer, while their CPU time, rerun one after the other by hand, came to 162 and 159 s. So the bench does about a ninth less work than before and sits at the 2-minute line, not below it.

The transients are near their shortest for this accuracy. Raw points cannot be left out without moving codes (see Accuracy), the trim table's 400 ps a code is the settling that a step needs, and a trim table of its own at a 6 ps maximum step stopped with a timestep too small.

## Accuracy

A flip is known to about 0.1 ps, which is how far the flips moved between `reltol` 1e-3 and 1e-4. The raw ladder has coarser outer steps, and its error reaches the calibration as estimator error but not the residual, because the residual is measured again on its own finer ladder. With 1 ps steps it had been off by up to 0.34 ps (ff_cold). Leaving out the pair at 1.5, 3 or 4.5 ps moved the code of two or three of the 22 runs of the clean-clone CI run, and leaving out the pair at 2 ps kept every code but moved the raw skews by up to 0.25 ps, so the raw ladder keeps all 15 points.

The residual ladder was cut from 9 to 7 points. Read on its inner 7 points only, the residuals of the clean-clone CI run moved by at most 0.044 ps and those of the new start (tt and seeds 10, 13 and 14, run by hand) by at most 0.035 ps.

Where the residual ladder sits moves the residual more than its interpolation does. It is centred on the raw flips, and the residual deck of ss_hot gave -0.166 ps with 7 or 9 points, with or without the held temperatures, and with either lead, all on the raw flips of run corners4. The clean-clone CI run gave +0.183 ps at the same code from its own raw flips. At code 8 the raw skew with the swap off and the residual measure the same thing, and they differ by 0.03 to 0.18 ps in run corners4 and by up to 0.41 ps (ss_hot) in the clean-clone CI run. We take 0.4 ps as the bench's reproducibility until the cause is found.

The latches' memory no longer reaches the instants, because every latch meets one edge direction in each order. A flip that a latch's memory and offset move far from its prediction still has to lie inside the raw ladder.

Note that the trim code also moves the even sampler a little. With the earlier ladder at tt the phase 0 instant was 21.47 ps at code 8 and 21.57 ps at code 9. The model does not know about this, and the residual run includes it.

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

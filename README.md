# khuskewrx

khuskewrx is a 10 Gb/s NRZ receiver slice for the backplane ports of a switch ASIC, on IHP SG13G2. It takes the differential signal at the pads and delivers 32-bit words at 312.5 MHz, which the logic turns into 64-bit words at 156.25 MHz. The fast path is npn13G2 current-mode logic on a 2.5 V supply (`vcc`), clocked at half rate from a 5 GHz clock. Bias, trim, the slow demultiplexer and the logic are sg13_lv CMOS on 1.2 V (`vdd`).

What sets it apart is its even/odd skew calibration. The two half-rate DFE flip-flops are treated as the two quantizers of a time-interleaved converter. With the far end sending 1100 slightly off frequency, counters record where adjacent samples disagree, the two clock phases are swapped between the flip-flops and the count is repeated, and the average of the two steps a 4-bit delay trim on the odd clock. The swap takes each flip-flop's own offset and aperture out of the estimate. The trim and the swap are in the transistor lane, and the logic that counts and steps the trim is in `rtl/` (described in `doc/logic.md`).

```
 far end      channel                    receiver
 PRBS7 ─ drv ─ stripline ─ package ─ rx_term ─ ctle ─┬─ dfe_half A ─ hbt_demux14 ─ 4 x cml2cmos ─ cmos_demux14 ─┐
 800 mVppd     14 dB at 5 GHz        pad ESD         │    ⇅ tap 1                                                ├─ 32 b at 312.5 MHz
                                                     ├─ dfe_half B ─ hbt_demux14 ─ 4 x cml2cmos ─ cmos_demux14 ─┤
                                                     └─ err_latch ── hbt_demux14 ─ cml2cmos ───── cmos_demux14 ─┘
 5 GHz ─ clkbuf (E path, O path with 4-bit trim) ─ clkswap ─ cka: A, err_latch, cml_div ─ 2.5 and 1.25 GHz I/Q
                                                           └ ckb: B, dummy err_latch, dummy cml_div
```

Every leaf is one hand-written subcircuit in `blocks/`, and `lane/rx_lane.sp` joins them. Half B carries a dummy error latch on its summing node and `ckb` carries a dummy divider, so both halves and both clocks are loaded alike. The two halves, the error latch, both dummies and their wires form one subcircuit, `rx_halves` in `lane/rx_lane.sp`, which the lane, the skew bench and the model's block simulations all instantiate. The signal levels, bias and safe-operating-area rules that the blocks share are in `doc/signal-levels.md`.

## Results

Every figure below comes from ngspice or from the real-number model, as the last column says. "Extracted" marks a bench in which `dfe_half` (both halves) is its drawn layout, extracted with capacitance only, and every other block is its schematic netlist. They come from one run of `.ci/run` in a fresh clone of commit 29241c1, with an empty HOME and the specification's files beside it, in which the logic found every code on the model at each corner. Its verdicts were SIGNOFF PASS for `dfe_half` and SIGNOFF OPEN for the lane (every row that failed stands in `signoff/pending`, beside the parts not built yet), and it exited 0 after 29 minutes on 8 cores. The benches' figures add up to 151.4 CPU minutes by getrusage. Five later clean-clone runs, of trees in which only documents and `signoff/pending` changed, gave the same figures and verdicts and cost 151.4 to 245.3 CPU minutes, because every bench's cost, the Verilator logic bench's too, moves with the machine's speed by up to 1.76 times between runs. The cost over the 135 that would leave room for the flow and the planted faults, the two runs over the 180 and the lane's cost over 12 CPU minutes a corner at ss_cold and ff_cold stand in `signoff/pending` under `ci_time`, which lists each run.

| Row | Limit | Figure | Bench, source |
|---|---|---|---|
| PRBS7 errors through the channel | 0 | 0 of 264 bits at every corner | lane, extracted |
| bits compared, seven-bit histories of half A | at least 254, 127 | 264 and 127 at every corner | lane, extracted |
| eye height at half A's summing node | at least 60 mV at the slow corners | 179.2 mV at ss_hot, 172.0 mV at ss_cold (181.8 mV at tt, 154.8 mV at ff_cold) | lane, extracted |
| model against transistors on that eye | at most 20% | 2.3% at tt, 0.7% at ss_hot, 0.9% at ss_cold, 3.3% at ff_cold | lane, model and extracted |
| energy per bit | at most 20 pJ | 17.06 pJ at tt (14.98 at ss_hot, 14.34 at ss_cold, 19.62 at ff_cold) | lane, tb_cmos_demux14, extracted |
| PRBS7 errors with the clock swap on | 0 | 0 of 264 bits at tt (eye 181.6 mV) | lane_swapped, extracted |
| DFE loop of `dfe_half` alone | at most 85 ps | 61.3 ps at tt, 77.5 ps at ss_hot, 64.5 ps at ss_cold, 50.8 ps at ff_cold | loop, extracted |
| DRC, LVS of `dfe_half` | 0 errors, match | 0 errors, match (113 devices, 26,116 um2); the planted missing via is caught | signoff/dfe_half.toml |
| return loss, 0.1 to 7.5 GHz | at least 9 dB | 14.18 dB at tt, 10.77 dB worst (ss_hot) | rl, extracted |
| trim step, smallest step, span | at most 0.8, at least 0.01, at least 6 ps | 0.622, 0.528, 8.48 ps at tt; worst 0.770 ps (ss_hot), 0.397 and 6.57 ps (ff_cold) | trim with the 5 GHz sine of the lane port table, extracted |
| residual skew, 20 seeds at tt | at most 1.5 ps | 2.648 ps worst (seed 10), with seeds 1, 18, 2, 19, 20, 5 and 4 also over 1.5 ps; 12 seeds within 1.21 ps | skew, extracted and model |
| residual skew at the corners | at most 1.5 ps | 0.162 ps at tt, 0.017 ps at ss_hot, 0.007 ps at ss_cold, 0.046 ps at ff_cold | skew, extracted and model |
| skew estimate shift under a 15 mV latch offset | at most 0.5 ps | 0.146 ps worst (ss_cold) | model |
| settling of every code after reset | at most 500 us | 74.2 us worst (tt), 50.2 us at ff_cold | model with the logic |
| PRBS7 errors after training | 0 (own row) | 0 in 6.85 to 7.04 million bits at every corner | model with the logic |
| horizontal margin at 1e-12 (stretch) | at least 0.25 UI | 0.679 UI worst (ss_hot and ss_cold), with 1 ps rms random jitter and 1 mV rms noise | model |
| logic cases that failed, cases run, unknown outputs after reset | 0, at least 5, 0 | 0, 30, 0 | logic, Verilator and Icarus |
| converter duty cycle | 45 to 55% | 49.49 to 51.20% over the four corners | tb_cml2cmos, schematic |
| largest Vce, largest lv voltage | at most 1.6 V, at most 1.32 V | 1.519 V worst (ss_cold, `clkbuf`'s interpolator `xqof2` at 284 ps); lv 1.314 V worst (ff_cold, `cmos_div4`) | soa, extracted |
| smallest Vce while conducting, forward Vbc, reverse Veb | at least 0.5 V (own), at most 0.56 V, at most 1.0 V | 0.506 V worst (ss_hot, the error latch's slave track pair at 10 uA); Vbc 0.328 V worst (ff_cold); no reverse Veb | soa, extracted |
| DFE loop and clock edge at crossed corners (own) | at most 85 ps, at least 25 mV/ps | 57.6 ps (fast parts, 105 C, low supplies), 64.9 ps (high vdd against low vcc, 105 C); 33.5 mV/ps | tb_dfe_half (extracted), tb_clkswap (schematic) |
| route violations, setup and hold slack | 0, at least 0, at least 0 | the flow is not built | |

The trim figures hold for the 5 GHz sine of the lane port table. A clock of the same amplitude with 30 ps edges (0 to 100%) gives larger steps, and its largest step misses the specification's 0.8 ps at ss_hot and ss_cold (0.857 and 0.824 ps in hand runs of the trim bench of commit 3ed9f65 with only its clock sources changed, extracted `dfe_half`).

The codes that the logic found on the model at each corner (lane bench of that run, block simulations with the extracted `dfe_half`), which the transistor lane then used, and the time after reset at which they settled in the model bench of the same run:

| Corner | ctle | tap1 | tap2 | dlev | trim | settled after |
|---|---|---|---|---|---|---|
| tt | 7 | 12 | 0 | 41 | 8 | 74.2 us |
| ss_hot | 6 | 20 | 0 | 39 | 8 | 58.2 us |
| ss_cold | 6 | 13 | 0 | 44 | 8 | 58.2 us |
| ff_cold | 7 | 9 | 0 | 36 | 8 | 50.2 us |

`doc/plots/eye_tt.png` and `doc/plots/eye_ss_cold.png` show half A's summing node from the lane runs of that clean-clone CI run (written by `bench/lane.py`, extracted `dfe_half`, codes from the model), folded on the 200 ps sampling period around half A's effective sampling instant. `doc/plots/training_trace.png` shows the codes while the logic trains on the model at tt, without mismatch and on mismatch seed 4, whose trim moves (model bench, block simulations with the extracted `dfe_half`), and `doc/plots/channel_loss.png` the channel's loss from its ngspice model.

The runs are 264 bits long and ngspice's devices make no noise, so no error rate follows from them.

## Running it

The project needs the `signoff` command, ngspice, Verilator, Icarus Verilog, Yosys with `read_slang` and the IHP SG13G2 PDK under `$PDK_ROOT`, as installed on this machine, plus Python 3 with numpy, pytest and matplotlib. `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make lane` | the transistor lane through the channel at tt: prints bits compared, errors, eye height and energy, and writes the eye to `build/lane_eye_tt.png` (about 11 CPU minutes with the training on the model in the clean-clone CI runs of 29241c1 and 17e9072) |
| `make lane-start` | settles the held lane and SOA decks from zero at the four corners (and the swapped lane at tt) with the codes that the model trains, and writes the states that start those benches to `bench/lane_start/` |
| `make test` | the tests of the measurement code, the synthesis check, the Verilator build of the logic with the model, the drawn `dfe_half` and its extraction, then `signoff run` on every configuration in `signoff/`; this is what CI runs |
| `make blocks` | every block testbench at tt |
| `make model` | builds the logic with the real-number model in Verilator (`build/model/Vtb_top`), which the model, lane, skew and logic benches run |
| `make logic` | the logic bench: every case of `tb/cases.py` and the Icarus reset test |
| `make synth` | the logic through Yosys to the kit's standard cells, failing on any latch or multiple driver |
| `make layout` | draws `dfe_half` with `layout/dfe_half.py` (KLayout's Python module in `$PYTHON_EXE` and the kit's PCells) into `build/gds/dfe_half.gds` |
| `make layout-png` | the same, and a picture of it in `doc/plots/dfe_half_layout.png` |
| `make extract` | the GDS, Magic's extraction of it (`signoff extract`), and `build/extracted/dfe_half_merged.spice`, that extraction with each MOS transistor's fingers merged and every device under its schematic name, which every bench simulates |
| `make logic-r1` | the two logic cases with unequal clock-path and half-bound skew alone, failing unless both pass (the planted window-counter fault is aimed at it) |
| `make training-trace` | the model bench at tt without mismatch and on seeds 1 to 4, and `doc/plots/training_trace.png` from the codes of the run without mismatch and of seed 4 (about 6 CPU minutes) |
| `make corners` | the lane, return loss, trim and SOA benches at all four corners |
| `make crossed` | each block's short bench at the crossed corners of `signoff/crossed/lane_crossed.toml`, outside CI (results in `doc/crossed-corners.md`) |

## The lane run

`bench/lane.py` runs as signoff's command bench `lane` (and `lane_swapped` with the clock swap on). It first trains the logic on the real-number model at the corner (`bench/model.py`), which gives the codes, the bench clock's phase and half A's effective sampling instant after the rising crossing of `cka`. It then writes one deck with the corner's models, every block, the lane, the channel and the bench sources, and runs it in ngspice with one thread. The far end sends 320 bits of PRBS7 at 10 Gb/s with 30 ps edges. The dividers leave reset at 2 ns, and bits are compared from 5 ns on, which gives 264 distinct bits. Each converter output is sampled in the middle of its 800 ps bits, found from the stream's own transitions. The four outputs of the one transistor CMOS 1:4 are sampled at the rising crossings of `clk312`, where the logic captures them, and all twelve are compared with the bits sent under one alignment. The eye is read at half A's effective sampling instant, over the bits that the streams compared.

Each error bit at the converter (`e0`) is compared with the error latch's own decision, read at the latch's outputs 150 ps after the `cka` crossing that took it, and a decision of 1 where the summing node is more than 20 mV below zero also counts as a mismatch. Mismatches count as bit errors. The run fails when fewer than four judged samples should read 0, or fewer than four should read 1, and when `bench/tb_cmos_demux14.sp` reports word errors (the swapped lane leaves that deck to the lane). The latch's own threshold is not judged in the lane, because `bench/err_threshold.sp` measures it about 25 mV above where the latch in the lane decides, for a cause not found yet (see `signoff/pending`), and the lane does not run that deck. The energy is the supply energy over whole word periods, plus eight more CMOS 1:4 branches from that bench, divided by the bits carried.

The whole lane has no DC operating point that ngspice's gmin and source stepping find from scratch, and `rx_bias`'s gate line (about 30 pF on a 100 uA mirror) takes about 300 ns to come down from `vdd`. So a copy of the deck with every source held at its value at time zero is settled for 300 ns from zero with steps that grow to 200 ps (50 ps if that stops, and then 200 ps from a 20 ps first step), and the settle fails when the `vcc` current still moves by more than 0.2% over its last 20 ns. The settled state of each bench and corner is committed in `bench/lane_start/` (`lane_tt.ic`, `soa_ss_hot.ic`, `lane_swapped_tt.ic` and so on), together with a SHA-256 of the held deck with its includes written out and its comments left out. A run whose held deck has that fingerprint starts from the committed state and settles nothing. Any other run, after a change to a block, the lane, the channel, the bench sources or the codes that the model trains, settles from zero as above and says which file it could not use. `make lane-start` writes every file again (about 20 CPU minutes, two runs at a time), and should follow every such change, or the lane and SOA benches each pay about 100 CPU s a run for the settle. The lane's operating point then starts with every transistor net and thermal node held at the settled values (`.ic`), which Newton solves at tt, ss_cold and ff_cold, and gmin stepping at 105 C. The run fails when these cards and the lane deck's transistor nets differ, or when ngspice reports a card on a node that the circuit does not have. It also fails when `dfe_half` in the simulated netlist holds another number of npn13G2 instances than its schematic, as described in the skew bench's document (Drawn block). The lane fails when its `vcc` current still drifts by more than 1% across the compared window. The channel's delays are LC ladders, because a T line passes no DC in a transient operating point. The deck sets `option klu xmu=0.49`: the slight damping of the trapezoidal rule keeps a numerical ringing out of those ladders, and the transient runs with a 3.5 ps maximum step, because at 4 ps the steps after a far-end breakpoint can add up to exactly the distance to the next one and the ss_hot lane stopped there. Every bench prints its CPU time as `cpu_s`, and `python3 bench/cputime.py build/signoff` adds them up by bench and corner.

The lane map (which bit of each group of eight every converter output holds) comes from the transistor lane and agrees with the divider and demultiplexer benches. In time order a group is B.q0, A.q0, B.q1, A.q1, B.q2, A.q2, B.q3, A.q3, in both swap states.

| Lane port | Direction | Function |
|---|---|---|
| padp, padn | in | receiver pads, from the channel |
| ckinp, ckinn | in | 5 GHz sine of 1.2 Vppd open circuit from 50 ohm a side, AC-coupled by the bench |
| iref | in | 100 uA reference into `rx_bias` |
| swap, rst_n | in | clock swap, divider reset (active low) |
| ctle2..0, tap1_5..0, tap2_4..0, dlev5..0, trim3..0 | in | static codes |
| d_a0..d_a3, d_b0..d_b3 | out | 1.25 Gb/s data of half A and half B at their converters |
| e0 | out | error bits, one in four, at its converter |
| ck_a, ck_b | out | 1.25 GHz clocks of the CMOS 1:4s |
| w0..w3 | out | CMOS 1:4 of `d_a0`, launched on the falling edge of `clk312` |
| clk312 | out | 312.5 MHz word clock |
| vcc, vdd, gnd | supply | 2.5 V, 1.2 V, ground |

## The drawn dfe_half

`dfe_half` (the even half's summer and flip-flop, and its copy in half B) is drawn by `layout/dfe_half.py`, a klayout.db script that places every device as the kit's `npn13G2` cell or a PCell and draws each wire, via and label by explicit coordinates. Each of the 44 npn13G2 is an Nx=1 instance of its own, so every averaged group keeps one mismatch draw per device. `signoff/dfe_half.toml` judges the block alone: DRC, LVS, and row `loop_delay` on bench `loop` (`bench/loop.sp`), from the clock edge at one half's clock pins to tap 1 settled to 90% at the other half's summing node, with the lane's loads. The 90% point comes from an exponential fitted to each settling tail (`bench/settling.py`). Its planted fault drops the via under the `t1p` pin strap, which LVS must catch.

Every bench of `signoff/lane.toml` that holds `dfe_half` simulates the extracted block (capacitance only). Magic extracts each MOS gate finger as a device of its own, which made the tt lane run cost 1.6 times and the loop bench 2.5 times as much CPU, so `make extract` merges parallel fingers back into one multi-finger device as the schematic has them, and gives every device its schematic name, and both configurations name that netlist as the block's extraction. The layout is in `doc/plots/dfe_half_layout.png`, and its figures are in the layout section of `doc/blocks.md`.

## What is not built yet

The logic's OpenROAD flow, the planted circuit faults, the datasheet and the porting note are not built yet. Each stands in `signoff/pending`, beside every row of the specification that is not met, with its figure, and beside the findings that are still open.

## Repository

| Folder | Contents |
|---|---|
| blocks | leaf subcircuits, and the input-stage copies that load half B and `ckb` like their counterparts |
| lane | the level that joins them |
| channel | far end, stripline (fitted by `fit_stripline.py`), package |
| bench | testbenches, the lane, model, skew and SOA scripts, the block simulations of the model and their measurements |
| rtl | the receiver logic (`doc/logic.md`) |
| model | the real-number model (`doc/model.md`) |
| tb | the harness of the logic with the model, the logic bench's cases and runner, the Icarus reset test, the synthesis script |
| layout | the script that draws `dfe_half`, the one that pictures a GDS, and the one that merges the extracted MOS fingers |
| signoff | configuration, the locked limits, `pending`, and the crossed corners |
| doc | signal levels, block notes, logic, model, skew bench, crossed corners, design review, design notes, plots |
| tests | tests of the measurement code, with their cases and the planted faults |

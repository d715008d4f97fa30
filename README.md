# khuskewrx

khuskewrx is a 10 Gb/s NRZ receiver slice for the backplane ports of a switch ASIC, on IHP SG13G2. It takes the differential signal at the pads and delivers 32-bit words at 312.5 MHz, which the logic turns into 64-bit words at 156.25 MHz. The fast path is npn13G2 current-mode logic on a 2.5 V supply (`vcc`), clocked at half rate from a 5 GHz clock. Bias, trim, the slow demultiplexer and the logic are sg13_lv CMOS on 1.2 V (`vdd`).

What sets it apart is its even/odd skew calibration. The two half-rate DFE flip-flops are treated as the two quantizers of a time-interleaved converter. With the far end sending 1100 slightly off frequency, counters record where adjacent samples disagree, the two clock phases are swapped between the flip-flops and the count is repeated, and the average of the two steps a 4-bit delay trim on the odd clock. The swap takes each flip-flop's own offset and aperture out of the estimate. The trim and the swap are in the transistor lane. The logic that counts and steps the trim is not built yet.

```
 far end      channel                    receiver
 PRBS7 ─ drv ─ stripline ─ package ─ rx_term ─ ctle ─┬─ dfe_half A ─ hbt_demux14 ─ 4 x cml2cmos ─ cmos_demux14 ─┐
 800 mVppd     14 dB at 5 GHz        pad ESD         │    ⇅ tap 1                                                ├─ 32 b at 312.5 MHz
                                                     ├─ dfe_half B ─ hbt_demux14 ─ 4 x cml2cmos ─ cmos_demux14 ─┤
                                                     └─ err_latch ── hbt_demux14 ─ cml2cmos ───── cmos_demux14 ─┘
 5 GHz ─ clkbuf (E path, O path with 4-bit trim) ─ clkswap ─ cka: A, err_latch, cml_div ─ 2.5 and 1.25 GHz I/Q
                                                           └ ckb: B, dummy err_latch, dummy cml_div
```

Every leaf is one hand-written subcircuit in `blocks/`, and `lane/rx_lane.sp` joins them. Half B carries a dummy error latch on its summing node and `ckb` carries a dummy divider, so both halves and both clocks are loaded alike. The signal levels, bias and safe-operating-area rules that the blocks share are in `doc/signal-levels.md`.

## Results

Every figure below comes from ngspice on the schematic netlists (no block is drawn yet), from one `signoff run signoff/lane.toml` of the benches named in a fresh clone, with the codes and clock phase of the lane section. The lane took about 48 CPU minutes a corner there, and the whole run 277 CPU minutes, or 52 minutes on 8 cores. The rows the lane misses, and the rows whose parts are not built, stand in `signoff/pending`.

| Row | Limit | Figure | Bench and corners |
|---|---|---|---|
| PRBS7 errors through the channel | 0 | 0 of 264 bits at tt, ss_cold and ff_cold; no figure at ss_hot, where ngspice stops at 31.6 ns (timestep too small in `cml_div`'s reset driver) | lane |
| bits compared | at least 254 | 264 at tt, ss_cold and ff_cold | lane |
| seven-bit histories of half A | 127 | 127 at tt, ss_cold and ff_cold | lane |
| eye height at half A's summing node | at least 60 mV at the slow corners | 158.9 mV at ss_cold, none at ss_hot (139.9 mV at tt, 94.9 mV at ff_cold) | lane |
| energy per bit | at most 20 pJ | 12.52 pJ at tt (123.9 mW in the lane run, plus eight CMOS 1:4 branches of 0.166 mW) | lane, tb_cmos_demux14 |
| PRBS7 errors with the clock swap on | 0 | 0 of 264 bits at tt through the same lane map, the alignment one bit later (eye 142.4 mV) | lane_swapped |
| return loss, 0.1 to 7.5 GHz | at least 9 dB | 14.63 dB at tt, 11.07 dB worst (ss_hot) | rl |
| largest trim step | at most 0.8 ps | 0.599 ps at tt, 0.780 ps worst (ss_hot) | trim |
| smallest trim step | at least 0.01 ps | 0.484 ps at tt, 0.347 ps worst (ff_cold) | trim |
| trim span | at least 6 ps | 8.13 ps at tt, 6.14 ps worst (ff_cold) | trim |
| converter duty cycle | 45 to 55% | 49.7 to 51.4% over the four corners | tb_cml2cmos |
| largest Vce of any npn13G2 | at most 1.6 V | 1.647 V at tt, 1.679 V at ff_cold (CTLE input transistor turned off by a static 1); no operating point at ss_hot | soa |
| largest voltage on any sg13_lv device | at most 1.32 V | 1.416 V at tt, 1.509 V at ff_cold (drain to bulk of `clkswap`'s select cascode); no operating point at ss_hot | soa |
| residual skew, skew estimate shift, settling, logic rows, model agreement | | not built yet | |

`doc/plots/eye_tt.png` and `doc/plots/eye_ss_cold.png` show half A's summing node from those lane runs (schematic), folded on its 200 ps sampling period, and `doc/plots/channel_loss.png` the channel's loss from its ngspice model.

The run is 264 bits long and ngspice's devices make no noise, so no error rate follows from it.

## Running it

The project needs the `signoff` command, ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`, as installed on this machine, plus Python 3 with numpy, pytest and matplotlib. `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make lane` | the transistor lane through the channel at tt: prints bits compared, errors, eye height and energy, and writes the eye to `build/lane_eye_tt.png` (about 45 CPU minutes) |
| `make test` | the tests of the measurement code, then `signoff run` on every configuration in `signoff/`; this is what CI runs |
| `make blocks` | every block testbench at tt |
| `make corners` | the lane, return loss, trim and SOA benches at all four corners |

## The lane run

`bench/lane.py` runs as signoff's command bench `lane` (and `lane_swapped` with the clock swap on). It first trains the logic on the real-number model at the corner (`bench/model.py`), which gives the codes, the bench clock's phase and half A's effective sampling instant after the rising crossing of `cka`. It then writes one deck with the corner's models, every block, the lane, the channel and the bench sources, and runs it in ngspice with one thread. The far end sends 350 bits of PRBS7 at 10 Gb/s with 30 ps edges. The dividers leave reset at 2 ns, and bits are compared from 8 ns on, which gives 264 distinct bits. Each converter output is sampled in the middle of its 800 ps bits, found from the stream's own transitions. The four outputs of the one transistor CMOS 1:4 are sampled at the rising crossings of `clk312`, where the logic captures them, and all twelve are compared with the bits sent under one alignment. The eye is read at half A's effective sampling instant, over the bits that the streams compared.

The error stream is compared with the sign of the summing node less the error latch's threshold, which `bench/err_threshold.sp` measures at the same corner, and its mismatches count as bit errors. Samples within 20 mV of the threshold are not judged, and the run fails when fewer than four judged samples should read 0, or fewer than four should read 1. It also fails when `bench/tb_cmos_demux14.sp` reports word errors. The energy is the supply energy over whole word periods, plus eight more CMOS 1:4 branches from that bench, divided by the bits carried.

The whole lane has no DC operating point that ngspice's gmin and source stepping find, so the run starts from ngspice's transient operating point (80 ns at 50 ps steps). The channel's delays are LC ladders for the same reason, because a T line passes no DC there. The deck sets `option klu xmu=0.49`: the slight damping of the trapezoidal rule keeps a numerical ringing out of those ladders, and the transient runs with a 4 ps maximum step. Every bench prints its CPU time as `cpu_s`, and `python3 bench/cputime.py build/signoff` adds them up by bench and corner.

Until the logic finds them on the model, the codes and the clock phase are fixed by hand in `bench/lane.py`:

| Setting | Value | Reason |
|---|---|---|
| ctle | 5 | code 7 over-equalises the channel |
| tap1 | 32 | 81 mV at the summing node, leaving under 5 mV of first post-cursor |
| tap2 | 0 | the second post-cursor is within 2 mV of zero, and tap 2 can only subtract |
| dlev | 33 | 94 mV, the mean level of a sampled 1 at tt |
| trim | 8 | nominal zero of the even/odd skew |
| clock phase | 46 degrees | puts `cka`'s rising crossing where the summing-node eye is widest at tt |

The lane map (which bit of each group of eight every converter output holds) comes from the transistor lane and agrees with the divider and demultiplexer benches. In time order a group is B.q0, A.q0, B.q1, A.q1, B.q2, A.q2, B.q3, A.q3, in both swap states.

| Lane port | Direction | Function |
|---|---|---|
| padp, padn | in | receiver pads, from the channel |
| ckinp, ckinn | in | 5 GHz clock, AC-coupled by the bench |
| iref | in | 100 uA reference into `rx_bias` |
| swap, rst_n | in | clock swap, divider reset (active low) |
| ctle2..0, tap1_5..0, tap2_4..0, dlev5..0, trim3..0 | in | static codes |
| d_a0..d_a3, d_b0..d_b3 | out | 1.25 Gb/s data of half A and half B at their converters |
| e0 | out | error bits, one in four, at its converter |
| ck_a, ck_b | out | 1.25 GHz clocks of the CMOS 1:4s |
| w0..w3 | out | CMOS 1:4 of `d_a0`, launched on the falling edge of `clk312` |
| clk312 | out | 312.5 MHz word clock |
| vcc, vdd, gnd | supply | 2.5 V, 1.2 V, ground |

## What is not built yet

The real-number model, the SystemVerilog logic with its testbench and flow, the skew bench, the drawn `dfe_half`, the planted faults, the datasheet and the porting note are not built yet. Each stands in `signoff/pending`, beside every row of the specification that is not met, with its figure.

## Repository

| Folder | Contents |
|---|---|
| blocks | leaf subcircuits |
| lane | the level that joins them |
| channel | far end, stripline (fitted by `fit_stripline.py`), package |
| bench | testbenches, the lane script and its measurements |
| signoff | configuration, the locked limits and `pending` |
| doc | signal levels, block notes, design review, design notes, plots |
| tests | tests of the measurement code, with their cases |

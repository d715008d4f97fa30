# Real-number model

`model/rx_model.sv` stands in for the whole analog lane when the logic is trained. It works one UI (100 ps) at a time and takes every number it uses from tables that `bench/blocksim.py` measures on the transistors at the same corner, so a training run at ss_hot sees ss_hot's pulse responses, tap weights, threshold DAC and trim steps. It runs with the real RTL in Verilator (`make model` builds `build/model/Vtb_top`), at about 20 s of CPU for 800 us.

## Summing node

Far-end bit m, with symbol a_m = +1 or -1 (0 for a silent far end), is launched at t_m. 1100 at +200 ppm comes every 100 ps / (1 + 200e-6), so its edges drift through the 200 ps clock period once a microsecond. PRBS7 runs at `ppm_prbs` on a grid of its own, far_end_phase_ps + m T / (1 + ppm_prbs 1e-6) from time zero, and when the pattern changes to PRBS7 the first bit goes on the next grid point. The sampling point under PRBS7 therefore does not depend on when the pattern changed or on where 1100 had drifted by then. The latch that owns slot k samples at

    t_k = k T + c + a_half + (skew of the O path, if it uses the O path) + j_k

where T = 100 ps, c is `cursor_ps` (the instant after a launch where half A samples with the E path), a_half is that latch's aperture, and j_k is random jitter with sigma `rj_ps`. The summing node at that instant is

    v_k = sum_m a_m p_ctle(t_k - t_m) - w1(tap1) d(k-1) - w1'(tap1) d(k-3) - w2(tap2) d(k-2) - w2'(tap2) d(k-4) + n_k

with p_ctle the pulse response of the present CTLE code (linear between its 5 ps points), d the latches' own earlier decisions (+1 or -1) and n_k Gaussian noise with sigma `noise_mv`. The primed weights hold what is left of the value before, because tap 1 switches only one UI before the instant and need not have settled there. The plan expected about 5% of d(k-3) to remain, and the block simulation at tt finds -3%, a slight overshoot. The decision is d(k) = sign(v_k + offset of the latch), so an untrimmed latch offset moves rising and falling crossings in opposite directions, as it does in silicon.

For example, at tt the bench samples 910 ps after a launch, where CTLE code 7 gives a main cursor of about 110 mV and a first post-cursor of about 18 mV. Tap 1 settles at code 15, about 17 mV at 1.15 mV a code, which cancels it, and what is left of the eye is set by the precursor and the long tail of the stripline.

## Clocks, swap and word

Slots of one parity are sampled on the E path (phase 0) and the others on the O path, which is late by `trim_ps[trim] + clock_skew_ps`. With the swap off half A owns the E slots, and with it on half B does, so the swap exchanges which latch samples phase 0 while the trimmed O path stays the odd phase. Each 32-bit word holds 32 slots in time order with `word[0]` on a half-B slot, and `err[k]` compares half A's summing node with `dlev_mv[dlev]` (plus `offset_err_mv`) at slot 8k+1.

`clk312` runs with a 3.2 ns period, and the word changes on its falling edge. While `div_rst_n` is low the clock is held low. After the release it starts again `divider_start_ps` later, on a word boundary that is moved by a random even number of bits, because the dividers give no fixed alignment to the far end's pattern.

## Parameters

Every parameter is read from the file named by `+params=FILE`, one `name value [value ...]` a line with `#` comments. A missing, repeated or garbled entry stops the run.

| Name | Values | Meaning |
|---|---|---|
| pulse_step_ps, pulse_start_ps | 1 each | grid of the pulse tables, ages from the far-end launch |
| pulse_ctle0_mv ... pulse_ctle7_mv | equal lengths | summing-node pulse response of each CTLE code, mV for a +1 against -1 |
| cursor_ps | 1 | half A's E-path sampling age after a launch |
| tap1_mv, tap1_previous_mv | 64 | tap-1 weight on d(k-1) and on d(k-3) at the sampling instant |
| tap2_mv, tap2_previous_mv | 32 | tap-2 weight on d(k-2) and on d(k-4) |
| dlev_mv | 64 | error-latch threshold at the summing node |
| trim_ps | 16 | O-path delay less 100 ps, through clkbuf and clkswap |
| ppm_1100, ppm_prbs | 1 each | far-end frequency offset of each pattern |
| far_end_phase_ps | 1 | far-end launch offset of the first bit and of the PRBS7 grid, used to park an edge at an instant |
| rj_ps, noise_mv | 1 each | random jitter and summing-node noise, rms |
| offset_a_mv, offset_b_mv, offset_err_mv | 1 each | untrimmed latch offsets |
| aperture_a_ps, aperture_b_ps | 1 each | half-bound sampling delays |
| clock_skew_ps | 1 | raw O-path skew on top of the trim table |
| divider_start_ps | 1 | word-clock restart after the divider reset |
| training_deadline_us | 1 | 0, or the time by which the far end must send PRBS7 with no error for 10 us |
| seed | 1 | seed of jitter, noise and word alignment |

The model stops with `$fatal` on an unknown code or pattern and with `$error` when the swap changes while the dividers run. With `+model_report` it prints its own count of decisions checked against the far end after PRBS7 starts (`model_bits`, `model_errors`).

## Block simulations

`bench/blocksim.py` makes the tables from two transients at the corner, with every code stepped by PWL inside them rather than one run a code.

The pulse deck drives the far end through `channel/channel.sp` and `rx_term` into the CTLE and the lane's own `rx_halves` (both halves, the error latch, the dummy error latch on half B, the divider's clock input on `ckb` and the lane's wires), with the divider's clock input on `cka` and the HBT 1:4 inputs on both flip-flop outputs and the error latch, and with static clocks that keep the masters transparent. One step of the far end follows each CTLE code, 1 ns apart. Because the channel delays each step by about 750 ps, the next step is launched while the last is still on the summing node, and the windows are cleared of every earlier step by superposition. Each code is seen to an age of 1.5 ns and then takes code 7's slow tail, which is seen to 3.6 ns. A ramp across both levels at dlev 16 gives the error latch's preamplifier transfer and that code's threshold directly, and the thresholds of codes 48 and 63 (held 500 ps each) and of code 0 (read in the operating point) come from the drop each causes against that transfer. The DAC only ever turns bits on in this sequence, because a bit turning off settles far more slowly, and the codes between are taken as linear.

The clock deck drives the 5 GHz sine through 50 ohm into `clkbuf` and `clkswap`, with the same `rx_halves` and loads as the pulse deck, and data from the far-end driver straight into `rx_term`. It first repeats a 16-bit pattern with both taps off and then at tap 1 48 and tap 2 24, so that the differences at half A's instant give the four tap weights, which are taken as linear in the code. Then one data edge a period moves in 5 ps steps past half A's instant (rising and falling edges interleaved), while the trim code steps in Gray order every two periods (five after the MSB turns on, which settles slowly). Half A's effective sampling instant is where its decision flips, averaged over rising and falling edges, and the trim table is the `ckb` crossing less the `cka` crossing less 100 ps, averaged over both edges of each code's last period.

The bench clock phase for the transistor lane follows from these: the phase that puts half A's instant at `cursor_ps` after a launch, given the `cka` crossing's delay from the sine and the sampling instant after it. The cursor is where the pulse response of the trained CTLE code gives the widest eye with ideal taps.

## Benches

`bench/model.py` is the command bench `model`. It makes the block simulations, trains the logic from reset with `+case=train`, runs `+case=calibrate` with no offset and with +15 and -15 mV on each latch, and prints the figures below. The lane bench calls its `train()` for the codes, the clock phase, the sampling instant and the model's eye over the lane's own bits.

| Figure | Meaning |
|---|---|
| settle_us | time from reset after which every code stays within one code of its final value (harness) |
| skew_shift_ps | largest move of the calibration's estimate under the four offsets |
| h_margin_ui | width of sampling times where the eye stays open by 2 Q sigma of noise, less 2 Q sigma of jitter (Q = 7.03 for 1e-12), at 1 ps rms jitter and 1 mV rms noise |
| prbs_errors, prbs_bits | PRBS7 checker counts after training |
| cpu_s | CPU seconds of the bench's child processes |

The horizontal margin is an estimate from the model's tables over two PRBS7 periods with the trained codes. It assumes Gaussian jitter and noise and proves no error rate.

## Results

The model bench at each corner, on block simulations with the extracted `dfe_half` and every other block's schematic (`signoff sim signoff/lane.toml model` at the four corners, commit 94e81e9, seven simulations sharing the eight cores). The bench clock phase follows from the cursor and the sampling instant. The PRBS7 counts come from the logic's checker after training.

| Corner | ctle, tap1, tap2, dlev, trim | Cursor (ps) | Instant after cka (ps) | settle_us | skew_shift_ps | Eye (mV) | h_margin_ui | PRBS7 errors in bits | CPU s (blocks, all) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7, 12, 0, 41, 8 | 915 | -7.8 | 74.2 | 0.122 | 177.6 | 0.689 | 0 in 6.85e6 | 83, 96 |
| ss_hot | 6, 20, 0, 39, 8 | 920 | -4.6 | 58.2 | 0.073 | 178.0 | 0.679 | 0 in 6.98e6 | 82, 93 |
| ss_cold | 6, 13, 0, 44, 8 | 920 | -10.7 | 58.2 | 0.146 | 170.4 | 0.679 | 0 in 6.96e6 | 89, 100 |
| ff_cold | 7, 9, 0, 36, 8 | 910 | -8.6 | 50.2 | 0.122 | 149.7 | 0.689 | 0 in 7.04e6 | 87, 98 |

The sampling instant is found to within about 2.5 ps (the ladder's step for each edge). On these blocks half A samples 4.6 to 10.7 ps before the rising crossing of `cka`. At tt the trim table is monotonic, with steps of 0.43 to 0.71 ps and 8.34 ps from code 0 to 15, and the tap DACs give 1.10 mV a code (tap 1) and 1.33 mV a code (tap 2) at the summing node. What remains of the value before, at the sampling instant, is -5% of tap 1 and -16% of tap 2, so both overshoot slightly rather than settle short. Note that the step from trim code 0 to 1 is negative at ss_hot (-0.69 ps) and ss_cold (-0.57 ps), while every other step lies between 0.31 and 1.00 ps at the four corners. Training stays at code 8 at every corner without mismatch, so it does not reach that step.

At ss_cold the CTLE loop follows the third post-cursor, which is small and changes sign between codes 6 and 7 there. The logic holds the CTLE once it has moved and then stayed for 50 us. In the ss_cold run the CTLE last moved at 67.2 us and stays at 6, and after 100 us tap 1 stays between 11 and 12 and `dlev` between 55 and 56. Note that `dlev` 63 gives 123.0 mV at ss_cold, so the threshold DAC keeps only seven codes of room above the trained value there.

The block simulations took 70 to 79 CPU s a corner on KLU in the run of the table above, within the 120 s that the run-time plan gives them, and the model with the logic about 20 to 24 s. A later model bench at tt on the blocks of commit 6e1ff85 cost 58.4 CPU s in all, 46.6 s of it in the block simulations and about 10 s in training, while about six other simulations shared the machine (`signoff sim`, schematic). The lane bench runs the same block simulations and one training run before its transistor deck.

## Training trace

![Codes during training at tt, without mismatch and on mismatch seed 4](plots/training_trace.png)

The left column shows the training run of the model bench at tt without mismatch, and the right column that of mismatch seed 4 at tt. Both come from one run of `make training-trace`, which runs `signoff sim signoff/lane.toml model --corner tt --samples 4 -j 2` and draws the plot from the two runs' traces (`build/training-trace/spec/model/tt/train_trace.csv` and `tt_sample_4/train_trace.csv`). The block simulations behind both use the extracted `dfe_half` and the schematics of every other block.

The skew calibration runs before the adaptation, so the trim moves early or not at all. Without mismatch code 8 lies 0.003 ps from zero in the trim table, well within the 0.39 ps at which the calibration stops, and the trim stays at 8. On seed 4 the table puts code 8 at 0.47 ps, so the calibration steps once to code 7 (-0.12 ps) at 11.2 us and stays there. In an earlier run of seeds 1 to 8 (`--samples 12`, stopped after seed 8, the same figures for seeds 1 to 4) only seed 4 moved the trim, because the others put code 8 between -0.24 and 0.14 ps. Note that the model bench takes its skew from the trim table alone, with the latch offsets and apertures at zero, so its trim moves far less often than in the skew bench, whose calibration ended between codes 0 and 14 over its 20 seeds in the last clean-clone CI run (commit 10538c8).

After the calibration both runs train alike. The CTLE reaches code 7 at 66 us without mismatch and at 78 us on seed 4, tap 2 rises to 3 and returns to 0, and after 100 us tap 1 and `dlev` move by one code, between 12 and 13 and between 40 and 41 without mismatch, and between 13 and 14 and between 43 and 44 on seed 4.

# Real-number model

`model/rx_model.sv` stands in for the whole analog lane when the logic is trained. It works one UI (100 ps) at a time and takes every number it uses from tables that `bench/blocksim.py` measures on the transistors at the same corner, so a training run at ss_hot sees ss_hot's pulse responses, tap weights, threshold DAC and trim steps. It runs with the real RTL in Verilator (`make model` builds `build/model/Vtb_top`), at about 45 s of CPU for 800 us.

## Summing node

Far-end bit m, with symbol a_m = +1 or -1 (0 for a silent far end), is launched at t_m. PRBS7 bits come one UI apart, and 1100 at +200 ppm comes every 100 ps / (1 + 200e-6), so its edges drift through the 200 ps clock period once a microsecond. The latch that owns slot k samples at

    t_k = k T + c + a_half + (skew of the O path, if it uses the O path) + j_k

where T = 100 ps, c is `cursor_ps` (the instant after a launch where half A samples with the E path), a_half is that latch's aperture, and j_k is random jitter with sigma `rj_ps`. The summing node at that instant is

    v_k = sum_m a_m p_ctle(t_k - t_m) - w1(tap1) d(k-1) - w1'(tap1) d(k-3) - w2(tap2) d(k-2) - w2'(tap2) d(k-4) + n_k

with p_ctle the pulse response of the present CTLE code (linear between its 5 ps points), d the latches' own earlier decisions (+1 or -1) and n_k Gaussian noise with sigma `noise_mv`. The primed weights hold what is left of the value before: tap 1 switches only one UI before the instant and settles to about 95%, so part of d(k-3) is still on the node. The decision is d(k) = sign(v_k + offset of the latch), so an untrimmed latch offset moves rising and falling crossings in opposite directions, as it does in silicon.

For example, at tt with CTLE code 4 the main cursor is about 130 mV and the first post-cursor about 40 mV, so with tap 1 at code 30 (about 40 mV) the first post-cursor is cancelled and what is left of the eye is set by the precursor and the long tail of the stripline.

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
| far_end_phase_ps | 1 | far-end launch offset, used to park an edge at an instant |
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

The pulse deck drives the far end through `channel/channel.sp` and `rx_term` into the CTLE, both halves and the error latch, with static clocks that keep the masters transparent. One step of the far end follows each CTLE code, 1 ns apart. Because the channel delays each step by about 750 ps, the next step is launched while the last is still on the summing node, and the windows are cleared of every earlier step by superposition. Each code is seen to an age of 1.5 ns and then takes code 7's slow tail, which is seen to 3.6 ns. A ramp across both levels gives the error latch's preamplifier transfer, and the threshold of each binary `dlev` unit comes from the drop it causes at a held level.

The clock deck drives the 5 GHz sine through 50 ohm into `clkbuf` and `clkswap`, with both halves, the error latch's input copy and the divider's clock input on `cka` and `ckb`, and data from the far-end driver straight into `rx_term`. It first repeats a 16-bit pattern with the taps off and at two settings, so that the differences at half A's instant give the four tap weights. Then one data edge a period moves in steps past half A's instant while the trim code steps every period. Half A's effective sampling instant is where its decision flips, averaged over rising and falling edges, and the trim table is the `ckb` crossing less the `cka` crossing less 100 ps.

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

## Training trace

![Codes during training at tt](plots/training_trace.png)

`make training-trace` draws `doc/plots/training_trace.png` from the trace of the model bench's training run at tt (`build/signoff/lane.sim.model/spec/model/tt/train_trace.csv`).

# Receiver logic

`rx_logic` takes the 32-bit words that the CMOS 1:4 delivers at 312.5 MHz and hands them on as 64-bit words at 156.25 MHz. It also brings the slice up: it resets the dividers, trims the skew between the two half-rate latches, waits until software says the far end sends PRBS7, adapts the CTLE, both DFE taps and the error threshold, and then keeps adapting while the PRBS7 checker counts errors. Every code can be read and forced over APB.

The word clock `clk312` comes out of `cml_div` and `cmos_div4`, so it stops whenever the logic holds the dividers in reset. We therefore run almost everything on `clk_ref`, the free-running 156.25 MHz clock from the SoC that also clocks the APB. Only the 2:1 word step and the write side of its FIFO run on `clk312`. The two domains meet at that FIFO and its synchronisers and nowhere else.

| File | Contents |
|---|---|
| rtl/rx_logic.sv | top level, code forcing, status word |
| rtl/rx_word_fifo.sv | 2:1 word step, dual-clock FIFO with gray pointers |
| rtl/rx_sequencer.sv | start-up sequencer and the trim loop |
| rtl/rx_beat_count.sv | window counters and beat detection |
| rtl/rx_divide.sv | sequential divider for the estimates and trim moves |
| rtl/rx_lms.sv | sign-sign LMS |
| rtl/rx_prbs_check.sv | self-synchronising PRBS7 checker |
| rtl/rx_regs.sv | APB registers |
| rtl/rx_sync.sv, rtl/rx_reset_sync.sv | synchronisers |

## Ports

| Port | Width | Direction | Meaning |
|---|---|---|---|
| clk_ref | 1 | in | 156.25 MHz, free-running, also the APB clock |
| rst_n | 1 | in | asynchronous assertion, released on `clk_ref` inside |
| clk312 | 1 | in | word clock, stops while `div_rst_n` is low |
| word | 32 | in | launched on the falling edge of `clk312`, captured on its rising edge; `word[0]` is the earliest bit |
| err | 4 | in | `err[k]` is the error-latch sample taken with `word[8k+1]` |
| ctle, tap1, tap2, dlev, trim | 3, 6, 5, 6, 4 | out | codes |
| swap | 1 | out | clock swap, changed only while `div_rst_n` is low |
| div_rst_n | 1 | out | divider reset, low holds `cml_div` and `cmos_div4` |
| data | 64 | out | two words in time order on `clk_ref`, `data[0]` the earliest bit |
| data_valid | 1 | out | `data` holds a new word this cycle |
| psel, penable, pwrite, paddr, pwdata | 1, 1, 1, 8, 32 | in | APB |
| prdata, pready, pslverr | 32, 1, 1 | out | APB, no wait states |

## Word path

On `clk312` the logic pairs two words with their error bits into one 72-bit entry and writes it to an eight-entry FIFO. The read side takes one entry per `clk_ref` cycle while the FIFO is not empty. `clk_ref` must be locked to the 5 GHz clock, and then the FIFO sits at a steady fill and `data_valid` is high on every cycle once the words flow. A full FIFO drops the entry and sets a sticky overflow bit in the status register, so a `clk_ref` slower than the words shows there, while a faster one only leaves gaps in `data_valid`.

Holding the dividers is the hazard here (review case S1). `div_rst_n` is asserted from `clk_ref`, so it can cut a `clk312` pulse short, and a runt pulse would reach some flip-flops and not others. The sequencer therefore first drops `word_run`, which resets the whole write side and the FIFO pointers asynchronously. Only two `clk_ref` cycles later does it assert `div_rst_n`, and the swap and trim change two cycles after that. When the dividers are released, the write side leaves reset through a reset synchroniser on `clk312`, so it starts only once `clk312` runs again. No count lives on `clk312`: the window counters, LMS integrators and the PRBS7 checker all work on the 64-bit words on `clk_ref`, so nothing needs to be carried across a divider hold.

## Sequencer

| Code | State | What happens | Leaves for |
|---|---|---|---|
| 0 | RESET | LMS and trim loop to their reset values | HOLD |
| 1 | HOLD | word side in reset, dividers held for 32 cycles, swap and trim applied | RESTART |
| 2 | RESTART | dividers released, 16 words discarded | MEASURE, WAIT_PRBS, FAIL_CONVERGE or FAIL_CLOCK |
| 3 | MEASURE | window counters run over four accepted beats | ESTIMATE or FAIL_MEASURE |
| 4 | ESTIMATE | one division for the estimate, then the trim loop decides | HOLD or STEP |
| 5, 6 | STEP, MOVE | step measured on the last move, then estimate / step | HOLD |
| 7 | WAIT_PRBS | calibration done, LMS held until the PRBS7 bit is set | ADAPT or FAIL_WAIT |
| 8 | ADAPT | LMS runs | RUN or FAIL_ADAPT |
| 9 | RUN | CTLE held, taps and dlev keep adapting, checker counts from zero | |
| 16 to 20 | FAIL_CLOCK, FAIL_MEASURE, FAIL_CONVERGE, FAIL_WAIT, FAIL_ADAPT | stays there until restart or reset, LMS stopped | |

Each failure state has its own status bit, and none of them is ever reported as done. The limits are counted in `clk_ref` cycles or in 64-bit words:

| Failure | Condition |
|---|---|
| FAIL_CLOCK | fewer than 16 words within 1024 cycles (6.6 us) of a divider release |
| FAIL_MEASURE | four accepted beats not found within 4096 words (26.2 us) |
| FAIL_CONVERGE | no stop after six iterations; the best code seen is kept |
| FAIL_WAIT | PRBS7 bit not set within 200 us of calibration done |
| FAIL_ADAPT | the conditions for RUN not met within 300 us of adaptation |

The wait state exists because LMS on 1100 has no unique solution (d(n-2) = -d(n)), so the taps would wander if adaptation started before the far end changed pattern (review case S2). Software sets the PRBS7 bit once the far end has switched.

## Skew calibration

The far end sends 1100 at +200 ppm and both taps stay at zero. Every 200 ps clock period then holds exactly one data edge, and the edge drifts through the period once a microsecond. For each period we take the XOR of the phase 0 sample and the following phase 180 sample (window A) and of the phase 180 sample and the next phase 0 sample (window B). If the phase 180 clock is late by s, window A is 100 ps + s long and catches that much more of the drifting edge, so over whole beats

    skew = (T/2) (NA - NB) / (NA + NB),   T = 200 ps

With the swap off the phase 0 samples are the odd bits of the word (half A), and with it on they are the even bits (half B). We never exchange lanes. The window A and B counts simply change places while the swap is on (review case R1), so both estimates are labelled by clock phase. Everything that belongs to one half, such as a latch's aperture, enters the two estimates with opposite signs. For example, a clock-path skew c = +1.5 ps with half B sampling 2.0 ps earlier than half A reads -0.5 ps direct and +3.5 ps swapped, and the average returns c.

A 64-bit word holds 32 periods. Each word gives a count for A and one for B, and a hysteresis state moves to A when A leads by 16 or more and to B when B leads by 16 or more. A change from A to B closes a beat. Counts are summed over four accepted beats, because a count over a broken beat would be off by up to T/8. A beat closes at a word boundary while the edge crossed phase 0 inside that word or the one before, so both ends of every beat are moved to the crossing: the A periods of the closing word before the crossing are added and the B periods of the word before it after the crossing are taken off. Without that, four beats could span 32 periods more or less than four drift periods, an error of up to 0.16 ps.

A beat is accepted only if it is 104 to 313 words long (100 to 300 ppm) and if its samples alternate as 1100 makes them (review case R4). Under 1100 successive samples of one phase always differ, except while the edge passes that phase. Two rules check this:

1. in at most one word in eight may the phase 0 samples repeat more than four times,
2. the repeats of the phase 180 samples may start at most three times in eight words, which is 58 times in a beat of 156 words.

A clean edge passing phase 180 gives one run of repeats, however long a latch offset makes that run, and the 0.5 ps of jitter and 2 mV of noise of the logic bench give 9 to 21 runs a beat. Random jitter splits the run into many more, about 13 a beat per ps rms, so the second rule refuses a far end with more than about 4 ps rms of jitter. Up to there, the average of the eight beats of one iteration scatters by less than 0.2 ps. We count the runs at phase 180 because that crossing lies in the middle of a beat. The runs at phase 0 fall where beats end and are shared between two beats wherever the hysteresis happened to close them, so a limit on them would pick beats by the way their counts came out.

At 0 ppm with the edge parked near a sampling instant, jitter flips the state at random and gives beats of the wrong length. A silent far end or PRBS7 gives no state change at all. All of these end in FAIL_MEASURE. The parked cases of the logic bench are refused on length, and with 10 ps rms of jitter every beat is refused for its pattern.

The estimate is kept in signed LSB of (T/2)/4096, about 0.024 ps. Each iteration measures with the swap off, holds the dividers to set the swap, measures again, and averages. The trim loop then:

1. stops at the present code when the average is at most 16 LSB (below 0.4 ps),
2. stops when the code moved by one and the average changed sign, and keeps the better of the two codes,
3. stops at an end of the trim range when the move would go past it, and sets the trim-at-end status bit,
4. fails after the sixth iteration,
5. otherwise moves the trim by the average divided by the step measured on the last move, rounded, by at least one code.

The first move uses the nominal 0.5 ps step. A measured step of the wrong sign or below 8 LSB is taken as 8 LSB, and one above 64 LSB as 64 LSB. A higher code delays the odd clock more, so a positive estimate moves the code down. The real step changes by nearly a factor of two between ss_hot and ff_cold (review case R8). With 0.7 ps steps and a raw skew of +2.45 ps, for example, the first move of five codes overshoots to -1.05 ps, the measured step of 0.7 ps then gives a move of two codes back, and the loop stops at +0.35 ps on code 5.

## Adaptation

The error latch compares half A's summing node with `dlev`, and `err[k]` belongs to data bit 8k+1. Only samples whose data bit is 1 are used, and each votes e = +1 if the node was above `dlev` and -1 otherwise. Data bits count as +1 and -1.

| Code | Vote | Integrator limit | Reset code |
|---|---|---|---|
| dlev | e | 128 | 32 |
| tap1 | e d(n-1) | 256 | 0 |
| tap2 | e d(n-2) | 256 | 0 |
| ctle | e d(n-3) | 2048 | 4 |

ADAPT ends, and RUN begins, once it has run for 20 us, the PRBS7 checker has seen 1024 clean words in a row (65,536 bits), and the CTLE has either moved and then stayed for 50 us or had 200 us. From then on the CTLE is held and the taps and `dlev` keep adapting. We hold it because its loop follows the third post-cursor, which can lie between two codes, and the taps and `dlev` follow every CTLE move by several codes, so the codes would never settle.

The votes of a word (up to eight) are added to each integrator on every `clk_ref` cycle. When an integrator reaches its limit, the code steps by one towards the sign and the integrator restarts from zero. Codes saturate at their ends. A higher tap code subtracts more of its decision from the summing node, and a higher CTLE code peaks more. Sign-sign LMS dithers for ever, so a code counts as settled once it stays within one code of its final value for the rest of a run at least 200 us longer (review case R11).

## PRBS7 checker

Each bit is compared with the XOR of the bits six and seven before it (x^7 + x^6 + 1). The checker needs no alignment and locks as soon as seven correct bits have passed, but one wrong bit counts three times. The first word after every divider release only fills the history. The counts saturate at 2^32 - 1 and are cleared on entry to ADAPT and to RUN, so in RUN they hold the errors and bits since training ended.

## Registers

All registers are 32 bits wide at word addresses. A write to a read-only register or any access outside the map is refused with `pslverr`.

| Address | Name | Access | Contents |
|---|---|---|---|
| 0x00 | STATUS | read | sequencer state, calibration done, failures, iterations |
| 0x04 | CONTROL | read, write | bit 0: far end sends PRBS7; bit 1: restart (write 1, reads 0) |
| 0x08 | CODES | read | the codes at the outputs, with `swap` and `div_rst_n` |
| 0x0C | FORCE_ENABLE | read, write | bit 0 ctle, 1 trim, 2 tap1, 3 tap2, 4 dlev |
| 0x10 | FORCE_VALUE | read, write | forced codes, packed as in CODES |
| 0x14 | FIRST_DIRECT | read | first estimate with the swap off, signed LSB of 100 ps / 4096 |
| 0x18 | FIRST_SWAPPED | read | first estimate with the swap on |
| 0x1C | FIRST_AVERAGE | read | average of the two, at the reset trim code |
| 0x20, 0x24, 0x28 | LAST_DIRECT, LAST_SWAPPED, LAST_AVERAGE | read | the same for the last iteration |
| 0x2C | PRBS_ERRORS | read | checker mismatches |
| 0x30 | PRBS_BITS | read | bits checked |
| 0x34 | BEAT_LOG | read | last measurement: beats refused for length (7:0), for pattern (15:8), window changes (23:16) |

| STATUS bits | Meaning |
|---|---|
| 4:0 | sequencer state, codes as in the sequencer table |
| 8 | calibration done |
| 16 | FAIL_CLOCK |
| 17 | FAIL_MEASURE |
| 18 | FAIL_CONVERGE |
| 19 | FAIL_WAIT |
| 20 | FAIL_ADAPT |
| 21 | word FIFO overflowed |
| 22 | calibration stopped at an end of the trim range |
| 26:24 | trim loop iterations |

| CODES and FORCE_VALUE bits | Code |
|---|---|
| 2:0 | ctle |
| 7:4 | trim |
| 13:8 | tap1 |
| 20:16 | tap2 |
| 29:24 | dlev |
| 30, 31 | swap, div_rst_n (CODES only) |

A forced code goes to the output at once and the logic behind it keeps running. Forcing `trim` during calibration makes the loop measure at the forced code.

## Testbench

`tb/tb_top.sv` holds `rx_logic`, the real-number model `rx_model`, the 6.4 ns `clk_ref`, reset and an APB driver. `make model` builds it with Verilator into `build/model/Vtb_top`, and a case runs as `build/model/Vtb_top +params=FILE +case=NAME`. The harness reads the logic only through its ports and APB. It also counts `clk312` edges while the dividers are held, counts `clk312` high pulses shorter than 1.4 ns, and checks at every fall of `div_rst_n` that the word side is already in reset. Any of these turns a case into a failure.

| Plusarg | Default | Use |
|---|---|---|
| +params=FILE | | model parameters |
| +case=NAME | train | case to run |
| +name=NAME | the case | name on the verdict line |
| +run_us=N | 800 | end of a training run, from reset |
| +trace=FILE | | CSV of every code, one row a microsecond |
| +wait_before_us=N | 0 | time in WAIT_PRBS with 1100 still on, before the pattern changes |
| +release_delay_us=N | 2 | time from the pattern change to the PRBS7 bit |
| +pattern_delay_ps=N | 0 | extra delay of the change to PRBS7 in `train` |
| +ref_phase_ps=N | 0 | delay of `clk_ref` against the model's clocks |
| +expect_ps, +expect_direct_ps, +expect_swapped_ps, +tolerance_ps | 0.3 ps tolerance | estimates the case must return |
| +code_min, +code_max | 0, 15 | trim codes a calibration may end on |
| +expect_tap1, +expect_dlev | | codes a training run must end within two codes of |

The harness changes the far end's pattern as soon as the case calls for it, at no particular time. The model starts PRBS7 on its own grid, so the phase that 1100 reached by then does not matter, and `+pattern_delay_ps` moves the change on purpose.

`train` and `calibrate` are the cases the model, lane and skew benches call. `train` prints the final codes, `settle_us`, `cal_done`, `failed`, `prbs_errors` and `prbs_bits`. The codes are sampled once a microsecond, and `settle_us` is the time of the first sample from which every code stays within one code of its final value. Since the codes may have moved into the band at any time after the last sample outside it, we take the sample inside. When less than 200 us of run follow, `settle_us` is the whole run. `calibrate` prints the first estimates labelled by clock phase, the final trim code, `cal_done` and `failed`.

## Logic bench

The bench `logic` (`python3 tb/run_cases.py`, or `make logic`) runs every case below on its own parameter set, written by `tb/cases.py` into `tests/cases/logic_*.params`, then the reset test in Icarus. It prints `failed_cases`, `cases_run` and `reset_unknown_outputs`, lists each case with its verdict and reason, and exits non-zero when a case cannot run or the harness binary is missing or older than its sources. The model's pulse responses there are synthetic: a 70 ps pole plus a 250 ps tail that the CTLE takes away near code 5, a main cursor of 117 mV at code 4, 0.5 ps of random jitter and 2 mV of noise.

| Case | Review case | Settings | Passes when |
|---|---|---|---|
| train_run | R3, R11 | 1.2 ps clock skew, 0.5 ps trim steps | reset to RUN with zero PRBS7 errors, settled within 500 us and 200 us before the end of an 800 us run, calibration within 100 us, no `clk312` edge while held |
| skew_c_pos_d_neg | R1 | c = +1.5 ps, d = -2.0 ps | estimates return c + d, c - d and c within 0.3 ps, trim ends on code 5 |
| skew_c_neg_d_pos | R1 | c = -1.8 ps, d = +1.2 ps | the same, trim on code 11 or 12 |
| parked_first_phase, parked_second_phase | R4 | 0 ppm, sampling instants on the edge, 1 ps jitter | FAIL_MEASURE, calibration never reported done |
| far_end_jitter_10ps | R4 | 10 ps rms random jitter | FAIL_MEASURE with beats refused for their pattern |
| far_end_jitter_2ps | R4 | 2 ps rms random jitter | estimate within 0.3 ps of c = +1.2 ps, trim on code 5 or 6 |
| silent_far_end | R4 | no far end, noise only | FAIL_MEASURE, calibration never reported done |
| prbs_in_place_of_1100 | R4 | PRBS7 during calibration | the same |
| no_word_clock | R3 | `clk312` starts 20 us after each divider release | FAIL_CLOCK |
| no_prbs_release | S2 | PRBS7 bit never set | FAIL_WAIT |
| far_end_stays_1100 | S2 | PRBS7 bit set while the far end still sends 1100 | FAIL_ADAPT |
| trim_0p7_skew_2p45, trim_0p7_skew_3p2 | R8 | 0.7 ps steps | trim on codes 4 to 5, and 3 to 4 |
| trim_0p36_skew_2p45, trim_0p36_skew_3p2 | R8 | 0.36 ps steps | trim on codes 1 to 2, and 0 |
| trim_0p8_skew_midway, trim_0p8_skew_midway_far | R8 | 0.8 ps steps, skew midway between codes 7 and 8, or 4 and 5 | trim on one of the two codes |
| trim_0p36_skew_4p4_past_end | R8 | 0.36 ps steps, +4.4 ps raw skew, past code 0 | calibration done on code 0 with the trim-at-end bit |
| truncated_pulse | S1 | `clk_ref` delayed by 1.7 ns | at least one cut `clk312` pulse, then as train_run over 350 us |
| late_pattern | S2 | 40 us of 1100 in WAIT_PRBS | no code moves and the state stays WAIT_PRBS until the bit is set, then as train_run |
| pattern_change_mid_drift | S2 | change to PRBS7 250 ns later, where 1100 has drifted half a UI | as train_run over 350 us, with tap1 within two codes of 24 and `dlev` of 51 (first post-cursor and main cursor at CTLE code 5) |
| registers | | | every code forced and read back, refused accesses |
| settle_rule | R11 | synthetic code traces | the settle rule gives the known first settled sample of four traces |
| restart | | restart from RUN with 1100 back on | calibration and training again, as train_run over 300 us from the restart |
| offset_a_plus, offset_a_minus, offset_b_plus, offset_b_minus | | 15 mV offset on one latch | estimate within 0.3 ps of c, then as train_run over 350 us |
| seeds | | raw skews drawn from seeds 1 and 2 | each calibration returns its seed's raw skew within 0.3 ps, the difference within 0.15 ps |

The Icarus test (`tb/tb_reset.sv`) holds reset for ten cycles, releases it and checks every output for unknown bits on each of the next 400 `clk_ref` cycles, while the sequencer holds and releases the dividers.

`tests/faults/logic_windows_fixed.patch` leaves the window counters in place with the swap on, as exchanging lanes would. The logic bench must then fail. In a copy of the present RTL with the patch, 16 of 30 cases fail, among them both R1 cases, the R8 cases (the average no longer moves with the trim), far_end_jitter_2ps and the offset cases.

## Results

From one run of the logic bench (`signoff sim signoff/lane.toml logic`, no corner, model on the parameter sets above): 30 cases run, none failed, no output unknown after reset, 37.4 CPU seconds by getrusage.

In far_end_jitter_10ps all 25 beats that end within the 4096 words are refused for their pattern and the calibration ends in FAIL_MEASURE at trim 8. The case ends the same way with its seed changed to each of 2 to 9.

The limit on phase 180 runs comes from a sweep of `rj_ps` on the parameters of train_run (c = +1.2 ps), with seeds 1 to 3 at every value, in a copy of the RTL that printed every beat. The scatter is the rms spread of one beat's estimate about the mean of its measurement, and the average of the eight beats of an iteration scatters about 2.8 times less. Calibration is the outcome of the same settings on the bench's harness with seeds 1 to 5.

| Jitter (ps rms) | Runs a beat, mean | Scatter of one beat | Calibration, first average |
|---|---|---|---|
| 0.5 | 15 | 0.20 ps | done at 20.4 us, 1.05 to 1.27 ps |
| 1 | 19 | 0.22 ps | done, 1.12 to 1.25 ps |
| 2 | 31 | 0.36 ps | done, 1.17 to 1.27 ps |
| 3 | 45 | 0.47 ps | done, 1.10 to 1.54 ps |
| 4 | 58 | 0.47 ps | done after 30.5 to 102.8 us, 1.15 to 1.39 ps |
| 5 | 72 | 0.55 ps | FAIL_MEASURE |
| 6 | 86 | 0.62 ps | FAIL_MEASURE |
| 8 | 113 | 0.69 ps | FAIL_MEASURE |
| 10 | 141 | 0.75 ps | FAIL_MEASURE |

On the parameters of the model bench at tt (block simulations of the schematic), the same copy of the RTL counted 12 to 20 runs a beat in the calibration with no offset and with each of the four 15 mV latch offsets, and refused no beat.

| Figure | Value | Case |
|---|---|---|
| first estimate, c = +1.5 ps, d = -2.0 ps | -0.54 ps direct, +3.49 ps swapped, +1.46 ps average | skew_c_pos_d_neg |
| first estimate, c = -1.8 ps, d = +1.2 ps | -0.68 ps direct, -2.91 ps swapped, -1.81 ps average | skew_c_neg_d_pos |
| calibration done | 20.4 us after reset, and 31.5 us where the skew starts 2.45 ps away | train_run, trim_0p7_skew_2p45 |
| training | codes settled 43.4 us after reset on ctle 5, tap1 24, tap2 6, dlev 51, 0 errors in 7.09 million bits after training | train_run |
| 15 mV latch offset | averages of +1.22, +1.15, +1.27 and +1.25 ps for c = +1.2 ps | offset_a_plus, offset_a_minus, offset_b_plus, offset_b_minus |

The direct and swapped estimates scatter by about 0.1 ps, and their average was within 0.1 ps of c in every case. Over eight seeds at c = +2.45 ps (trim_0p7_skew_2p45 with its seed changed, before the model's word clock was fixed) the averages ranged from 2.34 to 2.49 ps. A latch offset moves the direct and swapped estimates by up to 0.4 ps in opposite directions, and the swap takes it out of the average.

## Synthesis

`make synth` reads the RTL with `read_slang`, maps it to `sg13g2_stdcell` at the typical corner and fails on any latch, unmapped cell or net with more than one driver. The last run gave 8881 cells and 151,136 um2 at the typical corner, of which 1463 flip-flops take 47% of the area. The FIFO's 576 entry bits are the largest single part.

Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic against the kit's model files, with nothing simulated. A second reading of the plan added cases S1 to S4, a review of the first transistor lane, block by block, added cases L1 to L15, and a review of the lane after its corners closed added cases C1 to C5. Each row gives the failing case, its severity, the fix that the plan now carries, and the test or run that covers it. Where that test is not built yet, the row says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Exchanging the demultiplexer lanes while the clock swap is on gives b2 b1 b4 b3. The window counters then read the wrong windows, the swapped estimate is the negative of the direct one, and their average cancels the clock skew.
     - serious
     - One lane map for both swap states. The logic exchanges its window A and B counters, never its lanes, and the model fills its lanes from sampling times.
     - Bench ``lane_swapped`` carries PRBS7 through the transistor lane with the swap on and the same lane map (row ``prbs_errors_swapped``). Logic bench cases ``skew_c_pos_d_neg`` and ``skew_c_neg_d_pos`` must return c + d direct, c - d swapped and c on average, and the planted fault ``logic_windows_fixed`` fails them.
   * - R2
     - The error latch loaded only half A's summing node (2.7 to 3.5 ps), and ``cka`` alone drove the error latch and divider clocks (up to 6 ps). With 10% area mismatch per npn13G2 instance the worst of 20 seeds reaches about 1.6 ps. Both exceed 1.5 ps, and the swap averages them out of the estimate without trimming them.
     - serious
     - A dummy error latch on half B's summing node and ``ckb``, a dummy divider on ``ckb``, equal routes, clock pairs of four or more instances with edges of at least 25 mV/ps.
     - ``lane/rx_lane.sp`` carries both dummies. Bench ``skew`` loads both halves as the lane does (the error latch on A and its input-stage copy on B, ``cml_div``'s clock input stage on both clocks, the HBT 1:4 input stage on both flip-flop outputs and the lane's wire capacitors), drives them from the CTLE, and holds rows ``residual_skew`` (20 seeds) and ``residual_skew_corners``. The planted fault that drops B's dummy is not built yet.
   * - R3
     - Holding the dividers in reset stops ``clk312``, so a sequencer on that clock can never release the reset. Switching the swap while the dividers run leaves a runt or an extra edge.
     - serious
     - Sequencer and registers on the free-running ``clk_ref``. The swap changes only while ``cml_div`` is held, and its reset is released through two CML flip-flops on ``cka``.
     - ``bench/tb_cml_div.sp`` releases the reset at several phases and checks the output phase. Logic bench case ``train_run`` runs from reset to run with the model stopping ``clk312`` while the dividers are held, and fails on any ``clk312`` edge while they are held. ``bench/tb_div_restart.sp`` toggles the swap and the reset at ten phases of ``cka`` and prints the shortest ``clk312`` half-period: 1.516 ns at ss_cold and 1.565 ns at ff_cold away from the assertions, and a pulse of 282 ps (241 ps) where an edge passes just after an assertion, which the word-clock registers meet while held in reset (S1).
   * - R4
     - At 0 ppm with the data edge parked near a sampling instant, or with a silent far end, jitter makes short false beats with NA close to NB, and calibration reports success near the reset code.
     - serious
     - Accept a beat only if its length fits 100 to 300 ppm (104 to 313 words) and only while successive phase 0 samples differ as 1100 makes them.
     - Logic bench cases ``parked_first_phase`` and ``parked_second_phase`` (0 ppm, sampling instants on the edge), ``silent_far_end`` and ``prbs_in_place_of_1100`` must end in FAIL_MEASURE with calibration never reported done. Case ``far_end_jitter_10ps`` shows the alternation rule refusing beats of the right length.
   * - R5
     - One emitter follower leaves the converter's CMOS gates at 1.34 to 1.62 V, above ``vdd`` and the 1.32 V limit. Two VBE drops leave 0.46 V at ss_cold.
     - serious
     - ``cml2cmos`` shifts to a common mode referred to ``vdd`` and holds it over the VBE spread.
     - ``bench/tb_cml2cmos.sp`` prints the CMOS input common mode and the duty cycle. Row ``soa_lv`` covers the whole lane's operating point at every corner.
   * - R6
     - 127 is odd, so in one PRBS7 period half A decides only 64 of the 127 seven-bit histories, and the eye can miss the worst pattern.
     - serious
     - Compare at least 254 bits after fill and count the histories half A decided.
     - Rows ``prbs_bits`` and ``eye_patterns``, and a unit test of the eye measurement whose worst pattern sits on odd parity in the first period.
   * - R7
     - Tap 1 settles to about 95% within its UI. A model with static DAC tables treats it as settled and uses up the 20% agreement budget.
     - serious
     - The model takes the tap weights seen at the sampling instant, per code and corner, from a block run.
     - ``bench/tb_dfe_half.sp`` prints the settling of tap 1. ``bench/blocksim.py`` measures each tap's weight on d(n-1) and d(n-3) (tap 1) and on d(n-2) and d(n-4) (tap 2) at half A's sampling instant at every corner, and the model subtracts both. Row ``model_eye`` compares the model with the transistors.
   * - R8
     - A fixed 0.5 ps trim step limit-cycles at ss_hot (0.7 ps steps) and undershoots at ff_cold (0.36 ps steps), so calibration times out for part of the raw skews.
     - serious
     - Divide the estimate by the step measured on the last move, stop below 0.4 ps or on a sign change between neighbouring codes, allow six iterations.
     - Logic bench cases ``trim_0p7_skew_2p45``, ``trim_0p7_skew_3p2``, ``trim_0p36_skew_2p45``, ``trim_0p36_skew_3p2``, ``trim_0p8_skew_midway`` and ``trim_0p8_skew_midway_far`` must end on the codes that bracket zero within six iterations and 100 us. Bench ``trim`` measures the real step at every corner, and row ``settle`` holds the model bench's calibration on each corner's own trim table.
   * - R9
     - CPU time was costed for the lane only. Bisection searches and repeated block runs reach 330 to 440 CPU minutes.
     - serious
     - All four data edges in one transient, a secant search, short block benches, faults aimed at short benches.
     - ``.ci/run`` prints the time of every bench run. Bench ``skew`` puts the data edges of both swap states and all 16 trim codes in one transient and the residual in a second, and prints its own CPU time (``cpu_s``).
   * - R10
     - rsil spreads from about 68 ohm (ff_cold) to 142 ohm (ss_hot) differential, so the return loss holds only if pad, ESD, CTLE input and wire stay at most 190 fF a side.
     - minor
     - The capacitance budget is part of the plan.
     - Row ``return_loss`` at every corner.
   * - R11
     - Sign-sign LMS dithers for ever, so "stays settled" has no end.
     - minor
     - Settled means within one code of the final value for the rest of a run at least 200 us longer.
     - The harness's ``train`` case reports ``settle_us`` by this rule, and gives the whole run when less than 200 us follow. Logic bench case ``train_run`` (800 us) requires it, and ``settle_rule`` checks the rule on traces with known answers. The CTLE is held in RUN, because its optimum can lie between two codes and the other codes follow each of its moves. The model run to 1 ms is not built yet.
   * - S1
     - ``div_rst_n`` is asserted from ``clk_ref``, asynchronous to ``clk312``. Asserted just after a ``clk312`` edge, it leaves a short pulse that some word-clock flip-flops see and others miss, which can corrupt the FIFO pointers and the 2:1 state.
     - serious
     - Transfer the counts, hold every word-clock register and both FIFO sides in reset before the dividers are held, and release them synchronously once ``clk312`` runs again.
     - Logic bench case ``truncated_pulse`` must see at least one cut ``clk312`` pulse, and every training case checks at each fall of ``div_rst_n`` that the word side is already in reset, then trains to zero PRBS7 errors.
   * - S2
     - Adaptation starts while the far end still sends 1100. LMS on 1100 has no unique solution (d(n-2) = -d(n)), so the codes wander or the sequencer times out.
     - serious
     - A calibration-done status bit and a wait state that holds LMS until a register bit says the far end sends PRBS7.
     - Logic bench case ``late_pattern`` holds 1100 for 40 us after calibration and must see no code move and the state stay in WAIT_PRBS until the bit is set, then train to zero PRBS7 errors.
   * - S3
     - ``cmos_demux14`` launches the word on the rising edge of ``clk312`` and the logic captures on the same edge after its clock tree, so hold fails at ff_cold.
     - serious
     - ``cmos_demux14`` launches on the falling edge of ``clk312``, giving the logic half a period either way. The flow's input delays are to come from loaded ``cmos_demux14`` runs at the corners.
     - ``bench/tb_cmos_demux14.sp`` shows the launch edge. The flow's input delays are not built yet.
   * - S4
     - The model makes its own error bits, so crossed error-latch outputs or a wrong decimation phase pass every row while the real receiver cannot adapt.
     - serious
     - The lane run compares each error bit at its converter with the error latch's own decision for the data bit it belongs to, and a decision of 1 on a summing node more than 20 mV below zero, so crossed outputs and a wrong decimation phase count as bit errors. The latch's threshold against ``dlev`` is not judged in the lane, because the static threshold bench and the lane disagree by about 25 mV (open in ``signoff/pending``).
     - ``bench/lane.py`` at every corner, counted in ``lane.bit_errors``, and ``tests/test_lane_measure.py`` with stuck, exchanged and misplaced error bits.
   * - L1
     - The CTLE input pair reached Vce 1.647 V (tt), 1.657 V (ss_cold) and 1.679 V (ff_cold) in the lane's operating point, above the model's 1.6 V limit. A static 1 from the far end nearly turns one input transistor off, and its collector hung 100 ohm below ``vcc``.
     - serious
     - A common 40 ohm rppd above both CTLE loads, and ``dfe_half``'s main drop resistor cut from 400 to 250 ohm to keep its tail NMOS out of triode under the lower CTLE output.
     - Bench ``front_end_op``: static 800 mVppd of either sign, worst CTLE Vce 1.369 V (ss_hot), 1.423 V (ss_cold), 1.424 V (tt), 1.463 V (ff_cold), worst ``dfe_half`` Vce 1.263 V, main tail drain at least 0.53 V (schematic). ``tb_ctle`` keeps the peaking monotonic from 1.0 to 1.3 dB at code 0 to 10.3 to 11.8 dB at code 7. Row ``soa_vce`` on the whole lane is met at every corner in the clean-clone CI run of commit b724a72, 1.519 V worst (ss_cold, in ``clkbuf``), after ``clkbuf``'s outputs moved 0.13 V down on a common load resistor and ``clkswap``'s select lines were made to switch make before break.
   * - L2
     - The select pull-down cascode of ``clkswap`` held its drain at the select level (0.58 vcc) with its bulk on ``gnd``: 1.416 V at tt, 1.345 V at ss_cold and 1.509 V at ff_cold from drain to bulk, above the 1.32 V limit of every sg13_lv device.
     - serious
     - Each select level comes from a three-part rppd divider whose lowest part (0.26 vcc) a plain NMOS shorts, so no lv device of ``clkswap`` sees more than its ``vdd`` or about 0.7 V.
     - ``bench/tb_clkswap.sp`` prints ``lv_max_v`` over both swap states and the slowest edge at the clock pins at every corner (1.29 V at ff_cold, gate to drain of the switch that is on). With the select dividers at half their resistance, and the swapped state measured once the select lines have settled, the slowest edge is 29.2 mV/ps at ss_hot (``signoff sim``, schematic). Row ``soa_lv`` covers the lane.
   * - L3
     - After reset release the reset driver ``xqd1`` of ``cml_div`` ran at Vce 0.28 V with Vbc +0.50 V at ss_hot, and the ss_hot divider bench and lane stopped with a timestep too small.
     - serious
     - The driver bases sit on taps 0.3 V down the follower pull-downs.
     - ``bench/tb_cml_div.sp`` runs to its end at all four corners and prints ``vce_min_v``, the smallest Vce of a conducting npn13G2 in the divider. The driver keeps 0.61 V at ss_hot. The latch pairs of every CML latch ran at VBE less the swing, which stopped the ss_hot lane in the error demultiplexer. Their bases now hang 0.15 to 0.2 V below the nodes that drive them, on an rppd over rhigh divider bridged by a MIM capacitor, and the swings are smaller where the next stage allows it. ``dfe_half`` got the same shifts on its master hold, slave and clock pairs, with its master loads straight from ``vcc`` so that the master track pair needs none. Row ``soa_vce_on`` is met at every corner (0.507 V worst, ss_hot) and the ss_hot lane runs to its end with 0 errors in 264 bits, both in the clean-clone CI run of commit b724a72. The ss_hot lane first stopped at a far-end breakpoint with the 4 ps maximum step; the design notes (Whole lane) give the cause we found and why it now runs at 3.5 ps.
   * - L4
     - ``dfe_half`` had no operating point at ss_hot. With self-heating at 105 C the direct solution, gmin and source stepping and the transient operating point all failed, and every node turned NaN.
     - serious
     - Self-heating stays on. ``front_end_op`` reaches the corner through a DC temperature sweep from -45 C, and ``rl`` and ``tb_ctle`` start from node sets on every thermal node and bias line, taken from that sweep by ``bench/nodesets.py``.
     - ``front_end_op`` and ``rl`` converge at all four corners. ``tb_dfe_half``, ``tb_err_latch`` and ``err_threshold`` start from node sets of their own temperature sweep and converge with self-heating on at all four corners (``tb_dfe_half`` also at ten crossings), with nothing turned off.
   * - L5
     - The clock-path benches loaded their blocks with stand-ins: 3 x 40 fF a side on ``clkswap`` in ``trim.sp``, from which the trim rows and the model's trim table come, follower pairs on ideal resistors for the demultiplexer and converter clock pins, and a 200 ohm source for ``cml2cmos``, whose source in the lane is the 2.6 kohm load of ``hbt_demux14``.
     - serious
     - Each bench carries instances of the blocks that load its block in the lane, with the lane's wires, and is driven through the previous stage's output impedance (75 ohm from ``clkswap``, 160 ohm from ``dfe_half``, 2.6 kohm and 850 ohm from the HBT stages).
     - Rows ``trim_step``, ``trim_monotonic`` and ``trim_span`` at every corner (largest step 0.764 ps at ss_hot, smallest 0.407 ps and span 6.57 ps at ff_cold, clean-clone CI run of commit b724a72), and the block benches ``tb_cml_div``, ``tb_cml2cmos``, ``tb_cmos_div4``, ``tb_clkswap``, ``tb_hbt_demux14`` and ``tb_cmos_demux14`` at all four corners (``signoff sim``, schematic).
   * - L5
     - ``rl`` and ``tb_ctle`` loaded the CTLE with Nx=4 followers on ideal 2 mA sources, ``tb_dfe_half`` was driven from an ideal source through 100 ohm and clocked from pulse sources, and the error-latch benches were driven from 300 ohm.
     - serious
     - ``rl`` and ``tb_ctle`` load the CTLE with both ``dfe_half`` instances on the lane's 40 fF wires, with bias from ``rx_bias``.
     - ``rl`` and ``tb_ctle`` at all four corners. ``tb_dfe_half``, ``tb_err_latch`` and ``err_threshold`` now run behind ``rx_term`` and the CTLE, clocked through ``clkswap``'s 75 ohm load with its measured edge, with ``err_latch`` or its copy, a whole ``hbt_demux14`` and ``cml_div_load`` as loads. The crossed rows ``loop_delay_ff_hot_low`` and ``loop_delay_vdd_high_vcc_low`` run on that bench.
   * - L6
     - The SOA figure came from one transient operating point with the clocks stopped, the dividers in reset and the swap at 0. Only Vce was checked on the HBTs, devices of unknown kinds were skipped without a word, and a test passed an HBT at Vbe = -1.1 V.
     - serious
     - Bench ``soa`` takes the worst over a transient on the lane's own deck with the clocks and PRBS7 running, through reset release in both swap states, the swap changed while the dividers are held. It checks Vce, Vce while conducting, forward Vbc and reverse Veb on every npn13G2 and every terminal pair of every sg13_lv device, and stops on any device that is neither checked nor listed with a reason.
     - Rows ``soa_vce``, ``soa_lv``, ``soa_vce_on``, ``soa_vbc`` and ``soa_veb`` at every corner, and ``tests/test_soa.py``, in which an HBT at Vbe = -1.1 V fails ``soa_veb``. The bench now starts from the lane's settled operating point. ``soa_lv``, ``soa_vbc`` and ``soa_veb`` are met at every corner. All five rows are met at every corner in the clean-clone CI run of commit b724a72 (schematic).
   * - L7
     - ``ck_a`` drove one ``cmos_demux14``, ``cmos_div4`` and 40 fF, where the product hangs five CMOS 1:4 clock inputs on it. ``ck_b`` drove only 40 fF against four in the product.
     - serious
     - ``blocks/cmos_demux14_load.sp`` copies the bit-clock and word-clock inputs of ``cmos_demux14``. The lane places four on ``ck_a`` (three data and the error stream, beside the real ``xwords``) and four on ``ck_b``, each also loading ``clk312``.
     - The lane bench at every corner, through the word timing that bench ``lane`` compares.
   * - L8
     - About 34 error samples a run, and with ``dlev`` at the mean level of a 1 the judged ones are mostly 0s. A stuck-low ``e0`` passed.
     - serious
     - The lane counts judged error samples by the value they should read and fails when either count is below ``ERROR_JUDGED_MIN`` (4). Because ``dlev`` settles at the mean level of a 1, every 1 sat within 20 mV of the static threshold and none could be judged, so each sample is now judged against the latch's own decision, which its outputs show 150 ps after the clock.
     - ``tests/test_lane_measure.py``: a synthetic lane with ``e0`` stuck at 0 and at 1, a latch output too small to judge, and exchanged inputs. On the tt lane waveforms a stuck ``e0`` gives 11 or 22 mismatches and a wrong slot 10 to 17.
   * - L9
     - The word was timed from its own transitions, and ``demux_errors`` of the CMOS 1:4 bench was ignored, so a word launched on the wrong edge of ``clk312`` still compared clean.
     - serious
     - The word is sampled at the rising crossings of ``clk312``, where the logic captures it, and a nonzero or missing ``demux_errors`` fails the lane.
     - A synthetic lane whose words change just after the capture edge, and a unit test of the failure on ``demux_errors``.
   * - L10
     - ``lane.measure()`` had no test. A half-A parity off by one, ``i_iref`` left out of the energy and a wrong error slot all passed.
     - serious
     - A synthetic lane with known eye, alignment, error bits and supply currents.
     - ``tests/test_lane_measure.py`` with half A on either parity. Each of those three mutants, a stuck ``e0``, an eye read without the sampling delay and an eye over bits no stream compared fails a test.
   * - L11
     - A lane run cost 48 CPU minutes a corner, half in the transient operating point and half at 4.1 CPU s a bit, so CI could not land on two cores.
     - serious
     - See the design notes under Whole lane for the cause and the settings. The dummies on half B and ``ckb`` are copies of the input stages (``err_latch_load``, ``cml_div_load``), not whole blocks. Every bench prints ``cpu_s`` from getrusage or from the kernel's count for its ngspice, and ``bench/cputime.py`` adds them up.
     - ``bench/cputime.py`` over ``build/signoff`` after every run, which fails on a bench that prints no CPU time and sums the runs by bench against the 150 CPU-minute line. The lane's transient operating point was found unsettled (its ``vcc`` current still rose by 14.9% across the compared window), so the lane now settles a copy of its deck with every source held, pins the settled state for its operating point and fails above 1% drift. In the clean-clone CI run of commit b724a72 a lane run cost 13.2 to 15.8 CPU minutes with its training, and the whole run 165.7 CPU minutes by getrusage, so the budget stays open in ``signoff/pending`` (``ci_time``).
   * - L12
     - The eye was read at the crossing of ``cka``, not at the flip-flop's effective sampling instant.
     - minor
     - ``lane_setup()`` returns the codes, the clock phase and the sampling delay after ``cka`` together, from the model's training once ``bench/model.py`` is there. Histories are counted on the bits the eye used.
     - The synthetic lane, whose eye at the clock crossing is zero. Until the model is merged the delay is 0 and ``codes_from_model`` stands in ``signoff/pending``.
   * - L13
     - Pad and ESD came to 142 fF a side, below the 150 fF of the specification.
     - minor
     - An 88 fF pad capacitor in ``rx_term``.
     - ``rl`` prints 150.0 fF a side at tt (147.8 to 151.9 fF over the corners). Row ``return_loss``: 14.18 dB (tt), 10.76 dB (ss_hot), 14.37 dB (ss_cold), 12.61 dB (ff_cold), schematic.
   * - L14
     - ``cml_latch`` is listed beside its parents, so the cells file defines it three times and nothing checked that the copies agree.
     - minor
     - ``bench/lane.py`` compares every repeated subcircuit in the cells file and fails before simulating when two definitions differ.
     - ``tests/test_lane_measure.py`` with identical and differing repeats.
   * - L15
     - The CTLE tail current moved with the data (2.337 against 2.226 mA at ff_cold), because each tail drain sat on an emitter.
     - minor
     - Cascoded tails with a 1.5 kohm rppd between ``ib`` and the mirror gate. The cascodes stay narrow (66 um) to keep the peaking at code 0 low, and the lift stays small to keep ``ib`` below 0.79 V.
     - ``front_end_op`` prints the difference between the two tails under a static input: 51 to 76 uA of 2.3 mA, so the fix is partial and stays listed in ``signoff/pending``.
   * - C1
     - The error latch decides at least 23 ps after half A's sampling instant (ss_cold lane), where the 1s still rise by 0.67 mV/ps, while the model takes the error sample at half A's instant. ``dlev`` trained on the model sits 15 to 23 mV low, and sign-sign LMS on the same error sets both taps and the CTLE code for the wrong instant. No lane row sees it, because the lane runs the model's codes.
     - serious
     - Measure the latch's instant with edge ladders on its own bench, split it into clock arrival and input delay, match its clock path to ``dfe_half``'s, hold it within 3 ps of half A's by a row of its own, and give the model the measured instant.
     - Not built yet. It belongs to the work on the residual skew and the error latch, and stands in ``signoff/pending`` as ``err_latch_sampling_instant``.
   * - C2
     - The half-bound skew (half the difference of the two raw skews) had an rms of 1.10 ps over the 20 seeds at tt against the plan's 0.2 ps. The kit's area draw moves one device's VBE by 4.4 to 6.3 mV per sigma, and the single clock followers, the single master track pair and the Nx=2 slave devices each carried one draw.
     - serious
     - Every npn13G2 of ``dfe_half`` is an Nx=1 instance of its own: two clock followers a side, two master track devices a side, four master hold devices a side, and the slave's pairs as two instances each. Ranking the remaining causes by zeroing each group's area draw, and a change at the largest, belong to later work.
     - The 20-seed skew runs on these groups, recorded in the skew bench document: an rms of 0.82 ps on the schematic and 0.85 ps on the extracted block (clean-clone CI run of commit 47960d5). Row ``residual_skew`` (3.184 ps worst on the extracted block) stays in ``signoff/pending``.
   * - C3
     - In the largest samples the residual is about 1.35 times the half-bound skew, so about a third of it is clock-path skew that the trim left. Sample 13 of the earlier run left -2.966 ps where the trim table predicts about -2.16 ps.
     - serious
     - Separate the candidates (trim table read at the clock pins, the even sampler moving with the code, the ladders, the offsets given to the model) with the model's calibration run on the sample's figures, and repair the cause.
     - Not built yet. It belongs to the work on the residual skew, with a test in ``tests/cases/`` carrying that sample's figures.
   * - C4
     - The skew bench would break on the extracted block: its ladder centres were constants read off the tt schematic with about 2 ps of margin, a node set on a net the deck lacks was dropped with a printed count, and a layout that merged an averaged group would lose its averaging unseen.
     - serious
     - The raw and residual ladders are centred on each deck's own flips from a short centre run. A node set or ``.ic`` card that names a net the deck lacks, or a transistor net without one, fails the skew, lane and SOA benches with the net's name. The skew and lane benches compare the npn13G2 instances of the simulated ``dfe_half`` with the schematic's and fail on a difference. ``layout/extraction.py`` gives the extracted devices their schematic names, so the node sets hold on the extracted block.
     - ``tests/test_skew.py``, ``tests/test_spicefiles.py``, ``tests/test_nodesets.py``, ``tests/test_soa.py`` and ``tests/test_extraction.py``. Bench ``skew`` runs on the extracted block at every corner and over the 20 seeds in CI.
   * - C5
     - The doubled master track pair was rejected for 11 ps of tap-1 settling, where 2.3 x 300 ohm x 5.5 fF gives about 4 ps.
     - serious
     - The 90% point of the tap-1 settling is read from an exponential fitted to each tail (``bench/settling.py``), which keeps the receiving half's own clock kick out of the reading. The single crossing had read 2.2 to 7.4 ps late. Measured again, the second track device a side costs 1.8 ps in ``tb_dfe_half`` and 6 to 7 ps in the loop bench at ss_hot (schematic), and the block keeps it.
     - ``tests/test_settling.py``. ``tb_dfe_half`` and the loop bench of ``signoff/dfe_half.toml`` (row ``loop_delay`` at every corner on the extracted block) read their delay through the fit.

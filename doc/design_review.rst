Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic against the kit's model files, with nothing simulated. A second reading of the plan added cases S1 to S4. Each row gives the failing case, its severity, the fix that the plan now carries, and the test or run that covers it. Where that test is not built yet, the row says so, and the part stands in ``signoff/pending``.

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
     - Bench ``lane_swapped`` carries PRBS7 through the transistor lane with the swap on and the same lane map (row ``prbs_errors_swapped``). Logic and model cases with unequal clock-path and half-bound skew are not built yet.
   * - R2
     - The error latch loaded only half A's summing node (2.7 to 3.5 ps), and ``cka`` alone drove the error latch and divider clocks (up to 6 ps). With 10% area mismatch per npn13G2 instance the worst of 20 seeds reaches about 1.6 ps. Both exceed 1.5 ps, and the swap averages them out of the estimate without trimming them.
     - serious
     - A dummy error latch on half B's summing node and ``ckb``, a dummy divider on ``ckb``, equal routes, clock pairs of four or more instances with edges of at least 25 mV/ps.
     - ``lane/rx_lane.sp`` carries both dummies. The skew bench and the planted fault that drops B's dummy are not built yet.
   * - R3
     - Holding the dividers in reset stops ``clk312``, so a sequencer on that clock can never release the reset. Switching the swap while the dividers run leaves a runt or an extra edge.
     - serious
     - Sequencer and registers on the free-running ``clk_ref``. The swap changes only while ``cml_div`` is held, and its reset is released through two CML flip-flops on ``cka``.
     - ``bench/tb_cml_div.sp`` releases the reset at several phases and checks the output phase. The logic case and the ten-phase bench at ss_cold and ff_cold are not built yet.
   * - R4
     - At 0 ppm with the data edge parked near a sampling instant, or with a silent far end, jitter makes short false beats with NA close to NB, and calibration reports success near the reset code.
     - serious
     - Accept a beat only if its length fits 100 to 300 ppm (104 to 313 words) and only while successive phase 0 samples differ as 1100 makes them.
     - Logic cases (0 ppm parked, silent far end, PRBS7 in place of 1100) are not built yet.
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
     - ``bench/tb_dfe_half.sp`` prints the settling of tap 1. The model and row ``model_eye`` are not built yet.
   * - R8
     - A fixed 0.5 ps trim step limit-cycles at ss_hot (0.7 ps steps) and undershoots at ff_cold (0.36 ps steps), so calibration times out for part of the raw skews.
     - serious
     - Divide the estimate by the step measured on the last move, stop below 0.4 ps or on a sign change between neighbouring codes, allow six iterations.
     - Logic cases with 0.7 and 0.36 ps tables are not built yet. Bench ``trim`` measures the real step at every corner.
   * - R9
     - CPU time was costed for the lane only. Bisection searches and repeated block runs reach 330 to 440 CPU minutes.
     - serious
     - All four data edges in one transient, a secant search, short block benches, faults aimed at short benches.
     - ``.ci/run`` prints the time of every bench run.
   * - R10
     - rsil spreads from about 68 ohm (ff_cold) to 142 ohm (ss_hot) differential, so the return loss holds only if pad, ESD, CTLE input and wire stay at most 190 fF a side.
     - minor
     - The capacitance budget is part of the plan.
     - Row ``return_loss`` at every corner.
   * - R11
     - Sign-sign LMS dithers for ever, so "stays settled" has no end.
     - minor
     - Settled means within one code of the final value for the rest of a run at least 200 us longer.
     - The model run to 1 ms is not built yet.
   * - S1
     - ``div_rst_n`` is asserted from ``clk_ref``, asynchronous to ``clk312``. Asserted just after a ``clk312`` edge, it leaves a short pulse that some word-clock flip-flops see and others miss, which can corrupt the FIFO pointers and the 2:1 state.
     - serious
     - Transfer the counts, hold every word-clock register and both FIFO sides in reset before the dividers are held, and release them synchronously once ``clk312`` runs again.
     - A truncated-pulse case in the logic bench. The logic is not built yet, so the rule stands in ``signoff/pending``.
   * - S2
     - Adaptation starts while the far end still sends 1100. LMS on 1100 has no unique solution (d(n-2) = -d(n)), so the codes wander or the sequencer times out.
     - serious
     - A calibration-done status bit and a wait state that holds LMS until a register bit says the far end sends PRBS7.
     - A logic case with a late pattern change. Not built yet, listed in ``signoff/pending``.
   * - S3
     - ``cmos_demux14`` launches the word on the rising edge of ``clk312`` and the logic captures on the same edge after its clock tree, so hold fails at ff_cold.
     - serious
     - ``cmos_demux14`` launches on the falling edge of ``clk312``, giving the logic half a period either way. The flow's input delays are to come from loaded ``cmos_demux14`` runs at the corners.
     - ``bench/tb_cmos_demux14.sp`` shows the launch edge. The flow's input delays are not built yet.
   * - S4
     - The model makes its own error bits, so crossed error-latch outputs or a wrong decimation phase pass every row while the real receiver cannot adapt.
     - serious
     - The lane run compares each error bit at its converter with the sign of the summing node minus the threshold, for the data bit it belongs to, and counts mismatches as bit errors.
     - ``bench/lane.py`` at every corner, counted in ``lane.bit_errors``.
   * - L2
     - The select pull-down cascode of ``clkswap`` held its drain at the select level (0.58 vcc) with its bulk on ``gnd``: 1.416 V at tt, 1.345 V at ss_cold and 1.509 V at ff_cold from drain to bulk, above the 1.32 V limit of every sg13_lv device.
     - serious
     - Each select level comes from a three-part rppd divider whose lowest part (0.26 vcc) a plain NMOS shorts, so no lv device of ``clkswap`` sees more than its ``vdd`` or about 0.7 V.
     - ``bench/tb_clkswap.sp`` prints ``lv_max_v`` over both swap states and the slowest edge at the clock pins at every corner (@L2FIG@). Row ``soa_lv`` covers the lane.
   * - L3
     - After reset release the reset driver ``xqd1`` of ``cml_div`` ran at Vce 0.28 V with Vbc +0.50 V at ss_hot, and the ss_hot divider bench and lane stopped with a timestep too small.
     - serious
     - The driver bases sit on taps 0.3 V down the follower pull-downs.
     - ``bench/tb_cml_div.sp`` runs to its end at all four corners and prints ``vce_min_v``, the smallest Vce of a conducting npn13G2 in the divider (@L3FIG@). The ss_hot lane run is still to be repeated.
   * - L5
     - The clock-path benches loaded their blocks with stand-ins: 3 x 40 fF a side on ``clkswap`` in ``trim.sp``, from which the trim rows and the model's trim table come, follower pairs on ideal resistors for the demultiplexer and converter clock pins, and a 200 ohm source for ``cml2cmos``, whose source in the lane is the 2.6 kohm load of ``hbt_demux14``.
     - serious
     - Each bench carries instances of the blocks that load its block in the lane, with the lane's wires, and is driven through the previous stage's output impedance (75 ohm from ``clkswap``, 160 ohm from ``dfe_half``, 2.6 kohm and 850 ohm from the HBT stages).
     - Rows ``trim_step``, ``trim_monotonic`` and ``trim_span`` at every corner (@L5FIG@), and the block benches ``tb_clkswap``, ``tb_cml_div``, ``tb_hbt_demux14``, ``tb_cml2cmos``, ``tb_cmos_demux14`` and ``tb_cmos_div4`` at all four corners.

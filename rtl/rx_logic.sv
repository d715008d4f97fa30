// Receiver logic: word step, start-up sequencer, skew calibration, PRBS7 checker, LMS and registers.
// Only the 2:1 word step and the write side of its FIFO run on clk312, which stops whenever the
// dividers are held. Everything else runs on the free-running clk_ref, so the two domains meet only at
// the FIFO and its synchronisers.
module rx_logic (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        clk312,
  input  logic [31:0] word,
  input  logic [3:0]  err,
  output logic [2:0]  ctle,
  output logic [5:0]  tap1,
  output logic [4:0]  tap2,
  output logic [5:0]  dlev,
  output logic [3:0]  trim,
  output logic        swap,
  output logic        div_rst_n,
  output logic [63:0] data,
  output logic        data_valid,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr
);
  logic rst_ref_n;

  rx_reset_sync reset_ref (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));

  // word step
  logic       word_run, fifo_overflow;
  logic [7:0] data_err;

  rx_word_fifo fifo (
    .clk312(clk312), .word(word), .err(err),
    .clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .word_run(word_run),
    .data(data), .data_err(data_err), .data_valid(data_valid), .overflow(fifo_overflow)
  );

  // PRBS7 checker
  logic        prbs_clear;
  logic [31:0] prbs_errors, prbs_bits;
  logic [15:0] prbs_clean_words;

  rx_prbs_check prbs (
    .clk(clk_ref), .rst_n(rst_ref_n), .clear(prbs_clear || !word_run),
    .data(data), .data_valid(data_valid),
    .errors(prbs_errors), .bits(prbs_bits), .clean_words(prbs_clean_words)
  );

  // window counters
  logic        measure_start, measure_done, measure_ok;
  logic [17:0] count_a, count_b;
  logic        swap_state;
  logic [7:0]  beat_changes, rejected_length, rejected_pattern;

  rx_beat_count windows (
    .clk(clk_ref), .rst_n(rst_ref_n), .start(measure_start), .swap(swap_state),
    .data(data), .data_valid(data_valid),
    .done(measure_done), .ok(measure_ok),
    .count_a(count_a), .count_b(count_b),
    .changes(beat_changes), .rejected_length(rejected_length), .rejected_pattern(rejected_pattern)
  );

  // sequencer
  logic        restart, prbs_release;
  logic        lms_clear, lms_enable;
  logic [3:0]  trim_state;
  logic [4:0]  state_code;
  logic        cal_done, fail_clock, fail_measure, fail_converge, fail_wait, fail_adapt;
  logic [2:0]  iterations;
  logic [15:0] first_direct, first_swapped, first_estimate;
  logic [15:0] last_direct, last_swapped, last_estimate;

  rx_sequencer sequencer (
    .clk(clk_ref), .rst_n(rst_ref_n), .restart(restart), .prbs_release(prbs_release),
    .data_valid(data_valid), .word_run(word_run), .div_rst_n(div_rst_n),
    .swap(swap_state), .trim(trim_state),
    .lms_clear(lms_clear), .lms_enable(lms_enable),
    .prbs_clear(prbs_clear), .prbs_clean_words(prbs_clean_words),
    .measure_start(measure_start), .measure_done(measure_done), .measure_ok(measure_ok),
    .count_a(count_a), .count_b(count_b),
    .state_code(state_code), .cal_done(cal_done),
    .fail_clock(fail_clock), .fail_measure(fail_measure), .fail_converge(fail_converge),
    .fail_wait(fail_wait), .fail_adapt(fail_adapt), .iterations(iterations),
    .first_direct(first_direct), .first_swapped(first_swapped), .first_estimate(first_estimate),
    .last_direct(last_direct), .last_swapped(last_swapped), .last_estimate(last_estimate)
  );

  // adaptation
  logic [2:0] lms_ctle;
  logic [5:0] lms_tap1, lms_dlev;
  logic [4:0] lms_tap2;

  rx_lms lms (
    .clk(clk_ref), .rst_n(rst_ref_n), .clear(lms_clear), .enable(lms_enable),
    .data(data), .data_err(data_err), .data_valid(data_valid),
    .ctle(lms_ctle), .tap1(lms_tap1), .tap2(lms_tap2), .dlev(lms_dlev)
  );

  // registers and forced codes
  logic [4:0]  force_enable;
  logic [31:0] force_value, status, codes;

  assign ctle = force_enable[0] ? force_value[2:0]   : lms_ctle;
  assign trim = force_enable[1] ? force_value[7:4]   : trim_state;
  assign tap1 = force_enable[2] ? force_value[13:8]  : lms_tap1;
  assign tap2 = force_enable[3] ? force_value[20:16] : lms_tap2;
  assign dlev = force_enable[4] ? force_value[29:24] : lms_dlev;
  assign swap = swap_state;

  assign status = {5'b0, iterations, 2'b0, fifo_overflow, fail_adapt, fail_wait, fail_converge,
                   fail_measure, fail_clock, 7'b0, cal_done, 3'b0, state_code};
  assign codes  = {div_rst_n, swap, dlev, 3'b0, tap2, 2'b0, tap1, trim, 1'b0, ctle};

  rx_regs registers (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .prbs_release(prbs_release), .restart(restart),
    .force_enable(force_enable), .force_value(force_value),
    .status(status), .codes(codes),
    .first_direct(first_direct), .first_swapped(first_swapped), .first_estimate(first_estimate),
    .last_direct(last_direct), .last_swapped(last_swapped), .last_estimate(last_estimate),
    .prbs_errors(prbs_errors), .prbs_bits(prbs_bits),
    .beat_log({8'b0, beat_changes, rejected_pattern, rejected_length})
  );
endmodule

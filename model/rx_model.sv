`timescale 1ps/1ps

// Real-number model of the receiver slice from the far end to the 32-bit word, one UI at a time.
// The summing node of the latch that owns each UI is the CTLE code's pulse response applied to the
// far-end bits at that latch's sampling instant, less the tap weights seen at that instant. The
// error latch compares half A's summing node with the dlev threshold, the odd clock moves with the
// trim table and the clock swap, and the word clock stops while the dividers are held.
module rx_model (
  input  logic [2:0]  ctle,
  input  logic [5:0]  tap1,
  input  logic [4:0]  tap2,
  input  logic [5:0]  dlev,
  input  logic [3:0]  trim,
  input  logic        swap,
  input  logic        div_rst_n,
  input  logic [1:0]  pattern,
  output logic        clk312,
  output logic [31:0] word,
  output logic [3:0]  err
);

  localparam real UI_PS = 100.0;
  localparam longint HISTORY = 64;
  localparam longint SLOTS_PER_WORD = 32;

  // parameters from the params file
  real pulse_step_ps, pulse_start_ps, cursor_ps;
  real pulse_mv [8][$];
  localparam int PULSE_POINTS = 2048;
  real pulse_now [PULSE_POINTS];
  int pulse_count, pulse_code;
  real pulse_span_ps;
  real tap1_mv [64], tap1_previous_mv [64], tap2_mv [32], tap2_previous_mv [32];
  real dlev_mv [64], trim_ps [16];
  real ppm_1100, ppm_prbs, far_end_phase_ps;
  real rj_ps, noise_mv;
  real offset_a_mv, offset_b_mv, offset_err_mv;
  real aperture_a_ps, aperture_b_ps, clock_skew_ps;
  real divider_start_ps, training_deadline_us;
  longint unsigned random_state;

  // far-end bits, newest at launch_count - 1
  real far_bit [HISTORY];
  real far_launch [HISTORY];
  longint launch_count;
  real next_launch_ps;
  logic [6:0] prbs_state;
  int pattern_phase;

  // decisions, indexed by slot
  real decision [HISTORY];
  logic [31:0] word_bits;
  logic [3:0] err_bits;
  longint slot;

  // bit checks against the far end
  longint checked_bits, bit_errors, prbs_since_slot;
  longint recent_errors;

  // params file
  real values [string][$];

  function automatic bit is_space(byte c);
    return c == 8'h20 || c == 8'h09 || c == 8'h0d || c == 8'h0a;
  endfunction

  function automatic bit is_number(string token);
    int n = 0;
    bit digit = 0;
    if (token.len() == 0) return 0;
    // characters 0-9 . e E + -
    if (token.getc(0) == 8'h2b || token.getc(0) == 8'h2d) n = 1;
    for (int i = n; i < token.len(); i++) begin
      byte c = token.getc(i);
      if (c >= 8'h30 && c <= 8'h39) digit = 1;
      else if (!(c == 8'h2e || c == 8'h65 || c == 8'h45 || c == 8'h2b || c == 8'h2d)) return 0;
    end
    return digit;
  endfunction

  task automatic read_params(string path);
    int file, line_number;
    string line, token, name;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rx_model: cannot open params file %s", path);
    line_number = 0;
    while (!$feof(file)) begin
      int start;
      real row [$];
      line = "";
      void'($fgets(line, file));
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line.getc(i) == 8'h23) begin
          line = line.substr(0, i - 1);
          break;
        end
      name = "";
      start = -1;
      for (int i = 0; i <= line.len(); i++) begin
        if (i < line.len() && !is_space(line.getc(i))) begin
          if (start < 0) start = i;
        end else if (start >= 0) begin
          token = line.substr(start, i - 1);
          start = -1;
          if (name == "") name = token;
          else if (is_number(token)) row.push_back(token.atoreal());
          else $fatal(1, "rx_model: %s line %0d: %s is not a number", path, line_number, token);
        end
      end
      if (name == "") continue;
      if (row.size() == 0) $fatal(1, "rx_model: %s line %0d: %s has no value", path, line_number, name);
      if (values.exists(name)) $fatal(1, "rx_model: %s line %0d: %s given twice", path, line_number, name);
      values[name] = row;
    end
    $fclose(file);
  endtask

  function automatic real scalar(string name);
    if (!values.exists(name)) $fatal(1, "rx_model: parameter %s is missing", name);
    if (values[name].size() != 1) $fatal(1, "rx_model: parameter %s needs one value", name);
    return values[name][0];
  endfunction

  task automatic fill(string name, int size, output real entries [64]);
    if (!values.exists(name)) $fatal(1, "rx_model: parameter %s is missing", name);
    if (values[name].size() != size)
      $fatal(1, "rx_model: parameter %s needs %0d values, has %0d", name, size, values[name].size());
    for (int i = 0; i < 64; i++) entries[i] = i < size ? values[name][i] : 0.0;
  endtask

  // Copy the pulse value by value, because a whole-queue copy out of the string-keyed table
  // stops the 5.046 compiler with an internal error.
  task automatic load_pulse(int code);
    string name = "pulse_ctle0_mv";
    name.putc(10, byte'(8'h30 + code));
    if (!values.exists(name)) $fatal(1, "rx_model: parameter %s is missing", name);
    pulse_mv[code].delete();
    for (int i = 0; i < values[name].size(); i++) pulse_mv[code].push_back(values[name][i]);
    if (pulse_mv[code].size() != pulse_mv[0].size() || pulse_mv[code].size() < 2)
      $fatal(1, "rx_model: %s must have as many values as pulse_ctle0_mv, at least two", name);
  endtask

  task automatic load_params();
    string path;
    real scratch [64];
    if (!$value$plusargs("params=%s", path)) $fatal(1, "rx_model: no +params=FILE");
    read_params(path);

    pulse_step_ps = scalar("pulse_step_ps");
    pulse_start_ps = scalar("pulse_start_ps");
    if (pulse_step_ps <= 0.0) $fatal(1, "rx_model: pulse_step_ps must be positive");
    for (int code = 0; code < 8; code++) load_pulse(code);
    cursor_ps = scalar("cursor_ps");
    pulse_count = pulse_mv[0].size();
    if (pulse_count > PULSE_POINTS) $fatal(1, "rx_model: pulses longer than %0d points", PULSE_POINTS);
    pulse_span_ps = pulse_start_ps + pulse_step_ps * real'(pulse_count - 1);
    pulse_code = -1;

    fill("tap1_mv", 64, scratch);          tap1_mv = scratch;
    fill("tap1_previous_mv", 64, scratch); tap1_previous_mv = scratch;
    fill("tap2_mv", 32, scratch);          foreach (tap2_mv[i]) tap2_mv[i] = scratch[i];
    fill("tap2_previous_mv", 32, scratch); foreach (tap2_previous_mv[i]) tap2_previous_mv[i] = scratch[i];
    fill("dlev_mv", 64, scratch);          dlev_mv = scratch;
    fill("trim_ps", 16, scratch);          foreach (trim_ps[i]) trim_ps[i] = scratch[i];

    ppm_1100 = scalar("ppm_1100");
    ppm_prbs = scalar("ppm_prbs");
    far_end_phase_ps = scalar("far_end_phase_ps");
    rj_ps = scalar("rj_ps");
    noise_mv = scalar("noise_mv");
    offset_a_mv = scalar("offset_a_mv");
    offset_b_mv = scalar("offset_b_mv");
    offset_err_mv = scalar("offset_err_mv");
    aperture_a_ps = scalar("aperture_a_ps");
    aperture_b_ps = scalar("aperture_b_ps");
    clock_skew_ps = scalar("clock_skew_ps");
    divider_start_ps = scalar("divider_start_ps");
    training_deadline_us = scalar("training_deadline_us");
    random_state = longint'(scalar("seed"));
    if (rj_ps < 0.0 || noise_mv < 0.0) $fatal(1, "rx_model: rj_ps and noise_mv must not be negative");
    if (divider_start_ps < 0.0) $fatal(1, "rx_model: divider_start_ps must not be negative");
    if (random_state == 0) random_state = 64'h9E37_79B9_7F4A_7C15;
  endtask

  // fixed-seed random numbers (xorshift64*, Box-Muller)
  function automatic real uniform();
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    return (real'((random_state * 64'h2545_F491_4F6C_DD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real u1 = uniform();
    real u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // far end
  function automatic real bit_period_ps();
    real ppm = pattern == 2'd1 ? ppm_1100 : ppm_prbs;
    return UI_PS / (1.0 + ppm * 1e-6);
  endfunction

  function automatic real next_far_bit();
    logic feedback;
    case (pattern)
      2'd0: begin
        feedback = prbs_state[6] ^ prbs_state[5];
        prbs_state = {prbs_state[5:0], feedback};
        return feedback ? 1.0 : -1.0;
      end
      2'd1: begin
        pattern_phase = (pattern_phase + 1) % 4;
        return pattern_phase < 2 ? 1.0 : -1.0;
      end
      default: return 0.0;
    endcase
  endfunction

  function automatic void launch_until(real time_ps);
    while (next_launch_ps <= time_ps) begin
      int index = int'(launch_count % HISTORY);
      far_bit[index] = next_far_bit();
      far_launch[index] = next_launch_ps;
      launch_count++;
      next_launch_ps += bit_period_ps();
    end
  endfunction

  // pulse response of the present CTLE code, linear between points
  function automatic void select_pulse();
    pulse_code = int'(ctle);
    for (int i = 0; i < pulse_count; i++) pulse_now[i] = pulse_mv[pulse_code][i];
  endfunction

  function automatic real pulse_at(real age_ps);
    real position = (age_ps - pulse_start_ps) / pulse_step_ps;
    int index;
    real fraction;
    if (position < 0.0 || position >= real'(pulse_count - 1)) return 0.0;
    index = int'($floor(position));
    fraction = position - real'(index);
    return pulse_now[index] * (1.0 - fraction) + pulse_now[index + 1] * fraction;
  endfunction

  function automatic real far_end_at(real time_ps);
    real total = 0.0;
    launch_until(time_ps);
    if (int'(ctle) != pulse_code) select_pulse();
    for (longint n = launch_count - 1; n >= 0 && n > launch_count - HISTORY; n--) begin
      int index = int'(n % HISTORY);
      real age = time_ps - far_launch[index];
      if (age > pulse_span_ps) break;
      total += far_bit[index] * pulse_at(age);
    end
    return total;
  endfunction

  // the far-end bit whose main cursor this instant samples
  function automatic real far_end_truth(real time_ps);
    longint newest = launch_count - 1;
    real period = bit_period_ps();
    longint back = longint'((far_launch[int'(newest % HISTORY)] - (time_ps - cursor_ps)) / period);
    if (back < 0 || back >= HISTORY - 1 || newest - back < 0) return 0.0;
    return far_bit[int'((newest - back) % HISTORY)];
  endfunction

  function automatic real past_decision(longint back);
    return decision[int'((slot - back) % HISTORY)];
  endfunction

  // one UI: half A owns odd slots with the swap off and even slots with it on
  function automatic void decide_slot(output real summing_mv, output real sampled_bit);
    bit phase_zero = (slot % 2 == 0);
    bit half_a = swap ? !phase_zero : phase_zero;
    real instant = real'(slot) * UI_PS + cursor_ps + far_end_phase_ps;
    real tap_mv, latch_mv;
    if ($isunknown({ctle, tap1, tap2, dlev, trim, swap, pattern}))
      $fatal(1, "rx_model: a code is unknown at %0t", $time);
    if (pattern == 2'd3) $fatal(1, "rx_model: pattern 3 is not defined");

    if (!phase_zero) instant += trim_ps[trim] + clock_skew_ps;
    instant += half_a ? aperture_a_ps : aperture_b_ps;
    if (rj_ps > 0.0) instant += rj_ps * gaussian();

    tap_mv = tap1_mv[tap1] * past_decision(1) + tap1_previous_mv[tap1] * past_decision(3)
           + tap2_mv[tap2] * past_decision(2) + tap2_previous_mv[tap2] * past_decision(4);
    summing_mv = far_end_at(instant) - tap_mv;
    if (noise_mv > 0.0) summing_mv += noise_mv * gaussian();
    latch_mv = summing_mv + (half_a ? offset_a_mv : offset_b_mv);
    decision[int'(slot % HISTORY)] = latch_mv > 0.0 ? 1.0 : -1.0;
    sampled_bit = far_end_truth(instant);
  endfunction

  // sign-sign LMS sees only half A's error samples, so they are taken on half A's slots
  function automatic bit error_sample(real summing_mv);
    return summing_mv + offset_err_mv > dlev_mv[dlev];
  endfunction

  initial begin
    load_params();
    clk312 = 1'b0;
    word = '0;
    err = '0;
    word_bits = '0;
    err_bits = '0;
    slot = HISTORY;
    launch_count = 0;
    next_launch_ps = far_end_phase_ps;
    prbs_state = 7'h7F;
    pattern_phase = 3;
    checked_bits = 0;
    bit_errors = 0;
    recent_errors = 0;
    prbs_since_slot = -1;
    foreach (decision[i]) decision[i] = -1.0;
  end

  // UI loop and word clock
  initial begin : ui_loop
    longint word_start;
    bit running;
    logic last_swap;
    real summing_mv, sampled_bit;
    int position;
    #1;
    running = 1'b0;
    word_start = 0;
    last_swap = swap;
    forever begin
      #(UI_PS);
      slot++;

      decide_slot(summing_mv, sampled_bit);
      if (pattern == 2'd0 && ppm_prbs == 0.0) begin
        if (prbs_since_slot < 0) prbs_since_slot = slot;
        if (slot > prbs_since_slot + 200 && sampled_bit != 0.0) begin
          checked_bits++;
          if (decision[int'(slot % HISTORY)] != sampled_bit) begin
            bit_errors++;
            recent_errors++;
          end
        end
      end else begin
        prbs_since_slot = -1;
      end

      if (swap !== last_swap && div_rst_n)
        $error("rx_model: swap changed at %0t while the dividers ran", $time);
      last_swap = swap;

      if (!div_rst_n) begin
        running = 1'b0;
        clk312 = 1'b0;
        continue;
      end

      // divider start: the first word begins a random even number of bits after the start delay
      if (!running) begin
        longint first = slot + longint'($ceil(divider_start_ps / UI_PS));
        bit first_phase_zero;
        first += 2 * longint'(uniform() * 16.0);
        // word[0] is half B's bit, so the word starts on half B's slot
        first_phase_zero = (first % 2 == 0);
        if (first_phase_zero == !swap) first++;
        word_start = first;
        running = 1'b1;
      end
      if (slot < word_start) continue;

      position = int'((slot - word_start) % SLOTS_PER_WORD);
      word_bits[position] = decision[int'(slot % HISTORY)] > 0.0;
      if (position % 8 == 1) err_bits[position / 8] = error_sample(summing_mv);
      if (position == SLOTS_PER_WORD / 2 - 1) clk312 = 1'b1;
      if (position == SLOTS_PER_WORD - 1) begin
        clk312 = 1'b0;
        word = word_bits;
        err = err_bits;
      end
    end
  end

  // training must end in error-free PRBS7 before the deadline
  initial begin : deadline
    #2;
    if (training_deadline_us > 0.0) begin
      #(training_deadline_us * 1e6);
      if (checked_bits == 0)
        $error("rx_model: the far end never sent PRBS7 before %0.1f us", training_deadline_us);
      recent_errors = 0;
      #(10e6);
      if (recent_errors != 0)
        $error("rx_model: %0d PRBS7 errors in the 10 us after %0.1f us", recent_errors, training_deadline_us);
    end
  end

  final begin
    if ($test$plusargs("model_report")) begin
      $display("model_bits = %0d", checked_bits);
      $display("model_errors = %0d", bit_errors);
    end
  end

endmodule

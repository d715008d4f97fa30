`timescale 1ps/1ps
// Harness of the logic and the model, one case a run
module tb_top;
  // clocks and reset
  logic clk_ref = 1'b0;
  logic rst_n   = 1'b0;
  longint ref_phase_ps = 0;
  realtime reset_release;

  initial begin
    void'($value$plusargs("ref_phase_ps=%d", ref_phase_ps));
    #(ref_phase_ps);
    forever #3200 clk_ref = ~clk_ref;
  end

  // APB
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic        pready, pslverr;

  // lane
  logic [2:0]  ctle;
  logic [5:0]  tap1, dlev;
  logic [4:0]  tap2;
  logic [3:0]  trim;
  logic        swap, div_rst_n, clk312, data_valid;
  logic [31:0] word;
  logic [3:0]  err;
  logic [63:0] data;
  logic [1:0]  pattern = 2'd1;

  rx_logic dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .clk312(clk312), .word(word), .err(err),
    .ctle(ctle), .tap1(tap1), .tap2(tap2), .dlev(dlev), .trim(trim), .swap(swap), .div_rst_n(div_rst_n),
    .data(data), .data_valid(data_valid),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr)
  );

  rx_model model (
    .ctle(ctle), .tap1(tap1), .tap2(tap2), .dlev(dlev), .trim(trim), .swap(swap), .div_rst_n(div_rst_n),
    .pattern(pattern), .clk312(clk312), .word(word), .err(err)
  );

  // register map of rx_logic
  localparam logic [7:0] STATUS        = 8'h00;
  localparam logic [7:0] CONTROL       = 8'h04;
  localparam logic [7:0] CODES         = 8'h08;
  localparam logic [7:0] FORCE_ENABLE  = 8'h0C;
  localparam logic [7:0] FORCE_VALUE   = 8'h10;
  localparam logic [7:0] FIRST_DIRECT  = 8'h14;
  localparam logic [7:0] FIRST_SWAPPED = 8'h18;
  localparam logic [7:0] FIRST_AVERAGE = 8'h1C;
  localparam logic [7:0] LAST_AVERAGE  = 8'h28;
  localparam logic [7:0] PRBS_ERRORS   = 8'h2C;
  localparam logic [7:0] PRBS_BITS     = 8'h30;
  localparam logic [7:0] BEAT_LOG      = 8'h34;

  localparam int STATE_WAIT_PRBS = 7;
  localparam int STATE_RUN       = 9;
  localparam real LSB_PS         = 100.0 / 4096.0;

  // APB signals change on the falling edge of clk_ref to stay clear of its rising edge
  task automatic apb_write(input logic [7:0] address, input logic [31:0] value);
    @(negedge clk_ref);
    psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = address; pwdata = value;
    @(negedge clk_ref);
    penable = 1'b1;
    #1;
    if (pslverr) $fatal(1, "APB write to %h refused", address);
    @(negedge clk_ref);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] value);
    @(negedge clk_ref);
    psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = address;
    @(negedge clk_ref);
    penable = 1'b1;
    #1;
    if (pslverr) $fatal(1, "APB read of %h refused", address);
    value = prdata;
    @(negedge clk_ref);
    psel = 1'b0; penable = 1'b0;
  endtask

  task automatic apb_access(input logic write, input logic [7:0] address, input logic [31:0] value,
                            output logic [31:0] read_value, output logic error);
    @(negedge clk_ref);
    psel = 1'b1; penable = 1'b0; pwrite = write; paddr = address; pwdata = value;
    @(negedge clk_ref);
    penable = 1'b1;
    #1;
    error = pslverr;
    read_value = prdata;
    @(negedge clk_ref);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  function automatic real since_reset_us();
    return ($realtime - reset_release) / 1.0e6;
  endfunction

  function automatic real signed_ps(logic [31:0] value);
    return real'($signed(value)) * LSB_PS;
  endfunction

  // checks on the word clock
  int clock_edges_while_held = 0;
  int truncated_pulses = 0;
  int unready_resets = 0;
  realtime clk312_rise;

  always @(posedge clk312) begin
    clk312_rise = $realtime;
    if (div_rst_n !== 1'b1) clock_edges_while_held++;
  end

  always @(negedge clk312)
    if (rst_n && $realtime - clk312_rise < 1400) truncated_pulses++;

  // the word side must be in reset before the dividers stop
  always @(negedge div_rst_n)
    if (rst_n && dut.fifo.write_rst_n !== 1'b0) unready_resets++;

  // code trace, one row a microsecond
  localparam int MAX_SAMPLES = 4000;
  int  samples = 0;
  int  trace_fd = 0;
  logic [5:0] code_value [MAX_SAMPLES][5];
  real        sample_us [MAX_SAMPLES];

  task automatic sample_codes();
    if (samples < MAX_SAMPLES) begin
      code_value[samples][0] = 6'(ctle);
      code_value[samples][1] = 6'(tap1);
      code_value[samples][2] = 6'(tap2);
      code_value[samples][3] = dlev;
      code_value[samples][4] = 6'(trim);
      sample_us[samples] = since_reset_us();
      samples++;
    end
    if (trace_fd != 0)
      $fdisplay(trace_fd, "%0.1f,%0d,%0d,%0d,%0d,%0d", since_reset_us(), ctle, tap1, tap2, dlev, trim);
  endtask

  // first sample from which every code stays in_band one code of its final value
  function automatic int settled_sample();
    int first = samples;
    for (int k = samples - 1; k >= 0; k--) begin
      bit in_band = 1;
      for (int c = 0; c < 5; c++) begin
        int difference = int'(code_value[k][c]) - int'(code_value[samples - 1][c]);
        if (difference > 1 || difference < -1) in_band = 0;
      end
      if (!in_band) break;
      first = k;
    end
    return first;
  endfunction

  // case settings
  string case_name = "train";
  string display_name;
  string trace_file;
  int    run_us = 800;
  int    release_delay_us = 2;
  int    wait_before_us = 0;
  int    cal_limit_us = 300;
  int    code_min = 0, code_max = 15;
  real   expect_ps = 0.0, expect_direct_ps = 0.0, expect_swapped_ps = 0.0, tolerance_ps = 0.3;
  bit    check_estimate = 0, check_phases = 0;

  // results
  logic [31:0] status, value;
  real   cal_done_us;
  int    settle_index;
  real   settle_time;
  string reason;

  task automatic reset_and_start();
    rst_n = 1'b0;
    #100000;
    @(negedge clk_ref);
    rst_n = 1'b1;
    reset_release = $realtime;
  endtask

  // calibration, polled once a microsecond
  task automatic wait_calibration(output bit finished);
    finished = 0;
    cal_done_us = -1.0;
    while (since_reset_us() < real'(cal_limit_us)) begin
      #1000000;
      sample_codes();
      apb_read(STATUS, status);
      if (status[8] || status[20:16] != 0) begin
        finished = 1;
        if (status[8]) cal_done_us = since_reset_us();
        break;
      end
    end
  endtask

  task automatic run_until(input int until_us);
    while (since_reset_us() < real'(until_us)) begin
      #1000000;
      sample_codes();
    end
  endtask

  task automatic print_estimates();
    real direct, swapped, average;
    apb_read(FIRST_DIRECT, value);  direct = signed_ps(value);
    apb_read(FIRST_SWAPPED, value); swapped = signed_ps(value);
    apb_read(FIRST_AVERAGE, value); average = signed_ps(value);
    $display("estimate_direct_ps = %0.4f", direct);
    $display("estimate_swapped_ps = %0.4f", swapped);
    $display("estimate_ps = %0.4f", average);
    if (check_estimate && (average > expect_ps + tolerance_ps || average < expect_ps - tolerance_ps))
      reason = $sformatf("estimate %0.3f ps against %0.3f ps", average, expect_ps);
    if (check_phases && (direct > expect_direct_ps + tolerance_ps || direct < expect_direct_ps - tolerance_ps
                         || swapped > expect_swapped_ps + tolerance_ps
                         || swapped < expect_swapped_ps - tolerance_ps))
      reason = $sformatf("direct %0.3f and swapped %0.3f ps against %0.3f and %0.3f ps",
                         direct, swapped, expect_direct_ps, expect_swapped_ps);
  endtask

  // training from reset to run
  task automatic train(input bit must_run);
    bit finished;
    wait_calibration(finished);
    if (check_estimate || check_phases) print_estimates();
    apb_read(STATUS, status);
    if (status[8]) begin
      // S2: the codes must not move while the far end still sends 1100
      logic [5:0] tap1_held = tap1, dlev_held = dlev;
      logic [2:0] ctle_held = ctle;
      logic [4:0] tap2_held = tap2;
      run_until(int'(since_reset_us()) + wait_before_us);
      if (tap1 != tap1_held || tap2 != tap2_held || dlev != dlev_held || ctle != ctle_held)
        reason = "codes moved before PRBS7 was released";
      apb_read(STATUS, status);
      if (status[4:0] != STATE_WAIT_PRBS && reason == "")
        reason = $sformatf("state %0d while waiting for PRBS7", status[4:0]);
      // The far end changes pattern on a whole microsecond of simulation time, where a far end that ran
      // 1100 at a whole multiple of 100 ppm is back at the phase it started with.
      #(1000000 - $time % 1000000);
      pattern = 2'd0;
      run_until(int'(since_reset_us()) + release_delay_us);
      apb_write(CONTROL, 32'h1);
    end
    run_until(run_us);

    apb_read(STATUS, status);
    $display("ctle = %0d", ctle);
    $display("tap1 = %0d", tap1);
    $display("tap2 = %0d", tap2);
    $display("dlev = %0d", dlev);
    $display("trim = %0d", trim);
    // The codes may have moved in to stay at any time after the last sample outside, so the settle
    // time is the first sample inside. A settle time needs 200 us of run behind it, else the whole run
    // is reported.
    settle_index = settled_sample();
    settle_time = settle_index < samples ? sample_us[settle_index] : real'(run_us);
    if (real'(run_us) - settle_time < 200.0)
      $display("settle_us = %0d", run_us);
    else
      $display("settle_us = %0.1f", settle_time);
    $display("cal_done = %0d", status[8]);
    $display("cal_done_us = %0.1f", cal_done_us);
    $display("failed = %0d", status[20:16] != 0);
    $display("state = %0d", status[4:0]);
    apb_read(PRBS_ERRORS, value);
    $display("prbs_errors = %0d", value);
    if (must_run && value != 0 && reason == "") reason = $sformatf("%0d PRBS7 errors", value);
    apb_read(PRBS_BITS, value);
    $display("prbs_bits = %0d", value);
    if (must_run && value == 0 && reason == "") reason = "no PRBS7 bits checked";
    if (must_run && status[4:0] != STATE_RUN && reason == "")
      reason = $sformatf("state %0d, status %h", status[4:0], status);
    if (must_run && settle_time > 500.0 && reason == "")
      reason = $sformatf("settled at %0.1f us", settle_time);
    if (must_run && real'(run_us) - settle_time < 200.0 && reason == "")
      reason = "run too short to show settling";
    if (cal_done_us > 100.0 && reason == "")
      reason = $sformatf("calibration took %0.1f us", cal_done_us);
    if (status[21] && reason == "")
      reason = "the word FIFO overflowed";
  endtask

  task automatic report_case();
    if (clock_edges_while_held != 0 && reason == "")
      reason = $sformatf("%0d clk312 edges while the dividers were held", clock_edges_while_held);
    if (unready_resets != 0 && reason == "")
      reason = $sformatf("%0d divider resets with the word side out of reset", unready_resets);
    if (reason == "") $display("case %s = pass", display_name);
    else              $display("case %s = fail: %s", display_name, reason);
  endtask

  initial begin
    bit finished;
    reason = "";
    void'($value$plusargs("case=%s", case_name));
    display_name = case_name;
    void'($value$plusargs("name=%s", display_name));
    void'($value$plusargs("run_us=%d", run_us));
    void'($value$plusargs("release_delay_us=%d", release_delay_us));
    void'($value$plusargs("wait_before_us=%d", wait_before_us));
    void'($value$plusargs("cal_limit_us=%d", cal_limit_us));
    void'($value$plusargs("code_min=%d", code_min));
    void'($value$plusargs("code_max=%d", code_max));
    void'($value$plusargs("tolerance_ps=%f", tolerance_ps));
    if ($value$plusargs("expect_ps=%f", expect_ps)) check_estimate = 1;
    if ($value$plusargs("expect_direct_ps=%f", expect_direct_ps)
        && $value$plusargs("expect_swapped_ps=%f", expect_swapped_ps)) check_phases = 1;
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace_fd = $fopen(trace_file, "w");
      if (trace_fd == 0) $fatal(1, "cannot write %s", trace_file);
      $fdisplay(trace_fd, "time_us,ctle,tap1,tap2,dlev,trim");
    end
    if (run_us + 10 > MAX_SAMPLES) $fatal(1, "run_us above %0d", MAX_SAMPLES - 10);

    case (case_name)
      // interface cases of the model, lane and skew benches
      "train": begin
        pattern = 2'd1;
        reset_and_start();
        train(1'b0);
      end

      "calibrate": begin
        pattern = 2'd1;
        reset_and_start();
        wait_calibration(finished);
        apb_read(STATUS, status);
        print_estimates();
        $display("trim = %0d", trim);
        $display("cal_done = %0d", status[8]);
        $display("cal_done_us = %0.1f", cal_done_us);
        $display("failed = %0d", status[20:16] != 0);
      end

      // logic bench: training must reach run with zero errors
      "train_run", "late_pattern", "truncated_pulse": begin
        pattern = 2'd1;
        reset_and_start();
        train(1'b1);
        if (case_name == "truncated_pulse" && truncated_pulses == 0 && reason == "")
          reason = "no clk312 pulse was cut short";
        $display("truncated_pulses = %0d", truncated_pulses);
        report_case();
      end

      // logic bench: a restart from RUN goes through calibration and training again
      "restart": begin
        bit in_run = 0;
        pattern = 2'd1;
        reset_and_start();
        wait_calibration(finished);
        #(1000000 - $time % 1000000);
        pattern = 2'd0;
        run_until(int'(since_reset_us()) + release_delay_us);
        apb_write(CONTROL, 32'h1);
        while (!in_run && since_reset_us() < 300.0) begin
          run_until(int'(since_reset_us()) + 1);
          apb_read(STATUS, status);
          in_run = status[4:0] == STATE_RUN;
        end
        if (!in_run) begin
          reason = $sformatf("first training ended in state %0d", status[4:0]);
        end else begin
          // the far end goes back to 1100, and the same write clears the PRBS7 bit
          #(1000000 - $time % 1000000);
          pattern = 2'd1;
          apb_write(CONTROL, 32'h2);
          reset_release = $realtime;
          samples = 0;
          train(1'b1);
        end
        report_case();
      end

      // logic bench: calibration must succeed, return c and end on an allowed code
      "calibrate_check": begin
        pattern = 2'd1;
        reset_and_start();
        wait_calibration(finished);
        apb_read(STATUS, status);
        print_estimates();
        $display("trim = %0d", trim);
        $display("cal_done_us = %0.1f", cal_done_us);
        if (!status[8] && reason == "")
          reason = $sformatf("calibration did not finish, status %h", status);
        else if (status[20:16] != 0 && reason == "")
          reason = $sformatf("failure flags %b", status[20:16]);
        else if ((trim < code_min || trim > code_max) && reason == "")
          reason = $sformatf("trim %0d outside %0d to %0d", trim, code_min, code_max);
        else if (cal_done_us > 100.0 && reason == "")
          reason = $sformatf("calibration took %0.1f us", cal_done_us);
        report_case();
      end

      // logic bench: calibration must time out and report it
      "calibrate_fail", "calibrate_fail_prbs", "calibrate_fail_silent": begin
        pattern = case_name == "calibrate_fail_prbs" ? 2'd0 : case_name == "calibrate_fail_silent" ? 2'd2 : 2'd1;
        reset_and_start();
        wait_calibration(finished);
        apb_read(STATUS, status);
        $display("trim = %0d", trim);
        $display("status = %h", status);
        apb_read(BEAT_LOG, value);
        $display("rejected_length = %0d", value[7:0]);
        $display("rejected_pattern = %0d", value[15:8]);
        $display("window_changes = %0d", value[23:16]);
        if (status[8])
          reason = $sformatf("calibration reported success at trim %0d", trim);
        else if (status[20:16] == 0)
          reason = "no failure reported";
        report_case();
      end

      // logic bench: read and force of every code, refused accesses
      "registers": begin
        logic [31:0] forced, read_back;
        logic        error;
        pattern = 2'd1;
        reset_and_start();
        run_until(5);
        forced = {2'b0, 6'd45, 3'b0, 5'd19, 2'b0, 6'd37, 4'd11, 1'b0, 3'd6};
        apb_write(FORCE_VALUE, forced);
        apb_write(FORCE_ENABLE, 32'h1F);
        apb_read(CODES, read_back);
        if (read_back[29:0] != forced[29:0])
          reason = $sformatf("codes read %h with %h forced", read_back, forced);
        else if (ctle != 3'd6 || trim != 4'd11 || tap1 != 6'd37 || tap2 != 5'd19 || dlev != 6'd45)
          reason = "forced codes did not reach the outputs";
        apb_write(FORCE_ENABLE, 32'h0);
        apb_read(CODES, read_back);
        if (reason == "" && (read_back[2:0] != 3'd4 || read_back[13:8] != 6'd0 || read_back[29:24] != 6'd32))
          reason = $sformatf("codes read %h after the force was released", read_back);
        apb_access(1'b1, STATUS, 32'hFFFF_FFFF, read_back, error);
        if (reason == "" && !error) reason = "a write to the status register was accepted";
        apb_access(1'b0, 8'hFC, 32'h0, read_back, error);
        if (reason == "" && !error) reason = "a read of an unmapped address was accepted";
        apb_access(1'b0, CONTROL, 32'h0, read_back, error);
        if (reason == "" && error) reason = "a read of the control register was refused";
        report_case();
      end

      // logic bench: the settle rule on traces with known answers
      "settle_rule": begin
        int expected [4] = '{29, 0, 61, 12};
        for (int trace = 0; trace < 4; trace++) begin
          samples = 100;
          for (int k = 0; k < samples; k++) begin
            for (int c = 0; c < 5; c++) code_value[k][c] = 6'd20;
            case (trace)
              // tap1 climbs to 20 and comes within one code at sample 29
              0: code_value[k][1] = k < 30 ? 6'(k * 2 / 3) : 6'd20;
              // dither of one code either way never leaves the band
              1: code_value[k][3] = 6'd20 + 6'(k % 3) - 6'd1;
              // trim jumps by two at sample 60, then back, the final value at 20
              2: code_value[k][4] = k == 60 ? 6'd22 : 6'd20;
              // ctle two codes low before sample 12, final code 21 with dither down to 20
              3: code_value[k][0] = k < 12 ? 6'd19 : 6'd21 - 6'(k % 2);
            endcase
          end
          // the last sample sets the final values
          code_value[samples - 1][3] = 6'd20;
          code_value[samples - 1][0] = trace == 3 ? 6'd21 : 6'd20;
          if (settled_sample() != expected[trace] && reason == "")
            reason = $sformatf("trace %0d settled at sample %0d, expected %0d", trace, settled_sample(),
                               expected[trace]);
        end
        samples = 0;
        report_case();
      end

      default: $fatal(1, "unknown case %s", case_name);
    endcase

    if (trace_fd != 0) $fclose(trace_fd);
    $finish;
  end
endmodule

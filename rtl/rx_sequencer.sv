// Start-up sequencer and skew calibration on clk_ref.
// After reset the dividers are held and released, then the skew is measured with the swap off and on
// and the trim stepped until the averaged estimate is small or changes sign between neighbouring
// codes. The sequencer then waits for software to say that the far end sends PRBS7, adapts until the
// PRBS7 checker runs clean, and stays in RUN. Every time-out ends in its own failure state.
module rx_sequencer #(
  parameter logic [3:0] TRIM_RESET     = 4'd8,
  parameter int         STEP_NOMINAL   = 20,      // 0.5 ps in LSB of 100 ps / 4096
  parameter int         STEP_MIN       = 8,
  parameter int         STEP_MAX       = 64,
  parameter int         STOP_LSB       = 16,      // below 0.4 ps
  parameter int         ITERATIONS     = 6,
  parameter int         HOLD_CYCLES    = 32,
  parameter int         SETTLE_WORDS   = 16,
  parameter int         CLOCK_TIMEOUT  = 1024,
  parameter int         WAIT_TIMEOUT   = 31250,   // 200 us
  parameter int         ADAPT_MIN      = 3125,    // 20 us
  parameter int         ADAPT_TIMEOUT  = 46875,   // 300 us
  parameter int         CLEAN_WORDS    = 1024
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        prbs_release,

  // data path
  input  logic        data_valid,
  output logic        word_run,
  output logic        div_rst_n,
  output logic        swap,
  output logic [3:0]  trim,
  output logic        lms_clear,
  output logic        lms_enable,
  output logic        prbs_clear,
  input  logic [15:0] prbs_clean_words,

  // window counters
  output logic        measure_start,
  input  logic        measure_done,
  input  logic        measure_ok,
  input  logic [17:0] count_a,
  input  logic [17:0] count_b,

  // status
  output logic [4:0]  state_code,
  output logic        cal_done,
  output logic        fail_clock,
  output logic        fail_measure,
  output logic        fail_converge,
  output logic        fail_wait,
  output logic        fail_adapt,
  output logic [2:0]  iterations,
  output logic signed [15:0] first_direct,
  output logic signed [15:0] first_swapped,
  output logic signed [15:0] first_estimate,
  output logic signed [15:0] last_direct,
  output logic signed [15:0] last_swapped,
  output logic signed [15:0] last_estimate
);
  typedef enum logic [4:0] {
    S_RESET         = 5'd0,
    S_HOLD          = 5'd1,
    S_RESTART       = 5'd2,
    S_MEASURE       = 5'd3,
    S_ESTIMATE      = 5'd4,
    S_STEP          = 5'd5,
    S_MOVE          = 5'd6,
    S_WAIT_PRBS     = 5'd7,
    S_ADAPT         = 5'd8,
    S_RUN           = 5'd9,
    S_FAIL_CLOCK    = 5'd16,
    S_FAIL_MEASURE  = 5'd17,
    S_FAIL_CONVERGE = 5'd18,
    S_FAIL_WAIT     = 5'd19,
    S_FAIL_ADAPT    = 5'd20
  } state_t;

  // where a divider hold leads
  typedef enum logic [1:0] {
    AFTER_MEASURE, AFTER_CALIBRATED, AFTER_FAILED
  } after_hold_t;

  state_t      state;
  after_hold_t after_hold;
  logic [16:0] timer;
  logic [4:0]  settled_words;
  logic        swap_next;
  logic [3:0]  trim_next;

  // trim loop
  logic [3:0]         previous_code, best_code;
  logic signed [15:0] previous_estimate;
  logic [15:0]        best_magnitude;
  logic signed [15:0] step;
  logic               dividing;

  // divider
  logic               divide_start, divide_done;
  logic signed [31:0] divide_numerator, divide_denominator, divide_quotient;

  rx_divide #(.WIDTH(32)) divider (
    .clk(clk), .rst_n(rst_n), .start(divide_start),
    .numerator(divide_numerator), .denominator(divide_denominator),
    .done(divide_done), .quotient(divide_quotient)
  );

  // helpers
  function automatic logic [15:0] magnitude(logic signed [15:0] value);
    return value < 0 ? 16'(-value) : 16'(value);
  endfunction

  logic signed [15:0] average;
  logic signed [16:0] estimate_sum;
  logic signed [15:0] clamped_step;
  logic signed [15:0] move;
  logic signed [5:0]  moved_code;
  logic [3:0]         new_code;

  assign estimate_sum = 17'(last_direct) + 17'(last_swapped);
  assign average      = 16'(estimate_sum >>> 1);

  // a measured step of the wrong sign or size is taken as noise and bounded
  always_comb begin
    clamped_step = 16'(divide_quotient);
    if (divide_quotient < 32'(STEP_MIN))
      clamped_step = 16'(STEP_MIN);
    else if (divide_quotient > 32'(STEP_MAX))
      clamped_step = 16'(STEP_MAX);
  end

  always_comb begin
    move = 16'(divide_quotient);
    if (move == 0)
      move = last_estimate < 0 ? -16'sd1 : 16'sd1;
    moved_code = $signed({2'b00, trim}) - 6'(move);
    if (move > 16'sd15)
      new_code = 4'd0;
    else if (move < -16'sd15)
      new_code = 4'd15;
    else if (moved_code < 0)
      new_code = 4'd0;
    else if (moved_code > 6'sd15)
      new_code = 4'd15;
    else
      new_code = moved_code[3:0];
  end

  assign state_code = state;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state             <= S_RESET;
      after_hold        <= AFTER_MEASURE;
      timer             <= '0;
      settled_words     <= '0;
      word_run          <= 1'b0;
      div_rst_n         <= 1'b0;
      swap              <= 1'b0;
      trim              <= TRIM_RESET;
      swap_next         <= 1'b0;
      trim_next         <= TRIM_RESET;
      lms_clear         <= 1'b1;
      lms_enable        <= 1'b0;
      prbs_clear        <= 1'b1;
      measure_start     <= 1'b0;
      divide_start      <= 1'b0;
      divide_numerator  <= '0;
      divide_denominator <= 32'sd1;
      dividing          <= 1'b0;
      cal_done          <= 1'b0;
      fail_clock        <= 1'b0;
      fail_measure      <= 1'b0;
      fail_converge     <= 1'b0;
      fail_wait         <= 1'b0;
      fail_adapt        <= 1'b0;
      iterations        <= '0;
      previous_code     <= TRIM_RESET;
      previous_estimate <= '0;
      best_code         <= TRIM_RESET;
      best_magnitude    <= 16'hFFFF;
      step              <= 16'(STEP_NOMINAL);
      first_direct      <= '0;
      first_swapped     <= '0;
      first_estimate    <= '0;
      last_direct       <= '0;
      last_swapped      <= '0;
      last_estimate     <= '0;
    end else if (restart) begin
      // HOLD stops the dividers two cycles after the word side is in reset
      state         <= S_RESET;
      timer         <= '0;
      word_run      <= 1'b0;
      lms_clear     <= 1'b1;
      lms_enable    <= 1'b0;
      prbs_clear    <= 1'b1;
      measure_start <= 1'b0;
      divide_start  <= 1'b0;
      dividing      <= 1'b0;
      cal_done      <= 1'b0;
      fail_clock    <= 1'b0;
      fail_measure  <= 1'b0;
      fail_converge <= 1'b0;
      fail_wait     <= 1'b0;
      fail_adapt    <= 1'b0;
    end else begin
      measure_start <= 1'b0;
      divide_start  <= 1'b0;
      prbs_clear    <= 1'b0;
      timer         <= timer + 1'b1;

      case (state)
        S_RESET: begin
          lms_clear      <= 1'b1;
          iterations     <= '0;
          best_code      <= TRIM_RESET;
          best_magnitude <= 16'hFFFF;
          step           <= 16'(STEP_NOMINAL);
          swap_next      <= 1'b0;
          trim_next      <= TRIM_RESET;
          after_hold     <= AFTER_MEASURE;
          timer          <= '0;
          state          <= S_HOLD;
        end

        // The word side goes into reset two cycles before the dividers stop, and the swap and trim
        // change only while the dividers are held, so a clock pulse cut short here reaches no register.
        S_HOLD: begin
          word_run <= 1'b0;
          if (timer == 17'd2)
            div_rst_n <= 1'b0;
          if (timer == 17'd4) begin
            swap <= swap_next;
            trim <= trim_next;
          end
          if (timer == 17'(HOLD_CYCLES)) begin
            div_rst_n     <= 1'b1;
            word_run      <= 1'b1;
            settled_words <= '0;
            timer         <= '0;
            state         <= S_RESTART;
          end
        end

        S_RESTART: begin
          if (data_valid)
            settled_words <= settled_words + 1'b1;
          if (settled_words == 5'(SETTLE_WORDS)) begin
            timer <= '0;
            case (after_hold)
              AFTER_MEASURE: begin
                measure_start <= 1'b1;
                state         <= S_MEASURE;
              end
              AFTER_CALIBRATED: begin
                cal_done <= 1'b1;
                state    <= S_WAIT_PRBS;
              end
              default: begin
                fail_converge <= 1'b1;
                state         <= S_FAIL_CONVERGE;
              end
            endcase
          end else if (timer == 17'(CLOCK_TIMEOUT)) begin
            fail_clock <= 1'b1;
            state      <= S_FAIL_CLOCK;
          end
        end

        // skew = (T/2) (NA - NB) / (NA + NB), in LSB of (T/2) / 4096
        S_MEASURE: begin
          if (measure_done) begin
            if (measure_ok) begin
              divide_numerator   <= 32'($signed({14'b0, count_a}) - $signed({14'b0, count_b})) <<< 12;
              divide_denominator <= 32'(count_a) + 32'(count_b);
              divide_start       <= 1'b1;
              dividing           <= 1'b1;
              state              <= S_ESTIMATE;
            end else begin
              fail_measure <= 1'b1;
              state        <= S_FAIL_MEASURE;
            end
          end
        end

        S_ESTIMATE: begin
          if (dividing && divide_done) begin
            dividing <= 1'b0;
            if (!swap) begin
              last_direct <= 16'(divide_quotient);
              swap_next   <= 1'b1;
              trim_next   <= trim;
              after_hold  <= AFTER_MEASURE;
              timer       <= '0;
              state       <= S_HOLD;
            end else begin
              last_swapped <= 16'(divide_quotient);
            end
          end else if (!dividing) begin
            // both phases measured at this code
            last_estimate <= average;
            if (iterations == '0) begin
              first_direct   <= last_direct;
              first_swapped  <= last_swapped;
              first_estimate <= average;
            end
            if (magnitude(average) < best_magnitude) begin
              best_magnitude <= magnitude(average);
              best_code      <= trim;
            end
            iterations <= iterations + 1'b1;
            swap_next  <= 1'b0;
            timer      <= '0;
            state      <= S_HOLD;

            if (magnitude(average) <= 16'(STOP_LSB)) begin
              trim_next  <= trim;
              after_hold <= AFTER_CALIBRATED;
            end else if (iterations != '0 && (trim == previous_code + 1'b1 || previous_code == trim + 1'b1)
                         && (average < 0) != (previous_estimate < 0)) begin
              trim_next  <= magnitude(average) <= magnitude(previous_estimate) ? trim : previous_code;
              after_hold <= AFTER_CALIBRATED;
            end else if (iterations == 3'(ITERATIONS - 1)) begin
              trim_next  <= magnitude(average) < best_magnitude ? trim : best_code;
              after_hold <= AFTER_FAILED;
            end else begin
              // measure the step of the last move, then move by estimate / step
              state <= S_STEP;
              if (iterations != '0) begin
                divide_numerator   <= 32'(average) - 32'(previous_estimate);
                divide_denominator <= 32'($signed({1'b0, trim})) - 32'($signed({1'b0, previous_code}));
                divide_start       <= 1'b1;
                dividing           <= 1'b1;
              end
            end
          end
        end

        S_STEP: begin
          if (!dividing || divide_done) begin
            if (dividing)
              step <= clamped_step;
            dividing           <= 1'b1;
            divide_numerator   <= 32'(last_estimate);
            divide_denominator <= dividing ? 32'(clamped_step) : 32'(step);
            divide_start       <= 1'b1;
            state              <= S_MOVE;
          end
        end

        S_MOVE: begin
          if (divide_done) begin
            dividing          <= 1'b0;
            previous_code     <= trim;
            previous_estimate <= last_estimate;
            trim_next         <= new_code;
            swap_next         <= 1'b0;
            timer             <= '0;
            state             <= S_HOLD;
            if (new_code == trim)
              after_hold <= AFTER_FAILED;
            else
              after_hold <= AFTER_MEASURE;
          end
        end

        S_WAIT_PRBS: begin
          if (prbs_release) begin
            lms_clear  <= 1'b0;
            lms_enable <= 1'b1;
            prbs_clear <= 1'b1;
            timer      <= '0;
            state      <= S_ADAPT;
          end else if (timer == 17'(WAIT_TIMEOUT)) begin
            fail_wait <= 1'b1;
            state     <= S_FAIL_WAIT;
          end
        end

        S_ADAPT: begin
          if (timer >= 17'(ADAPT_MIN) && prbs_clean_words >= 16'(CLEAN_WORDS)) begin
            prbs_clear <= 1'b1;
            state      <= S_RUN;
          end else if (timer == 17'(ADAPT_TIMEOUT)) begin
            fail_adapt <= 1'b1;
            state      <= S_FAIL_ADAPT;
          end
        end

        S_RUN: begin
          timer <= timer;
        end

        default: begin
          // failure states hold until restart
          timer      <= timer;
          lms_enable <= 1'b0;
        end
      endcase
    end
endmodule

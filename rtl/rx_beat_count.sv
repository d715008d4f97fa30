// Window counters for the skew measurement.
// With 1100 slightly off frequency every clock period holds one data edge, in window A (phase 0 sample
// to the next phase 180 sample) or in window B (phase 180 to the next phase 0). Each word moves a
// hysteresis state between A and B, and a change from A to B closes a beat. The A and B counts of four
// beats are returned, each accepted only if its length fits 100 to 300 ppm and its samples alternated
// as 1100 makes them, in nearly every word and with few breaks.
module rx_beat_count #(
  parameter int BEAT_MIN_WORDS = 104,
  parameter int BEAT_MAX_WORDS = 313,
  parameter int BEATS          = 4,
  parameter int TIMEOUT_WORDS  = 4096
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        swap,          // phase 0 samples at even word positions
  input  logic [63:0] data,
  input  logic        data_valid,
  output logic        done,          // one cycle, ok low on a time-out
  output logic        ok,
  output logic [17:0] count_a,
  output logic [17:0] count_b,
  output logic [7:0]  changes,       // hysteresis changes since start, saturating
  output logic [7:0]  rejected_length,
  output logic [7:0]  rejected_pattern
);
  // per-word counts
  logic        previous, previous_even, previous_repeat;
  logic [64:0] stream;
  logic [31:0] odd_repeat, even_repeat, phase0_repeat, phase180_repeat;
  logic [5:0]  toggles_even, toggles_odd, repeats, repeat_runs;
  logic [5:0]  word_a, word_b;

  assign stream = {data, previous};

  // successive samples of one phase must differ under 1100
  always_comb
    for (int i = 0; i < 32; i++) begin
      odd_repeat[i]  = stream[2 * i + 2] == stream[2 * i];
      even_repeat[i] = stream[2 * i + 1] == (i == 0 ? previous_even : stream[2 * i - 1]);
    end

  assign phase0_repeat   = swap ? even_repeat : odd_repeat;
  assign phase180_repeat = swap ? odd_repeat : even_repeat;

  always_comb begin
    toggles_even = '0;
    toggles_odd  = '0;
    repeats      = '0;
    repeat_runs  = '0;
    for (int i = 0; i < 64; i += 2) begin
      toggles_even = toggles_even + 6'(stream[i + 1] ^ stream[i]);
      toggles_odd  = toggles_odd + 6'(stream[i + 2] ^ stream[i + 1]);
    end
    for (int i = 0; i < 32; i++) begin
      repeats     = repeats + 6'(phase0_repeat[i]);
      repeat_runs = repeat_runs
                  + 6'(phase180_repeat[i] && !(i == 0 ? previous_repeat : phase180_repeat[i - 1]));
    end
  end

  // Toggle i compares stream bits i and i+1, that is data[i-1] and data[i]. With the swap off the phase 0
  // samples are the odd data bits, so the even toggles open with a phase 0 sample and belong to window A.
  assign word_a = swap ? toggles_odd : toggles_even;
  assign word_b = swap ? toggles_even : toggles_odd;

  // hysteresis state and beats
  typedef enum logic [1:0] {IDLE, SEEK, COUNT} phase_t;
  phase_t      phase;
  logic        in_a, state_known;
  logic        to_a, to_b, closes_beat;
  logic [12:0] words;
  logic [9:0]  beat_words, beat_bad_words;
  logic [13:0] beat_runs;
  logic [13:0] beat_a, beat_b;
  logic [5:0]  last_b, open_a, open_last_b;
  logic [17:0] closed_a, closed_b;
  logic [2:0]  beats;
  logic        beat_ok, length_ok, pattern_ok;

  assign to_a        = word_a >= word_b + 6'd16;
  assign to_b        = word_b >= word_a + 6'd16;
  assign closes_beat = state_known && in_a && to_b;
  assign length_ok   = beat_words >= 10'(BEAT_MIN_WORDS) && beat_words <= 10'(BEAT_MAX_WORDS);

  // A clean edge breaks the alternation of one phase in a single run, however long an offset makes it,
  // and random jitter splits that run into many, about 13 a beat per ps rms. At most three runs in eight
  // words keeps jitter below about 4 ps rms. We count at phase 180, whose crossing lies mid-beat, because
  // runs at phase 0 are shared between two beats wherever the hysteresis closed them, and a limit on them
  // would pick beats by their counts.
  assign pattern_ok  = {beat_bad_words, 3'b000} <= 13'(beat_words)
                    && {beat_runs, 3'b000} <= 17'(beat_words) * 17'd3;
  assign beat_ok     = length_ok && pattern_ok;

  // A beat closes at a word boundary, while the edge crossed phase 0 inside that word or the one
  // before. We move both ends of the beat to the crossing, which leaves the A periods before it in the
  // closing word and the B periods after it in the word before, so the count spans whole drift periods.
  assign closed_a = 18'(beat_a) + 18'(word_a) - 18'(open_a);
  assign closed_b = 18'(beat_b) + 18'(open_last_b) - 18'(last_b);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase          <= IDLE;
      previous       <= 1'b0;
      previous_even  <= 1'b0;
      previous_repeat <= 1'b0;
      in_a           <= 1'b0;
      state_known    <= 1'b0;
      words          <= '0;
      beat_words     <= '0;
      beat_bad_words <= '0;
      beat_runs      <= '0;
      beat_a         <= '0;
      beat_b         <= '0;
      last_b         <= '0;
      open_a         <= '0;
      open_last_b    <= '0;
      beats          <= '0;
      count_a        <= '0;
      count_b        <= '0;
      changes        <= '0;
      rejected_length  <= '0;
      rejected_pattern <= '0;
      done           <= 1'b0;
      ok             <= 1'b0;
    end else begin
      done <= 1'b0;
      if (data_valid) begin
        previous      <= data[63];
        previous_even <= data[62];
        previous_repeat <= phase180_repeat[31];
      end

      if (start) begin
        phase       <= SEEK;
        state_known <= 1'b0;
        words       <= '0;
        beats       <= '0;
        count_a     <= '0;
        count_b     <= '0;
        changes     <= '0;
        rejected_length  <= '0;
        rejected_pattern <= '0;
        ok          <= 1'b0;
      end else if (phase != IDLE && data_valid) begin
        words  <= words + 1'b1;
        last_b <= word_b;
        if (to_a || to_b) begin
          in_a        <= to_a;
          state_known <= 1'b1;
          if (state_known && in_a != to_a && changes != '1)
            changes <= changes + 1'b1;
        end

        // the word that closes a beat opens the next one
        if (closes_beat) begin
          open_a         <= word_a;
          open_last_b    <= last_b;
          beat_words     <= 10'd1;
          beat_bad_words <= 10'(repeats > 6'd4);
          beat_runs      <= 14'(repeat_runs);
          beat_a         <= 14'(word_a);
          beat_b         <= 14'(word_b);
        end else if (beat_words != 10'h3FF) begin
          beat_words     <= beat_words + 1'b1;
          beat_bad_words <= beat_bad_words + 10'(repeats > 6'd4);
          beat_runs      <= beat_runs + 14'(repeat_runs);
          beat_a         <= beat_a + 14'(word_a);
          beat_b         <= beat_b + 14'(word_b);
        end

        if (phase == COUNT && closes_beat && !length_ok && rejected_length != '1)
          rejected_length <= rejected_length + 1'b1;
        if (phase == COUNT && closes_beat && length_ok && !pattern_ok && rejected_pattern != '1)
          rejected_pattern <= rejected_pattern + 1'b1;

        if (phase == SEEK && closes_beat) begin
          phase <= COUNT;
        end else if (phase == COUNT && closes_beat && beat_ok) begin
          count_a <= count_a + closed_a;
          count_b <= count_b + closed_b;
          beats   <= beats + 1'b1;
          if (beats == 3'(BEATS - 1)) begin
            phase <= IDLE;
            done  <= 1'b1;
            ok    <= 1'b1;
          end
        end

        if (words == 13'(TIMEOUT_WORDS - 1) && !(phase == COUNT && closes_beat && beat_ok
                                                 && beats == 3'(BEATS - 1))) begin
          phase     <= IDLE;
          done      <= 1'b1;
        end
      end
    end
endmodule

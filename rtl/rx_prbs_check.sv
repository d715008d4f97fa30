// PRBS7 checker
// Each bit is checked against its own history (x^7 + x^6 + 1), so the checker needs no alignment and
// a single wrong bit counts three times.
module rx_prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic [63:0] data,
  input  logic        data_valid,
  output logic [31:0] errors,
  output logic [31:0] bits,
  output logic [15:0] clean_words   // words in a row without a mismatch, saturating
);
  logic [6:0]  history;
  logic        history_valid;
  logic [70:0] stream;
  logic [63:0] mismatch;
  logic [6:0]  mismatch_count;

  assign stream = {data, history};

  always_comb begin
    mismatch_count = '0;
    for (int i = 0; i < 64; i++) begin
      mismatch[i]    = stream[i + 7] ^ stream[i + 1] ^ stream[i];
      mismatch_count = mismatch_count + 7'(mismatch[i]);
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history       <= '0;
      history_valid <= 1'b0;
      errors        <= '0;
      bits          <= '0;
      clean_words   <= '0;
    end else if (clear) begin
      history_valid <= 1'b0;
      errors        <= '0;
      bits          <= '0;
      clean_words   <= '0;
    end else if (data_valid) begin
      history       <= data[63:57];
      history_valid <= 1'b1;
      if (history_valid) begin
        errors      <= (errors > 32'hFFFF_FFFF - 32'd64) ? 32'hFFFF_FFFF : errors + 32'(mismatch_count);
        bits        <= (bits > 32'hFFFF_FFFF - 32'd64) ? 32'hFFFF_FFFF : bits + 32'd64;
        clean_words <= (mismatch_count != 0) ? '0 : (clean_words == 16'hFFFF) ? clean_words : clean_words + 1'b1;
      end
    end
endmodule

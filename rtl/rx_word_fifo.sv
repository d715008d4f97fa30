// 2:1 word step and dual-clock FIFO from clk312 to clk_ref.
// Pairs of 32-bit words with their error bits are written as one 72-bit entry on clk312 and read on
// clk_ref, with gray-coded pointers crossing through two-stage synchronisers. The write side is held
// in reset while word_run is low and leaves reset on clk312 edges only, so a clock pulse cut short by
// the divider reset cannot disturb it.
module rx_word_fifo #(
  parameter int DEPTH_LOG2 = 3
) (
  input  logic        clk312,
  input  logic [31:0] word,
  input  logic [3:0]  err,

  input  logic        clk_ref,
  input  logic        rst_ref_n,
  input  logic        word_run,      // from clk_ref, low holds both sides
  output logic [63:0] data,
  output logic [7:0]  data_err,
  output logic        data_valid,
  output logic        overflow       // sticky, on clk_ref
);
  localparam int DEPTH = 1 << DEPTH_LOG2;

  typedef logic [DEPTH_LOG2:0] pointer_t;

  function automatic pointer_t to_gray(pointer_t value);
    return value ^ (value >> 1);
  endfunction

  // write side
  logic        write_rst_n;
  logic        pair_high;
  logic [31:0] low_word;
  logic [3:0]  low_err;
  pointer_t    write_ptr, write_gray, read_gray_sync;
  pointer_t    read_ptr, read_gray, write_gray_sync;
  logic        write_full, write_overflow;
  logic [71:0] memory [DEPTH];

  rx_reset_sync write_reset (
    .clk(clk312), .rst_n(rst_ref_n & word_run), .rst_sync_n(write_rst_n)
  );

  rx_sync #(.WIDTH(DEPTH_LOG2 + 1)) read_to_write (
    .clk(clk312), .rst_n(write_rst_n), .d(read_gray), .q(read_gray_sync)
  );

  assign write_full = write_gray == {~read_gray_sync[DEPTH_LOG2:DEPTH_LOG2-1],
                                     read_gray_sync[DEPTH_LOG2-2:0]};

  always_ff @(posedge clk312 or negedge write_rst_n)
    if (!write_rst_n) begin
      pair_high      <= 1'b0;
      low_word       <= '0;
      low_err        <= '0;
      write_ptr      <= '0;
      write_gray     <= '0;
      write_overflow <= 1'b0;
    end else begin
      pair_high <= !pair_high;
      if (!pair_high) begin
        low_word <= word;
        low_err  <= err;
      end else if (write_full) begin
        write_overflow <= 1'b1;
      end else begin
        write_ptr  <= write_ptr + 1'b1;
        write_gray <= to_gray(write_ptr + 1'b1);
      end
    end

  // entries carry no reset; pair_high is low in reset
  always_ff @(posedge clk312)
    if (pair_high && !write_full)
      memory[write_ptr[DEPTH_LOG2-1:0]] <= {err, low_err, word, low_word};

  // read side
  logic     read_rst_n, overflow_sync;

  assign read_rst_n = rst_ref_n;

  rx_sync #(.WIDTH(DEPTH_LOG2 + 2)) write_to_read (
    .clk(clk_ref), .rst_n(read_rst_n),
    .d({write_overflow, write_gray}), .q({overflow_sync, write_gray_sync})
  );

  always_ff @(posedge clk_ref or negedge read_rst_n)
    if (!read_rst_n) begin
      read_ptr   <= '0;
      read_gray  <= '0;
      data       <= '0;
      data_err   <= '0;
      data_valid <= 1'b0;
      overflow   <= 1'b0;
    end else if (!word_run) begin
      read_ptr   <= '0;
      read_gray  <= '0;
      data_valid <= 1'b0;
    end else begin
      data_valid <= 1'b0;
      if (overflow_sync)
        overflow <= 1'b1;
      if (read_gray != write_gray_sync) begin
        {data_err, data} <= memory[read_ptr[DEPTH_LOG2-1:0]];
        data_valid       <= 1'b1;
        read_ptr         <= read_ptr + 1'b1;
        read_gray        <= to_gray(read_ptr + 1'b1);
      end
    end
endmodule

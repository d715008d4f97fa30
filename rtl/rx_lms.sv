// Sign-sign LMS for the DFE taps, the error threshold and the CTLE.
// Every error sample whose data bit is 1 votes sgn(e) for dlev and sgn(e) d(n-k) for tap k and, with
// k = 3, for the CTLE. The votes of a word are integrated, and a code steps by one when its integrator
// passes its limit, after which the integrator restarts from zero.
module rx_lms #(
  parameter int DLEV_LIMIT = 128,
  parameter int TAP_LIMIT  = 256,
  parameter int CTLE_LIMIT = 2048,
  parameter logic [2:0] CTLE_RESET = 3'd4,
  parameter logic [5:0] DLEV_RESET = 6'd32
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,         // back to the reset codes
  input  logic        enable,
  input  logic [63:0] data,
  input  logic [7:0]  data_err,      // data_err[k] belongs to data[8k+1]
  input  logic        data_valid,
  output logic [2:0]  ctle,
  output logic [5:0]  tap1,
  output logic [4:0]  tap2,
  output logic [5:0]  dlev
);
  logic [2:0]  previous;             // data[63:61] of the last word
  logic [66:0] stream;
  logic signed [4:0] vote_dlev, vote_tap1, vote_tap2, vote_ctle;

  assign stream = {data, previous};

  // data[i] is stream[i+3]
  always_comb begin
    vote_dlev = '0;
    vote_tap1 = '0;
    vote_tap2 = '0;
    vote_ctle = '0;
    for (int k = 0; k < 8; k++)
      if (stream[8*k + 4]) begin
        vote_dlev = vote_dlev + (data_err[k] ? 5'sd1 : -5'sd1);
        vote_tap1 = vote_tap1 + ((data_err[k] == stream[8*k + 3]) ? 5'sd1 : -5'sd1);
        vote_tap2 = vote_tap2 + ((data_err[k] == stream[8*k + 2]) ? 5'sd1 : -5'sd1);
        vote_ctle = vote_ctle + ((data_err[k] == stream[8*k + 1]) ? 5'sd1 : -5'sd1);
      end
  end

  logic signed [12:0] sum_dlev, sum_tap1, sum_tap2, sum_ctle;
  logic signed [12:0] next_dlev, next_tap1, next_tap2, next_ctle;

  assign next_dlev = sum_dlev + 13'(vote_dlev);
  assign next_tap1 = sum_tap1 + 13'(vote_tap1);
  assign next_tap2 = sum_tap2 + 13'(vote_tap2);
  assign next_ctle = sum_ctle + 13'(vote_ctle);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous <= '0;
      sum_dlev <= '0;
      sum_tap1 <= '0;
      sum_tap2 <= '0;
      sum_ctle <= '0;
      ctle     <= CTLE_RESET;
      tap1     <= '0;
      tap2     <= '0;
      dlev     <= DLEV_RESET;
    end else if (clear) begin
      sum_dlev <= '0;
      sum_tap1 <= '0;
      sum_tap2 <= '0;
      sum_ctle <= '0;
      ctle     <= CTLE_RESET;
      tap1     <= '0;
      tap2     <= '0;
      dlev     <= DLEV_RESET;
    end else if (data_valid) begin
      previous <= data[63:61];
      if (enable) begin
        // dlev
        if (next_dlev >= 13'(DLEV_LIMIT)) begin
          sum_dlev <= '0;
          if (dlev != '1) dlev <= dlev + 1'b1;
        end else if (next_dlev <= -13'(DLEV_LIMIT)) begin
          sum_dlev <= '0;
          if (dlev != '0) dlev <= dlev - 1'b1;
        end else begin
          sum_dlev <= next_dlev;
        end

        // tap 1
        if (next_tap1 >= 13'(TAP_LIMIT)) begin
          sum_tap1 <= '0;
          if (tap1 != '1) tap1 <= tap1 + 1'b1;
        end else if (next_tap1 <= -13'(TAP_LIMIT)) begin
          sum_tap1 <= '0;
          if (tap1 != '0) tap1 <= tap1 - 1'b1;
        end else begin
          sum_tap1 <= next_tap1;
        end

        // tap 2
        if (next_tap2 >= 13'(TAP_LIMIT)) begin
          sum_tap2 <= '0;
          if (tap2 != '1) tap2 <= tap2 + 1'b1;
        end else if (next_tap2 <= -13'(TAP_LIMIT)) begin
          sum_tap2 <= '0;
          if (tap2 != '0) tap2 <= tap2 - 1'b1;
        end else begin
          sum_tap2 <= next_tap2;
        end

        // CTLE
        if (next_ctle >= 13'(CTLE_LIMIT)) begin
          sum_ctle <= '0;
          if (ctle != '1) ctle <= ctle + 1'b1;
        end else if (next_ctle <= -13'(CTLE_LIMIT)) begin
          sum_ctle <= '0;
          if (ctle != '0) ctle <= ctle - 1'b1;
        end else begin
          sum_ctle <= next_ctle;
        end
      end
    end
endmodule

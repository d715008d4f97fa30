// Sequential signed division, rounded to nearest, one quotient bit a cycle
module rx_divide #(
  parameter int WIDTH = 32
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    start,
  input  logic signed [WIDTH-1:0] numerator,
  input  logic signed [WIDTH-1:0] denominator,   // must not be zero
  output logic                    done,
  output logic signed [WIDTH-1:0] quotient
);
  // round half away from zero: (2|n| + |d|) / (2|d|)
  logic [WIDTH+1:0] remainder, divisor, dividend;
  logic [WIDTH+1:0] trial;
  logic [$clog2(WIDTH+3)-1:0] step;
  logic             negative;
  logic             busy;

  assign trial = {remainder[WIDTH:0], dividend[WIDTH+1]} - divisor;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      divisor   <= '0;
      dividend  <= '0;
      step      <= '0;
      negative  <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
      quotient  <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= '0;
        dividend  <= {1'b0, (numerator < 0 ? -numerator : numerator), 1'b0}
                     + {2'b00, (denominator < 0 ? -denominator : denominator)};
        divisor   <= {1'b0, (denominator < 0 ? -denominator : denominator), 1'b0};
        negative  <= (numerator < 0) != (denominator < 0);
        step      <= '0;
        busy      <= 1'b1;
      end else if (busy) begin
        dividend <= {dividend[WIDTH:0], ~trial[WIDTH+1]};
        remainder <= trial[WIDTH+1] ? {remainder[WIDTH:0], dividend[WIDTH+1]} : trial;
        step     <= step + 1'b1;
        if (step == ($clog2(WIDTH+3))'(WIDTH + 1)) begin
          busy     <= 1'b0;
          done     <= 1'b1;
          quotient <= negative ? -WIDTH'({dividend[WIDTH:0], ~trial[WIDTH+1]})
                               : WIDTH'({dividend[WIDTH:0], ~trial[WIDTH+1]});
        end
      end
    end
endmodule

// APB register block on clk_ref
module rx_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // control
  output logic        prbs_release,
  output logic        restart,
  output logic [4:0]  force_enable,   // ctle, trim, tap1, tap2, dlev
  output logic [31:0] force_value,

  // status
  input  logic [31:0] status,
  input  logic [31:0] codes,
  input  logic [15:0] first_direct,
  input  logic [15:0] first_swapped,
  input  logic [15:0] first_estimate,
  input  logic [15:0] last_direct,
  input  logic [15:0] last_swapped,
  input  logic [15:0] last_estimate,
  input  logic [31:0] prbs_errors,
  input  logic [31:0] prbs_bits,
  input  logic [31:0] beat_log
);
  localparam logic [7:0] STATUS        = 8'h00;
  localparam logic [7:0] CONTROL       = 8'h04;
  localparam logic [7:0] CODES         = 8'h08;
  localparam logic [7:0] FORCE_ENABLE  = 8'h0C;
  localparam logic [7:0] FORCE_VALUE   = 8'h10;
  localparam logic [7:0] FIRST_DIRECT  = 8'h14;
  localparam logic [7:0] FIRST_SWAPPED = 8'h18;
  localparam logic [7:0] FIRST_AVERAGE = 8'h1C;
  localparam logic [7:0] LAST_DIRECT   = 8'h20;
  localparam logic [7:0] LAST_SWAPPED  = 8'h24;
  localparam logic [7:0] LAST_AVERAGE  = 8'h28;
  localparam logic [7:0] PRBS_ERRORS   = 8'h2C;
  localparam logic [7:0] PRBS_BITS     = 8'h30;
  localparam logic [7:0] BEAT_LOG      = 8'h34;

  // codes are packed alike in CODES and FORCE_VALUE
  localparam logic [31:0] VALUE_MASK = 32'h3F1F_3FF7;

  logic access, writable, mapped;

  assign access = psel && penable;
  assign pready = 1'b1;

  always_comb begin
    mapped   = 1'b1;
    writable = 1'b0;
    prdata   = '0;
    case (paddr)
      STATUS:        prdata = status;
      CONTROL:       begin prdata = {31'b0, prbs_release}; writable = 1'b1; end
      CODES:         prdata = codes;
      FORCE_ENABLE:  begin prdata = {27'b0, force_enable}; writable = 1'b1; end
      FORCE_VALUE:   begin prdata = force_value; writable = 1'b1; end
      FIRST_DIRECT:  prdata = {{16{first_direct[15]}}, first_direct};
      FIRST_SWAPPED: prdata = {{16{first_swapped[15]}}, first_swapped};
      FIRST_AVERAGE: prdata = {{16{first_estimate[15]}}, first_estimate};
      LAST_DIRECT:   prdata = {{16{last_direct[15]}}, last_direct};
      LAST_SWAPPED:  prdata = {{16{last_swapped[15]}}, last_swapped};
      LAST_AVERAGE:  prdata = {{16{last_estimate[15]}}, last_estimate};
      PRBS_ERRORS:   prdata = prbs_errors;
      PRBS_BITS:     prdata = prbs_bits;
      BEAT_LOG:      prdata = beat_log;
      default:       mapped = 1'b0;
    endcase
  end

  assign pslverr = access && (!mapped || (pwrite && !writable));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prbs_release <= 1'b0;
      restart      <= 1'b0;
      force_enable <= '0;
      force_value  <= '0;
    end else begin
      restart <= 1'b0;
      if (access && pwrite && writable)
        case (paddr)
          CONTROL: begin
            prbs_release <= pwdata[0];
            restart      <= pwdata[1];
          end
          FORCE_ENABLE: force_enable <= pwdata[4:0];
          FORCE_VALUE:  force_value  <= pwdata & VALUE_MASK;
          default: ;
        endcase
    end
endmodule

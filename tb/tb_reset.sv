`timescale 1ps/1ps
// Reset test in Icarus: every output of rx_logic must be known after reset
module tb_reset;
  logic clk_ref = 1'b0, clk312 = 1'b0, rst_n = 1'b0;
  logic [31:0] word = '0;
  logic [3:0]  err = '0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;

  logic [2:0]  ctle;
  logic [5:0]  tap1, dlev;
  logic [4:0]  tap2;
  logic [3:0]  trim;
  logic        swap, div_rst_n, data_valid, pready, pslverr;
  logic [63:0] data;
  logic [31:0] prdata;

  rx_logic dut (.*);

  always #3200 clk_ref = ~clk_ref;

  // the word clock runs only while the dividers are released
  always #1600 clk312 = div_rst_n === 1'b1 ? ~clk312 : 1'b0;

  always @(negedge clk312) word <= {word[30:0], word[31] ^ word[27] ^ 1'b1};

  int unknown [12];

  task automatic check();
    if ($isunknown(ctle))       unknown[0]++;
    if ($isunknown(tap1))       unknown[1]++;
    if ($isunknown(tap2))       unknown[2]++;
    if ($isunknown(dlev))       unknown[3]++;
    if ($isunknown(trim))       unknown[4]++;
    if ($isunknown(swap))       unknown[5]++;
    if ($isunknown(div_rst_n))  unknown[6]++;
    if ($isunknown(data))       unknown[7]++;
    if ($isunknown(data_valid)) unknown[8]++;
    if ($isunknown(prdata))     unknown[9]++;
    if ($isunknown(pready))     unknown[10]++;
    if ($isunknown(pslverr))    unknown[11]++;
  endtask

  initial begin
    int outputs;
    foreach (unknown[i]) unknown[i] = 0;

    // while reset is held
    repeat (10) @(posedge clk_ref);
    #100;
    check();

    // after release, while the sequencer holds and releases the dividers and words arrive
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (400) begin
      @(posedge clk_ref);
      #100;
      check();
    end

    outputs = 0;
    for (int i = 0; i < 12; i++)
      if (unknown[i] != 0) outputs++;
    $display("reset_unknown_outputs = %0d", outputs);
    $finish;
  end
endmodule

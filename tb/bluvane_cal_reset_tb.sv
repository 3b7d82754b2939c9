`timescale 1ns / 1ps

module bluvane_cal_reset_tb;
  import bluvane_trim_pkg::*;

  localparam real CLK_PERIOD    = 25.0;
  localparam int  RESET_CYCLES  = 8;
  localparam int  CHECK_CYCLES  = 100;

  // FIXED INPUTS
  // start is held high, so the synchroniser and one whole search run inside the checked window.
  logic                 clk      = 1'b0;
  logic                 rst_n;
  logic                 start    = 1'b1;
  logic                 cmp_out  = 1'b0;
  logic                 mode_req = 1'b0;
  logic [ATT_BITS-1:0]  att_req  = 6'b000100;
  logic [SEG_BITS-1:0]  seg;
  logic [SEG_BITS-1:0]  segl;
  logic                 cmp_clk;
  logic                 busy;
  logic                 done;
  logic [TRIM_BITS-1:0] trim;
  logic                 mode;
  logic [ATT_BITS-1:0]  att;

  bluvane_cal dut (.*);

  always #(CLK_PERIOD / 2) clk = ~clk;

  // UNKNOWN COUNT
  int unknown_outputs = 0;
  int checks          = 0;

  task automatic check_outputs(input string phase);
    logic [2*SEG_BITS+TRIM_BITS+ATT_BITS+3:0] observed;
    observed = {seg, segl, cmp_clk, busy, done, trim, mode, att};
    checks++;
    for (int index = 0; index < $bits(observed); index++)
      if (observed[index] !== 1'b0 && observed[index] !== 1'b1)
        unknown_outputs++;
    if ($isunknown(observed))
      $display("UNKNOWN at %0t ps (%s): seg %b segl %b cmp_clk %b busy %b done %b trim %b mode %b att %b",
               $time, phase, seg, segl, cmp_clk, busy, done, trim, mode, att);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1 check_outputs("reset asserted");
    repeat (RESET_CYCLES) begin
      @(posedge clk) #1 check_outputs("in reset");
    end
    @(negedge clk) rst_n = 1'b1;
    repeat (CHECK_CYCLES) begin
      @(posedge clk) #1 check_outputs("after reset");
    end
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

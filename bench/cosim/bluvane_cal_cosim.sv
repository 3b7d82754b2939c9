// Top level of bluvane_cal for co-simulation in ngspice through d_cosim and Icarus.
`timescale 1ps / 1ps

module bluvane_cal_cosim
  import bluvane_trim_pkg::*;
(
  input  wire [ATT_BITS+4:0]                    pins_in,   // clk rst_n start cmp_out mode_req att_req
  output wire [2*SEG_BITS+TRIM_BITS+ATT_BITS+3:0] pins_out // seg segl cmp_clk busy done trim mode att
);

  // Separate ports would come out of Verilator's port generator reordered, so the module keeps one vector each way.
  wire                  clk      = pins_in[ATT_BITS+4];
  wire                  rst_n    = pins_in[ATT_BITS+3];
  wire                  start    = pins_in[ATT_BITS+2];
  wire                  cmp_out  = pins_in[ATT_BITS+1];
  wire                  mode_req = pins_in[ATT_BITS];
  wire [ATT_BITS-1:0]   att_req  = pins_in[ATT_BITS-1:0];

  logic [SEG_BITS-1:0]  seg;
  logic [SEG_BITS-1:0]  segl;
  logic                 cmp_clk;
  logic                 busy;
  logic                 done;
  logic [TRIM_BITS-1:0] trim;
  logic                 mode;
  logic [ATT_BITS-1:0]  att;

  assign pins_out = {seg, segl, cmp_clk, busy, done, trim, mode, att};

  // POWER-ON RESET
  // An rst_n that is already low at time 0 gives Verilog no edge, so the core sees rst_n one tick late.
  logic boot = 1'b1;
  wire  core_rst_n = boot | rst_n;

  initial #1 boot = 1'b0;

  bluvane_cal core (
    .clk, .rst_n(core_rst_n), .start, .cmp_out, .mode_req, .att_req,
    .seg, .segl, .cmp_clk, .busy, .done, .trim, .mode, .att
  );

endmodule

// Binary search of the LNA2 gain trim against the detector comparator.
`timescale 1ns / 1ps

module bluvane_cal
  import bluvane_trim_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic                 cmp_out,
  input  logic                 mode_req,
  input  logic [ATT_BITS-1:0]  att_req,
  output logic [SEG_BITS-1:0]  seg,
  output logic [SEG_BITS-1:0]  segl,
  output logic                 cmp_clk,
  output logic                 busy,
  output logic                 done,
  output logic [TRIM_BITS-1:0] trim,
  output logic                 mode,
  output logic [ATT_BITS-1:0]  att
);

  localparam int         SETTLE_CYCLES = 9;
  localparam logic [3:0] PULSE_PHASE   = 4'(SETTLE_CYCLES + 1);  // cmp_clk high in this phase

  logic [1:0]           start_sync;
  logic                 start_seen;
  logic                 start_accept;
  logic [TRIM_BITS-1:0] trial;
  logic [3:0]           phase;
  logic [SEG_BITS-1:0]  segl_trim;

  logic                 busy_next;
  logic                 done_next;
  logic [TRIM_BITS-1:0] trim_next;
  logic [TRIM_BITS-1:0] trial_next;
  logic [3:0]           phase_next;

  // START REQUEST
  // start may come from another clock domain, so it is synchronised and taken on its rising edge.
  assign start_accept = start_sync[1] & ~start_seen & ~busy;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= 2'b00;
      start_seen <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], start};
      start_seen <= start_sync[1];
    end
  end

  // SEARCH
  always_comb begin
    busy_next  = busy;
    done_next  = done;
    trim_next  = trim;
    trial_next = trial;
    phase_next = phase;

    if (start_accept) begin
      busy_next  = 1'b1;
      done_next  = 1'b0;
      trim_next  = TRIM_START;
      trial_next = TRIM_START;
      phase_next = 4'd0;
    end else if (busy) begin
      if (phase == PULSE_PHASE) begin
        if (cmp_out)
          trim_next = trim & ~trial;
        trial_next = trial >> 1;
        trim_next  = trim_next | trial_next;
        phase_next = 4'd0;
        if (trial == TRIM_BITS'(1)) begin
          busy_next = 1'b0;
          done_next = 1'b1;
        end
      end else begin
        phase_next = phase + 4'd1;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      trim      <= TRIM_START;
      trial     <= '0;
      phase     <= 4'd0;
      cmp_clk   <= 1'b0;
      seg       <= trim_segments(TRIM_START);
      segl_trim <= trim_low_segments(TRIM_START);
    end else begin
      busy      <= busy_next;
      done      <= done_next;
      trim      <= trim_next;
      trial     <= trial_next;
      phase     <= phase_next;
      cmp_clk   <= busy_next & (phase_next == PULSE_PHASE);
      seg       <= trim_segments(trim_next);
      segl_trim <= trim_low_segments(trim_next);
    end
  end

  // GAIN STATE OVERRIDE
  // A search run in low-gain mode or behind the attenuator would end at code 15, so both are forced while busy.
  assign mode = busy | mode_req;
  assign att  = busy ? ATT_TAP0 : att_req;

  // LOW-GAIN STRING
  // The low-gain string is cut out in high-gain mode, and its lines then hold one fixed word.
  assign segl = mode ? SEGL_HOLD : segl_trim;

endmodule

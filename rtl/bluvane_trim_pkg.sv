// Trim code widths and the trim-to-segment tables of the LNA2 feedback strings.
`timescale 1ns / 1ps

package bluvane_trim_pkg;

  localparam int TRIM_BITS  = 4;
  localparam int TRIM_CODES = 1 << TRIM_BITS;
  localparam int SEG_BITS   = 6;
  localparam int ATT_BITS   = 6;

  localparam logic [TRIM_BITS-1:0] TRIM_START = 4'd8;  // reset code and first trial
  localparam logic [ATT_BITS-1:0]  ATT_TAP0   = 6'b000001;

  // Segment word for each trim code, code 15 first, sized from LNA2 block runs.
  // A set bit shorts its feedback segment, so code 15 keeps the whole string and the highest gain.
  // Icarus has no array parameters, so the table is one flat vector of SEG_BITS fields.
  localparam logic [TRIM_CODES*SEG_BITS-1:0] TRIM_TABLE = {
    6'd2, 6'd10, 6'd19, 6'd25,  // codes 15 to 12
    6'd29, 6'd36, 6'd40, 6'd43,  // codes 11 to 8
    6'd46, 6'd49, 6'd52, 6'd54,  // codes 7 to 4
    6'd56, 6'd58, 6'd60, 6'd62   // codes 3 to 0
  };

  // Low-gain string word for each trim code, code 15 first, sized from LNA2 block runs so that the
  // drop from high gain stays within 8 to 12 dB. The low-gain string is cut out in high-gain mode and
  // its lines then hold SEGL_HOLD, so a word change during the search never kicks the cut island.
  localparam logic [TRIM_CODES*SEG_BITS-1:0] TRIM_LOW_TABLE = {
    6'd27, 6'd30, 6'd33, 6'd36,  // codes 15 to 12
    6'd38, 6'd40, 6'd43, 6'd45,  // codes 11 to 8
    6'd47, 6'd48, 6'd50, 6'd52,  // codes 7 to 4
    6'd54, 6'd55, 6'd57, 6'd59   // codes 3 to 0
  };

  localparam logic [SEG_BITS-1:0] SEGL_HOLD = 6'd0;  // every low-gain segment switch off

  function automatic logic [SEG_BITS-1:0] trim_segments(input logic [TRIM_BITS-1:0] code);
    return TRIM_TABLE[SEG_BITS*code +: SEG_BITS];
  endfunction

  function automatic logic [SEG_BITS-1:0] trim_low_segments(input logic [TRIM_BITS-1:0] code);
    return TRIM_LOW_TABLE[SEG_BITS*code +: SEG_BITS];
  endfunction

endpackage

// Drives bluvane_model through a list of states and prints its figures for each.
`timescale 1ns/1ps

module bluvane_model_sweep;
  logic [5:0] seg, segl, att;
  logic mode;
  real freq_hz, gain_db, nf_db, iip3_dbm;
  string path, line;
  integer fd, count, index, word, low_word, high_gain, code;
  real freq;

  bluvane_model model (.seg, .segl, .mode, .att, .freq_hz, .gain_db, .nf_db, .iip3_dbm);

  // POINTS
  // One 'seg segl mode attcode freq_hz' line each.
  initial begin
    freq_hz = 600e6;
    if (!$value$plusargs("points=%s", path)) $fatal(1, "no +points=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    index = 0;
    #1;
    while ($fgets(line, fd)) begin
      count = $sscanf(line, "%d %d %d %d %f", word, low_word, high_gain, code, freq);
      if (count != 5 || code < 0 || code > 5) $fatal(1, "%s: bad point line: %s", path, line);
      seg = word[5:0];
      segl = low_word[5:0];
      mode = high_gain[0];
      att = 6'b1 << code;
      freq_hz = freq;
      #1;
      $display("point %0d %.6f %.6f %.6f", index, gain_db, nf_db, iip3_dbm);
      index++;
    end
    $finish;
  end
endmodule

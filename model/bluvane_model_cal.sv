// Calibration of bluvane_cal against the model over drawn detector-chain offsets.
`timescale 1ns/1ps

module bluvane_model_cal;

  logic clk = 0, rst_n = 0, start = 0, cmp_out = 0;
  logic [5:0] seg, segl;
  logic [5:0] att;
  logic [3:0] trim;
  logic cmp_clk, busy, done, mode;
  real freq_hz = 600.0e6, gain_db, nf_db, iip3_dbm;

  bluvane_cal cal (.clk, .rst_n, .start, .cmp_out, .mode_req(1'b1), .att_req(6'b000001), .seg, .segl,
                   .cmp_clk, .busy, .done, .trim, .mode, .att);
  bluvane_model model (.seg, .segl, .mode, .att, .freq_hz, .gain_db, .nf_db, .iip3_dbm);

  always #12.5 clk = ~clk;

  // COMPARATOR
  // The chain reports 'larger' when the model's gain plus this run's offset lies above the gain at
  // which the transistor chain balances.
  real offset_db, sigma_db, balance_db;

  always @(posedge cmp_clk) cmp_out <= (gain_db + offset_db > balance_db);

  integer seed, runs, hits, draw, cycles;
  integer histogram [0:15];
  real low_db, high_db, total_db;

  initial begin
    if (!$value$plusargs("sigma_db=%f", sigma_db)) $fatal(1, "no +sigma_db given");
    if (!$value$plusargs("runs=%d", runs)) runs = 1000;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    #1;
    balance_db = model.param("balance_gain_db");
    hits = 0;
    low_db = 1.0e9;
    high_db = -1.0e9;
    total_db = 0.0;
    for (int code = 0; code < 16; code++) histogram[code] = 0;
    for (int run = 0; run < runs; run++) begin
      draw = $dist_normal(seed, 0, 1000000);
      offset_db = sigma_db * draw / 1.0e6;
      rst_n = 0;
      repeat (2) @(negedge clk);
      rst_n = 1;
      @(negedge clk) start = 1;
      @(negedge clk) start = 0;
      cycles = 2;
      while (!done) begin
        @(negedge clk);
        cycles++;
        if (cycles > 200) $fatal(1, "run %0d: no done after 200 cycles", run);
      end
      #1;
      histogram[trim]++;
      total_db += gain_db;
      if (gain_db < low_db) low_db = gain_db;
      if (gain_db > high_db) high_db = gain_db;
      if (gain_db >= 19.0 && gain_db <= 21.0) hits++;
    end
    for (int code = 0; code < 16; code++)
      if (histogram[code] > 0) $display("trim %0d: %0d runs", code, histogram[code]);
    $display("balance_gain_db = %.3f", balance_db);
    $display("offset_sigma_db = %.4f", sigma_db);
    $display("calibrated_gain_min_db = %.3f", low_db);
    $display("calibrated_gain_max_db = %.3f", high_db);
    $display("calibrated_gain_mean_db = %.3f", total_db / runs);
    $display("inside_fraction = %.4f", 1.0 * hits / runs);
    $finish;
  end
endmodule

`timescale 1ns / 1ps

module bluvane_cal_directed_tb;
  import bluvane_trim_pkg::*;

  localparam real CLK_PERIOD    = 25.0;
  localparam int  MAX_CYCLES    = 48;
  localparam int  WAIT_LIMIT    = 200;
  localparam int  SETTLE_CYCLES = 10;     // trim steady before each comparator clock
  localparam real CMP_DELAY     = 5.0;    // comparator output follows its clock by this much
  localparam int  LOW_GAIN_CDB  = 1000;
  localparam int  ATT_STEP_CDB  = 600;

  logic                 clk      = 1'b0;
  logic                 rst_n;
  logic                 start    = 1'b0;
  logic                 cmp_out  = 1'b0;
  logic                 mode_req = 1'b1;
  logic [ATT_BITS-1:0]  att_req  = ATT_TAP0;
  logic [SEG_BITS-1:0]  seg;
  logic [SEG_BITS-1:0]  segl;
  logic                 cmp_clk;
  logic                 busy;
  logic                 done;
  logic [TRIM_BITS-1:0] trim;
  logic                 mode;
  logic [ATT_BITS-1:0]  att;

  bluvane_cal dut (.*);

  // Icarus 13 reports $isunknown of a concatenation as true, so the outputs are gathered in one net first.
  wire [2*SEG_BITS+TRIM_BITS+ATT_BITS+3:0] observed = {seg, segl, cmp_clk, busy, done, trim, mode, att};

  always #(CLK_PERIOD / 2) clk = ~clk;

  // CHECK BOOKKEEPING
  int failures   = 0;
  int max_cycles = 0;
  bit monitor_on = 1'b0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t ps: %s", $time, message);
  endtask

  // STAND-IN COMPARATOR
  // Gain in centi-dB at high gain and tap 0, one entry per trim code, steps of 0.45 to 0.55 dB.
  int gain_cdb [TRIM_CODES] = '{1640, 1692, 1740, 1795, 1841, 1891, 1944, 1991,
                                2042, 2091, 2145, 2190, 2240, 2292, 2340, 2390};
  int target_cdb = 2000;

  function automatic int tap_index(input logic [ATT_BITS-1:0] word);
    for (int tap = 0; tap < ATT_BITS; tap++)
      if (word == (ATT_BITS'(1) << tap))
        return tap;
    return -1;
  endfunction

  function automatic int gain_now();
    int gain;
    gain = gain_cdb[trim];
    if (!mode)
      gain -= LOW_GAIN_CDB;
    gain -= ATT_STEP_CDB * tap_index(att);
    return gain;
  endfunction

  wire [TRIM_BITS+ATT_BITS:0] gain_state = {trim, mode, att};

  always @(posedge cmp_clk) begin
    if ($isunknown(gain_state) || tap_index(att) < 0)
      fail($sformatf("comparator clocked with trim %b mode %b att %b", trim, mode, att));
    cmp_out <= #(CMP_DELAY) (gain_now() > target_cdb);
  end

  function automatic int expected_code(input int target);
    int code;
    code = 0;
    for (int index = 0; index < TRIM_CODES; index++)
      if (gain_cdb[index] <= target)
        code = index;
    return code;
  endfunction

  // OUTPUT MONITOR
  // Inputs change on the falling clock edge, so the checks run 1 ns later.
  logic done_before;
  logic busy_before;
  logic [TRIM_BITS-1:0] trim_before;

  always @(negedge clk) begin
    #1;
    if (monitor_on) begin
      if ($isunknown(observed))
        fail($sformatf("unknown output: seg %b segl %b cmp_clk %b busy %b done %b trim %b mode %b att %b",
                       seg, segl, cmp_clk, busy, done, trim, mode, att));
      if (seg !== trim_segments(trim))
        fail($sformatf("seg %b for trim %0d, table gives %b", seg, trim, trim_segments(trim)));
      if (mode && segl !== SEGL_HOLD)
        fail($sformatf("segl %b moved in high-gain mode", segl));
      if (!mode && segl !== trim_low_segments(trim))
        fail($sformatf("segl %b for trim %0d, low-gain table gives %b", segl, trim, trim_low_segments(trim)));
      if (!busy && cmp_clk)
        fail("cmp_clk high while idle");
      if (busy && done)
        fail("busy and done together");
      if (busy && (mode !== 1'b1 || att !== ATT_TAP0))
        fail($sformatf("busy with mode %b att %b", mode, att));
      if (!busy && (mode !== mode_req || att !== att_req))
        fail($sformatf("idle with mode %b att %b against requests %b %b", mode, att, mode_req, att_req));
      if (done_before && !done && !busy)
        fail("done dropped without a new search");
      if (!busy_before && !busy && trim !== trim_before)
        fail($sformatf("trim moved from %0d to %0d while idle", trim_before, trim));
    end
    done_before = done;
    busy_before = busy;
    trim_before = trim;
  end

  // SETTLING AND PULSE MONITOR
  realtime trim_changed_at = 0.0;
  realtime cmp_rose_at     = -1.0;
  int      pulses          = 0;
  int      first_trial     = -1;

  always @(trim or seg) trim_changed_at = $realtime;

  always @(posedge cmp_clk) begin
    cmp_rose_at = $realtime;
    pulses++;
    if (pulses == 1)
      first_trial = trim;
    if ($realtime - trim_changed_at < SETTLE_CYCLES * CLK_PERIOD - 1.0)
      fail($sformatf("trim %0d settled only %0.1f ns before cmp_clk", trim, $realtime - trim_changed_at));
  end

  always @(negedge cmp_clk) begin
    if (cmp_rose_at >= 0.0 && ($realtime - cmp_rose_at < CLK_PERIOD - 1.0 || $realtime - cmp_rose_at > CLK_PERIOD + 1.0))
      fail($sformatf("cmp_clk pulse of %0.1f ns", $realtime - cmp_rose_at));
  end

  // SEARCH RUNNER
  // The first rising clock edge that sees start high is cycle 0; the count ends at the edge that raises done.
  task automatic search(input int target, input int expected, input string label, input int busy_start_at = -1);
    int cycles;
    bit started;
    target_cdb = target;
    pulses     = 0;
    first_trial = -1;
    @(negedge clk) start = 1'b1;
    @(posedge clk);
    cycles  = 0;
    started = 1'b0;
    @(negedge clk) start = 1'b0;
    while (!(started && done && !busy) && cycles < WAIT_LIMIT) begin
      @(posedge clk);
      cycles++;
      @(negedge clk);
      started |= busy;
      if (cycles == busy_start_at)
        start = 1'b1;
      if (cycles == busy_start_at + 1)
        start = 1'b0;
    end
    if (!(started && done && !busy))
      fail($sformatf("%s: no done within %0d cycles", label, WAIT_LIMIT));
    if (cycles > max_cycles)
      max_cycles = cycles;
    if (cycles > MAX_CYCLES)
      fail($sformatf("%s: %0d cycles from start to done", label, cycles));
    if (trim !== TRIM_BITS'(expected))
      fail($sformatf("%s: trim %0d, expected %0d", label, trim, expected));
    if (pulses != TRIM_BITS)
      fail($sformatf("%s: %0d comparator pulses", label, pulses));
    if (first_trial != int'(TRIM_START))
      fail($sformatf("%s: first trial at trim %0d", label, first_trial));
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  initial begin
    // RESET
    #1 rst_n = 1'b0;
    #1 monitor_on = 1'b1;
    repeat (3) @(negedge clk);
    if (busy !== 1'b0 || done !== 1'b0 || cmp_clk !== 1'b0 || trim !== TRIM_START)
      fail($sformatf("reset state busy %b done %b cmp_clk %b trim %b", busy, done, cmp_clk, trim));
    rst_n = 1'b1;
    idle(4);
    if (busy !== 1'b0 || done !== 1'b0 || trim !== TRIM_START)
      fail("state moved after reset release without start");

    // EVERY ANSWER
    for (int code = 0; code < TRIM_CODES; code++) begin
      search(gain_cdb[code] + 20, code, $sformatf("answer %0d", code));
      idle(2);
    end
    search(gain_cdb[0] - 100, 0, "target below code 0");
    idle(2);
    search(gain_cdb[7], 7, "target equal to code 7");
    idle(2);
    search(gain_cdb[TRIM_CODES-1] + 300, 15, "target above code 15");
    idle(2);

    // FINE TARGET SWEEP
    for (int target = gain_cdb[0] - 50; target <= gain_cdb[TRIM_CODES-1] + 50; target += 5) begin
      search(target, expected_code(target), $sformatf("target %0d cdB", target));
      idle(1);
    end

    // BACK-TO-BACK STARTS
    search(gain_cdb[5] + 10, 5, "back-to-back first");
    search(gain_cdb[10] + 10, 10, "back-to-back second");
    search(gain_cdb[2] + 10, 2, "back-to-back third");

    // START WHILE BUSY
    idle(3);
    search(gain_cdb[12] + 10, 12, "start pulse while busy", 20);
    idle(3);
    search(gain_cdb[3] + 10, 3, "start pulse at the last decision", 43);
    idle(3);
    target_cdb = gain_cdb[6] + 10;
    @(negedge clk) start = 1'b1;
    repeat (60) @(negedge clk);
    if (!done || busy || trim !== 4'd6)
      fail($sformatf("start held high: done %b busy %b trim %0d", done, busy, trim));
    start = 1'b0;
    idle(3);
    if (!done || busy || trim !== 4'd6)
      fail("start held high: search repeated");

    // LOW-GAIN MODE AND TAP 3 REQUESTED
    mode_req = 1'b0;
    att_req  = 6'b001000;
    idle(3);
    search(gain_cdb[9] + 10, 9, "low-gain mode, tap 3 requested");
    idle(3);
    if (mode !== 1'b0 || att !== 6'b001000)
      fail($sformatf("requests not restored: mode %b att %b", mode, att));
    mode_req = 1'b1;
    att_req  = ATT_TAP0;
    idle(3);

    // RESET DURING A SEARCH
    target_cdb = gain_cdb[1];
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    idle(15);
    monitor_on = 1'b0;
    #3 rst_n = 1'b0;
    #1;
    if (busy !== 1'b0 || done !== 1'b0 || cmp_clk !== 1'b0 || trim !== TRIM_START || seg !== trim_segments(TRIM_START))
      fail("reset during a search left state behind");
    monitor_on = 1'b1;
    idle(2);
    rst_n = 1'b1;
    idle(2);
    search(gain_cdb[11] + 10, 11, "search after reset");

    idle(4);
    $display("failures = %0d", failures);
    $display("max_cycles = %0d", max_cycles);
    $finish;
  end

endmodule

`timescale 1ns / 1ps

module bluvane_cal_model_tb;
  import bluvane_trim_pkg::*;

  localparam real CLK_PERIOD      = 25.0;
  localparam real PILOT_HZ        = 600.0e6;
  localparam real TARGET_DB       = 20.0;
  localparam real CHAIN_OFFSET_DB = 0.25;    // half the 0.5 dB trim step, where the output detector's skew aims
  localparam real CHAIN_3SIGMA_DB = 0.322;   // offset bench, 30 samples at tt
  localparam real SWEEP_STEP_DB   = 0.05;
  localparam real OFFSET_STEP_DB  = 0.2;     // sweeps at the offset's 3 sigma
  localparam real WINDOW_SPARE_DB = 0.05;
  localparam int  SWEEP_BEYOND    = 10;      // sweep steps past each end of the trim range
  localparam real DETECTOR_SETTLE = 225.0;   // ns, the detector settling rows
  localparam real CMP_DELAY       = 6.0;     // ns from cmp_clk to cmp_out, above the comparator bench's clk_to_out
  localparam real GAIN_MATCH_DB   = 1.0e-9;
  localparam int  MAX_CYCLES      = 48;
  localparam int  WAIT_LIMIT      = 200;
  localparam int  SYNC_CYCLES     = 2;       // start synchroniser
  localparam int  MESSAGE_LIMIT   = 40;
  localparam real RUN_LIMIT_NS    = 50.0e6;

  localparam logic [ATT_BITS-1:0] ATT_TAP3 = 6'b001000;

  // DESIGN AND CLOSED-LOOP MODEL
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

  real pilot_hz = PILOT_HZ;
  real gain_db;
  real nf_db;
  real iip3_dbm;

  bluvane_model model (
    .seg(seg), .segl(segl), .mode(mode), .att(att), .freq_hz(pilot_hz),
    .gain_db(gain_db), .nf_db(nf_db), .iip3_dbm(iip3_dbm)
  );

  // PROBE MODEL
  // A second copy, driven by the bench alone, gives the expected gain of any state.
  logic [SEG_BITS-1:0] probe_seg  = '0;
  logic [SEG_BITS-1:0] probe_segl = '0;
  logic                probe_mode = 1'b1;
  logic [ATT_BITS-1:0] probe_att  = ATT_TAP0;
  real                 probe_gain_db;
  real                 probe_nf_db;
  real                 probe_iip3_dbm;

  bluvane_model probe (
    .seg(probe_seg), .segl(probe_segl), .mode(probe_mode), .att(probe_att), .freq_hz(pilot_hz),
    .gain_db(probe_gain_db), .nf_db(probe_nf_db), .iip3_dbm(probe_iip3_dbm)
  );

  // Icarus 13 reports $isunknown of a concatenation as true, so the outputs are gathered in one net first.
  wire [2*SEG_BITS+TRIM_BITS+ATT_BITS+3:0] observed = {seg, segl, cmp_clk, busy, done, trim, mode, att};

  always #(CLK_PERIOD / 2) clk = ~clk;

  // CHECK BOOKKEEPING
  int    failures      = 0;
  int    checks        = 0;
  int    searches      = 0;
  int    max_cycles    = 0;
  string case_name     = "reset";
  int    case_checks   = 0;
  int    case_failures = 0;
  bit    monitor_on    = 1'b0;

  task automatic check(input bit condition, input string message);
    checks++;
    case_checks++;
    if (!condition) begin
      failures++;
      case_failures++;
      if (failures <= MESSAGE_LIMIT)
        $display("FAIL at %0t ps (%s): %s", $time, case_name, message);
    end
  endtask

  task automatic begin_case(input string name);
    case_name     = name;
    case_checks   = 0;
    case_failures = 0;
  endtask

  task automatic end_case;
    $display("case %s: %0d checks, %0d failures", case_name, case_checks, case_failures);
  endtask

  function automatic bit near(input real value, input real expected);
    return value - expected <= GAIN_MATCH_DB && expected - value <= GAIN_MATCH_DB;
  endfunction

  // GAIN TABLE AT HIGH GAIN AND CODE 0
  real high_gain_db [TRIM_CODES];

  task automatic probe_state(input int code, input bit high_gain, input logic [ATT_BITS-1:0] tap_word,
                             output real gain);
    probe_seg  = trim_segments(TRIM_BITS'(code));
    probe_segl = high_gain ? SEGL_HOLD : trim_low_segments(TRIM_BITS'(code));
    probe_mode = high_gain;
    probe_att  = tap_word;
    #0.01;
    gain = probe_gain_db;
  endtask

  task automatic read_gain_table;
    real gain;
    for (int code = 0; code < TRIM_CODES; code++) begin
      probe_state(code, 1'b1, ATT_TAP0, gain);
      if (gain != gain || gain > 1.0e3 || gain < -1.0e3)
        $fatal(1, "model gives %f dB at trim %0d", gain, code);
      high_gain_db[code] = gain;
      $display("model gain at trim %0d = %.4f dB", code, gain);
    end
    if (high_gain_db[TRIM_CODES-1] - high_gain_db[0] < 1.0)
      $fatal(1, "model trim range %f dB, too small to search", high_gain_db[TRIM_CODES-1] - high_gain_db[0]);
  endtask

  // DETECTORS AND COMPARATOR
  // The comparator reports 'larger' when the gain with the bench's shift exceeds 20 dB plus the chain offset.
  real shift_db  = 0.0;
  real offset_db = CHAIN_OFFSET_DB;

  function automatic bit larger(input real gain);
    return gain + shift_db > TARGET_DB + offset_db;
  endfunction

  realtime inputs_changed_at = 0.0;
  always @(seg or segl or mode or att) inputs_changed_at = $realtime;

  int decisions [$];

  always @(posedge cmp_clk) begin
    decisions.push_back(trim);
    check($realtime - inputs_changed_at >= DETECTOR_SETTLE,
          $sformatf("gain state changed %0.1f ns before cmp_clk", $realtime - inputs_changed_at));
    check(mode === 1'b1 && att === ATT_TAP0, $sformatf("comparator clocked with mode %b att %b", mode, att));
    cmp_out <= #(CMP_DELAY) larger(gain_db);
  end

  realtime cmp_rose_at = -1.0;
  bit      reset_in_pulse = 1'b0;

  always @(posedge cmp_clk) begin
    cmp_rose_at    = $realtime;
    reset_in_pulse = 1'b0;
  end

  always @(negedge rst_n) reset_in_pulse = 1'b1;

  always @(negedge cmp_clk)
    if (!reset_in_pulse)
      check($realtime - cmp_rose_at > CLK_PERIOD - 1.0 && $realtime - cmp_rose_at < CLK_PERIOD + 1.0,
            $sformatf("cmp_clk pulse of %0.1f ns", $realtime - cmp_rose_at));

  // REFERENCE SEARCH
  // MSB first from trim 8: a 'larger' answer clears the trial bit, and the next bit is set.
  function automatic int reference_trial(input int decision);
    int code;
    int trial;
    code = 0;
    for (int bit_index = TRIM_BITS - 1; bit_index >= 0; bit_index--) begin
      trial = code | (1 << bit_index);
      if (TRIM_BITS - 1 - bit_index == decision)
        return trial;
      if (!larger(high_gain_db[trial]))
        code = trial;
    end
    return code;
  endfunction

  function automatic int reference_code();
    return reference_trial(TRIM_BITS);
  endfunction

  // Shift that puts the threshold halfway between a code and the next, so the search ends on that code.
  function automatic real shift_for(input int code);
    if (code >= TRIM_CODES - 1)
      return TARGET_DB + offset_db - high_gain_db[TRIM_CODES-1] - 0.2;
    return TARGET_DB + offset_db - (high_gain_db[code] + high_gain_db[code+1]) / 2.0;
  endfunction

  // OUTPUT MONITOR
  // Inputs change on the falling clock edge, so the checks run 1 ns later.
  logic                 done_before = 1'b0;
  logic                 busy_before = 1'b0;
  logic [TRIM_BITS-1:0] trim_before = TRIM_START;

  always @(negedge clk) begin
    #1;
    if (monitor_on) begin
      check(!$isunknown(observed),
            $sformatf("unknown output: seg %b segl %b cmp_clk %b busy %b done %b trim %b mode %b att %b",
                      seg, segl, cmp_clk, busy, done, trim, mode, att));
      check(seg === trim_segments(trim), $sformatf("seg %0d for trim %0d", seg, trim));
      if (mode)
        check(segl === SEGL_HOLD, $sformatf("segl %0d in high-gain mode", segl));
      else
        check(segl === trim_low_segments(trim), $sformatf("segl %0d for trim %0d in low-gain mode", segl, trim));
      check(busy || !cmp_clk, "cmp_clk high while idle");
      check(!(busy && done), "busy and done together");
      if (busy)
        check(mode === 1'b1 && att === ATT_TAP0, $sformatf("busy with mode %b att %b", mode, att));
      else
        check(mode === mode_req && att === att_req,
              $sformatf("idle with mode %b att %b against requests %b %b", mode, att, mode_req, att_req));
      if (rst_n)
        check(!(done_before && !done && !busy), "done dropped without a new search");
      if (rst_n)
        check(busy_before || busy || trim === trim_before,
              $sformatf("trim moved from %0d to %0d while idle", trim_before, trim));
    end
    done_before = done;
    busy_before = busy;
    trim_before = trim;
  end

  // SEARCH RUNNER
  // The first rising clock edge that sees start high is cycle 0; the count ends at the edge that raises done.
  task automatic record_cycles(input string label, input int cycles);
    searches++;
    if (cycles > max_cycles)
      max_cycles = cycles;
    check(cycles <= MAX_CYCLES, $sformatf("%s: %0d cycles from start to done", label, cycles));
  endtask

  task automatic check_decisions(input string label, input int first);
    check(decisions.size() == first + TRIM_BITS,
          $sformatf("%s: %0d comparator clocks, expected %0d", label, decisions.size(), first + TRIM_BITS));
    for (int decision = 0; decision < TRIM_BITS && first + decision < decisions.size(); decision++)
      check(decisions[first + decision] == reference_trial(decision),
            $sformatf("%s: decision %0d at trim %0d, expected %0d", label, decision, decisions[first + decision],
                      reference_trial(decision)));
  endtask

  // One search with the comparator set by shift; start_at puts a one-cycle start pulse on that cycle.
  task automatic search(input real shift, input string label, input int start_at = -1);
    int  cycles;
    int  first_done;
    bit  started;
    shift_db = shift;
    decisions.delete();
    @(negedge clk) start = 1'b1;
    @(posedge clk);
    @(negedge clk) start = 1'b0;
    cycles  = 0;
    started = 1'b0;
    while (!(started && busy === 1'b0 && done === 1'b1) && cycles < WAIT_LIMIT) begin
      @(posedge clk);
      cycles++;
      @(negedge clk);
      started |= busy;
      if (cycles == start_at) begin
        check(busy === 1'b1, $sformatf("%s: busy low when the start pulse rises", label));
        start = 1'b1;
      end
      if (cycles == start_at + 1)
        start = 1'b0;
    end
    check(started && busy === 1'b0 && done === 1'b1, $sformatf("%s: no done within %0d cycles", label, WAIT_LIMIT));
    record_cycles(label, cycles);
    check(trim === TRIM_BITS'(reference_code()), $sformatf("%s: trim %0d, expected %0d", label, trim, reference_code()));
    check_decisions(label, 0);

    // A start pulse whose synchronised edge comes after busy falls starts a second, whole search.
    if (start_at >= 0) begin
      if (start_at + SYNC_CYCLES >= cycles) begin
        first_done = cycles;
        started    = 1'b0;
        while (!(started && busy === 1'b0 && done === 1'b1) && cycles < first_done + WAIT_LIMIT) begin
          @(posedge clk);
          cycles++;
          @(negedge clk);
          started |= busy;
        end
        check(started && busy === 1'b0 && done === 1'b1,
              $sformatf("%s, second search: no done within %0d cycles", label, WAIT_LIMIT));
        record_cycles($sformatf("%s, second search", label), cycles - (start_at + 1));
        check(trim === TRIM_BITS'(reference_code()),
              $sformatf("%s, second search: trim %0d, expected %0d", label, trim, reference_code()));
        check_decisions($sformatf("%s, second search", label), TRIM_BITS);
      end else begin
        repeat (4) @(negedge clk);
        check(decisions.size() == TRIM_BITS && done === 1'b1 && busy === 1'b0,
              $sformatf("%s: start pulse while busy ran a second search", label));
      end
    end
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  // CALIBRATED GAIN
  // The gain at the calibrated code lies within half the step that brackets 20 dB, plus the sweep's resolution.
  task automatic check_window(input string label);
    real calibrated;
    real step;
    int  below;
    calibrated = gain_db + shift_db;
    check(near(gain_db, high_gain_db[trim]),
          $sformatf("%s: closed-loop gain %f dB against %f dB at trim %0d", label, gain_db, high_gain_db[trim], trim));
    below = -1;
    for (int code = 0; code < TRIM_CODES; code++)
      if (high_gain_db[code] + shift_db <= TARGET_DB)
        below = code;
    if (below < 0) begin
      check(trim === 4'd0, $sformatf("%s: trim %0d with every code above 20 dB", label, trim));
    end else if (below == TRIM_CODES - 1) begin
      check(trim === 4'd15, $sformatf("%s: trim %0d with every code below 20 dB", label, trim));
    end else begin
      step = high_gain_db[below+1] - high_gain_db[below];
      check(calibrated - TARGET_DB <= step / 2.0 + WINDOW_SPARE_DB && TARGET_DB - calibrated <= step / 2.0 + WINDOW_SPARE_DB,
            $sformatf("%s: calibrated %.3f dB at trim %0d, step %.3f dB between trims %0d and %0d", label, calibrated,
                      trim, step, below, below + 1));
    end
  endtask

  // Untrimmed gain (trim 8) swept in fixed steps across the trim range and beyond past each end.
  task automatic sweep(input real offset, input real step, input int beyond, input bit window);
    int  first;
    int  last;
    real untrimmed;
    real calibrated;
    offset_db = offset;
    first = $rtoi($ceil((TARGET_DB - (high_gain_db[TRIM_CODES-1] - high_gain_db[TRIM_START])) / step - 1.0e-6));
    last  = $rtoi($floor((TARGET_DB + (high_gain_db[TRIM_START] - high_gain_db[0])) / step + 1.0e-6));
    for (int index = first - beyond; index <= last + beyond; index++) begin
      untrimmed = index * step;
      search(untrimmed - high_gain_db[TRIM_START], $sformatf("untrimmed %.2f dB, offset %.3f dB", untrimmed, offset));
      calibrated = gain_db + shift_db;
      if (window)
        check_window($sformatf("untrimmed %.2f dB", untrimmed));
      else if (index >= first && index <= last)
        check(calibrated >= TARGET_DB - 1.0 && calibrated <= TARGET_DB + 1.0,
              $sformatf("untrimmed %.2f dB, offset %.3f dB: calibrated %.3f dB", untrimmed, offset, calibrated));
      idle(1);
    end
    offset_db = CHAIN_OFFSET_DB;
  endtask

  // RESET DURING A SEARCH
  task automatic reset_during_search(input real shift, input int at_cycle, input real skew);
    shift_db = shift;
    decisions.delete();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    idle(at_cycle - 1);
    @(posedge clk);
    #(skew) rst_n = 1'b0;
    #0.5;
    check(busy === 1'b0 && done === 1'b0 && cmp_clk === 1'b0 && trim === TRIM_START && seg === trim_segments(TRIM_START),
          $sformatf("reset at cycle %0d: busy %b done %b cmp_clk %b trim %b seg %b", at_cycle, busy, done, cmp_clk,
                    trim, seg));
    check(!$isunknown(observed), $sformatf("reset at cycle %0d: unknown output", at_cycle));
    idle(3);
    rst_n = 1'b1;
    idle(4);
    check(busy === 1'b0 && done === 1'b0 && trim === TRIM_START,
          $sformatf("reset at cycle %0d: busy %b done %b trim %0d after release", at_cycle, busy, done, trim));
    search(shift_for(at_cycle % TRIM_CODES), $sformatf("search after reset at cycle %0d", at_cycle));
    idle(2);
  endtask

  // RUN LIMIT
  initial begin
    #(RUN_LIMIT_NS);
    $fatal(1, "bench ran past %0.0f ns", RUN_LIMIT_NS);
  end

  int  back_to_back [10] = '{5, 10, 2, 15, 0, 8, 7, 12, 12, 3};   // answers, one search after another
  int  reset_cycles [10] = '{1, 2, 5, 11, 12, 13, 23, 34, 44, 45};  // cycles after start
  real expected;

  initial begin
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    read_gain_table();
    #1 monitor_on = 1'b1;
    repeat (3) @(negedge clk);
    check(busy === 1'b0 && done === 1'b0 && cmp_clk === 1'b0 && trim === TRIM_START,
          $sformatf("reset state busy %b done %b cmp_clk %b trim %b", busy, done, cmp_clk, trim));
    rst_n = 1'b1;
    idle(4);
    check(busy === 1'b0 && done === 1'b0 && trim === TRIM_START, "state moved after reset release without start");
    end_case();

    // UNTRIMMED GAIN SWEEP
    begin_case("untrimmed gain sweep");
    sweep(CHAIN_OFFSET_DB, SWEEP_STEP_DB, SWEEP_BEYOND, 1'b1);
    end_case();

    begin_case("chain offset at +3 sigma");
    sweep(CHAIN_OFFSET_DB + CHAIN_3SIGMA_DB, OFFSET_STEP_DB, 0, 1'b0);
    end_case();

    begin_case("chain offset at -3 sigma");
    sweep(CHAIN_OFFSET_DB - CHAIN_3SIGMA_DB, OFFSET_STEP_DB, 0, 1'b0);
    end_case();

    // BACK-TO-BACK STARTS
    begin_case("back-to-back starts");
    foreach (back_to_back[index]) begin
      search(shift_for(back_to_back[index]), $sformatf("back-to-back search %0d", index));
      check(trim === TRIM_BITS'(back_to_back[index]),
            $sformatf("back-to-back search %0d: trim %0d, expected %0d", index, trim, back_to_back[index]));
    end
    end_case();

    // START WHILE BUSY
    // A start pulse is ignored while busy; one in the last cycles reaches the synchroniser's output after
    // busy falls and starts a whole new search.
    begin_case("start while busy");
    idle(3);
    for (int at_cycle = 2; at_cycle <= 45; at_cycle++) begin
      search(shift_for((at_cycle * 7) % TRIM_CODES), $sformatf("start pulse at cycle %0d", at_cycle), at_cycle);
      idle(3);
    end
    shift_db = shift_for(6);
    decisions.delete();
    @(negedge clk) start = 1'b1;
    repeat (60) @(negedge clk);
    check(done === 1'b1 && busy === 1'b0 && trim === 4'd6 && decisions.size() == TRIM_BITS,
          $sformatf("start held high: done %b busy %b trim %0d after %0d decisions", done, busy, trim, decisions.size()));
    start = 1'b0;
    idle(3);
    check(done === 1'b1 && busy === 1'b0 && decisions.size() == TRIM_BITS, "start held high: search repeated");
    end_case();

    // LOW-GAIN MODE AND CODE 3 REQUESTED
    begin_case("start from low-gain mode and code 3");
    mode_req = 1'b0;
    att_req  = ATT_TAP3;
    idle(3);
    for (int index = 0; index < 4; index++) begin
      int answer;
      answer = (index * 5 + 3) % TRIM_CODES;
      search(shift_for(answer), $sformatf("low-gain mode, code 3, answer %0d", answer));
      check(trim === TRIM_BITS'(answer), $sformatf("low-gain mode, code 3: trim %0d, expected %0d", trim, answer));
      idle(2);
      check(mode === 1'b0 && att === ATT_TAP3, $sformatf("requests not restored: mode %b att %b", mode, att));
      probe_state(trim, 1'b0, ATT_TAP3, expected);
      check(near(gain_db, expected), $sformatf("gain %f dB after done, low-gain code 3 at trim %0d gives %f dB",
                                               gain_db, trim, expected));
    end
    mode_req = 1'b1;
    att_req  = ATT_TAP0;
    idle(3);
    end_case();

    // RESET DURING A SEARCH
    begin_case("reset during a search");
    foreach (reset_cycles[index])
      reset_during_search(shift_for(index), reset_cycles[index], 3.0 + 2.0 * index);
    end_case();

    // LOW-GAIN TABLE
    begin_case("low-gain table on segl");
    for (int code = 0; code < TRIM_CODES; code++) begin
      search(shift_for(code), $sformatf("low-gain table, trim %0d", code));
      @(negedge clk) mode_req = 1'b0;
      #1;
      check(segl === trim_low_segments(TRIM_BITS'(code)) && seg === trim_segments(TRIM_BITS'(code)),
            $sformatf("trim %0d in low-gain mode: segl %0d seg %0d", code, segl, seg));
      probe_state(code, 1'b0, ATT_TAP0, expected);
      check(near(gain_db, expected), $sformatf("trim %0d in low-gain mode: gain %f dB against %f dB", code, gain_db, expected));
      @(negedge clk) mode_req = 1'b1;
      #1;
      check(segl === SEGL_HOLD, $sformatf("trim %0d back in high-gain mode: segl %0d", code, segl));
      check(near(gain_db, high_gain_db[code]), $sformatf("trim %0d back in high-gain mode: gain %f dB", code, gain_db));
    end
    end_case();

    idle(4);
    $display("searches = %0d", searches);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("max_cycles = %0d", max_cycles);
    $finish;
  end

endmodule

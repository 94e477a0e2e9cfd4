// Self-checking bench of the trim search against a scripted comparator.
`timescale 1ns / 1ps

module sar_tb;

  localparam real ClockPeriod = 1000.0;
  localparam real DecisionDelay = 40.0;   // latch plus SR latch

  logic clk = 1'b0;
  logic en = 1'b0;
  logic recal = 1'b0;
  logic core_ok = 1'b0;
  logic dec = 1'b0;
  logic [6:0] trim;
  logic half, done, ph_rst, ph_pre, ph_amp, ph_lat;

  sar dut (.*);

  always #(ClockPeriod / 2) clk = ~clk;

  // SCRIPTED COMPARATOR
  // SENSE is modelled in LSB: it lies above VREF when the trial exceeds the target.
  real target = 0.0;
  int decisions = 0;
  logic [6:0] trial_at_precharge;
  logic trial_half_at_precharge;
  int trial_moved = 0;

  always @(posedge ph_pre) begin
    trial_at_precharge = trim;
    trial_half_at_precharge = half;
  end

  always @(posedge ph_lat) begin
    if (trim !== trial_at_precharge || half !== trial_half_at_precharge) trial_moved++;
    decisions++;
    #(DecisionDelay) dec = (real'(trim) + (half ? 0.5 : 0.0)) > target;
  end

  // CHECKS
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string name, input string detail);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic check_known(input string name);
    check((^{trim, half, done, ph_rst, ph_pre, ph_amp, ph_lat}) !== 1'bx, name,
          $sformatf("unknown output trim=%b half=%b done=%b phases=%b%b%b%b",
                    trim, half, done, ph_rst, ph_pre, ph_amp, ph_lat));
  endtask

  task automatic start_search;
    @(negedge clk);
    en = 1'b1;
    core_ok = 1'b1;
  endtask

  task automatic wait_done(input int max_clocks, output int clocks);
    clocks = 0;
    while (!done && clocks < max_clocks) begin
      @(posedge clk);
      #1;
      clocks++;
    end
  endtask

  task automatic run_target(input real value, input int expected, input string name);
    int clocks;
    target = value;
    decisions = 0;
    trial_moved = 0;
    en = 1'b0;
    core_ok = 1'b0;
    #(2 * ClockPeriod);
    check_known({name, " reset"});
    check(trim == 7'd64 && !done && ph_rst && !ph_pre && !ph_amp && !ph_lat,
          {name, " reset"}, $sformatf("trim=%0d done=%b", trim, done));
    start_search();
    wait_done(60, clocks);
    check(done, {name, " done"}, $sformatf("no DONE after %0d clocks", clocks));
    check(clocks == 30, {name, " clocks"}, $sformatf("DONE after %0d clocks, expected 30", clocks));
    check(trim == expected && !half, name,
          $sformatf("target %.3f gave code %0d half %b, expected %0d", value, trim, half, expected));
    check(decisions == 8, {name, " decisions"}, $sformatf("%0d decisions", decisions));
    check(trial_moved == 0, {name, " trial held"}, $sformatf("%0d trials moved during a decision", trial_moved));
    repeat (5) @(posedge clk);
    check(ph_rst && !ph_pre && !ph_amp && !ph_lat && done && trim == expected, {name, " parked"},
          $sformatf("phases %b%b%b%b after DONE", ph_rst, ph_pre, ph_amp, ph_lat));
  endtask

  // PHASE ORDER
  // At most one phase is high, and the latch strobe fills the second half of
  // the third clock of a decision.
  always @(ph_rst or ph_pre or ph_amp or ph_lat) begin
    #1;
    if (int'(ph_rst) + int'(ph_pre) + int'(ph_amp) + int'(ph_lat) > 1)
      check(0, "phase overlap", $sformatf("phases %b%b%b%b at %t", ph_rst, ph_pre, ph_amp, ph_lat, $time));
  end

  always @(posedge ph_lat) check(clk == 1'b0, "latch on falling edge", $sformatf("at %t", $time));

  // CASES
  int file, count, expected;
  real value;
  string name;

  initial begin
    string path;
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases= file given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f %d\n", name, value, expected);
      if (count == -1) break;
      if (count != 3) $fatal(1, "garbled line %0d in %s", passed + failed, path);
      run_target(value, expected, name);
    end
    $fclose(file);

    // A supply dip after DONE must start a new search from mid-code.
    target = 20.2;
    core_ok = 1'b0;
    #(300);
    check(!done && trim == 7'd64, "dip clears", $sformatf("done=%b trim=%0d during the dip", done, trim));
    core_ok = 1'b1;
    begin
      int clocks;
      wait_done(60, clocks);
      check(done && trim == 7'd20, "dip research", $sformatf("done=%b trim=%0d after the dip", done, trim));
    end

    // A recalibration request repeats the search.
    target = 100.7;
    @(negedge clk) recal = 1'b1;
    repeat (4) @(posedge clk);
    check(!done, "recal clears", "DONE still high after RECAL");
    recal = 1'b0;
    begin
      int clocks;
      wait_done(60, clocks);
      check(done && trim == 7'd101, "recal research", $sformatf("done=%b trim=%0d after RECAL", done, trim));
    end

    // A dip in the middle of a search restarts it.
    target = 40.0;
    @(negedge clk) recal = 1'b1;
    repeat (12) @(posedge clk);
    recal = 1'b0;
    core_ok = 1'b0;
    #(200);
    check(!done && trim == 7'd64 && ph_rst, "mid-search dip", $sformatf("trim=%0d", trim));
    core_ok = 1'b1;
    begin
      int clocks;
      wait_done(60, clocks);
      check(done && trim == 7'd40, "mid-search research", $sformatf("trim=%0d", trim));
    end

    $display("sar_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

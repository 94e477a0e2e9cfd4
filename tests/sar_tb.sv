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
  logic track = 1'b0;
  logic upd = 1'b0;
  logic [6:0] trim;
  logic half, done, ph_rst, ph_pre, ph_amp, ph_lat, wup, wdn, wide;

  sar dut (.*);

  always #(ClockPeriod / 2) clk = ~clk;

  // SCRIPTED COMPARATOR
  // SENSE is modelled in LSB: it lies above VREF when the trial exceeds the target. The
  // window adds or removes 5/8 of an LSB, or a whole LSB when widened.
  real target = 0.0;
  int decisions = 0;
  logic [6:0] trial_at_precharge;
  logic trial_half_at_precharge;
  logic [2:0] window_at_precharge;
  int trial_moved = 0;

  function automatic real window_lsb();
    real size;
    size = wide ? 1.0 : 0.625;
    return (wup ? size : 0.0) - (wdn ? size : 0.0);
  endfunction

  always @(posedge ph_pre) begin
    trial_at_precharge = trim;
    trial_half_at_precharge = half;
    window_at_precharge = {wup, wdn, wide};
  end

  always @(posedge ph_lat) begin
    if (trim !== trial_at_precharge || half !== trial_half_at_precharge) trial_moved++;
    if ({wup, wdn, wide} !== window_at_precharge) trial_moved++;
    decisions++;
    #(DecisionDelay) dec = (real'(trim) + (half ? 0.5 : 0.0) + window_lsb()) > target;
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
    check((^{trim, half, done, ph_rst, ph_pre, ph_amp, ph_lat, wup, wdn, wide}) !== 1'bx, name,
          $sformatf("unknown output trim=%b half=%b done=%b phases=%b%b%b%b window=%b%b%b",
                    trim, half, done, ph_rst, ph_pre, ph_amp, ph_lat, wup, wdn, wide));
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
    check(trim == 7'd64 && !done && ph_rst && !ph_pre && !ph_amp && !ph_lat && !wup && !wdn && !wide,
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
    check(ph_rst && !ph_pre && !ph_amp && !ph_lat && done && trim == expected && !wup && !wdn,
          {name, " parked"}, $sformatf("phases %b%b%b%b window %b%b after DONE", ph_rst, ph_pre, ph_amp, ph_lat, wup, wdn));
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

  // TRACKING STEPS
  // Each change of the trim while watched is kept with the time since UPD last rose.
  bit watching = 1'b0;
  realtime upd_rise_time = 0.0;
  realtime step_times [$];
  int steps_outside = 0;

  always @(posedge upd) upd_rise_time = $realtime;

  always @(trim) begin
    if (watching) begin
      step_times.push_back($realtime);
      if (upd !== 1'b1) steps_outside++;
    end
  end

  task automatic watch_steps;
    step_times.delete();
    steps_outside = 0;
    watching = 1'b1;
  endtask

  // A pulse of UPD that starts a fraction of a clock after a rising edge.
  task automatic pulse_upd(input int clocks, input real offset);
    @(posedge clk);
    #(offset * ClockPeriod) upd = 1'b1;
    #(clocks * ClockPeriod) upd = 1'b0;
  endtask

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

    // UPD tied high: one code every 13 clocks, a dropped test, three votes and the step.
    upd = 1'b1;
    repeat (40) @(posedge clk);
    target = 42.2;
    watch_steps();
    @(negedge clk) track = 1'b1;
    repeat (120) @(posedge clk);
    #1;
    check(trim == 7'd42 && done, "held upd follows", $sformatf("trim=%0d done=%b", trim, done));
    check(step_times.size() == 2, "held upd steps", $sformatf("%0d steps", step_times.size()));
    if (step_times.size() == 2)
      check(step_times[1] - step_times[0] == 13 * ClockPeriod, "held upd step spacing",
            $sformatf("%.1f clocks", (step_times[1] - step_times[0]) / ClockPeriod));

    // UPD low: the step waits, with the comparator parked, for a pulse of 4 or 5 clocks.
    upd = 1'b0;
    target = 44.3;
    watch_steps();
    repeat (60) @(posedge clk);
    #1;
    check(step_times.size() == 0 && trim == 7'd42, "no step without upd", $sformatf("trim=%0d", trim));
    check(ph_rst && !ph_pre && !ph_amp && !ph_lat && !wup && !wdn, "parked while a step waits",
          $sformatf("phases %b%b%b%b window %b%b", ph_rst, ph_pre, ph_amp, ph_lat, wup, wdn));
    pulse_upd(4, 0.3);
    repeat (3) @(posedge clk);
    check(step_times.size() == 1 && trim == 7'd43, "step in a pulse of 4", $sformatf("trim=%0d", trim));
    if (step_times.size() == 1)
      check(step_times[0] - upd_rise_time >= 2 * ClockPeriod && step_times[0] - upd_rise_time <= 3 * ClockPeriod,
            "step 2 to 3 clocks after upd", $sformatf("%.2f clocks", (step_times[0] - upd_rise_time) / ClockPeriod));
    repeat (30) @(posedge clk);
    watch_steps();
    pulse_upd(5, 0.8);
    repeat (3) @(posedge clk);
    check(step_times.size() == 1 && trim == 7'd44, "step in a pulse of 5", $sformatf("trim=%0d", trim));
    if (step_times.size() == 1)
      check(step_times[0] - upd_rise_time >= 2 * ClockPeriod && step_times[0] - upd_rise_time <= 3 * ClockPeriod,
            "step 2 to 3 clocks after upd", $sformatf("%.2f clocks", (step_times[0] - upd_rise_time) / ClockPeriod));
    check(steps_outside == 0, "steps inside upd", $sformatf("%0d steps outside", steps_outside));

    // TRACK low in the middle of a test: that test ends, then the window is off and the comparator parked.
    target = 44.1;
    repeat (20) @(posedge clk);
    begin
      int clocks;
      clocks = 0;
      while (!ph_pre && clocks < 10) begin
        @(posedge clk);
        #1;
        clocks++;
      end
      check(ph_pre && (wup || wdn), "tests run", $sformatf("no precharge in %0d clocks", clocks));
    end
    #100 track = 1'b0;
    repeat (6) @(posedge clk);
    #1;
    check(ph_rst && !wup && !wdn && !wide && trim == 7'd44 && done, "track low parks",
          $sformatf("phases %b%b%b%b window %b%b%b trim=%0d", ph_rst, ph_pre, ph_amp, ph_lat, wup, wdn, wide, trim));
    decisions = 0;
    repeat (20) @(posedge clk);
    check(decisions == 0 && step_times.size() == 1, "track low holds", $sformatf("%0d decisions", decisions));
    watching = 1'b0;
    check(trial_moved == 0, "window held within a test", $sformatf("%0d tests moved", trial_moved));

    // Reset with TRACK and UPD at either level, through a search and what follows it
    for (int levels = 0; levels < 4; levels++) begin
      {track, upd} = 2'(levels);
      en = 1'b0;
      core_ok = 1'b0;
      #(2 * ClockPeriod);
      check_known($sformatf("reset with track %b upd %b", track, upd));
      start_search();
      repeat (60) begin
        @(negedge clk);
        check_known($sformatf("after reset with track %b upd %b", track, upd));
      end
    end

    $display("sar_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  // WATCHDOG
  initial begin
    #(5e6);
    $fatal(1, "sar_tb: the cases did not finish within 5 ms");
  end

endmodule

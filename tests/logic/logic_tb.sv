// Self-checking bench of the trim search around the real-number model of the analog blocks.
`timescale 1ns / 1ps

module logic_tb;

  localparam real ClockPeriod = 1000.0;
  localparam int SearchClocks = 30;   // hold, seven bits and rounding, three clocks each
  localparam real DefaultUnit = 58.8e-9;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic recal = 1'b0;
  logic core_ok_force = 1'b1;   // low pulls CORE_OK down behind the model
  logic dec, core_ok_model, core_ok;
  logic [6:0] trim;
  logic half, done, ph_rst, ph_pre, ph_amp, ph_lat;

  assign core_ok = core_ok_model & core_ok_force;

  sar dut (
    .clk, .en, .recal, .core_ok, .dec,
    .trim, .half, .done, .ph_rst, .ph_pre, .ph_amp, .ph_lat
  );

  lavbiascal_model analog (
    .en, .trim, .half, .wup(1'b0), .wdn(1'b0), .wide(1'b0), .ph_rst, .ph_pre, .ph_amp, .ph_lat,
    .dec, .core_ok(core_ok_model)
  );

  always #(ClockPeriod / 2) clk = ~clk;

  // CHECKS
  bit sampling = 1'b0;           // reset test running
  bit sampling_started = 1'b0;   // first reset applied
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s at %.1f us", name, detail, $realtime / 1e3);
    end
  endtask

  // TARGETS
  // The target is set as the ideal code, the trim at which SENSE would sit exactly at VREF.
  // The model takes a new unit current only at the next change of EN or of the trial, so
  // every target is set just before one.
  real target_code = 0.0;

  task automatic set_target(input real code);
    target_code = code;
    analog.unit_a = analog.vref_v
                    / (analog.rsense_ohm * analog.tree_ratio * (analog.fixed_units + code));
  endtask

  // The nearest code, half a code rounding up, within the span.
  function automatic int expected_code(input real code);
    int nearest;
    nearest = $floor(code + 0.5);
    if (nearest < 0) nearest = 0;
    if (nearest > 127) nearest = 127;
    return nearest;
  endfunction

  // DECISION SCOREBOARD
  // Each decision is checked against the trial that the comparator amplified, and
  // the SAR's next trial must follow from that trial and that decision alone.
  logic [7:0] trial_pre, trial_amp;
  logic [7:0] trial_decided;
  logic decision;
  bit decision_pending = 1'b0;
  int restart_guard = 0;   // clocks left in which a RECAL may restart the search
  int decisions = 0;
  int trial_moved = 0;

  function automatic logic [7:0] next_trial(input logic [7:0] trial, input logic above);
    logic [6:0] code;
    int low_bit;
    code = trial[7:1];
    if (trial[0]) begin
      if (!above && code != 7'd127) code = code + 7'd1;
      return {code, 1'b0};
    end
    low_bit = 0;
    while (low_bit < 7 && !code[low_bit]) low_bit++;
    if (above) code[low_bit] = 1'b0;
    if (low_bit == 0) return {code, 1'b1};
    code[low_bit - 1] = 1'b1;
    return {code, 1'b0};
  endfunction

  function automatic string trial_text(input logic [7:0] trial);
    if (trial[0] === 1'b1) return $sformatf("%0d and a half", trial[7:1]);
    return $sformatf("%0d", trial[7:1]);
  endfunction

  always @(posedge ph_pre) trial_pre = {trim, half};

  always @(posedge ph_amp) begin
    trial_amp = {trim, half};
    if (trial_amp !== trial_pre) trial_moved++;
  end

  always @(posedge ph_lat) begin
    #1;
    if ({trim, half} !== trial_amp) trial_moved++;
    trial_decided = trial_amp;
    decision = dec;
    decision_pending = 1'b1;
    decisions++;
  end

  // A reset or a restart between the decision and its register voids the decision.
  always @(negedge en or negedge core_ok) decision_pending = 1'b0;

  always @(posedge recal) restart_guard = 4;

  always @(posedge clk) begin
    #1;
    if (restart_guard > 0) begin
      restart_guard--;
      decision_pending = 1'b0;
    end
    if (decision_pending && !ph_lat) begin
      decision_pending = 1'b0;
      check({trim, half} === next_trial(trial_decided, decision), "decision registered",
            $sformatf("trial %s decided %b, next %s, expected %s", trial_text(trial_decided),
                      decision, trial_text({trim, half}), trial_text(next_trial(trial_decided, decision))));
    end
  end

  // PHASE ORDER
  always @(ph_rst or ph_pre or ph_amp or ph_lat) begin
    #1;
    if (sampling_started && int'(ph_rst) + int'(ph_pre) + int'(ph_amp) + int'(ph_lat) != 1)
      check(0, "one phase", $sformatf("phases %b%b%b%b", ph_rst, ph_pre, ph_amp, ph_lat));
  end

  // SEARCH HELPERS
  task automatic wait_done(input int max_clocks, output int clocks);
    clocks = 0;
    while (done !== 1'b1 && clocks < max_clocks) begin
      @(posedge clk);
      #2;
      clocks++;
    end
  endtask

  task automatic wait_clocks(input int count);
    repeat (count) @(posedge clk);
    #2;
  endtask

  task automatic expect_reset(input string name);
    check(trim === 7'd64 && half === 1'b0 && done === 1'b0 && ph_rst === 1'b1, name,
          $sformatf("trim=%0d half=%b done=%b ph_rst=%b", trim, half, done, ph_rst));
  endtask

  task automatic expect_result(input string name, input int clocks, input int max_clocks);
    int expected;
    expected = expected_code(target_code);
    check(done === 1'b1, {name, " done"}, $sformatf("no DONE after %0d clocks", clocks));
    check(clocks <= max_clocks, {name, " clocks"}, $sformatf("DONE after %0d clocks", clocks));
    check(trim == expected && half === 1'b0, name,
          $sformatf("target %.2f gave code %0d half %b, expected %0d", target_code, trim, half, expected));
  endtask

  task automatic power_down;
    @(negedge clk);
    en = 1'b0;
    recal = 1'b0;
    core_ok_force = 1'b1;
    wait_clocks(3);
  endtask

  // Enable, wait for CORE_OK and the whole search.
  task automatic start_up(input real code, input string name);
    int clocks;
    int core_clocks;
    power_down();
    set_target(code);
    decisions = 0;
    trial_moved = 0;
    @(negedge clk) en = 1'b1;
    core_clocks = $ceil(analog.core_ok_delay_s * 1e9 / ClockPeriod) + 1;
    wait_done(core_clocks + SearchClocks + 4, clocks);
    expect_result(name, clocks, core_clocks + SearchClocks + 2);
    check(decisions == 8, {name, " decisions"}, $sformatf("%0d decisions", decisions));
    check(trial_moved == 0, {name, " trial held"}, $sformatf("%0d trials moved within a decision", trial_moved));
  endtask

  // RESET TEST
  // Every output of the SAR and of the model is sampled at both clock edges from
  // two clocks into the first reset through a whole search, and counts once if
  // it is ever unknown.
  logic [14:0] ever_unknown = '0;

  always @(posedge clk or negedge clk) begin
    if (sampling) begin
      logic [14:0] outputs;
      #3;
      outputs = {trim, half, done, ph_rst, ph_pre, ph_amp, ph_lat, dec, core_ok_model};
      foreach (outputs[index])
        if (outputs[index] === 1'bx || outputs[index] === 1'bz) ever_unknown[index] = 1'b1;
    end
  end

  // SCENARIOS
  real span_targets [0:31] = '{
    62.2, 62.7, 63.3, 63.7, 64.2, 64.6, 65.4, 65.8,   // first decision
    30.4, 31.6, 32.3, 32.8, 33.2, 34.1,               // second, code 64 rejected
    94.3, 95.7, 96.2, 96.7, 97.4, 98.1,               // second, code 64 kept
    0.0, 0.3, 0.6, 1.2, 126.1, 126.7, 126.9, 127.4,   // ends of the span
    -0.4, -6.0, 127.6, 140.0                          // saturation
  };

  initial begin
    int clocks;
    int random_seed;

    random_seed = 7;

    // The targets below are ideal codes, so the tree carries no current of its own here.
    analog.tree_offset_a = 0.0;
    wait_clocks(2);
    sampling = 1'b1;
    sampling_started = 1'b1;
    wait_clocks(2);

    // Normal start-up with the nominal core
    start_up((analog.vref_v / (analog.rsense_ohm * analog.tree_ratio * DefaultUnit)) - analog.fixed_units,
             "start-up");
    wait_clocks(6);
    check(done === 1'b1 && ph_rst === 1'b1 && trim == expected_code(target_code), "parked",
          $sformatf("done=%b ph_rst=%b trim=%0d six clocks after DONE", done, ph_rst, trim));
    sampling = 1'b0;

    foreach (span_targets[index])
      start_up(span_targets[index], $sformatf("target %.1f", span_targets[index]));

    // Random targets a quarter code from a threshold, so that settling never decides
    repeat (24) begin
      real code;
      code = real'($unsigned($random(random_seed)) % 130) - 1.0;
      code += ($unsigned($random(random_seed)) % 2) ? 0.25 : 0.75;
      start_up(code, $sformatf("random target %.2f", code));
    end

    // RECAL after DONE
    start_up(40.3, "before recal");
    set_target(101.6);
    @(negedge clk) recal = 1'b1;
    wait_clocks(4);
    check(done === 1'b0, "recal clears done", $sformatf("done=%b", done));
    recal = 1'b0;
    wait_done(SearchClocks + 4, clocks);
    expect_result("recal after done", clocks, SearchClocks + 2);

    // RECAL held high starts one search only
    set_target(12.4);
    @(negedge clk) recal = 1'b1;
    wait_clocks(4);
    check(done === 1'b0, "held recal clears done", $sformatf("done=%b", done));
    wait_done(SearchClocks + 4, clocks);
    expect_result("recal held", clocks, SearchClocks + 2);
    wait_clocks(12);
    check(done === 1'b1 && trim == expected_code(12.4), "recal held once", $sformatf("done=%b trim=%0d", done, trim));
    recal = 1'b0;

    // RECAL during a search
    start_up(77.7, "before recal in search");
    set_target(21.2);
    @(negedge clk) recal = 1'b1;
    @(negedge clk) recal = 1'b0;
    wait_clocks(14);
    set_target(88.6);
    @(negedge clk) recal = 1'b1;
    @(negedge clk) recal = 1'b0;
    wait_clocks(3);
    check(trim === 7'd64 && done === 1'b0, "recal in search restarts", $sformatf("trim=%0d done=%b", trim, done));
    wait_done(SearchClocks + 4, clocks);
    expect_result("recal in search", clocks, SearchClocks + 2);

    // EN low during a search
    start_up(50.6, "before en drop");
    set_target(3.3);
    @(negedge clk) recal = 1'b1;
    @(negedge clk) recal = 1'b0;
    wait_clocks(15);
    #300 en = 1'b0;
    #50;
    expect_reset("en low in search");
    check(ph_pre === 1'b0 && ph_amp === 1'b0 && ph_lat === 1'b0, "en low parks the comparator",
          $sformatf("phases %b%b%b%b", ph_rst, ph_pre, ph_amp, ph_lat));
    wait_clocks(5);
    expect_reset("en held low");
    set_target(114.2);
    @(negedge clk) en = 1'b1;
    wait_done($ceil(analog.core_ok_delay_s * 1e9 / ClockPeriod) + SearchClocks + 4, clocks);
    expect_result("en back", clocks, $ceil(analog.core_ok_delay_s * 1e9 / ClockPeriod) + SearchClocks + 2);

    // CORE_OK late
    analog.core_ok_delay_s = 23e-6;
    power_down();
    set_target(70.6);
    decisions = 0;
    @(negedge clk) en = 1'b1;
    #(22e3);
    check(decisions == 0 && ph_rst === 1'b1 && trim === 7'd64, "no search before core_ok",
          $sformatf("%0d decisions, ph_rst=%b, trim=%0d", decisions, ph_rst, trim));
    wait_done(SearchClocks + 6, clocks);
    expect_result("core_ok late", clocks, SearchClocks + 4);
    analog.core_ok_delay_s = 5e-6;

    // CORE_OK dropping during a search
    start_up(9.9, "before core_ok drop");
    set_target(118.8);
    @(negedge clk) recal = 1'b1;
    @(negedge clk) recal = 1'b0;
    wait_clocks(20);
    #300 core_ok_force = 1'b0;
    #50;
    expect_reset("core_ok drop");
    wait_clocks(4);
    expect_reset("core_ok held low");
    @(negedge clk) core_ok_force = 1'b1;
    wait_done(SearchClocks + 6, clocks);
    expect_result("core_ok back", clocks, SearchClocks + 4);

    // CORE_OK dropping after DONE
    set_target(44.4);
    #300 core_ok_force = 1'b0;
    #50;
    expect_reset("core_ok drop after done");
    @(negedge clk) core_ok_force = 1'b1;
    wait_done(SearchClocks + 6, clocks);
    expect_result("core_ok back after done", clocks, SearchClocks + 4);

    // A glitch of one clock on CORE_OK
    set_target(59.1);
    @(negedge clk) core_ok_force = 1'b0;
    #20 core_ok_force = 1'b1;
    #30;
    expect_reset("core_ok glitch");
    wait_done(SearchClocks + 6, clocks);
    expect_result("core_ok glitch", clocks, SearchClocks + 4);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  end

  // WATCHDOG
  initial begin
    #(20e6);
    $fatal(1, "logic_tb: the scenarios did not finish within 20 ms");
  end

endmodule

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
  logic track = 1'b0;
  logic upd = 1'b0;
  logic dec, core_ok_model, core_ok;
  logic [6:0] trim;
  logic half, done, ph_rst, ph_pre, ph_amp, ph_lat, wup, wdn, wide;

  assign core_ok = core_ok_model & core_ok_force;

  sar dut (
    .clk, .en, .recal, .core_ok, .dec, .track, .upd,
    .trim, .half, .done, .ph_rst, .ph_pre, .ph_amp, .ph_lat, .wup, .wdn, .wide
  );

  lavbiascal_model analog (
    .en, .trim, .half, .wup, .wdn, .wide, .ph_rst, .ph_pre, .ph_amp, .ph_lat,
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

  logic [2:0] window_pre;

  always @(posedge ph_pre) begin
    trial_pre = {trim, half};
    window_pre = {wup, wdn, wide};
  end

  always @(posedge ph_amp) begin
    trial_amp = {trim, half};
    if (trial_amp !== trial_pre) trial_moved++;
  end

  always @(posedge ph_lat) begin
    #1;
    if ({trim, half} !== trial_amp) trial_moved++;
    if ({wup, wdn, wide} !== window_pre) trial_moved++;
    decisions++;
    if (done !== 1'b1) begin
      trial_decided = trial_amp;
      decision = dec;
      decision_pending = 1'b1;
    end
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

  // TRACKING SCOREBOARD
  // Each test is checked against the window it should have, and the test that follows it
  // against the votes so far. A step must follow three votes of tests that did not follow
  // a change of the trim, and land in a slot of UPD.
  localparam int TrackVotes = 3;
  localparam int HeldClocks = 32;       // clocks of synchronised UPD before every edge is a slot

  int last_step = 0;                    // +1 or -1 for the last step since the search, 0 for none
  int streak = 0;
  int pending = 0;                      // direction of the step that should be waiting
  bit after_change = 1'b1;              // the next test to end follows a change of the trim
  bit test_ended = 1'b0;
  logic test_up, test_decision;
  bit test_after_change;
  logic [2:0] track_history = '0;       // TRACK at the last three rising edges, the oldest synchronised
  logic [6:0] trim_before;
  logic done_before = 1'b0;
  int tracking_steps = 0;
  string direction_up = "up";
  string direction_down = "down";
  int steps_after_fall = 0;
  int tracking_tests = 0;
  realtime upd_rise_ns = 0.0;
  realtime upd_fall_ns = 0.0;
  realtime upd_last_width_ns = 0.0;

  always @(posedge upd) upd_rise_ns = $realtime;

  always @(negedge upd) begin
    upd_fall_ns = $realtime;
    upd_last_width_ns = upd_fall_ns - upd_rise_ns;
  end

  always @(posedge ph_lat) begin
    if (done === 1'b1) begin
      #1;
      tracking_tests++;
      check(wup ^ wdn, "one window a test", $sformatf("window %b%b%b", wup, wdn, wide));
      check(wide === (wup ? last_step < 0 : last_step > 0), "wide on a reversal",
            $sformatf("window %b%b%b after a step of %0d", wup, wdn, wide, last_step));
      test_up = wup;
      test_decision = dec;
      test_after_change = after_change;
      after_change = 1'b0;
      test_ended = 1'b1;
    end
  end

  always @(negedge en or negedge core_ok) test_ended = 1'b0;

  always @(posedge clk) begin
    bit tracking;
    track_history = {track_history[1:0], track};
    tracking = track_history[2];
    #1;

    // Vote of a test that ended at this edge
    if (test_ended && done === 1'b1) begin
      bit vote, next_up, park;
      vote = test_up ? !test_decision : test_decision;
      next_up = test_up;
      park = 1'b0;
      if (test_after_change) begin
        streak = 0;
      end else if (!vote) begin
        streak = 0;
        next_up = !test_up;
      end else if (streak + 1 == TrackVotes) begin
        streak = 0;
        if (test_up ? trim != 7'd127 : trim != 7'd0) begin
          pending = test_up ? 1 : -1;
          park = 1'b1;
        end else begin
          next_up = !test_up;
        end
      end else begin
        streak++;
      end
      if (tracking) begin
        if (park)
          check(!wup && !wdn && ph_rst, "park while a step waits", $sformatf("window %b%b", wup, wdn));
        else
          check(wup === next_up && wdn === !next_up && wide === (next_up ? last_step < 0 : last_step > 0),
                "next test", $sformatf("window %b%b%b, expected the %s test after a step of %0d", wup, wdn, wide,
                                       next_up ? direction_up : direction_down, last_step));
      end
    end
    test_ended = 1'b0;

    if (!tracking) begin
      streak = 0;
      pending = 0;
    end

    // Window only while DONE is high
    if (done !== 1'b1)
      check(!wup && !wdn && !wide, "no window before done", $sformatf("window %b%b%b", wup, wdn, wide));

    // Changes of the trim
    if (done_before !== 1'b1 && done === 1'b1) begin
      last_step = 0;
      streak = 0;
      pending = 0;
      after_change = 1'b1;
    end else if (done_before === 1'b1 && done === 1'b1 && trim !== trim_before) begin
      int change;
      real since_rise;
      change = int'(trim) - int'(trim_before);
      since_rise = ($realtime - 1.0 - upd_rise_ns) / ClockPeriod;
      tracking_steps++;
      check(change == pending, "step follows three votes",
            $sformatf("trim %0d to %0d with %0d pending", trim_before, trim, pending));
      if (upd === 1'b1)
        check((since_rise >= 2.0 && since_rise <= 3.0) || since_rise >= HeldClocks + 2.0, "step in an upd slot",
              $sformatf("step %.2f clocks after UPD rose", since_rise));
      else begin
        steps_after_fall++;
        check(upd_last_width_ns > (HeldClocks + 1) * ClockPeriod && $realtime - upd_fall_ns < ClockPeriod,
              "step inside upd", $sformatf("trim %0d to %0d with UPD low, after a pulse of %.2f clocks",
                                           trim_before, trim, upd_last_width_ns / ClockPeriod));
      end
      check(wup === (change > 0) && wdn === (change < 0) && !wide, "test restarts at the step",
            $sformatf("window %b%b%b after a step of %0d", wup, wdn, wide, change));
      last_step = change;
      streak = 0;
      pending = 0;
      after_change = 1'b1;
    end
    trim_before = trim;
    done_before = done;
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
    track = 1'b0;
    upd = 1'b0;
    wait_clocks(3);
  endtask

  // TRACKING HELPERS
  task automatic start_tracking(input bit held);
    @(negedge clk);
    upd = held;
    track = 1'b1;
  endtask

  // A pulse of UPD starting a fraction of a clock after a rising edge
  task automatic pulse_upd(input real clocks, input real offset);
    @(posedge clk);
    #(offset * ClockPeriod) upd = 1'b1;
    #(clocks * ClockPeriod) upd = 1'b0;
  endtask

  task automatic wait_steps(input int count, input int max_clocks);
    int clocks;
    clocks = 0;
    while (tracking_steps < count && clocks < max_clocks) begin
      @(posedge clk);
      #2;
      clocks++;
    end
    check(tracking_steps >= count, "steps in time", $sformatf("%0d steps of %0d", tracking_steps, count));
  endtask

  task automatic expect_parked(input string name);
    check(done === 1'b1 && ph_rst === 1'b1 && !ph_pre && !ph_amp && !ph_lat && !wup && !wdn && !wide, name,
          $sformatf("done=%b phases %b%b%b%b window %b%b%b", done, ph_rst, ph_pre, ph_amp, ph_lat, wup, wdn, wide));
  endtask

  task automatic expect_code(input int code, input string name);
    check(trim == code && done === 1'b1, name, $sformatf("trim=%0d done=%b, expected %0d", trim, done, code));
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
  logic [17:0] ever_unknown = '0;

  always @(posedge clk or negedge clk) begin
    if (sampling) begin
      logic [17:0] outputs;
      #3;
      outputs = {trim, half, done, ph_rst, ph_pre, ph_amp, ph_lat, wup, wdn, wide, dec, core_ok_model};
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

  int pulse_widths [0:9] = '{4, 5, 6, 8, 12, 17, 24, 31, 32, 33};
  real pulse_offsets [0:4] = '{0.03, 0.3, 0.55, 0.8, 0.97};   // of a clock, after the rising edge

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

    // TRACKING
    // UPD low: the tests vote, then park with the step waiting, and the trim holds.
    start_up(30.3, "before tracking");
    set_target(31.4);
    begin
      int steps_before;
      steps_before = tracking_steps;
      tracking_tests = 0;
      start_tracking(1'b0);
      wait_clocks(80);
      check(tracking_steps == steps_before && tracking_tests == 4, "votes without upd",
            $sformatf("%0d steps in %0d tests", tracking_steps - steps_before, tracking_tests));
      expect_code(30, "no step without upd");
      expect_parked("parked with a step waiting");

      // Pulses of 4 and 5 clocks
      pulse_upd(4, 0.1);
      wait_clocks(20);
      expect_code(31, "step in a pulse of 4");
      set_target(32.6);
      wait_clocks(20);
      pulse_upd(5, 0.9);
      wait_clocks(20);
      expect_code(32, "step in a pulse of 5");
      check(tracking_steps == steps_before + 2, "one step a pulse", $sformatf("%0d steps", tracking_steps - steps_before));
      pulse_upd(5, 0.5);
      wait_clocks(20);
      expect_code(32, "target inside the window");
    end

    // UPD tied high: one code every 13 clocks, a dropped test, three votes and the step
    set_target(37.2);
    begin
      int steps_before;
      realtime first_step, last_step_time;
      upd = 1'b1;
      steps_before = tracking_steps;
      wait_steps(steps_before + 1, 40);
      first_step = $realtime;
      wait_steps(steps_before + 5, 80);
      last_step_time = $realtime;
      check(last_step_time - first_step == 4 * 13 * ClockPeriod, "held upd step spacing",
            $sformatf("%.1f clocks for 4 steps", (last_step_time - first_step) / ClockPeriod));
      wait_clocks(100);
      expect_code(37, "held upd follows up");
      set_target(33.7);
      wait_clocks(150);
      expect_code(34, "held upd follows down");
      check(tracking_steps == steps_before + 8, "held upd steps", $sformatf("%0d steps", tracking_steps - steps_before));
    end

    // A step only inside UPD, for pulses of 4 to 33 clocks at several phases to the clock.
    // The target lies far above, so a step waits at every rise.
    set_target(110.3);
    begin
      int steps_before, pulses;
      upd = 1'b0;
      wait_clocks(20);
      steps_before = tracking_steps;
      pulses = 0;
      foreach (pulse_widths[width_index])
        foreach (pulse_offsets[offset_index]) begin
          pulse_upd(pulse_widths[width_index], pulse_offsets[offset_index]);
          pulses++;
          wait_clocks(15);
        end
      check(tracking_steps - steps_before == pulses, "a step in every pulse",
            $sformatf("%0d steps in %0d pulses", tracking_steps - steps_before, pulses));
    end

    // Pulses that no two rising edges see high give no step.
    begin
      int steps_before;
      steps_before = tracking_steps;
      foreach (pulse_offsets[offset_index]) begin
        pulse_upd(0.9, pulse_offsets[offset_index]);
        wait_clocks(15);
      end
      check(tracking_steps == steps_before, "no step in a short pulse",
            $sformatf("%0d steps", tracking_steps - steps_before));
    end

    // UPD held past 33 clocks: a step that waits from the fifteenth clock lands in the
    // first held slot, half a clock after this pulse has fallen.
    begin
      int steps_before;
      steps_before = tracking_steps;
      steps_after_fall = 0;
      pulse_upd(34, 0.5);
      wait_clocks(20);
      check(tracking_steps - steps_before == 2 && steps_after_fall == 1, "held upd falling",
            $sformatf("%0d steps, %0d after the fall", tracking_steps - steps_before, steps_after_fall));
    end

    // TRACK low in the middle of a test: that test ends, then the comparator parks.
    start_up(52.2, "before track low");
    start_tracking(1'b1);
    wait_clocks(30);
    @(posedge ph_amp);
    #200 track = 1'b0;
    begin
      int decisions_before;
      logic [6:0] code;
      code = trim;
      wait_clocks(6);
      expect_parked("track low parks");
      decisions_before = decisions;
      set_target(60.3);
      wait_clocks(40);
      check(decisions == decisions_before && trim == code, "track low holds",
            $sformatf("%0d decisions, trim %0d to %0d", decisions - decisions_before, code, trim));
      @(negedge clk) track = 1'b1;
      wait_clocks(150);
      expect_code(60, "track back");
    end

    // RECAL during tracking repeats the search, and tracking resumes after it.
    set_target(20.6);
    @(negedge clk) recal = 1'b1;
    @(negedge clk) recal = 1'b0;
    wait_clocks(4);
    check(done === 1'b0 && !wup && !wdn, "recal stops tracking", $sformatf("done=%b window %b%b", done, wup, wdn));
    wait_done(SearchClocks + 4, clocks);
    expect_result("recal in tracking", clocks, SearchClocks + 2);
    set_target(22.8);
    wait_clocks(60);
    expect_code(23, "tracking after recal");

    // EN and CORE_OK low during tracking reset everything.
    wait_clocks(7);
    #300 en = 1'b0;
    #50;
    expect_reset("en low in tracking");
    check(!wup && !wdn && !wide, "en low clears the window", $sformatf("window %b%b%b", wup, wdn, wide));
    set_target(90.3);
    @(negedge clk) en = 1'b1;
    wait_done($ceil(analog.core_ok_delay_s * 1e9 / ClockPeriod) + SearchClocks + 4, clocks);
    expect_result("en back in tracking", clocks, $ceil(analog.core_ok_delay_s * 1e9 / ClockPeriod) + SearchClocks + 2);
    set_target(88.6);
    wait_clocks(60);
    expect_code(89, "tracking after en");
    wait_clocks(5);
    #300 core_ok_force = 1'b0;
    #50;
    expect_reset("core_ok low in tracking");
    check(!wup && !wdn && !wide, "core_ok low clears the window", $sformatf("window %b%b%b", wup, wdn, wide));
    set_target(70.3);
    @(negedge clk) core_ok_force = 1'b1;
    wait_done(SearchClocks + 6, clocks);
    expect_result("core_ok back in tracking", clocks, SearchClocks + 4);

    // Saturation at both ends of the span
    start_up(126.8, "before the top");
    set_target(140.0);
    start_tracking(1'b1);
    wait_clocks(100);
    expect_code(127, "saturated at the top");
    start_up(0.2, "before the bottom");
    set_target(-6.0);
    start_tracking(1'b1);
    wait_clocks(100);
    expect_code(0, "saturated at the bottom");

    // Major carry with a 63 to 64 step of 1.35 and 1.5 units. The target sits in the middle
    // of the carry band, where the up test at 63 and a normal down test at 64 would both vote.
    for (int index = 0; index < 2; index++) begin
      real carry_step, band_target;
      int steps_before;
      carry_step = index == 0 ? 1.35 : 1.5;
      band_target = 63.0 + carry_step / 2.0;
      analog.weight[6] = 63.0 + carry_step;
      start_up(band_target, $sformatf("carry of %.2f units", carry_step));
      steps_before = tracking_steps;
      start_tracking(1'b1);
      wait_clocks(900);
      check(tracking_steps - steps_before <= 1, $sformatf("no cycle at a carry of %.2f units", carry_step),
            $sformatf("%0d code changes", tracking_steps - steps_before));
    end
    analog.weight[6] = 64.0;

    // A target on a half code holds with noise at three times the estimate
    analog.noise_v = 99e-6;
    for (int index = 0; index < 2; index++) begin
      int steps_before, code;
      start_up(index == 0 ? 40.3 : 40.7, "before a half code");
      code = trim;
      set_target(40.5);
      steps_before = tracking_steps;
      start_tracking(1'b1);
      wait_clocks(900);
      check(tracking_steps == steps_before && trim == code, "half code holds",
            $sformatf("trim %0d to %0d, %0d steps", code, trim, tracking_steps - steps_before));
    end
    analog.noise_v = 0.0;

    // Reset test again, with TRACK and UPD high through the reset
    power_down();
    track = 1'b1;
    upd = 1'b1;
    sampling = 1'b1;
    wait_clocks(2);
    set_target(45.3);
    @(negedge clk) en = 1'b1;
    wait_done($ceil(analog.core_ok_delay_s * 1e9 / ClockPeriod) + SearchClocks + 4, clocks);
    wait_clocks(40);
    sampling = 1'b0;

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

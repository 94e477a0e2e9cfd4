// Tracking through a temperature ramp after a start-up at 27 C, beside a copy of the part whose trim is held.
`timescale 1ns / 1ps

module track_temperature_tb;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic track = 1'b0;
  logic upd = 1'b0;
  logic [6:0] trim, held_code = 7'd0;
  logic half, done, ph_rst, ph_pre, ph_amp, ph_lat, wup, wdn, wide, dec, core_ok;

  always #500 clk = ~clk;

  sar search (
    .clk, .en, .recal(1'b0), .core_ok, .dec, .track, .upd, .trim, .half, .done,
    .ph_rst, .ph_pre, .ph_amp, .ph_lat, .wup, .wdn, .wide
  );

  lavbiascal_model part (.en, .trim, .half, .wup, .wdn, .wide, .ph_rst, .ph_pre, .ph_amp, .ph_lat, .dec, .core_ok);

  lavbiascal_model held (
    .en, .trim(held_code), .half(1'b0), .wup(1'b0), .wdn(1'b0), .wide(1'b0),
    .ph_rst(1'b1), .ph_pre(1'b0), .ph_amp(1'b0), .ph_lat(1'b0), .dec(), .core_ok()
  );

  // RAMP
  real start_c = 27.0;
  real end_c = 125.0;
  real degree_ns = 100000.0;       // ramp time a degree
  real settle_ns = 200000.0;       // tracking at the end temperature
  real upd_period_ns = 15000.0;    // row period; 0 ties UPD high
  real upd_high_ns = 5000.0;       // blanking in each row

  initial begin
    void'($value$plusargs("start_c=%f", start_c));
    void'($value$plusargs("end_c=%f", end_c));
    void'($value$plusargs("degree_ns=%f", degree_ns));
    void'($value$plusargs("settle_ns=%f", settle_ns));
    void'($value$plusargs("upd_period_ns=%f", upd_period_ns));
    void'($value$plusargs("upd_high_ns=%f", upd_high_ns));
  end

  // ROW BLANKING
  // Rows start 300 ns after a clock edge, so no UPD edge meets one.
  initial begin
    #300;
    if (upd_period_ns == 0.0) upd = 1'b1;
    else forever begin
      upd = 1'b1;
      #(upd_high_ns);
      upd = 1'b0;
      #(upd_period_ns - upd_high_ns);
    end
  end

  // ERRORS
  // Each is the worst since the last report, sampled at every rising clock edge, with its sign.
  real sensed_lsb, tracked_pct, held_pct;
  bit sampling = 1'b0;

  function automatic real worst(input real kept, input real value);
    worst = (value < 0 ? -value : value) > (kept < 0 ? -kept : kept) ? value : kept;
  endfunction

  function automatic real output_error_pct(input real current_a);
    output_error_pct = 100.0 * (current_a * part.rsense_ohm / part.vref_v - 1.0);
  endfunction

  task automatic clear_errors();
    sensed_lsb = 0.0;
    tracked_pct = 0.0;
    held_pct = 0.0;
  endtask

  always @(posedge clk) if (sampling) begin
    sensed_lsb = worst(sensed_lsb, (part.isense_a - part.vref_v / part.rsense_ohm) / (part.unit_a * part.tree_ratio));
    for (int output_index = 0; output_index < 4; output_index++) begin
      tracked_pct = worst(tracked_pct, output_error_pct(part.iout_a[output_index]));
      held_pct = worst(held_pct, output_error_pct(held.iout_a[output_index]));
    end
  end

  task automatic report();
    $display("track_temperature %.3f %0d %.5f %.5f %.5f", part.temp_c, trim, sensed_lsb, tracked_pct, held_pct);
    clear_errors();
  endtask

  // RUN
  int steps;
  real step_c;

  initial begin
    part.temp_c = start_c;
    held.temp_c = start_c;
    clear_errors();
    #1000;
    en = 1'b1;
    track = 1'b1;
    fork
      wait (done);
      #80000;
    join_any
    disable fork;
    if (!done) begin
      $display("track_temperature unfinished");
      $finish;
    end
    held_code = trim;

    // Start 20 us after DONE, between clock edges.
    #20250;
    sampling = 1'b1;
    #1000;
    report();

    // Steps of a hundredth of a degree, with a report at every whole degree.
    steps = $rtoi((end_c > start_c ? end_c - start_c : start_c - end_c) * 100.0 + 0.5);
    step_c = (end_c - start_c) / steps;
    for (int step = 1; step <= steps; step++) begin
      #(degree_ns / 100.0);
      part.temp_c = start_c + step * step_c;
      held.temp_c = part.temp_c;
      if (step % 100 == 0) report();
    end
    #(settle_ns);
    report();
    $finish;
  end

endmodule

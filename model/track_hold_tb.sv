// Tracking at a fixed target after a start-up at a lead-in target, one case for each line of the cases file.
`timescale 1ns / 1ps

module track_hold_tb;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic track = 1'b0;
  logic upd = 1'b1;             // tied high, so a pending step lands at once
  logic [6:0] trim;
  logic half, done, ph_rst, ph_pre, ph_amp, ph_lat, wup, wdn, wide, dec, core_ok;

  always #500 clk = ~clk;

  sar search (
    .clk, .en, .recal(1'b0), .core_ok, .dec, .track, .upd, .trim, .half, .done,
    .ph_rst, .ph_pre, .ph_amp, .ph_lat, .wup, .wdn, .wide
  );

  lavbiascal_model part (.en, .trim, .half, .wup, .wdn, .wide, .ph_rst, .ph_pre, .ph_amp, .ph_lat, .dec, .core_ok);

  // COUNTERS
  bit counting = 1'b0;
  bit testing = 1'b0;
  int changes, tests;

  always @(trim) if (counting) changes++;
  always @(posedge ph_lat) if (testing && (wup || wdn)) tests++;

  // CASES
  // Each line: the 19 model parameters in the order of the draws file, the lead-in VREF, the
  // test VREF, the noise seed and the number of window tests.
  string cases_file;
  integer file, fields, index, test_count, start_code;
  real values [0:21];

  initial begin
    if (!$value$plusargs("cases=%s", cases_file)) $fatal(1, "no cases file");
    file = $fopen(cases_file, "r");
    if (file == 0) $fatal(1, "cannot open %s", cases_file);
    index = 0;
    #1000;

    while (!$feof(file)) begin
      if ($fscanf(file, " %f", values[0]) != 1) break;
      fields = 1;
      for (int field = 1; field < 22; field++)
        fields += $fscanf(file, " %f", values[field]);
      fields += $fscanf(file, " %d", test_count);
      if (fields != 23) $fatal(1, "case %0d has %0d fields", index, fields);

      part.unit_a = values[0];
      part.fixed_units = values[1];
      for (int bit_index = 0; bit_index < 7; bit_index++) part.weight[bit_index] = values[2 + bit_index];
      part.half_units = values[9];
      part.tree_ratio = values[10];
      part.tree_offset_a = values[11];
      for (int output_index = 0; output_index < 4; output_index++) part.out_ratio[output_index] = values[12 + output_index];
      part.tau_s = values[16];
      part.offset_v = values[17];
      part.noise_v = values[18];
      part.vref_v = values[19];
      part.seed = $rtoi(values[21]);

      // START-UP AT THE LEAD-IN
      en = 1'b1;
      track = 1'b1;
      fork
        wait (done);
        #80000;
      join_any
      disable fork;
      start_code = trim;
      changes = 0;
      tests = 0;
      counting = done;

      // TESTS AT THE TARGET
      // The target moves 20 us after DONE, while the tracker holds at the lead-in.
      #20000;
      part.vref_v = values[20];
      testing = counting;
      fork
        wait (tests >= test_count);
        #(4000.0 * test_count);
      join_any
      disable fork;

      if (tests >= test_count)
        $display("track_hold %0d %0d %0d %0d %0d", index, start_code, trim, changes, tests);
      else
        $display("track_hold %0d unfinished", index);
      counting = 1'b0;
      testing = 1'b0;
      en = 1'b0;
      track = 1'b0;
      #5000;
      index++;
    end
    $finish;
  end

endmodule

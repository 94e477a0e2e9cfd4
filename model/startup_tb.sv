// Start-ups of the model with the SAR, one for each line of parameters in the draws file.
`timescale 1ns / 1ps

module startup_tb;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic [6:0] trim;
  logic half, done, ph_rst, ph_pre, ph_amp, ph_lat, dec, core_ok;

  always #500 clk = ~clk;

  sar search (
    .clk, .en, .recal(1'b0), .core_ok, .dec, .track(1'b0), .upd(1'b0), .trim, .half, .done,
    .ph_rst, .ph_pre, .ph_amp, .ph_lat, .wup(), .wdn(), .wide()
  );

  lavbiascal_model part (.en, .trim, .half, .wup(1'b0), .wdn(1'b0), .wide(1'b0), .ph_rst, .ph_pre, .ph_amp, .ph_lat, .dec, .core_ok);

  // DRAWS
  // Each line: unit_a fixed_units weight[0:6] half_units tree_ratio tree_offset_a out_ratio[0:3] tau_s offset_v noise_v
  string draws_file;
  integer file, fields, index;
  real values [0:18];

  initial begin
    if (!$value$plusargs("draws=%s", draws_file)) $fatal(1, "no draws file");
    file = $fopen(draws_file, "r");
    if (file == 0) $fatal(1, "cannot open %s", draws_file);
    index = 0;
    #1000;

    while (!$feof(file)) begin
      if ($fscanf(file, " %f", values[0]) != 1) break;
      fields = 1;
      for (int field = 1; field < 19; field++)
        fields += $fscanf(file, " %f", values[field]);
      if (fields != 19) $fatal(1, "draw %0d has %0d fields", index, fields);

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

      // START-UP
      en = 1'b1;
      fork
        wait (done);
        #80000;
      join_any
      disable fork;
      #2000;
      if (done)
        $display("startup %0d %0d %e %e %e %e %e %e %e", index, trim, part.idac_a, part.isense_a, part.sense_v,
                 part.iout_a[0], part.iout_a[1], part.iout_a[2], part.iout_a[3]);
      else
        $display("startup %0d unfinished", index);
      en = 1'b0;
      #5000;
      index++;
    end
    $finish;
  end

endmodule

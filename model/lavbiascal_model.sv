// Real-number model of the bias core, trim DAC, sense pin and comparator.
`timescale 1ns / 1ps

module lavbiascal_model (
  input  logic       en,
  input  logic [6:0] trim,
  input  logic       half,
  input  logic       wup,       // window sourced into SENSE
  input  logic       wdn,       // window sunk from SENSE
  input  logic       wide,      // widens whichever window is on to a full unit
  input  logic       ph_rst, ph_pre, ph_amp, ph_lat,
  output logic       dec,       // SENSE above VREF, decided as ph_lat rises and held past its falling edge
  output logic       core_ok
);

  // PARAMETERS
  real vref_v          = 0.6;
  real rsense_ohm      = 60e3;
  real csense_f        = 5e-12;     // part of tau_s, which is fitted with the pin in
  real unit_a          = 72.1e-9;   // core current over 12
  real fixed_units     = 85.0;
  real weight [0:6]    = '{1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0};
  real half_units      = 0.5;
  real window_up_units   = 0.625;
  real window_down_units = 0.625;
  real wide_extra_units  = 0.375;
  real tree_ratio      = 0.993;     // SENSE current over IDAC, incremental
  real tree_offset_a   = 87e-9;     // SENSE current at zero IDAC, from the tree's own bias
  real out_ratio [0:3] = '{1.0, 1.0, 1.0, 1.0};  // each IOUT over the SENSE current
  real tau_s           = 0.47e-6;   // SENSE's settling time constant
  real offset_v        = 0.0;       // comparator input offset, SENSE side
  real noise_v         = 0.0;       // rms input noise, drawn afresh at every decision
  real core_ok_delay_s = 5e-6;
  integer seed         = 1;
  real temp_c          = 27.0;      // die temperature, set by the bench

  // TEMPERATURE FIT
  // Rows at rising temperature, each the temperature and then unit_a, fixed_units, weight[0:6],
  // half_units, tree_ratio, tree_offset_a, out_ratio[0:3], tau_s and noise_v. Once a fit is
  // loaded these parameters follow temp_c, piecewise linear and held beyond the end rows.
  localparam int FitRows = 4;
  localparam int FitColumns = 19;
  real fit_table [0:FitRows * FitColumns - 1];
  bit  fit_loaded = 1'b0;
  string fit_file;

  // OUTPUTS
  real idac_a = 0.0;
  real isense_a = 0.0;
  real iout_a [0:3] = '{0.0, 0.0, 0.0, 0.0};
  real sense_v = 0.0;

  initial begin
    void'($value$plusargs("vref_v=%f", vref_v));
    void'($value$plusargs("rsense_ohm=%f", rsense_ohm));
    void'($value$plusargs("csense_f=%f", csense_f));
    void'($value$plusargs("unit_a=%f", unit_a));
    void'($value$plusargs("fixed_units=%f", fixed_units));
    for (int bit_index = 0; bit_index < 7; bit_index++) begin
      real value;
      if ($value$plusargs($sformatf("weight%0d=%%f", bit_index), value)) weight[bit_index] = value;
    end
    void'($value$plusargs("half_units=%f", half_units));
    void'($value$plusargs("window_up_units=%f", window_up_units));
    void'($value$plusargs("window_down_units=%f", window_down_units));
    void'($value$plusargs("wide_extra_units=%f", wide_extra_units));
    void'($value$plusargs("tree_ratio=%f", tree_ratio));
    void'($value$plusargs("tree_offset_a=%f", tree_offset_a));
    void'($value$plusargs("tau_s=%f", tau_s));
    void'($value$plusargs("offset_v=%f", offset_v));
    void'($value$plusargs("noise_v=%f", noise_v));
    void'($value$plusargs("core_ok_delay_s=%f", core_ok_delay_s));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("temp_c=%f", temp_c));
    if ($value$plusargs("temperature_fit=%s", fit_file)) load_fit(fit_file);
  end

  task automatic load_fit(input string name);
    integer file, count;
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "cannot open %s", name);
    for (int index = 0; index < FitRows * FitColumns; index++) begin
      count = $fscanf(file, " %f", fit_table[index]);
      if (count != 1) $fatal(1, "%s: %0d of %0d fit values", name, index, FitRows * FitColumns);
    end
    $fclose(file);
    for (int row = 1; row < FitRows; row++)
      if (fit_table[row * FitColumns] <= fit_table[(row - 1) * FitColumns])
        $fatal(1, "%s: temperatures do not rise", name);
    fit_loaded = 1'b1;
  endtask

  task automatic follow_temperature();
    int row;
    real share;
    real value [0:FitColumns - 1];
    row = 0;
    while (row < FitRows - 2 && temp_c > fit_table[(row + 1) * FitColumns]) row++;
    share = (temp_c - fit_table[row * FitColumns])
            / (fit_table[(row + 1) * FitColumns] - fit_table[row * FitColumns]);
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    for (int column = 1; column < FitColumns; column++)
      value[column] = fit_table[row * FitColumns + column]
                      + share * (fit_table[(row + 1) * FitColumns + column] - fit_table[row * FitColumns + column]);
    unit_a = value[1];
    fixed_units = value[2];
    for (int bit_index = 0; bit_index < 7; bit_index++) weight[bit_index] = value[3 + bit_index];
    half_units = value[10];
    tree_ratio = value[11];
    tree_offset_a = value[12];
    for (int output_index = 0; output_index < 4; output_index++) out_ratio[output_index] = value[13 + output_index];
    tau_s = value[17];
    noise_v = value[18];
  endtask

  // CORE
  // core_ok rises once en has stayed high for core_ok_delay_s, so a short pulse of en never
  // raises it and a later rise never stands for an earlier one.
  realtime enable_change_ns = 0.0;

  initial core_ok = 1'b0;

  always @(en) begin
    core_ok = 1'b0;
    enable_change_ns = $realtime;
    if (en) fork
      begin : core_start
        #(core_ok_delay_s * 1e9);
        if (en && $realtime - enable_change_ns >= core_ok_delay_s * 1e9 - 1e-3) core_ok = 1'b1;
      end
    join_none
  end

  // TRIM DAC
  function automatic real dac_current(input logic on, input logic [6:0] code, input logic half_on);
    real units;
    units = fixed_units + (half_on ? half_units : 0.0);
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if (code[bit_index]) units += weight[bit_index];
    dac_current = on ? unit_a * units : 0.0;
  endfunction

  // SENSE PIN
  // The pin is solved exactly from the last input change, so the refresh below only feeds readers.
  real target_v = 0.0;
  real sense_from_v = 0.0;
  real sense_from_s = 0.0;

  function automatic real now_s();
    now_s = $realtime * 1e-9;
  endfunction

  function automatic real sense_at(input real time_s);
    sense_at = target_v + (sense_from_v - target_v) * $exp(-(time_s - sense_from_s) / tau_s);
  endfunction

  // SENSE WINDOW
  // The window acts on SENSE after the tree, so it never reaches the outputs.
  function automatic real window_current(input logic on, input logic up, input logic down, input logic widened);
    real extra;
    extra = widened ? wide_extra_units : 0.0;
    window_current = 0.0;
    if (on && up)   window_current += unit_a * (window_up_units + extra);
    if (on && down) window_current -= unit_a * (window_down_units + extra);
  endfunction

  // A change of temp_c moves the parameters, and SENSE heads for its new value from where it is.
  always @(en, trim, half, wup, wdn, wide, temp_c) begin
    sense_from_v = sense_at(now_s());
    sense_from_s = now_s();
    if (fit_loaded) follow_temperature();
    idac_a = dac_current(en, trim, half);
    isense_a = en ? tree_ratio * idac_a + tree_offset_a : 0.0;
    for (int output_index = 0; output_index < 4; output_index++)
      iout_a[output_index] = out_ratio[output_index] * isense_a;
    target_v = (isense_a + window_current(en, wup, wdn, wide)) * rsense_ohm;
  end

  always #100 sense_v = sense_at(now_s());

  // COMPARATOR
  // The latch decides as ph_lat rises and the SR latch holds DEC through reset.
  initial dec = 1'b0;

  always @(posedge ph_lat) begin
    real noise_sample_v;
    noise_sample_v = noise_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
    dec = sense_at(now_s()) - vref_v > offset_v + noise_sample_v;
  end

endmodule

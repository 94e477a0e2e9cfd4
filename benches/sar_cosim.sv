// Trim search with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module sar_cosim (
  input  logic [4:0]  in,    // clk en recal core_ok dec
  output logic [12:0] out    // trim[6:0] half done ph_rst ph_pre ph_amp ph_lat
);

  sar core (
    .clk     (in[4]),
    .en      (in[3]),
    .recal   (in[2]),
    .core_ok (in[1]),
    .dec     (in[0]),
    .trim    (out[12:6]),
    .half    (out[5]),
    .done    (out[4]),
    .ph_rst  (out[3]),
    .ph_pre  (out[2]),
    .ph_amp  (out[1]),
    .ph_lat  (out[0])
  );

endmodule

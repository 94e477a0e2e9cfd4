// Trim search with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module sar_cosim (
  input  logic [6:0]  in,    // clk en recal core_ok dec track upd
  output logic [15:0] out    // trim[6:0] half done ph_rst ph_pre ph_amp ph_lat wup wdn wide
);

  sar core (
    .clk     (in[6]),
    .en      (in[5]),
    .recal   (in[4]),
    .core_ok (in[3]),
    .dec     (in[2]),
    .track   (in[1]),
    .upd     (in[0]),
    .trim    (out[15:9]),
    .half    (out[8]),
    .done    (out[7]),
    .ph_rst  (out[6]),
    .ph_pre  (out[5]),
    .ph_amp  (out[4]),
    .ph_lat  (out[3]),
    .wup     (out[2]),
    .wdn     (out[1]),
    .wide    (out[0])
  );

endmodule

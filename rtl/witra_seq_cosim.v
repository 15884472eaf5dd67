// Vector-port shell around witra_seq for the d_cosim model, whose port order the Verilator build does not keep.
`timescale 1ns / 1ps

module witra_seq_cosim (
  input  wire [8:0] inputs,   // clk rst_n en ready vin_ok pg_1v0 pg_0v5 over_1v0 over_0v5, msb first
  output wire [3:0] outputs   // ref_en en_1v0 en_0v5 power_good, msb first
);

  witra_seq core (
    .clk        (inputs[8]),
    .rst_n      (inputs[7]),
    .en         (inputs[6]),
    .ready      (inputs[5]),
    .vin_ok     (inputs[4]),
    .pg_1v0     (inputs[3]),
    .pg_0v5     (inputs[2]),
    .over_1v0   (inputs[1]),
    .over_0v5   (inputs[0]),
    .ref_en     (outputs[3]),
    .en_1v0     (outputs[2]),
    .en_0v5     (outputs[1]),
    .power_good (outputs[0])
  );

endmodule

// Pump controller for ngspice co-simulation
`timescale 1ns / 1ps

// in = {clk, rst_n, en, range_sel, dec} and out = {ph_a, ph_b, pr_a, pr_b, aph_a, aph_b, apr_a, apr_b, cmp_clk}, MSB first as listed in the d_cosim instance
module controller_cosim (
    input  wire [4:0] in,
    output wire [8:0] out
);

  controller u_controller (
      .clk      (in[4]),
      .rst_n    (in[3]),
      .en       (in[2]),
      .range_sel(in[1]),
      .dec      (in[0]),
      .ph_a     (out[8]),
      .ph_b     (out[7]),
      .pr_a     (out[6]),
      .pr_b     (out[5]),
      .aph_a    (out[4]),
      .aph_b    (out[3]),
      .apr_a    (out[2]),
      .apr_b    (out[1]),
      .cmp_clk  (out[0])
  );

endmodule

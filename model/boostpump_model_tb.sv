// Model run with the controller
`timescale 1ns / 1ps

module boostpump_model_tb #(
    parameter real   T_ENABLE_NS = 100.0,
    parameter real   T_STOP_NS   = 12000.0,
    parameter bit    RANGE_SEL   = 1'b1,
    parameter int    TRIM_CODE   = 0,
    parameter string TRACE       = "model_vout.txt"
);

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       dec;
  logic       ph_a, ph_b, pr_a, pr_b, aph_a, aph_b, apr_a, apr_b, cmp_clk;
  logic [3:0] trim = 4'(TRIM_CODE);
  real        vout;
  real        supply_charge;
  int         trace;

  // 80 MHz clock, reset and enable
  always #6.25 clk = !clk;

  initial begin
    #50 rst_n = 1'b1;
    #(T_ENABLE_NS - 50.0) en = 1'b1;
  end

  controller u_controller (
      .clk      (clk),
      .rst_n    (rst_n),
      .en       (en),
      .range_sel(RANGE_SEL),
      .dec      (dec),
      .ph_a     (ph_a),
      .ph_b     (ph_b),
      .pr_a     (pr_a),
      .pr_b     (pr_b),
      .aph_a    (aph_a),
      .aph_b    (aph_b),
      .apr_a    (apr_a),
      .apr_b    (apr_b),
      .cmp_clk  (cmp_clk)
  );

  boostpump_model u_model (
      .range_sel    (RANGE_SEL),
      .trim         (trim),
      .ph_a         (ph_a),
      .ph_b         (ph_b),
      .cmp_clk      (cmp_clk),
      .dec          (dec),
      .vout         (vout),
      .supply_charge(supply_charge)
  );

  // Write time, output, decision and supply charge at every change
  initial begin
    trace = $fopen(TRACE, "w");
    if (trace == 0) $fatal(1, "cannot open %s", TRACE);
    $fdisplay(trace, "# time_s vout_v dec supply_charge_c");
  end

  always @(vout or dec) $fdisplay(trace, "%.4e %.6f %0d %.6e", $realtime * 1e-9, vout, dec, supply_charge);

  initial begin
    #(T_STOP_NS);
    $fdisplay(trace, "# end");
    $fclose(trace);
    $finish;
  end

endmodule

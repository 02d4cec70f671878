// Controller with a fixed decision pattern, for block simulations of the pump
`timescale 1ns / 1ps

module pump_pattern_cosim #(
    parameter int          PERIOD  = 5,
    parameter logic [31:0] SKIPS   = 32'b00100,
    parameter int          LEAD    = 2
) (
    input  wire [4:0] in,
    output wire [8:0] out
);

  logic       dec;
  logic [7:0] cycle;

  // Count comparator clocks and read the pattern
  // Bit k of SKIPS high makes the controller skip the cycle after the k-th clock.
  always_ff @(posedge out[0] or negedge in[3]) begin
    if (!in[3]) cycle <= '0;
    else cycle <= (cycle == 8'(PERIOD - 1)) ? '0 : cycle + 8'd1;
  end

  assign dec = SKIPS[cycle];

  controller #(
      .LEAD_CYCLES(LEAD)
  ) u_controller (
      .clk      (in[4]),
      .rst_n    (in[3]),
      .en       (in[2]),
      .range_sel(in[1]),
      .dec      (dec),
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

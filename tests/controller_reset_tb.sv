// Pump controller reset test
`timescale 1ns / 1ps

module controller_reset_tb;

  localparam int N_DUT = 2;

  logic clk = 1'b0;
  logic rst_n;
  logic en;
  logic range_sel;
  logic dec;
  logic [8:0] outputs[N_DUT];
  int unknown = 0;
  int samples = 0;
  bit checking = 0;

  always #6.25 clk = ~clk;

  controller dut_default (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .range_sel(range_sel),
      .dec(dec),
      .ph_a(outputs[0][8]),
      .ph_b(outputs[0][7]),
      .pr_a(outputs[0][6]),
      .pr_b(outputs[0][5]),
      .aph_a(outputs[0][4]),
      .aph_b(outputs[0][3]),
      .apr_a(outputs[0][2]),
      .apr_b(outputs[0][1]),
      .cmp_clk(outputs[0][0])
  );

  // A short lead lets the main pump start within the test window
  controller #(
      .LEAD_CYCLES(2)
  ) dut_short (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .range_sel(range_sel),
      .dec(dec),
      .ph_a(outputs[1][8]),
      .ph_b(outputs[1][7]),
      .pr_a(outputs[1][6]),
      .pr_b(outputs[1][5]),
      .aph_a(outputs[1][4]),
      .aph_b(outputs[1][3]),
      .apr_a(outputs[1][2]),
      .apr_b(outputs[1][1]),
      .cmp_clk(outputs[1][0])
  );

  // Count unknown outputs after every clock edge
  always @(posedge clk or negedge clk) begin
    #1;
    if (checking) begin
      for (int d = 0; d < N_DUT; d++) begin
        for (int b = 0; b < 9; b++) begin
          samples++;
          if (outputs[d][b] !== 1'b0 && outputs[d][b] !== 1'b1) begin
            if (unknown < 10) $display("  unknown output: instance %0d bit %0d is %b at %0.3f ns", d, b, outputs[d][b], $realtime);
            unknown++;
          end
        end
      end
    end
  end

  // Count plate edges to show both pumps ran
  int plate_edges[N_DUT] = '{0, 0};
  always @(posedge outputs[0][8]) plate_edges[0]++;
  always @(posedge outputs[1][8]) plate_edges[1]++;

  // Toggle the comparator decision every 50 ns, off the clock edges
  initial begin
    #3;
    forever begin
      #50;
      if (en === 1'b1) dec = ~dec;
    end
  end

  initial begin
    // Power up with every input unknown
    $display("[%8.3f ns] power-up, inputs unknown", $realtime);
    #20;

    // Hold reset for four clocks
    rst_n = 1'b0;
    $display("[%8.3f ns] reset asserted", $realtime);
    @(posedge clk);
    checking = 1;
    repeat (4) @(posedge clk);
    #3;
    en = 1'b0;
    range_sel = 1'b1;
    dec = 1'b0;
    rst_n = 1'b1;
    $display("[%8.3f ns] reset released", $realtime);

    // Run both pumps for a few hundred ns
    repeat (4) @(posedge clk);
    #3 en = 1'b1;
    $display("[%8.3f ns] enable", $realtime);
    repeat (48) @(posedge clk);
    #3 range_sel = 1'b0;
    repeat (16) @(posedge clk);
    #3 en = 1'b0;
    $display("[%8.3f ns] disable", $realtime);
    repeat (8) @(posedge clk);
    #3;

    $display("%0d output samples checked, ph_a rose %0d and %0d times", samples, plate_edges[0], plate_edges[1]);
    $display("reset_unknown_outputs = %0d", unknown);
    if (unknown > 0) $fatal(1, "reset test failed");
    $finish(0);
  end

endmodule

// Controller and pump model testbench
`timescale 1ns / 1ps

module logic_model_lane #(
    parameter int    LEAD_CYCLES = 8,
    parameter bit    RANGE_SEL   = 1'b1,
    parameter int    TRIM_CODE   = 0,
    parameter string NAME        = "lane"
) (
    input logic clk,
    input logic rst_n,
    input logic en
);

  localparam real SLOT = 6.25;
  localparam real CLOCK = 12.5;
  localparam real CYCLE = 50.0;
  localparam real EPSILON = 0.001;
  localparam real TOLERANCE = 0.03;
  localparam real TARGET = RANGE_SEL ? 2.6 : 2.0;
  localparam int MAX_REPORTS = 8;

  logic       dec;
  logic       ph_a, ph_b, pr_a, pr_b, aph_a, aph_b, apr_a, apr_b, cmp_clk;
  logic [3:0] trim = 4'(TRIM_CODE);
  real        vout;
  real        supply_charge;

  controller #(
      .LEAD_CYCLES(LEAD_CYCLES)
  ) u_controller (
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

  int failures = 0;
  int checks = 0;
  int reports = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (reports < MAX_REPORTS) $display("  FAIL %s @ %0.3f ns: %s", NAME, $realtime, what);
      reports++;
    end
  endtask

  // Branches in index order: main A, main B, aux A, aux B
  wire [3:0] plate = {aph_b, aph_a, ph_b, ph_a};
  wire [3:0] precharge = {apr_b, apr_a, pr_b, pr_a};

  function automatic string plate_name(input int index);
    case (index)
      0: return "ph_a";
      1: return "ph_b";
      2: return "aph_a";
      default: return "aph_b";
    endcase
  endfunction

  function automatic string precharge_name(input int index);
    case (index)
      0: return "pr_a";
      1: return "pr_b";
      2: return "apr_a";
      default: return "apr_b";
    endcase
  endfunction

  // Check precharges and plates in the middle of every slot
  // Every output is registered on a clock edge, so a sample per slot sees every overlap.
  always @(posedge clk or negedge clk) begin
    #(SLOT / 2);
    if (rst_n === 1'b1) begin
      for (int i = 0; i < 4; i++)
        check(!(precharge[i] && plate[i]), $sformatf("%s is high while %s is high", precharge_name(i), plate_name(i)));
      check(!(ph_a && ph_b), "ph_a and ph_b both high");
      check(!(aph_a && aph_b), "aph_a and aph_b both high");
    end
  end

  // Check the gap between a precharge edge and its own plate's edges
  // At least one slot is required, the spacing the controller is built for.
  real plate_edge_at[4] = '{-1.0e9, -1.0e9, -1.0e9, -1.0e9};
  real precharge_edge_at[4] = '{-1.0e9, -1.0e9, -1.0e9, -1.0e9};

  for (genvar g = 0; g < 4; g++) begin : margin
    always @(plate[g]) begin
      if (rst_n === 1'b1 && $realtime > 0.0)
        check($realtime - precharge_edge_at[g] > SLOT - EPSILON, $sformatf(
              "%s edge %0.3f ns after a %s edge", plate_name(g), $realtime - precharge_edge_at[g], precharge_name(g)));
      plate_edge_at[g] = $realtime;
    end

    always @(precharge[g]) begin
      if (rst_n === 1'b1 && $realtime > 0.0)
        check($realtime - plate_edge_at[g] > SLOT - EPSILON, $sformatf(
              "%s edge %0.3f ns after a %s edge", precharge_name(g), $realtime - plate_edge_at[g], plate_name(g)));
      precharge_edge_at[g] = $realtime;
    end
  end

  // Count plate and precharge edges
  int  main_edges = 0;
  int  main_rises = 0;
  int  precharge_a_rises = 0;
  int  precharge_b_rises = 0;
  int  aux_rises = 0;
  real main_rise_at = -1.0e9;
  real aux_rise_at = -1.0e9;

  always @(ph_a) main_edges++;
  always @(ph_b) main_edges++;
  always @(posedge ph_b) main_rises++;
  always @(posedge pr_a) precharge_a_rises++;
  always @(posedge pr_b) precharge_b_rises++;

  always @(posedge ph_a) begin
    main_rises++;
    main_rise_at = $realtime;
  end

  always @(posedge aph_a) begin
    aux_rises++;
    aux_rise_at = $realtime;
  end

  // Track enable
  int  enables = 0;
  real enabled_at = -1.0e9;
  real en_fell_at = -1.0e9;

  always @(posedge en) begin
    enables++;
    enabled_at = $realtime;
  end

  always @(negedge en) en_fell_at = $realtime;

  // Check the enable sequence, then every main cycle until enable drops
  int sequences = 0;
  int run_cycles = 0;
  int slow_cycles = 0;
  int skipped_cycles = 0;

  task automatic follow_enable();
    real enabled, aux_start, main_start;
    int edges, rises, precharge_a, precharge_b, aux;
    int cycle_edges, cycle_rises, runs, skips;
    int cycle_precharges_a, cycle_precharges_b;
    logic decision, next_decision;
    logic plate_a_start, plate_b_start;
    bit seen_high, full_rate;

    enabled = $realtime;
    edges = main_edges;
    precharge_a = precharge_a_rises;
    precharge_b = precharge_b_rises;
    aux = aux_rises;

    // Wait for the aux pump
    for (int i = 0; i < 6 && aux_rise_at < enabled; i++) @(posedge clk);
    aux_start = aux_rise_at;
    if (aux_start < enabled) begin
      check(1'b0, "aux pump did not start within 6 clocks of enable");
      return;
    end
    check(aux_start - enabled > 2.0 * CLOCK && aux_start - enabled < 3.0 * CLOCK + EPSILON, $sformatf(
          "aux pump started %0.3f ns after enable, expected the third rising clock edge", aux_start - enabled));

    // Check the lead
    #(aux_start + LEAD_CYCLES * CYCLE - 2.0 - $realtime);
    check(main_edges == edges, "main plate moved during the lead");
    check(precharge_a_rises == precharge_a && precharge_b_rises == precharge_b && !pr_a && !pr_b,
          "main precharge during the lead");
    check(aux_rises - aux == LEAD_CYCLES, $sformatf(
          "aux pump ran %0d cycles in the lead, expected %0d", aux_rises - aux, LEAD_CYCLES));

    // Check the precharge cycle
    main_start = aux_start + (LEAD_CYCLES + 1) * CYCLE;
    #(main_start - 2.0 - $realtime);
    check(main_edges == edges && ph_a === 1'b0 && ph_b === 1'b0, "main plate moved in the precharge cycle");
    check(precharge_a_rises - precharge_a == 1 && precharge_b_rises - precharge_b == 1, $sformatf(
          "%0d pr_a and %0d pr_b pulses before the main pump, expected one each",
          precharge_a_rises - precharge_a, precharge_b_rises - precharge_b));
    edges = main_edges;
    rises = main_rises;
    precharge_a = precharge_a_rises;
    precharge_b = precharge_b_rises;

    // Check the start of the main pump
    #3.0;
    check(ph_a === 1'b1 && main_rise_at > main_start - EPSILON && main_rise_at < main_start + EPSILON,
          "main pump did not start right after the precharge cycle");
    sequences++;
    $display("  %s: aux pump %0.2f ns after enable, main pump %0d cycles later", NAME, aux_start - enabled,
             $rtoi((main_rise_at - aux_start) / CYCLE + 0.5));

    // Check each cycle against the decision registered at slot 7 of the cycle before
    // The first main cycle runs whatever dec says. A full-rate cycle precharges both
    // branches, any other cycle only the branch whose plate is low.
    decision = 1'b0;
    seen_high = 0;
    runs = 0;
    skips = 0;
    for (int k = 0; ; k++) begin
      #(main_start + k * CYCLE + 3.0 - $realtime);
      plate_a_start = ph_a;
      plate_b_start = ph_b;
      #(main_start + k * CYCLE + 42.0 - $realtime);
      @(negedge clk);
      next_decision = dec;
      #(main_start + (k + 1) * CYCLE - 2.0 - $realtime);
      if (en !== 1'b1 || en_fell_at > enabled) break;

      cycle_edges = main_edges - edges;
      cycle_rises = main_rises - rises;
      cycle_precharges_a = precharge_a_rises - precharge_a;
      cycle_precharges_b = precharge_b_rises - precharge_b;
      edges = main_edges;
      rises = main_rises;
      precharge_a = precharge_a_rises;
      precharge_b = precharge_b_rises;
      check(next_decision === 1'b0 || next_decision === 1'b1, "dec unknown at slot 7");

      full_rate = !decision && (RANGE_SEL || !seen_high);
      check(cycle_precharges_a == int'(full_rate || !plate_a_start) && cycle_precharges_b == int'(!plate_b_start),
            $sformatf("%0d pr_a and %0d pr_b pulses in cycle %0d, plates %b at its start", cycle_precharges_a,
                      cycle_precharges_b, k, {plate_a_start, plate_b_start}));

      if (decision) begin
        seen_high = 1;
        skips++;
        check(cycle_edges == 0, $sformatf("%0d main plate edges in cycle %0d after a high decision", cycle_edges, k));
      end else if (full_rate) begin
        runs++;
        check(cycle_rises == 2, $sformatf(
              "%0d main plate rises in full-rate cycle %0d after a low decision, expected 2", cycle_rises, k));
      end else begin
        runs++;
        slow_cycles++;
        check(cycle_rises == 1, $sformatf(
              "%0d main plate rises in range 0 cycle %0d after a low decision, expected 1", cycle_rises, k));
      end
      decision = next_decision;
    end

    run_cycles += runs;
    skipped_cycles += skips;
    $display("  %s: enable dropped after %0d main cycles, %0d run and %0d skipped", NAME, runs + skips, runs, skips);
  endtask

  always @(posedge en) follow_enable();

  // Check outputs in reset and while disabled
  // Enable passes two flops and then takes one more clock, so four clocks are allowed.
  int idle_samples = 0;

  always @(posedge clk or negedge clk) begin
    #1;
    if (rst_n === 1'b0 || (rst_n === 1'b1 && en === 1'b0 && $realtime - en_fell_at > 4.0 * CLOCK)) begin
      idle_samples++;
      check({ph_a, ph_b, pr_a, pr_b} === 4'b0000, $sformatf(
            "main plates and precharges %b while idle", {ph_a, ph_b, pr_a, pr_b}));
      check({aph_a, aph_b, apr_a, apr_b} === 4'b0011, $sformatf(
            "aux plates and precharges %b while idle, expected 0011", {aph_a, aph_b, apr_a, apr_b}));
    end
  end

  // Sample the output every nanosecond
  // The samples sit 0.3 ns off the clock and model grids to avoid races with their events.
  real settled_at = -1.0e9;
  bit  window_open = 0;
  real window_sum = 0.0;
  int  window_samples = 0;
  real window_low = 0.0;
  real window_high = 0.0;

  initial begin
    #0.3;
    forever begin
      if (en === 1'b1 && settled_at < enabled_at && vout > TARGET * (1.0 - TOLERANCE) &&
          vout < TARGET * (1.0 + TOLERANCE))
        settled_at = $realtime;
      if (window_open) begin
        window_sum += vout;
        window_samples++;
        if (vout < window_low) window_low = vout;
        if (vout > window_high) window_high = vout;
      end
      #1.0;
    end
  end

  task automatic open_window();
    window_open = 1;
    window_sum = 0.0;
    window_samples = 0;
    window_low = 1.0e9;
    window_high = -1.0e9;
  endtask

  task automatic close_window(output real mean);
    window_open = 0;
    check(window_samples > 0, "no output samples in the window");
    mean = (window_samples > 0) ? window_sum / window_samples : 0.0;
    $display("  %s: mean %0.4f V over %0d ns, %0.4f to %0.4f V", NAME, mean, window_samples, window_low,
             window_high);
  endtask

  // Check the output against the range value
  task automatic check_settling(input real deadline);
    check(settled_at > enabled_at && settled_at - enabled_at <= deadline, $sformatf(
          "output not within %0.0f %% of %0.1f V by %0.0f ns after enable", 100.0 * TOLERANCE, TARGET, deadline));
    if (settled_at > enabled_at)
      $display("  %s: within %0.0f %% of %0.1f V %0.1f ns after enable", NAME, 100.0 * TOLERANCE, TARGET,
               settled_at - enabled_at);
  endtask

  task automatic check_level(input real mean);
    check(mean > TARGET * (1.0 - TOLERANCE) && mean < TARGET * (1.0 + TOLERANCE), $sformatf(
          "mean output %0.4f V is not within %0.0f %% of %0.1f V", mean, 100.0 * TOLERANCE, TARGET));
  endtask

  // Check that every part of the bench ran
  task automatic check_coverage(input int expected_enables);
    check(enables == expected_enables && sequences == expected_enables, $sformatf(
          "%0d enable sequences checked for %0d enables, expected %0d", sequences, enables, expected_enables));
    check(run_cycles > 20 && skipped_cycles > 20, $sformatf(
          "only %0d run and %0d skipped cycles checked", run_cycles, skipped_cycles));
    if (!RANGE_SEL) check(slow_cycles > 20, $sformatf("only %0d range 0 single-edge cycles checked", slow_cycles));
    check(idle_samples > 100, $sformatf("only %0d idle samples checked", idle_samples));
  endtask

endmodule


module logic_model_tb;

  localparam int LEAD_CYCLES = 8;
  localparam real SETTLE_NS = 10000.0;
  localparam real MEAN_NS = 5000.0;
  localparam int ENABLES = 2;

  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b0;

  always #6.25 clk = ~clk;

  // Lanes for both ranges at trim codes 0, +3 and -3
  logic_model_lane #(
      .LEAD_CYCLES(LEAD_CYCLES),
      .RANGE_SEL(1'b0),
      .TRIM_CODE(0),
      .NAME("range0_trim0")
  ) range0_trim0 (
      .clk(clk),
      .rst_n(rst_n),
      .en(en)
  );

  logic_model_lane #(
      .LEAD_CYCLES(LEAD_CYCLES),
      .RANGE_SEL(1'b0),
      .TRIM_CODE(3),
      .NAME("range0_trim+3")
  ) range0_up (
      .clk(clk),
      .rst_n(rst_n),
      .en(en)
  );

  logic_model_lane #(
      .LEAD_CYCLES(LEAD_CYCLES),
      .RANGE_SEL(1'b0),
      .TRIM_CODE(-3),
      .NAME("range0_trim-3")
  ) range0_down (
      .clk(clk),
      .rst_n(rst_n),
      .en(en)
  );

  logic_model_lane #(
      .LEAD_CYCLES(LEAD_CYCLES),
      .RANGE_SEL(1'b1),
      .TRIM_CODE(0),
      .NAME("range1_trim0")
  ) range1_trim0 (
      .clk(clk),
      .rst_n(rst_n),
      .en(en)
  );

  logic_model_lane #(
      .LEAD_CYCLES(LEAD_CYCLES),
      .RANGE_SEL(1'b1),
      .TRIM_CODE(3),
      .NAME("range1_trim+3")
  ) range1_up (
      .clk(clk),
      .rst_n(rst_n),
      .en(en)
  );

  logic_model_lane #(
      .LEAD_CYCLES(LEAD_CYCLES),
      .RANGE_SEL(1'b1),
      .TRIM_CODE(-3),
      .NAME("range1_trim-3")
  ) range1_down (
      .clk(clk),
      .rst_n(rst_n),
      .en(en)
  );

  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("  FAIL @ %0.3f ns: %s", $realtime, what);
    end
  endtask

  // Wait a number of clocks, then step off the grid
  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #3;
  endtask

  task automatic note(input string what);
    $display("[%9.3f ns] %s", $realtime, what);
  endtask

  // Check that a trim code moves the mean output by about 1 % a step
  task automatic check_trim(input string name, input int code, input real nominal, input real trimmed);
    real shift;
    shift = trimmed / nominal - 1.0;
    $display("  %s: trim %0d moves the mean output by %+0.2f %%", name, code, 100.0 * shift);
    check(shift * code > 0.0 && shift / (0.01 * code) > 0.5 && shift / (0.01 * code) < 1.5, $sformatf(
          "%s: trim %0d moved the mean output by %+0.2f %%, expected about %+0d %%", name, code, 100.0 * shift,
          code));
  endtask

  initial begin
    real mean[6];
    int total;

    // Reset
    note("reset");
    #1 rst_n = 1'b0;
    clocks(4);
    rst_n = 1'b1;
    clocks(4);

    // Enable from 0 V and let the output settle
    note("enable, output from 0 V");
    en = 1'b1;
    #(SETTLE_NS);
    note("settling deadline");
    range0_trim0.check_settling(SETTLE_NS);
    range1_trim0.check_settling(SETTLE_NS);

    // Measure the regulated output
    range0_trim0.open_window();
    range0_up.open_window();
    range0_down.open_window();
    range1_trim0.open_window();
    range1_up.open_window();
    range1_down.open_window();
    #(MEAN_NS);
    note("mean output");
    range0_trim0.close_window(mean[0]);
    range0_up.close_window(mean[1]);
    range0_down.close_window(mean[2]);
    range1_trim0.close_window(mean[3]);
    range1_up.close_window(mean[4]);
    range1_down.close_window(mean[5]);
    range0_trim0.check_level(mean[0]);
    range1_trim0.check_level(mean[3]);
    check_trim("range 0", 3, mean[0], mean[1]);
    check_trim("range 0", -3, mean[0], mean[2]);
    check_trim("range 1", 3, mean[3], mean[4]);
    check_trim("range 1", -3, mean[3], mean[5]);

    // Disable for a microsecond
    clocks(1);
    note("disable");
    en = 1'b0;
    clocks(80);

    // Enable again, through the lead, and measure again
    note("enable again");
    en = 1'b1;
    #2000.0;
    range0_trim0.open_window();
    range1_trim0.open_window();
    #3000.0;
    note("mean output after the second enable");
    range0_trim0.close_window(mean[0]);
    range1_trim0.close_window(mean[3]);
    range0_trim0.check_level(mean[0]);
    range1_trim0.check_level(mean[3]);

    // Disable and stop
    clocks(1);
    note("disable");
    en = 1'b0;
    clocks(16);

    // Summarise
    range0_trim0.check_coverage(ENABLES);
    range0_up.check_coverage(ENABLES);
    range0_down.check_coverage(ENABLES);
    range1_trim0.check_coverage(ENABLES);
    range1_up.check_coverage(ENABLES);
    range1_down.check_coverage(ENABLES);
    $display("lane %s: %0d checks, %0d failed", range0_trim0.NAME, range0_trim0.checks, range0_trim0.failures);
    $display("lane %s: %0d checks, %0d failed", range0_up.NAME, range0_up.checks, range0_up.failures);
    $display("lane %s: %0d checks, %0d failed", range0_down.NAME, range0_down.checks, range0_down.failures);
    $display("lane %s: %0d checks, %0d failed", range1_trim0.NAME, range1_trim0.checks, range1_trim0.failures);
    $display("lane %s: %0d checks, %0d failed", range1_up.NAME, range1_up.checks, range1_up.failures);
    $display("lane %s: %0d checks, %0d failed", range1_down.NAME, range1_down.checks, range1_down.failures);
    total = failures + range0_trim0.failures + range0_up.failures + range0_down.failures + range1_trim0.failures +
        range1_up.failures + range1_down.failures;
    $display("failures = %0d", total);
    if (total > 0) $fatal(1, "logic model bench failed");
    $finish(0);
  end

endmodule

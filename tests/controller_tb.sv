// Pump controller testbench
`timescale 1ns / 1ps

module controller_lane #(
    parameter int    LEAD_CYCLES = 20,
    parameter string NAME        = "lane"
) (
    input logic clk,
    input logic rst_n,
    input logic en,
    input logic range_sel,
    input logic saturate
);

  localparam real SLOT = 6.25;
  localparam real CYCLE = 50.0;
  localparam real EPSILON = 0.001;
  localparam int MAX_EDGES = 16384;
  localparam int MAX_REPORTS = 12;

  localparam int NONE = 0;
  localparam int STATE_A = 1;
  localparam int STATE_B = 2;

  localparam int C_LEAD = 0;
  localparam int C_PRE = 1;
  localparam int C_FIRST = 2;
  localparam int C_RUN = 3;
  localparam int C_SKIP = 4;

  // Output order: ph_a ph_b pr_a pr_b aph_a aph_b apr_a apr_b cmp_clk
  localparam int N_OUT = 9;
  localparam logic [8:0] RISING_GROUP = 9'b110011001;

  logic dec;
  logic ph_a, ph_b, pr_a, pr_b, aph_a, aph_b, apr_a, apr_b, cmp_clk;
  wire [8:0] actual = {ph_a, ph_b, pr_a, pr_b, aph_a, aph_b, apr_a, apr_b, cmp_clk};

  controller #(
      .LEAD_CYCLES(LEAD_CYCLES)
  ) dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .en       (en),
      .range_sel(range_sel),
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

  function automatic string output_name(input int index);
    case (index)
      0: return "ph_a";
      1: return "ph_b";
      2: return "pr_a";
      3: return "pr_b";
      4: return "aph_a";
      5: return "aph_b";
      6: return "apr_a";
      7: return "apr_b";
      default: return "cmp_clk";
    endcase
  endfunction

  // Reference model
  // It works on the edge count of the bench clock and the cycle number since enable,
  // and keeps its own record of what the inputs were at every grid edge.
  bit en_at[MAX_EDGES];
  logic dec_at[MAX_EDGES];
  bit range_at[MAX_EDGES];
  real edge_time[MAX_EDGES];
  int edge_index = 0;
  int reset_floor = 0;
  bit running = 0;
  int start_edge = 0;
  int cycle_index = 0;
  int slot_index = 0;
  int cycle_type = C_LEAD;
  int cycle_range = 0;
  bit charging = 0;
  bit cycle_fast = 0;
  int main_first = NONE, main_second = NONE;
  int aux_first = NONE, aux_second = NONE;
  bit main_precharge = 0;
  logic [8:0] expected = '0;

  function automatic int toggled(input int state);
    return (state == STATE_A) ? STATE_B : STATE_A;
  endfunction

  task automatic plan_cycle(input int number, input int edge_now);
    int previous;
    previous = main_second;
    if (number < LEAD_CYCLES) cycle_type = C_LEAD;
    else if (number == LEAD_CYCLES) cycle_type = C_PRE;
    else if (number == LEAD_CYCLES + 1) cycle_type = C_FIRST;
    else begin
      check(dec_at[edge_now-1] === 1'b0 || dec_at[edge_now-1] === 1'b1, "bench drove dec unknown at slot 7");
      cycle_type = (dec_at[edge_now-1] === 1'b1) ? C_SKIP : C_RUN;
    end
    cycle_range = (number >= 1) ? range_at[edge_now-8] : range_at[edge_now];
    // Range 0 pumps at full rate from the first run cycle until the first skip
    if (cycle_type == C_FIRST) charging = 1;
    else if (cycle_type != C_RUN) charging = 0;
    cycle_fast = cycle_range || charging;

    case (cycle_type)
      C_LEAD: begin
        main_first = NONE;
        main_second = NONE;
      end
      C_PRE: begin
        main_first = NONE;
        main_second = NONE;
      end
      C_FIRST: begin
        main_first = STATE_A;
        main_second = cycle_fast ? STATE_B : STATE_A;
      end
      C_RUN: begin
        main_first = cycle_fast ? STATE_A : toggled(previous);
        main_second = cycle_fast ? STATE_B : main_first;
      end
      default: begin
        main_first = previous;
        main_second = previous;
      end
    endcase

    case (cycle_type)
      C_LEAD, C_PRE: begin
        aux_first = STATE_A;
        aux_second = STATE_B;
      end
      default: begin
        aux_first = main_first;
        aux_second = main_second;
      end
    endcase
    main_precharge = (cycle_type != C_LEAD);
  endtask

  function automatic logic [8:0] planned_outputs(input int slot);
    int main_state, aux_state;
    logic [8:0] value;
    main_state = (slot < 4) ? main_first : main_second;
    aux_state = (slot < 4) ? aux_first : aux_second;
    value[8] = (main_state == STATE_A);
    value[7] = (main_state == STATE_B);
    value[6] = main_precharge && (slot == 5 || slot == 6) && main_second != STATE_A;
    value[5] = main_precharge && (slot == 1 || slot == 2) && main_first != STATE_B;
    value[4] = (aux_state == STATE_A);
    value[3] = (aux_state == STATE_B);
    value[2] = (slot == 5 || slot == 6) && aux_second != STATE_A;
    value[1] = (slot == 1 || slot == 2) && aux_first != STATE_B;
    value[0] = (slot >= 6);
    return value;
  endfunction

  // Track async reset
  always @(negedge rst_n) begin
    reset_floor = edge_index;
    running = 0;
    expected = 9'b000000110;
  end

  // Step the reference at every grid edge
  always @(posedge clk or negedge clk) begin : reference
    bit enable_seen;
    logic [8:0] plan;
    edge_index++;
    edge_time[edge_index] = $realtime;
    en_at[edge_index] = rst_n && en;
    dec_at[edge_index] = dec;
    range_at[edge_index] = range_sel;

    if (!rst_n) begin
      reset_floor = edge_index;
      running = 0;
      expected = 9'b000000110;
    end else if (clk) begin
      enable_seen = (edge_index - 4 > reset_floor) && en_at[edge_index-4];
      if (!enable_seen) running = 0;
      else if (!running) begin
        running = 1;
        start_edge = edge_index;
      end
      if (running) begin
        cycle_index = (edge_index - start_edge) / 8;
        slot_index = (edge_index - start_edge) % 8;
        if (slot_index == 0) plan_cycle(cycle_index, edge_index);
        plan = planned_outputs(slot_index);
        expected = (expected & ~RISING_GROUP) | (plan & RISING_GROUP);
      end else begin
        expected = expected & ~RISING_GROUP;
      end
    end else begin
      enable_seen = (edge_index - 3 > reset_floor) && en_at[edge_index-3];
      if (running) begin
        cycle_index = (edge_index - start_edge) / 8;
        slot_index = (edge_index - start_edge) % 8;
      end
      plan = (running && enable_seen) ? planned_outputs(slot_index) : 9'b0;
      // While disabled the auxiliary precharges are held on
      if (!enable_seen && !running) plan[2:1] = 2'b11;
      expected = (expected & RISING_GROUP) | (plan & ~RISING_GROUP);
    end
  end

  // Drive the comparator decision
  // Each decision is valid only around its sampling edge at slot 7 and is inverted after it.
  // Before the main pump starts, dec is unknown after one enable and high after the next,
  // so any earlier use of dec shows up.
  logic [15:0] lfsr = 16'hACE1;
  logic decision = 1'b0;
  int starts = 0;
  always @(posedge running) starts++;

  always @(posedge clk or negedge clk) begin
    #1;
    if (!running || cycle_index < LEAD_CYCLES + 1) begin
      dec = (starts % 2 == 0) ? 1'bx : 1'b1;
    end else if (slot_index == 6) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      if (saturate) decision = 1'b1;
      else if (cycle_index >= LEAD_CYCLES + 8 && cycle_index < LEAD_CYCLES + 12) decision = 1'b1;
      else if (cycle_index >= LEAD_CYCLES + 12 && cycle_index < LEAD_CYCLES + 15) decision = 1'b0;
      else decision = lfsr[0];
      dec = decision;
    end else if (slot_index == 7) begin
      dec = !decision;
    end
  end

  // Compare every slot against the reference
  int previous_plate = NONE;
  int last_range0_run = NONE;
  always @(posedge clk or negedge clk) begin : compare
    int observed;
    #(SLOT / 2);
    for (int i = 0; i < N_OUT; i++) begin
      check(actual[N_OUT-1-i] === expected[N_OUT-1-i],
            $sformatf("%s is %b, expected %b (cycle %0d slot %0d)", output_name(i), actual[N_OUT-1-i],
                      expected[N_OUT-1-i], cycle_index, slot_index));
    end

    // Check exclusion of plates and precharges
    check(!(ph_a && ph_b), "ph_a and ph_b both high");
    check(!(aph_a && aph_b), "aph_a and aph_b both high");
    check(!(pr_a && ph_a) && !(pr_b && ph_b), "main precharge overlaps its plate");
    check(!(apr_a && aph_a) && !(apr_b && aph_b), "aux precharge overlaps its plate");

    // Check aux follows main once the main pump runs
    if (running && cycle_index >= LEAD_CYCLES + 1)
      check({aph_a, aph_b, apr_a, apr_b} === {ph_a, ph_b, pr_a, pr_b},
            $sformatf("aux %b differs from main %b", {aph_a, aph_b, apr_a, apr_b}, {ph_a, ph_b, pr_a, pr_b}));

    // Check frozen and alternating plate states as seen on the outputs
    observed = ph_a ? STATE_A : (ph_b ? STATE_B : NONE);
    if (running && cycle_index >= LEAD_CYCLES + 2 && cycle_type == C_SKIP && (slot_index == 0 || slot_index == 4))
      check(observed == previous_plate, "plates moved in a skipped cycle");
    if (running && slot_index == 0 && (cycle_type == C_RUN || cycle_type == C_FIRST) && !cycle_fast) begin
      if (last_range0_run != NONE)
        check(observed != last_range0_run, "range 0 run cycle did not alternate the plate state");
      last_range0_run = observed;
    end
    if (!running || cycle_fast) last_range0_run = NONE;
    if (running && slot_index == 7) previous_plate = observed;
  end

  // Check edge placement and pulse widths
  real last_change[N_OUT];
  real last_plate_edge = -1.0e9;
  real last_precharge_edge = -1.0e9;
  real last_aux_plate_edge = -1.0e9;
  real last_aux_precharge_edge = -1.0e9;
  real last_clock_edge = 0.0;
  initial for (int i = 0; i < N_OUT; i++) last_change[i] = -1.0e9;

  always @(posedge clk or negedge clk) last_clock_edge = $realtime;

  for (genvar g = 0; g < N_OUT; g++) begin : edges
    always @(actual[N_OUT-1-g]) begin
      real now;
      now = $realtime;
      if (now > 0.0 && rst_n === 1'b1) begin
        check(now - last_clock_edge < EPSILON, $sformatf("%s moved off the clock grid", output_name(g)));
        check(now - last_change[g] > SLOT - EPSILON, $sformatf(
              "%s pulse of %0.3f ns is shorter than one slot", output_name(g), now - last_change[g]));
        check(clk === RISING_GROUP[N_OUT-1-g], $sformatf(
              "%s moved on the wrong clock edge", output_name(g)));
        if (g == 0 || g == 1) begin
          check(now - last_precharge_edge > SLOT - EPSILON, "plate edge too close to a precharge edge");
          last_plate_edge = now;
        end
        if (g == 2 || g == 3) begin
          check(now - last_plate_edge > SLOT - EPSILON, "precharge edge too close to a plate edge");
          last_precharge_edge = now;
        end
        if (g == 4 || g == 5) begin
          check(now - last_aux_precharge_edge > SLOT - EPSILON, "aux plate edge too close to a precharge edge");
          last_aux_plate_edge = now;
        end
        if (g == 6 || g == 7) begin
          check(now - last_aux_plate_edge > SLOT - EPSILON, "aux precharge edge too close to a plate edge");
          last_aux_precharge_edge = now;
        end
      end
      last_change[g] = now;
    end
  end

  // Check the enable sequence
  real aux_start = -1.0;
  real main_start = -1.0;
  int precharge_pulses = 0;
  always @(posedge running) begin
    aux_start = -1.0;
    main_start = -1.0;
  end

  always @(posedge aph_a) if (running && aux_start < 0.0) aux_start = $realtime;

  always @(posedge ph_a) begin
    #0.001;
    if (running && main_start < 0.0) begin
      main_start = $realtime - 0.001;
      check(aux_start >= 0.0 && main_start - aux_start > (LEAD_CYCLES + 1) * CYCLE - EPSILON &&
            main_start - aux_start < (LEAD_CYCLES + 1) * CYCLE + EPSILON, $sformatf(
            "main pump started %0.3f ns after the aux pump, expected %0.3f ns",
            main_start - aux_start,
            (LEAD_CYCLES + 1) * CYCLE
            ));
      check(aph_a === 1'b1 && aph_b === 1'b0, "aux did not enter state A with the main pump");
      check(precharge_pulses == 2, $sformatf(
            "%0d main precharge pulses before the first run cycle, expected 2", precharge_pulses));
      $display("  %s: main pump starts at %0.3f ns, %0d cycles after the aux pump", NAME, main_start,
               $rtoi((main_start - aux_start) / CYCLE + 0.5));
    end
  end

  always @(posedge pr_a or posedge pr_b) if (main_start < 0.0) precharge_pulses++;
  always @(posedge running) precharge_pulses = 0;

  // Check the comparator clock against the cycle grid
  always @(cmp_clk) begin
    real offset;
    if (running && rst_n === 1'b1) begin
      offset = $realtime - edge_time[start_edge];
      offset = offset - CYCLE * $floor(offset / CYCLE + EPSILON);
      if (cmp_clk) check(offset > 37.5 - EPSILON && offset < 37.5 + EPSILON, $sformatf(
            "cmp_clk rose %0.3f ns into the cycle", offset));
      else check(offset < EPSILON || offset > CYCLE - EPSILON, $sformatf("cmp_clk fell %0.3f ns into the cycle", offset));
    end
  end

  // Check that a disabled controller stays quiet, with only the aux precharges held
  real en_low_since = 0.0;
  real rst_high_since = 0.0;
  always @(negedge en) en_low_since = $realtime;
  always @(posedge rst_n) rst_high_since = $realtime;
  always @(posedge clk) begin
    #3;
    if (rst_n === 1'b0)
      check(actual === 9'b000000110, $sformatf("outputs %b in reset", actual));
    else if (en === 1'b0 && $realtime - en_low_since > 3.0 * 2.0 * SLOT && $realtime - rst_high_since > 2.0 * SLOT)
      check(actual === 9'b000000110, $sformatf("outputs %b while en has been low", actual));
  end

endmodule


module controller_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  logic range_sel = 1'b1;
  logic saturate = 1'b0;

  always #6.25 clk = ~clk;

  controller_lane #(
      .LEAD_CYCLES(20),
      .NAME("lead20")
  ) lane_default (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .range_sel(range_sel),
      .saturate(saturate)
  );

  controller_lane #(
      .LEAD_CYCLES(3),
      .NAME("lead3")
  ) lane_short (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .range_sel(range_sel),
      .saturate(saturate)
  );

  // Wait a number of clocks, then step off the grid
  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #3;
  endtask

  task automatic note(input string what);
    $display("[%9.3f ns] %s", $realtime, what);
  endtask

  initial begin
    int total;

    // Reset from power-up
    note("reset");
    #1 rst_n = 1'b0;
    clocks(5);
    rst_n = 1'b1;
    clocks(8);

    // Range 1 enable
    note("range 1, enable");
    range_sel = 1'b1;
    en = 1'b1;
    clocks(4 * 52);
    note("comparator held high");
    saturate = 1'b1;
    clocks(4 * 10 + 1);
    note("disable");
    en = 1'b0;
    clocks(16);
    saturate = 1'b0;

    // Range 0 enable
    note("range 0, enable");
    range_sel = 1'b0;
    clocks(2);
    en = 1'b1;
    clocks(4 * 54 + 2);
    note("comparator held high");
    saturate = 1'b1;
    clocks(4 * 10);

    // Drop enable for a short time
    note("short disable, range 1");
    en = 1'b0;
    range_sel = 1'b1;
    #10;
    en = 1'b1;
    saturate = 1'b0;
    clocks(4 * 10);
    note("disable during the lead");
    en = 1'b0;
    clocks(12);

    // Switch range while running
    note("range 1, enable, then range 0 while running");
    range_sel = 1'b1;
    en = 1'b1;
    clocks(4 * 40 + 3);
    range_sel = 1'b0;
    clocks(4 * 20);
    range_sel = 1'b1;
    clocks(4 * 10 + 1);

    // Reset while running
    note("reset while running");
    rst_n = 1'b0;
    clocks(3);
    rst_n = 1'b1;
    clocks(4 * 30);
    note("disable");
    en = 1'b0;
    clocks(20);

    // Summarise
    $display("lane %s: %0d checks, %0d failed", lane_default.NAME, lane_default.checks, lane_default.failures);
    $display("lane %s: %0d checks, %0d failed", lane_short.NAME, lane_short.checks, lane_short.failures);
    total = lane_default.failures + lane_short.failures;
    $display("failures = %0d", total);
    if (total > 0) $fatal(1, "controller bench failed");
    $finish(0);
  end

endmodule

// Regulated charge pump, real-number model
`timescale 1ns / 1ps

// Every parameter comes from a block simulation at the corner of the chip's run:
//   OPEN_LOOP_V, LEVELS_V, OUTPUT_RESISTANCE_OHM, LOSS_CHARGE and STANDING_CURRENT from the pump core
//   with its phase drivers and controller, the output held at each level;
//   TAP_RATIO_2V0, TAP_RATIO_2V6 and TRIM_STEP from the divider's operating point;
//   COMPARATOR_OFFSET from the comparator's clocked threshold search;
//   DECISION_DELAY_NS from the comparator in the whole-circuit runs.
// The defaults are those of the typical corner, from the model bench at tt.
// OUTPUT_CAPACITANCE is the estimated VOUT bus, and the load belongs to the chip's simulation
// (10 uA into 50 pF in the benches).
module boostpump_model #(
    parameter real   VDD                   = 1.2,
    parameter real   VREF                  = 0.6,
    parameter real   OPEN_LOOP_V           = 3.2645,
    parameter string LEVELS_V              = "0.4 1.2 1.8 2.2 2.6 2.8",
    parameter string OUTPUT_RESISTANCE_OHM = "25.28e3 18.88e3 13.78e3 12.04e3 11.91e3 11.91e3",
    parameter real   TRANSFER_RATE         = 40e6,
    parameter real   LOSS_CHARGE           = 1.452e-12,
    parameter real   STANDING_CURRENT      = 5.04e-6,
    parameter real   OUTPUT_CAPACITANCE    = 0.5e-12,
    parameter real   TAP_RATIO_2V0         = 0.303131,
    parameter real   TAP_RATIO_2V6         = 0.232400,
    parameter real   TRIM_STEP             = 0.0101,
    parameter real   COMPARATOR_OFFSET     = 0.81e-3,
    parameter real   DECISION_DELAY_NS     = 3.5,
    parameter real   LOAD_CAPACITANCE      = 50e-12,
    parameter real   LOAD_CURRENT          = 10e-6,
    parameter real   VOUT_START            = 0.0
) (
    input  logic       range_sel,
    input  logic [3:0] trim,
    input  logic       ph_a,
    input  logic       ph_b,
    input  logic       cmp_clk,
    output logic       dec,
    output real        vout,
    output real        supply_charge
);

  localparam int MAX_LEVELS = 16;

  real level [MAX_LEVELS];
  real resistance [MAX_LEVELS];
  int  levels;
  real updated_ns;

  // Count the numbers of a blank-separated list
  function automatic int list_length(input string text);
    int count = 0;
    for (int i = 0; i < text.len(); i++)
      if (text[i] != " " && (i == 0 || text[i-1] == " ")) count++;
    return count;
  endfunction

  // Read one number of a blank-separated list
  function automatic real list_item(input string text, input int index);
    int    count = -1;
    int    start = 0;
    string token;
    for (int i = 0; i <= text.len(); i++) begin
      if (i < text.len() && text[i] != " " && (i == 0 || text[i-1] == " ")) begin
        count++;
        start = i;
      end
      if (count == index && (i == text.len() || text[i] == " ") && i > start) begin
        token = text.substr(start, i - 1);
        return token.atoreal();
      end
    end
    $fatal(1, "no number %0d in \"%s\"", index, text);
    return 0.0;
  endfunction

  initial begin
    levels = list_length(LEVELS_V);
    if (list_length(OUTPUT_RESISTANCE_OHM) != levels || levels < 2 || levels > MAX_LEVELS)
      $fatal(1, "LEVELS_V and OUTPUT_RESISTANCE_OHM must list the same 2 to %0d points", MAX_LEVELS);
    for (int i = 0; i < levels; i++) begin
      level[i]      = list_item(LEVELS_V, i);
      resistance[i] = list_item(OUTPUT_RESISTANCE_OHM, i);
      if (resistance[i] <= 0.0) $fatal(1, "OUTPUT_RESISTANCE_OHM must be positive");
    end
    for (int i = 1; i < levels; i++)
      if (level[i] <= level[i-1]) $fatal(1, "LEVELS_V must rise");
    vout          = VOUT_START;
    supply_charge = 0.0;
    updated_ns    = 0.0;
    dec           = 1'b0;
  end

  // Output resistance at the output level, linear between levels, held beyond them
  function automatic real output_resistance(input real volts);
    if (volts <= level[0]) return resistance[0];
    for (int i = 1; i < levels; i++)
      if (volts <= level[i])
        return resistance[i-1] + (resistance[i] - resistance[i-1]) * (volts - level[i-1]) / (level[i] - level[i-1]);
    return resistance[levels-1];
  endfunction

  // Charge of one transfer: q = (V_open - V_out) / (f_transfer R_out(V_out))
  function automatic real packet(input real volts);
    real charge = (OPEN_LOOP_V - volts) / (TRANSFER_RATE * output_resistance(volts));
    return (charge > 0.0) ? charge : 0.0;
  endfunction

  // Tap ratio: the trim code moves the threshold by TRIM_STEP of the output per step
  function automatic real tap_ratio(input logic high_range, input logic [3:0] code);
    real base = high_range ? TAP_RATIO_2V6 : TAP_RATIO_2V0;
    return base / (1.0 + TRIM_STEP * real'($signed(code)));
  endfunction

  // Discharge the load since the last event: C dV/dt = -I_load
  task automatic discharge();
    real elapsed = ($realtime - updated_ns) * 1e-9;
    vout          = vout - LOAD_CURRENT * elapsed / (LOAD_CAPACITANCE + OUTPUT_CAPACITANCE);
    supply_charge = supply_charge + STANDING_CURRENT * elapsed;
    if (vout < 0.0) vout = 0.0;
    updated_ns = $realtime;
  endtask

  // Transfer one packet on every rising plate phase
  // The supply gives the packet once per stage and once more at the input, plus the
  // plate and driver charge that never reaches the output.
  task automatic transfer();
    real charge;
    discharge();
    charge        = packet(vout);
    vout          = vout + charge / (LOAD_CAPACITANCE + OUTPUT_CAPACITANCE);
    supply_charge = supply_charge + 3.0 * charge + LOSS_CHARGE;
  endtask

  always @(posedge ph_a) transfer();
  always @(posedge ph_b) transfer();

  // Decide once per cycle on the comparator clock
  always @(posedge cmp_clk) begin
    discharge();
    dec <= #(DECISION_DELAY_NS) (vout * tap_ratio(range_sel, trim) > VREF + COMPARATOR_OFFSET);
  end

  // Keep the output current between events
  always #1 discharge();

endmodule

// Charge pump controller
`timescale 1ns / 1ps

module controller #(
    parameter int LEAD_CYCLES = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic range_sel,
    input  logic dec,
    output logic ph_a,
    output logic ph_b,
    output logic pr_a,
    output logic pr_b,
    output logic aph_a,
    output logic aph_b,
    output logic apr_a,
    output logic apr_b,
    output logic cmp_clk
);

  typedef enum logic [1:0] {
    IDLE,
    LEAD,
    PRECHARGE,
    RUN
  } mode_t;

  localparam int COUNT_WIDTH = $clog2(LEAD_CYCLES + 1);

  logic                   en_meta;
  logic                   en_sync;
  logic [            1:0] beat;
  mode_t                  mode;
  mode_t                  next_mode;
  logic [COUNT_WIDTH-1:0] lead_count;
  logic                   range_q;
  logic                   split;
  logic                   charging;
  logic                   fast;
  logic                   dec_q;
  logic                   cycle_start;
  logic                   next_run;
  logic [            1:0] main_next;
  logic [            1:0] aux_next;

  // Synchronise enable
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end
  end

  // Decide the coming cycle
  // A cycle starts on the rising edge that ends beat 3, or on the first rising edge after enable.
  assign cycle_start = en_sync && (mode == IDLE || beat == 2'd3);

  always_comb begin
    if (mode == IDLE) next_mode = LEAD;
    else if (mode == LEAD && lead_count != COUNT_WIDTH'(LEAD_CYCLES - 1)) next_mode = LEAD;
    else if (mode == LEAD) next_mode = PRECHARGE;
    else next_mode = RUN;
  end

  // The first main cycle runs whatever dec says, because dec_q is only trusted in RUN.
  assign next_run = (next_mode == RUN) && !(mode == RUN && dec_q);

  // Pump at full rate in range 1, and in range 0 until the output first reads high
  assign fast = range_q || charging || mode == PRECHARGE;

  // Choose plate states for slot 0
  always_comb begin
    if (next_mode != RUN) main_next = 2'b00;
    else if (mode == PRECHARGE || (next_run && fast)) main_next = 2'b10;
    else if (next_run) main_next = {!ph_a, ph_a};
    else main_next = {ph_a, ph_b};

    // The aux pump keeps its lead steps through the precharge cycle, so the partner's
    // precharge pulse pulls an input switch's gate to 0 V only while that switch's well is low.
    case (next_mode)
      LEAD, PRECHARGE: aux_next = 2'b10;
      default: begin
        if (mode == PRECHARGE || (next_run && fast)) aux_next = 2'b10;
        else if (next_run) aux_next = {!aph_a, aph_a};
        else aux_next = {aph_a, aph_b};
      end
    endcase
  end

  // Sequence cycles and beats
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      beat       <= 2'd0;
      mode       <= IDLE;
      lead_count <= '0;
      range_q    <= 1'b0;
      split      <= 1'b0;
      charging   <= 1'b0;
    end else if (!en_sync) begin
      beat       <= 2'd0;
      mode       <= IDLE;
      lead_count <= '0;
      split      <= 1'b0;
      charging   <= 1'b0;
    end else begin
      beat <= (mode == IDLE) ? 2'd0 : beat + 2'd1;
      if (cycle_start) begin
        mode       <= next_mode;
        lead_count <= (mode == LEAD) ? lead_count + 1'b1 : '0;
        range_q    <= range_sel;
        split      <= next_run && fast;
        charging   <= (mode == PRECHARGE) || (charging && !(mode == RUN && dec_q));
      end
    end
  end

  // Register the comparator decision at slot 7
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) dec_q <= 1'b0;
    else if (en_sync && mode == RUN && beat == 2'd3) dec_q <= dec;
  end

  // Drive plates and comparator clock on rising edges
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ph_a    <= 1'b0;
      ph_b    <= 1'b0;
      aph_a   <= 1'b0;
      aph_b   <= 1'b0;
      cmp_clk <= 1'b0;
    end else if (!en_sync) begin
      ph_a    <= 1'b0;
      ph_b    <= 1'b0;
      aph_a   <= 1'b0;
      aph_b   <= 1'b0;
      cmp_clk <= 1'b0;
    end else begin
      if (cycle_start) begin
        {ph_a, ph_b}   <= main_next;
        {aph_a, aph_b} <= aux_next;
      end else if (beat == 2'd1) begin
        if (split) {ph_a, ph_b} <= 2'b01;
        if (split || mode == LEAD || mode == PRECHARGE) {aph_a, aph_b} <= 2'b01;
      end
      cmp_clk <= (mode != IDLE) && (beat == 2'd2);
    end
  end

  // Drive precharges on falling edges
  // A precharge reads its own plate, which cannot move again before slot 4 or slot 0.
  // In reset and while disabled the auxiliary precharges stay on, so the wells of the
  // main precharge switches sit at VDD instead of a threshold below it.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pr_a  <= 1'b0;
      pr_b  <= 1'b0;
      apr_a <= 1'b1;
      apr_b <= 1'b1;
    end else begin
      pr_b  <= en_sync && (mode == PRECHARGE || mode == RUN) && beat == 2'd0 && !ph_b;
      pr_a  <= en_sync && (mode == PRECHARGE || mode == RUN) && beat == 2'd2 && !ph_a;
      apr_b <= (mode == IDLE && !en_sync) || (en_sync && mode != IDLE && beat == 2'd0 && !aph_b);
      apr_a <= (mode == IDLE && !en_sync) || (en_sync && mode != IDLE && beat == 2'd2 && !aph_a);
    end
  end

endmodule

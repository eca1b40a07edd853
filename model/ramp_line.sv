`timescale 1ns / 1ps

// Ramp line shared by many columns: the driver's source resistance into the columns' load, with the
// columns' kick-back landing on the line at each evaluation, and the charge that the column lines push
// through the coupling capacitors whenever they move
module ramp_line #(
    parameter int  COLUMNS       = 16,
    parameter real SOURCE_OHM    = 15.0e3,
    parameter real COLUMN_LOAD_F = 0.25e-12,
    parameter real KICK_NS       = 0.2,
    parameter real STEP_NS       = 0.1
) (
    input  logic clk,
    input  real  source_v,
    input  real  kick_total_c,
    input  real  column_charge_c,
    output real  line_v
);

  real line_f;
  real tau_ns;
  real held_c;
  real landed_c;
  real column_last_c;

  initial begin
    line_f   = COLUMNS * COLUMN_LOAD_F;
    tau_ns   = SOURCE_OHM * line_f * 1.0e9;
    line_v   = source_v;
    held_c   = 0.0;
    landed_c = 0.0;
    column_last_c = 0.0;
  end

  // kick-back charge
  // The columns push their charge in early in the evaluation and take it back when the comparators
  // reset, so over a whole clock the line keeps none of it.
  always @(posedge clk) begin
    #(KICK_NS);
    held_c = kick_total_c;
    landed_c += held_c;
  end

  always @(negedge clk) begin
    landed_c -= held_c;
    held_c = 0.0;
  end

  // line update
  // A charge step lands on the bare line capacitance, and the source pulls the line back with its own
  // time constant. The update runs half a step off the grid, away from the clock edges.
  initial begin
    #(STEP_NS / 2.0);
    forever begin
      landed_c += column_charge_c - column_last_c;
      column_last_c = column_charge_c;
      line_v = source_v + (line_v - source_v) * $exp(-STEP_NS / tau_ns) + landed_c / line_f;
      landed_c = 0.0;
      #(STEP_NS);
    end
  end

endmodule

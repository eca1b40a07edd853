`timescale 1ns / 1ps

// Shared ramp of the row: clamp level while ramp_clamp is high, window start, and a rise of 2 mV per count
module ramp_source #(
    parameter real CLAMP_LEVEL_V  = 0.364,
    parameter real WINDOW_DEPTH_V = 0.064,
    parameter real SLOPE_V_PER_NS = 2.0e-3 / 100.0,
    parameter real STEP_NS        = 1.0
) (
    input  logic clk,
    input  logic ramp_clamp,
    input  logic ramp_reset,
    output real  ramp_v
);

  real release_ns;

  initial begin
    ramp_v     = CLAMP_LEVEL_V;
    release_ns = 0.0;
  end

  always @(negedge ramp_reset) release_ns = $realtime;

  // The level is refreshed half a step off the nanosecond grid, so that it never changes in the same
  // time step as a clock edge that samples it.
  initial begin
    #(STEP_NS / 2.0);
    forever begin
      if (ramp_clamp) ramp_v = CLAMP_LEVEL_V;
      else if (ramp_reset) ramp_v = CLAMP_LEVEL_V - WINDOW_DEPTH_V;
      else ramp_v = CLAMP_LEVEL_V - WINDOW_DEPTH_V + SLOPE_V_PER_NS * ($realtime - release_ns);
      #(STEP_NS);
    end
  end

endmodule

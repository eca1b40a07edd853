`timescale 1ns / 1ps

// column_logic for ngspice d_cosim, with one input vector and one output vector
//
// d_cosim gives the first node of a bracketed node list to the most significant bit of the vector
// (digital_in[4], digital_out[28]), so each node list reads in the order of the concatenations below:
//   inputs  [clk rst_n supply_good start decision]
//   outputs [clamp_n ramp_clamp_n pixel_reset_n select floor_raise ramp_reset_n count_en phase
//            result9 .. result0 code7 .. code0 over under valid]
// The Icarus shim handles a port of at most 32 bits, so neither vector may grow past that.
// clamp, ramp_clamp and ramp_reset leave inverted, because ngspice takes its operating point with every
// output at 0 before Icarus has run, and the bench's drivers then find both clamps high and the ramp held, as
// after a reset.
module column_logic_cosim (
    input  wire [ 4:0] digital_in,
    output wire [28:0] digital_out
);

  wire       clamp;
  wire       ramp_clamp;
  wire       pixel_reset_n;
  wire       select;
  wire       floor_raise;
  wire       ramp_reset;
  wire       count_en;
  wire       phase;
  wire [9:0] result;
  wire [7:0] code;
  wire       over;
  wire       under;
  wire       valid;

  column_logic logic_block (
      .clk          (digital_in[4]),
      .rst_n        (digital_in[3]),
      .supply_good  (digital_in[2]),
      .start        (digital_in[1]),
      .decision     (digital_in[0]),
      .clamp        (clamp),
      .ramp_clamp   (ramp_clamp),
      .pixel_reset_n(pixel_reset_n),
      .select       (select),
      .floor_raise  (floor_raise),
      .ramp_reset   (ramp_reset),
      .count_en     (count_en),
      .phase        (phase),
      .result       (result),
      .code         (code),
      .over         (over),
      .under        (under),
      .valid        (valid)
  );

  assign digital_out = {~clamp, ~ramp_clamp, pixel_reset_n, select, floor_raise, ~ramp_reset, count_en, phase,
                        result, code, over, under, valid};

endmodule

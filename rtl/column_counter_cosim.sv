`timescale 1ns / 1ps

// column_counter for ngspice d_cosim, with one input vector and one output vector
//
// d_cosim gives the first node of a bracketed node list to the most significant bit of the vector
// (digital_in[4], digital_out[20]), so each node list reads in the order of the concatenations below:
//   inputs  [clk rst_n phase count_en decision]
//   outputs [result9 .. result0 code7 .. code0 over under valid]
// The Icarus shim handles a port of at most 32 bits, so neither vector may grow past that.
module column_counter_cosim (
    input  wire [ 4:0] digital_in,
    output wire [20:0] digital_out
);

  wire [9:0] result;
  wire [7:0] code;
  wire       over;
  wire       under;
  wire       valid;

  column_counter counter (
      .clk     (digital_in[4]),
      .rst_n   (digital_in[3]),
      .phase   (digital_in[2]),
      .count_en(digital_in[1]),
      .decision(digital_in[0]),
      .result  (result),
      .code    (code),
      .over    (over),
      .under   (under),
      .valid   (valid)
  );

  assign digital_out = {result, code, over, under, valid};

endmodule

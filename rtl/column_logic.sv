`timescale 1ns / 1ps

// Digital part of one column: the row sequencer and the CDS counter that its windows drive
module column_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       supply_good,
    input  logic       start,
    input  logic       decision,
    output logic       clamp,
    output logic       ramp_clamp,
    output logic       pixel_reset_n,
    output logic       select,
    output logic       floor_raise,
    output logic       ramp_reset,
    output logic       count_en,
    output logic       phase,
    output logic [9:0] result,
    output logic [7:0] code,
    output logic       over,
    output logic       under,
    output logic       valid
);

  row_sequencer sequencer (
      .clk          (clk),
      .rst_n        (rst_n),
      .supply_good  (supply_good),
      .start        (start),
      .clamp        (clamp),
      .ramp_clamp   (ramp_clamp),
      .pixel_reset_n(pixel_reset_n),
      .select       (select),
      .floor_raise  (floor_raise),
      .count_en     (count_en),
      .phase        (phase),
      .ramp_reset   (ramp_reset)
  );

  column_counter counter (
      .clk     (clk),
      .rst_n   (rst_n),
      .phase   (phase),
      .count_en(count_en),
      .decision(decision),
      .result  (result),
      .code    (code),
      .over    (over),
      .under   (under),
      .valid   (valid)
  );

endmodule

`timescale 1ns / 1ps

// Reset test of the row sequencer and the counter together: no output bit may be X or Z once rst_n is asserted
module column_logic_reset_tb;

  localparam int WIDTH = 29;

  logic             clk;
  logic             rst_n;
  logic             supply_good;
  logic             start;
  logic             decision;
  logic             clamp;
  logic             ramp_clamp;
  logic             pixel_reset_n;
  logic             select;
  logic             floor_raise;
  logic             ramp_reset;
  logic             count_en;
  logic             phase;
  logic [      9:0] result;
  logic [      7:0] code;
  logic             over;
  logic             under;
  logic             valid;

  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown;

  column_logic dut (
      .clk          (clk),
      .rst_n        (rst_n),
      .supply_good  (supply_good),
      .start        (start),
      .decision     (decision),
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

  assign outputs = {clamp, ramp_clamp, pixel_reset_n, select, floor_raise, ramp_reset, count_en, phase,
                    result, code, over, under, valid};

  // Each output bit is counted once, however often it is seen unknown
  task automatic sample(input string moment);
    for (int bit_index = 0; bit_index < WIDTH; bit_index++)
      if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
        unknown[bit_index] = 1'b1;
        $display("unknown output bit %0d (%b) %s", bit_index, outputs[bit_index], moment);
      end
  endtask

  task automatic data_inputs(input logic value);
    supply_good = value;
    start       = value;
    decision    = value;
  endtask

  task automatic clock_cycle(input string moment);
    #50 clk = 1'b1;
    #1 sample({moment, ", clock high"});
    #49 clk = 1'b0;
    #1 sample({moment, ", clock low"});
  endtask

  initial begin
    unknown = '0;
    clk     = 1'bx;
    rst_n   = 1'bx;
    data_inputs(1'bx);

    // Reset asserted with the clock and every data input unknown
    #10 rst_n = 1'b0;
    #1 sample("after reset with the clock unknown");

    // Clock running, reset held, data unknown, floating and then known
    for (int cycle = 0; cycle < 24; cycle++) begin
      case (cycle % 4)
        0: data_inputs(1'bx);
        1: data_inputs(1'bz);
        2: data_inputs(1'b1);
        default: data_inputs(1'b0);
      endcase
      clock_cycle("while reset is held");
    end

    // Clock stopped unknown with reset still held
    clk = 1'bx;
    #20 sample("while reset is held, clock unknown");
    clk = 1'b0;

    // Released, with vddh good and one row started
    #30 rst_n = 1'b1;
    supply_good = 1'b1;
    decision    = 1'b0;
    repeat (3) clock_cycle("after release");
    start = 1'b1;
    clock_cycle("at the start strobe");
    start = 1'b0;
    for (int count = 1; count < 440; count++) begin
      decision = count >= 53 && count <= 84 || count >= 300;
      clock_cycle("through the row");
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule

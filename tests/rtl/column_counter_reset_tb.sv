`timescale 1ns / 1ps

// Reset test of column_counter: no output bit may be X or Z once rst_n is asserted
module column_counter_reset_tb;

  logic        clk;
  logic        rst_n;
  logic        phase;
  logic        count_en;
  logic        decision;
  logic [ 9:0] result;
  logic [ 7:0] code;
  logic        over;
  logic        under;
  logic        valid;

  logic [20:0] outputs;
  logic [20:0] unknown;
  int          samples = 0;

  column_counter dut (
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

  assign outputs = {result, code, over, under, valid};

  // Each output bit is counted once, however often it is seen unknown
  task automatic sample(input string moment);
    for (int bit_index = 0; bit_index < 21; bit_index++)
      if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
        unknown[bit_index] = 1'b1;
        $display("unknown output bit %0d (%b) %s", bit_index, outputs[bit_index], moment);
      end
    samples = samples + 1;
  endtask

  task automatic data_inputs(input logic value);
    phase    = value;
    count_en = value;
    decision = value;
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
      #50 clk = 1'b1;
      #1 sample("while reset is held, clock high");
      #49 clk = 1'b0;
      #1 sample("while reset is held, clock low");
    end

    // Clock stopped unknown with reset still held
    clk = 1'bx;
    #20 sample("while reset is held, clock unknown");

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule

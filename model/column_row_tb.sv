`timescale 1ns / 1ps

// Rows of the column model with the counter, on the row timing of the transistor benches
module column_row_tb #(
    parameter real LINE_STEP_NS = 0.1
);

  localparam real TICK_NS = 100.0;
  localparam real START_NS = 100.0;
  localparam int  ROW_COUNTS = 430;

  logic clk, clamp, ramp_clamp, pixel_reset_n, select, ramp_reset;
  logic counter_rst_n, count_en, phase;
  logic decision;
  real  source_v, line_v, kick_c, column_charge_c, photocurrent_a;
  real  row_start_ns;

  logic [9:0] result;
  logic [7:0] code;
  logic over, under, valid;

  ramp_source #(.STEP_NS(LINE_STEP_NS)) ramp (
      .clk       (clk),
      .ramp_clamp(ramp_clamp),
      .ramp_reset(ramp_reset),
      .ramp_v    (source_v)
  );

  ramp_line #(
      .COLUMNS   (1),
      .SOURCE_OHM(5.0e3),
      .STEP_NS   (LINE_STEP_NS)
  ) line (
      .clk            (clk),
      .source_v       (source_v),
      .kick_total_c   (kick_c),
      .column_charge_c(column_charge_c),
      .line_v         (line_v)
  );

  column_model column (
      .clk           (clk),
      .clamp         (clamp),
      .pixel_reset_n (pixel_reset_n),
      .select        (select),
      .ramp_v        (line_v),
      .photocurrent_a(photocurrent_a),
      .decision      (decision),
      .kick_c        (kick_c)
  );

  column_counter counter (
      .clk     (clk),
      .rst_n   (counter_rst_n),
      .phase   (phase),
      .count_en(count_en),
      .decision(decision),
      .result  (result),
      .code    (code),
      .over    (over),
      .under   (under),
      .valid   (valid)
  );

  assign column_charge_c = line.COLUMN_LOAD_F * column.alpha / (1.0 - column.alpha) * (column.column_v - column.column_dark_v);

  // clock, count k of each row rising at 100 ns + k x 100 ns from the row's start
  initial begin
    clk = 1'b0;
    #(START_NS);
    forever begin
      clk = 1'b1;
      #(TICK_NS / 2.0);
      clk = 1'b0;
      #(TICK_NS / 2.0);
    end
  end

  function automatic real at_count(real count);
    return row_start_ns + START_NS + count * TICK_NS;
  endfunction

  task automatic wait_until(real count, real late_ns = 0.0);
    #(at_count(count) + late_ns - $realtime);
  endtask

  // One row. The exposure runs from count 86 to count 100 with the transistor bench's 5 ns edges,
  // which the step here matches in charge.
  task automatic run_row(real exposure_a);
    clamp          = 1'b1;
    ramp_clamp     = 1'b1;
    pixel_reset_n  = 1'b0;
    select         = 1'b1;
    ramp_reset     = 1'b1;
    counter_rst_n  = 1'b0;
    count_en       = 1'b0;
    phase          = 1'b0;
    photocurrent_a = 0.0;

    wait_until(5);
    counter_rst_n = 1'b1;
    wait_until(10);
    pixel_reset_n = 1'b1;
    wait_until(19);
    clamp = 1'b0;
    wait_until(20);
    ramp_clamp = 1'b0;
    wait_until(20.5);
    ramp_reset = 1'b0;
    wait_until(21, 1.0);
    count_en = 1'b1;
    wait_until(84.5);
    ramp_reset = 1'b1;
    wait_until(85, 1.0);
    count_en = 1'b0;
    wait_until(86, 2.5);
    photocurrent_a = exposure_a;
    wait_until(95, 1.0);
    phase = 1'b1;
    wait_until(100, -2.5);
    photocurrent_a = 0.0;
    wait_until(104.5);
    ramp_reset = 1'b0;
    wait_until(105, 1.0);
    count_en = 1'b1;
    wait_until(424.5);
    ramp_reset = 1'b1;
    wait_until(425, 1.0);
    count_en = 1'b0;
    clamp = 1'b1;
    ramp_clamp = 1'b1;
    wait_until(ROW_COUNTS - 1);
  endtask

  // samples at each rising edge, as the transistor benches take them, and the column line at each
  // window's first high decision, read at the falling edge as the counter reads it
  bit   quiet;
  int   count;
  real  edge_column_v, reset_column_v, signal_column_v;
  logic reset_decided, signal_decided;

  always @(posedge clk) begin
    #0.01;
    count = $rtoi(($realtime - row_start_ns - START_NS) / TICK_NS + 0.5);
    edge_column_v = column.column_v;
    if (!quiet) $display("sample %0d %.9e %.9e %.9e", count, column.sampled_difference_v, column.column_v, line_v);
  end

  always @(negedge clk) begin
    if (count >= 21 && count <= 84 && decision && !reset_decided) begin
      reset_decided  = 1'b1;
      reset_column_v = edge_column_v;
    end
    if (count >= 105 && count <= 424 && decision && !signal_decided) begin
      signal_decided  = 1'b1;
      signal_column_v = edge_column_v;
    end
  end

  // rows, each with its own photocurrent
  int  rows;
  real first_a, step_a;

  initial begin
    rows    = 1;
    first_a = 0.0;
    step_a  = 0.0;
    quiet   = 1'b0;
    void'($value$plusargs("rows=%d", rows));
    void'($value$plusargs("photocurrent_a=%f", first_a));
    void'($value$plusargs("photocurrent_step_a=%f", step_a));
    if ($test$plusargs("quiet")) quiet = 1'b1;

    row_start_ns = 0.0;
    for (int row = 0; row < rows; row++) begin
      reset_decided  = 1'b0;
      signal_decided = 1'b0;
      run_row(first_a + row * step_a);
      if (!valid) $display("error: row %0d gave no valid result", row);
      if (!reset_decided || !signal_decided) $display("error: row %0d did not decide in both windows", row);
      $display("row %0d photocurrent %.9e result %0d column_difference %.9e", row, first_a + row * step_a,
               $signed(result), reset_column_v - signal_column_v);
      row_start_ns += ROW_COUNTS * TICK_NS;
    end
    $display("result = %0d", $signed(result));
    $finish;
  end

endmodule

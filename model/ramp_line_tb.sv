`timescale 1ns / 1ps

// A slice of columns on one ramp line, each with its counter, converting rows on the row timing of
// the transistor benches. Each column prints its result and the unquantized crossings of its gates.
module ramp_line_tb #(
    parameter int  COLUMNS    = 16,
    parameter real SOURCE_OHM = 15.0e3
);

  localparam real TICK_NS = 100.0;
  localparam real START_NS = 100.0;
  localparam int  ROW_COUNTS = 430;

  logic clk, clamp, ramp_clamp, pixel_reset_n, select, ramp_reset;
  logic counter_rst_n, count_en, phase;
  real  source_v, line_v, kick_total_c, column_charge_c;
  real  row_start_ns;

  real  photocurrent_a [COLUMNS];
  real  exposure_a [COLUMNS];
  logic decision [COLUMNS];
  real  kick_c [COLUMNS];
  logic [9:0] result [COLUMNS];
  logic valid [COLUMNS];
  real  column_shift_v [COLUMNS];
  real  reset_position [COLUMNS];
  real  signal_position [COLUMNS];
  real  alpha [COLUMNS];

  ramp_source ramp (
      .clk       (clk),
      .ramp_clamp(ramp_clamp),
      .ramp_reset(ramp_reset),
      .ramp_v    (source_v)
  );

  ramp_line #(
      .COLUMNS   (COLUMNS),
      .SOURCE_OHM(SOURCE_OHM)
  ) line (
      .clk            (clk),
      .source_v       (source_v),
      .kick_total_c   (kick_total_c),
      .column_charge_c(column_charge_c),
      .line_v         (line_v)
  );

  for (genvar index = 0; index < COLUMNS; index++) begin : slice
    logic over, under;
    logic [7:0] code;

    column_model column (
        .clk           (clk),
        .clamp         (clamp),
        .pixel_reset_n (pixel_reset_n),
        .select        (select),
        .ramp_v        (line_v),
        .photocurrent_a(photocurrent_a[index]),
        .decision      (decision[index]),
        .kick_c        (kick_c[index])
    );

    column_counter counter (
        .clk     (clk),
        .rst_n   (counter_rst_n),
        .phase   (phase),
        .count_en(count_en),
        .decision(decision[index]),
        .result  (result[index]),
        .code    (code),
        .over    (over),
        .under   (under),
        .valid   (valid[index])
    );

    // unquantized crossings of the gate difference, between the samples around its first rise
    // The samples are taken where each evaluation decides, after the other columns' kick-back has
    // landed on the line.
    real previous_v;
    int  count;
    always @(posedge clk) begin
      #(column.integration_ns + 0.01);
      count = $rtoi(($realtime - row_start_ns - START_NS) / TICK_NS + 0.5);
      if (count == 21) begin
        reset_position[index]  = -1.0;
        signal_position[index] = -1.0;
      end
      if (count > 21 && count <= 84 && reset_position[index] < 0.0 && previous_v <= 0.0 && column.decided_difference_v > 0.0)
        reset_position[index] = count - 1 - 21 + previous_v / (previous_v - column.decided_difference_v);
      if (count > 105 && count <= 424 && signal_position[index] < 0.0 && previous_v <= 0.0 && column.decided_difference_v > 0.0)
        signal_position[index] = count - 1 - 105 + previous_v / (previous_v - column.decided_difference_v);
      previous_v = column.decided_difference_v;
    end

    always @(column.column_v) column_shift_v[index] = column.column_v - column.column_dark_v;
    assign alpha[index] = column.alpha;
  end

  // line loads: the kicks of every column, and the charge their column lines push through the coupling
  // capacitors, summed every nanosecond
  // The sum runs 0.1 ns off the grid, after the columns have set their kicks at the clock edge and
  // before the line takes them.
  initial begin
    real shift_v;
    #0.1;
    forever begin
      kick_total_c = 0.0;
      shift_v = 0.0;
      for (int index = 0; index < COLUMNS; index++) begin
        kick_total_c += kick_c[index];
        shift_v += column_shift_v[index];
      end
      column_charge_c = line.COLUMN_LOAD_F * alpha[0] / (1.0 - alpha[0]) * shift_v;
      #1.0;
    end
  end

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

  task automatic expose(bit on);
    for (int index = 0; index < COLUMNS; index++) photocurrent_a[index] = on ? exposure_a[index] : 0.0;
  endtask

  task automatic run_row();
    clamp          = 1'b1;
    ramp_clamp     = 1'b1;
    pixel_reset_n  = 1'b0;
    select         = 1'b1;
    ramp_reset     = 1'b1;
    counter_rst_n  = 1'b0;
    count_en       = 1'b0;
    phase          = 1'b0;
    expose(1'b0);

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
    expose(1'b1);
    wait_until(95, 1.0);
    phase = 1'b1;
    wait_until(100, -2.5);
    expose(1'b0);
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

  // Rows: the first column is the victim at its own photocurrent. In row k the next k aggressors are
  // dark, so they decide early in the signal window, and the rest sit at full scale.
  real victim_a, dark_a, full_a;
  int  rows;

  initial begin
    victim_a = 0.0;
    dark_a   = 0.0;
    full_a   = 0.0;
    rows     = COLUMNS;
    void'($value$plusargs("victim_a=%f", victim_a));
    void'($value$plusargs("dark_a=%f", dark_a));
    void'($value$plusargs("full_a=%f", full_a));
    void'($value$plusargs("rows=%d", rows));

    row_start_ns = 0.0;
    for (int row = 0; row < rows; row++) begin
      exposure_a[0] = victim_a;
      for (int index = 1; index < COLUMNS; index++) exposure_a[index] = index <= row ? dark_a : full_a;
      run_row();
      for (int index = 0; index < COLUMNS; index++) begin
        if (!valid[index]) $display("error: row %0d column %0d gave no valid result", row, index);
        $display("row %0d column %0d photocurrent %.9e result %0d reset_position %.6f signal_position %.6f",
                 row, index, exposure_a[index], $signed(result[index]), reset_position[index],
                 signal_position[index]);
      end
      row_start_ns += ROW_COUNTS * TICK_NS;
    end
    $finish;
  end

endmodule

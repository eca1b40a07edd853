`timescale 1ns / 1ps

// Self-checking testbench of column_counter around a behavioural column and an ideal comparator
module column_counter_tb;

  localparam int RANDOM_ROWS = 200;
  localparam real LSB_MV = 2.0;

  logic       clk;
  logic       rst_n;
  logic       phase;
  logic       count_en;
  logic       decision;
  logic [9:0] result;
  logic [7:0] code;
  logic       over;
  logic       under;
  logic       valid;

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

  integer seed = 1729;
  int     failures = 0;
  int     row_number = 0;
  string  row_label;
  bit     [7:0] reported;

  // Expected outputs, held between rows
  int     expected_count = 0;
  bit     expected_reset_missed = 0;
  bit     expected_signal_missed = 0;
  bit     expected_valid = 0;

  function automatic real uniform(input real low, input real high);
    uniform = low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  function automatic bit coin();
    coin = $random(seed) & 1;
  endfunction

  function automatic int smaller(input int a, input int b);
    smaller = a < b ? a : b;
  endfunction

  // Counts into a window at which the ramp has risen by the threshold
  function automatic int crossing(input real threshold_mv);
    crossing = threshold_mv <= 0.0 ? 0 : int'($ceil(threshold_mv / LSB_MV));
  endfunction

  // Failure log
  // Each kind of mismatch is reported once a row, so a broken counter gives a readable log.
  task automatic fail(input int kind, input int count_index, input string message);
    if (!reported[kind]) begin
      reported[kind] = 1'b1;
      failures = failures + 1;
      $display("FAIL row %0d (%s) count %0d: %s", row_number, row_label, count_index, message);
    end
  endtask

  task automatic check_outputs(input int count_index);
    bit          expected_under;
    bit          expected_over;
    logic [ 7:0] expected_code;
    logic [ 9:0] expected_result;

    expected_result = expected_count;
    expected_under  = expected_count < 0;
    expected_over   = expected_reset_missed || expected_signal_missed || expected_count > 255;
    expected_code   = expected_over ? 8'd255 : expected_under ? 8'd0 : expected_count[7:0];

    if (result !== expected_result)
      fail(0, count_index, $sformatf("result = %0d (%b), expected %0d", $signed(result), result, expected_count));
    if (code !== expected_code)
      fail(1, count_index, $sformatf("code = %0d, expected %0d", code, expected_code));
    if (over !== expected_over)
      fail(2, count_index, $sformatf("over = %b, expected %b", over, expected_over));
    if (under !== expected_under)
      fail(3, count_index, $sformatf("under = %b, expected %b", under, expected_under));
    if (valid !== expected_valid)
      fail(4, count_index, $sformatf("valid = %b, expected %b", valid, expected_valid));
  endtask

  task automatic clear_expected();
    expected_count         = 0;
    expected_reset_missed  = 0;
    expected_signal_missed = 0;
    expected_valid         = 0;
  endtask

  // One row
  // Counts follow the row timing: reset window from count 21, signal window 20 counts after it, valid
  // from the count after the signal window. The comparator decides on each rising edge from the ramp's
  // rise since the window start against 64 mV plus the offset (reset) and plus the difference (signal).
  // Outside the windows, and after the crossing in a chattering row, the decision is random.
  // abort_count asserts rst_n in that count (at 20 ns with abort_high, else at 70 ns), and
  // release_count releases it at 70 ns.
  task automatic run_row(input string label, input real offset_mv, input real difference_mv,
                         input int reset_length, input int signal_length, input bit chatter,
                         input int idle_counts, input int abort_count, input bit abort_high,
                         input int release_count);
    int  reset_start;
    int  reset_end;
    int  signal_start;
    int  signal_end;
    int  last;
    int  reset_crossing;
    int  signal_crossing;
    int  reset_counts;
    int  signal_counts;
    int  reset_base;
    bit  reset_missed;
    bit  signal_missed;
    bit  converting;
    bit  in_reset;
    bit  in_signal;
    real rise_mv;
    real threshold_mv;
    int  into_window;
    int  window_crossing;

    row_number   = row_number + 1;
    row_label    = label;
    reported     = '0;

    reset_start  = 21;
    reset_end    = reset_start + reset_length - 1;
    signal_start = reset_end + 21;
    signal_end   = signal_start + signal_length - 1;
    last         = signal_end + 1;

    reset_crossing  = crossing(64.0 + offset_mv);
    signal_crossing = crossing(64.0 + offset_mv + difference_mv);
    reset_counts    = smaller(reset_crossing, reset_length);
    signal_counts   = smaller(signal_crossing, signal_length);
    reset_missed    = reset_crossing >= reset_length;
    signal_missed   = signal_crossing >= signal_length;
    reset_base      = -smaller(reset_counts, 512);
    converting      = 1'b1;

    for (int k = 0; k <= last + idle_counts; k++) begin
      in_reset  = k >= reset_start && k <= reset_end;
      in_signal = k >= signal_start && k <= signal_end;

      // Rising edge: sequencer outputs and comparator evaluation
      clk = 1'b1;
      #1;
      count_en = in_reset || in_signal;
      if (k <= reset_end) phase = 1'b0;
      else if (k <= last + 1) phase = 1'b1;
      else phase = coin();

      #4;
      if (in_reset || in_signal) begin
        into_window     = in_reset ? k - reset_start : k - signal_start;
        threshold_mv    = in_reset ? 64.0 + offset_mv : 64.0 + offset_mv + difference_mv;
        window_crossing = in_reset ? reset_crossing : signal_crossing;
        rise_mv         = LSB_MV * into_window;
        if (chatter && into_window > window_crossing) decision = coin();
        else decision = rise_mv >= threshold_mv;
      end else begin
        decision = coin();
      end

      #15;
      if (k == abort_count && abort_high) begin
        rst_n = 1'b0;
        clear_expected();
        converting = release_count <= reset_start - 2;
      end
      #1;
      if (k == abort_count && abort_high) check_outputs(k);

      // Falling edge: the counter samples
      #29;
      clk = 1'b0;
      #5;
      if (converting && k >= reset_start && k <= last) begin
        if (k <= reset_end) begin
          expected_count         = -smaller(smaller(k - reset_start + 1, reset_counts), 512);
          expected_reset_missed  = 0;
          expected_signal_missed = 0;
          expected_valid         = 0;
        end else if (k < signal_start) begin
          expected_count        = reset_base;
          expected_reset_missed = reset_missed;
        end else if (k <= signal_end) begin
          expected_count = smaller(reset_base + smaller(k - signal_start + 1, signal_counts), 511);
        end else begin
          expected_count         = smaller(reset_base + signal_counts, 511);
          expected_signal_missed = signal_missed;
          expected_valid         = 1;
        end
      end
      check_outputs(k);

      #15;
      if (k == abort_count && !abort_high) begin
        rst_n = 1'b0;
        clear_expected();
        converting = release_count <= reset_start - 2;
      end
      if (k == release_count) rst_n = 1'b1;
      #1;
      if (k == abort_count && !abort_high) check_outputs(k);
      #29;
    end
  endtask

  task automatic plain_row(input string label, input real offset_mv, input real difference_mv);
    run_row(label, offset_mv, difference_mv, 64, 320, 0, 0, -1, 0, -1);
  endtask

  initial begin
    clk      = 1'b0;
    rst_n    = 1'b0;
    phase    = 1'b0;
    count_en = 1'b0;
    decision = 1'b0;

    // Power-up reset with the clock running
    row_label = "power-up";
    repeat (4) begin
      #50 clk = 1'b1;
      #50 clk = 1'b0;
    end
    #20;
    check_outputs(0);
    rst_n = 1'b1;
    #30;

    // Directed rows
    plain_row("dark", 0.0, 0.0);
    plain_row("dark, positive offset", 3.3, 0.0);
    plain_row("dark, negative offset", -5.1, 0.0);
    plain_row("mid-scale", 0.9, 257.0);
    plain_row("full scale", 0.0, 509.0);
    plain_row("one over full scale", 0.0, 511.0);
    plain_row("beyond full scale", 0.0, 560.0);
    plain_row("negative difference", 0.0, -21.0);
    plain_row("reset decides at its last count", 61.0, -200.0);
    plain_row("reset never decides", 70.0, 100.0);
    plain_row("signal decides at its last count", 0.0, 574.0);
    plain_row("signal never decides", 0.0, 600.0);
    plain_row("neither window decides", 70.0, 600.0);
    plain_row("reset decides at once", -64.0, 100.0);
    plain_row("decided before the window", -80.0, 200.0);
    run_row("dark, chattering comparator", 0.4, 0.0, 64, 320, 1, 0, -1, 0, -1);
    run_row("mid-scale, chattering comparator", -2.2, 301.3, 64, 320, 1, 0, -1, 0, -1);

    // Idle counts between rows keep the last result
    run_row("idle after the row", 1.7, 123.4, 64, 320, 0, 37, -1, 0, -1);
    plain_row("row after idle", -1.1, 44.4);

    // Windows longer than planned saturate the count
    run_row("long signal window", 0.0, 2000.0, 64, 600, 0, 0, -1, 0, -1);
    run_row("long reset window", 2000.0, 0.0, 600, 320, 0, 0, -1, 0, -1);

    // Logic reset in the middle of a row
    run_row("reset in the signal window", 0.0, 200.0, 64, 320, 0, 0, 200, 1, 203);
    plain_row("row after a reset", 2.5, 100.0);
    run_row("reset in the reset window", 0.0, 200.0, 64, 320, 0, 0, 40, 0, 50);
    plain_row("row after a reset", -3.5, 80.0);
    run_row("reset released as the window opens", 0.0, 150.0, 64, 320, 0, 0, 5, 1, 20);
    run_row("reset between the windows", 0.0, 150.0, 64, 320, 0, 0, 95, 0, 96);
    run_row("reset before the window", 1.0, 150.0, 64, 320, 0, 0, 8, 0, 19);
    run_row("reset while valid", 0.0, 150.0, 64, 320, 0, 12, 430, 1, 432);
    plain_row("row after a reset", 0.0, 150.0);

    // Random rows, back to back
    for (int row = 0; row < RANDOM_ROWS; row++)
      run_row("random", uniform(-75.0, 75.0), uniform(-80.0, 620.0), 64, 320, coin() & coin(),
              (row % 7 == 0) ? 3 : 0, -1, 0, -1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

`timescale 1ns / 1ps

// Self-checking testbench of the row sequencer and the counter around the column model
module column_logic_tb;

  localparam real TICK_NS = 100.0;
  localparam real EXPOSURE_NS = 14 * TICK_NS;
  localparam int LAST_COUNT = 424;
  localparam int RANDOM_ROWS = 40;
  localparam real TOLERANCE_LSB = 1.0;

  // Codes whose transitions set the gain
  localparam int LOW_CODE = 32;
  localparam int HIGH_CODE = 224;

  logic       clk;
  logic       rst_n;
  logic       supply_good;
  logic       start;
  logic       clamp;
  logic       ramp_clamp;
  logic       pixel_reset_n;
  logic       select;
  logic       floor_raise;
  logic       count_en;
  logic       phase;
  logic       ramp_reset;
  logic       decision;
  logic [9:0] result;
  logic [7:0] code;
  logic       over;
  logic       under;
  logic       valid;
  real        ramp_v;
  real        photocurrent_a;
  real        kick_c;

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

  ramp_source ramp (
      .clk       (clk),
      .ramp_clamp(ramp_clamp),
      .ramp_reset(ramp_reset),
      .ramp_v    (ramp_v)
  );

  column_model column (
      .clk           (clk),
      .clamp         (clamp),
      .pixel_reset_n (pixel_reset_n),
      .select        (select),
      .ramp_v        (ramp_v),
      .photocurrent_a(photocurrent_a),
      .decision      (decision),
      .kick_c        (kick_c)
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

  integer seed = 2718;
  int     failures = 0;
  int     row_number = 0;
  string  row_label;
  bit     [7:0] reported;
  real    gain_lsb_per_a = 0.0;

  initial clk = 1'b0;
  always #(TICK_NS / 2) clk = ~clk;

  function automatic real uniform(input real low, input real high);
    uniform = low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  // Each kind of mismatch is reported once a row
  task automatic fail(input int kind, input string message);
    if (!reported[kind]) begin
      reported[kind] = 1'b1;
      failures = failures + 1;
      $display("FAIL row %0d (%s): %s", row_number, row_label, message);
    end
  endtask

  // Sequencer lines against the row timing
  // Checked late in each count; ramp_reset is then past its own falling edge.
  // closing marks the count after a completed row, in which phase is still high.
  task automatic check_lines(input bit in_row, input int count, input bit closing = 1'b0);
    logic [7:0] seen;
    logic [7:0] expected;
    seen = {clamp, ramp_clamp, pixel_reset_n, select, floor_raise, count_en, phase, ramp_reset};
    expected = {
      !(in_row && count >= 19),
      !(in_row && count >= 20),
      !(in_row && count <= 9),
      in_row,
      in_row && count >= 10 && count <= 17,
      in_row && ((count >= 21 && count <= 84) || count >= 105),
      (in_row && count >= 95) || closing,
      !(in_row && ((count >= 20 && count <= 83) || (count >= 104 && count <= 423)))
    };
    if (seen !== expected)
      fail(0, $sformatf("count %0d: clamp ramp_clamp pixel_reset_n select floor_raise count_en phase ramp_reset = %b, expected %b",
                        count, seen, expected));
  endtask

  // Counts outside any row
  // With strobe set, start is high at every rising edge of these counts.
  task automatic idle(input int counts, input bit strobe);
    repeat (counts) begin
      @(posedge clk);
      #1 start = strobe;
      #79 check_lines(0, 0);
    end
  endtask

  // One row from a start strobe, with the photocurrent on through the exposure gap (counts 86 to 99)
  // strobe_count, if not negative, raises start again during that count of the row. With steady set the
  // photocurrent is left as it stands through the whole row.
  task automatic run_row(input real current_a, input int strobe_count, output int signed_result,
                         output bit row_over, output bit row_under, input bit steady = 1'b0);
    reported = '0;
    @(negedge clk);
    start = 1'b1;
    for (int count = 0; count <= LAST_COUNT; count++) begin
      @(posedge clk);
      #1;
      start = count == strobe_count;
      if (count == 86 && !steady) photocurrent_a = current_a;
      if (count == 100 && !steady) photocurrent_a = 0.0;
      #79 check_lines(1, count);
    end

    // First count after the row: valid from its falling edge
    @(posedge clk);
    #1 start = 1'b0;
    #79 check_lines(0, 0, 1'b1);
    if (valid !== 1'b1) fail(1, $sformatf("valid = %b after the row", valid));
    if ((^{result, code, over, under}) === 1'bx) fail(2, $sformatf("unknown counter output after the row: %b %b %b %b", result, code, over, under));
    signed_result = $signed(result);
    row_over = over;
    row_under = under;
  endtask

  function automatic int code_of(input int signed_result, input bit row_over, input bit row_under);
    code_of = row_over ? 255 : row_under ? 0 : signed_result;
  endfunction

  task automatic calibration_code(input real current_a, output int found);
    int signed_result;
    bit row_over;
    bit row_under;
    row_number = row_number + 1;
    row_label = $sformatf("gain search at %0.4g A", current_a);
    run_row(current_a, -1, signed_result, row_over, row_under);
    found = code_of(signed_result, row_over, row_under);
    idle(1, 1'b0);
  endtask

  // Lowest photocurrent that gives a code of at least target, by bisection
  task automatic transition(input int target, input real low_a, input real high_a, output real found_a);
    int found;
    for (int step = 0; step < 20; step++) begin
      calibration_code((low_a + high_a) / 2.0, found);
      if (found >= target) high_a = (low_a + high_a) / 2.0;
      else low_a = (low_a + high_a) / 2.0;
    end
    found_a = high_a;
  endtask

  // Checked row
  // The code must lie within the tolerance of the unquantized column difference, which is the
  // photocurrent times the model's gain, and beyond full scale the flags take over.
  task automatic checked_row(input string label, input real current_a, input int strobe_count);
    int  signed_result;
    bit  row_over;
    bit  row_under;
    real expected_lsb;
    row_number = row_number + 1;
    row_label  = label;
    expected_lsb = gain_lsb_per_a * current_a;
    run_row(current_a, strobe_count, signed_result, row_over, row_under);

    if (expected_lsb > 255.0 + TOLERANCE_LSB) begin
      if (!row_over || code !== 8'd255)
        fail(3, $sformatf("code %0d over %b for %0.2f LSB, expected 255 with over", code, row_over, expected_lsb));
    end else if (expected_lsb < 255.0 - TOLERANCE_LSB) begin
      if (row_over || row_under)
        fail(4, $sformatf("flags over %b under %b for %0.2f LSB", row_over, row_under, expected_lsb));
      if (signed_result - expected_lsb > TOLERANCE_LSB || expected_lsb - signed_result > TOLERANCE_LSB)
        fail(5, $sformatf("result %0d for %0.2f LSB", signed_result, expected_lsb));
      if (code !== 8'(signed_result))
        fail(6, $sformatf("code %0d against result %0d", code, signed_result));
    end
    idle(1 + $unsigned($random(seed)) % 3, 1'b0);
  endtask

  // Steady light through the whole row
  // The column falls drop_lsb_per_count from the reset release on, so the reset window's crossing moves
  // past its end; the row must read bright (code 255 with over), never black.
  task automatic steady_row(input string label, input real drop_lsb_per_count);
    int signed_result;
    bit row_over;
    bit row_under;
    row_number = row_number + 1;
    row_label  = label;
    photocurrent_a = drop_lsb_per_count * 14.0 / gain_lsb_per_a;
    run_row(photocurrent_a, -1, signed_result, row_over, row_under, 1'b1);
    photocurrent_a = 0.0;
    if (!row_over || row_under || code !== 8'd255)
      fail(3, $sformatf("code %0d over %b under %b under steady light, expected 255 with over", code, row_over, row_under));
    idle(2, 1'b0);
  endtask

  initial begin
    real low_a;
    real high_a;
    real low_transition_a;
    real high_transition_a;
    int  found;

    rst_n          = 1'b1;
    supply_good    = 1'b0;
    start          = 1'b0;
    photocurrent_a = 0.0;
    reported       = '0;

    // Power-up: no row starts, and the clamp stays high, until vddh is good
    row_label = "power-up";
    #10 rst_n = 1'b0;
    #220 rst_n = 1'b1;
    idle(6, 1'b1);
    #37 supply_good = 1'b1;
    idle(3, 1'b0);

    // Gain of the model at its defaults, from two code transitions
    row_label = "gain search";
    low_a = 1e-12;
    calibration_code(low_a, found);
    while (found < HIGH_CODE && low_a < 1e-6) begin
      low_a = low_a * 2.0;
      calibration_code(low_a, found);
    end
    high_a = low_a;
    transition(LOW_CODE, 0.0, high_a, low_transition_a);
    transition(HIGH_CODE, 0.0, high_a, high_transition_a);
    if (high_transition_a <= low_transition_a) begin
      failures = failures + 1;
      $display("FAIL gain search: transitions at %g and %g A", low_transition_a, high_transition_a);
    end else begin
      gain_lsb_per_a = (HIGH_CODE - LOW_CODE) / (high_transition_a - low_transition_a);
      $display("model gain = %g LSB/nA", gain_lsb_per_a * 1e-9);
    end

    // Directed rows
    checked_row("dark", 0.0, -1);
    checked_row("dark, strobe at count 50", 0.0, 50);
    checked_row("mid-scale", 128.4 / gain_lsb_per_a, -1);
    checked_row("mid-scale, strobe in the signal window", 128.4 / gain_lsb_per_a, 300);
    checked_row("full scale", 250.5 / gain_lsb_per_a, -1);
    checked_row("strobe at the last count", 200.0 / gain_lsb_per_a, LAST_COUNT);
    checked_row("beyond full scale", 262.0 / gain_lsb_per_a, -1);
    checked_row("overexposed", 2000.0 / gain_lsb_per_a, -1);
    checked_row("after overexposure", 77.7 / gain_lsb_per_a, -1);
    steady_row("steady light, reset window missed", 0.6);
    steady_row("steady light, both windows missed", 1.2);

    // vddh lost in mid row
    // The synchronizer takes two rising edges, so the row is dropped on the third edge after the loss.
    row_number = row_number + 1;
    row_label = "vddh lost in mid row";
    reported = '0;
    @(negedge clk);
    start = 1'b1;
    for (int count = 0; count < 160; count++) begin
      @(posedge clk);
      #1 start = 1'b0;
      if (count == 150) #10 supply_good = 1'b0;
      #69 check_lines(count <= 152, count);
    end
    idle(4, 1'b1);
    if (valid !== 1'b0) fail(1, $sformatf("valid = %b after a row dropped in its signal window", valid));
    supply_good = 1'b1;
    idle(3, 1'b0);
    checked_row("row after vddh returns", 40.2 / gain_lsb_per_a, -1);

    // Seeded photocurrents, back to back
    for (int row = 0; row < RANDOM_ROWS; row++)
      checked_row("random", uniform(0.0, 270.0) / gain_lsb_per_a, row % 5 == 0 ? 21 + row * 9 : -1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

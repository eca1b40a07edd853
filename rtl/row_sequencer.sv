`timescale 1ns / 1ps

// Row sequencer of one column. A start strobe, sampled on a rising clock edge once vddh is good, makes
// that edge the start of count 0, and every line of the row is then decoded from the count and
// registered, so each switches cleanly on a rising edge; ramp_reset alone is registered on the falling
// edge. The floor drops a count before the comparator's clamp lets go, so that the column has taken its
// step by the release, and ramp_clamp steps the ramp from its clamp level to its window start a count after
// the release, so that the ramp's step does not arrive while the clamps are letting go. Between rows, after
// a reset and whenever vddh goes bad, both clamps are high, the count windows are shut and the ramp is held;
// a start strobe during a row is ignored. phase stays high for one count after a completed row, so the
// counter can tell its end from a row dropped when vddh goes bad.
module row_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic supply_good,
    input  logic start,
    output logic clamp,
    output logic ramp_clamp,
    output logic pixel_reset_n,
    output logic select,
    output logic floor_raise,
    output logic count_en,
    output logic phase,
    output logic ramp_reset
);

  localparam int RESET_END = 9;
  localparam int FLOOR_START = 10;
  localparam int FLOOR_END = 17;
  localparam int RELEASE = 19;
  localparam int RAMP_STEP = 20;
  localparam int RESET_WINDOW_START = 21;
  localparam int RESET_WINDOW_END = 84;
  localparam int SIGNAL_PHASE = 95;
  localparam int SIGNAL_WINDOW_START = 105;
  localparam int LAST_COUNT = 424;

  logic [1:0] supply_sync;
  logic       supply_ok;
  logic       busy;
  logic [8:0] count;
  logic       next_busy;
  logic [8:0] next_count;

  // vddh good comes from an asynchronous detector
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) supply_sync <= 2'b00;
    else supply_sync <= {supply_sync[0], supply_good};
  end

  assign supply_ok = supply_sync[1];

  // Row count
  always_comb begin
    next_busy  = 1'b0;
    next_count = '0;
    if (!busy) next_busy = start & supply_ok;
    else if (supply_ok && count != 9'(LAST_COUNT)) begin
      next_busy  = 1'b1;
      next_count = count + 9'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy          <= 1'b0;
      count         <= '0;
      clamp         <= 1'b1;
      ramp_clamp    <= 1'b1;
      pixel_reset_n <= 1'b1;
      select        <= 1'b0;
      floor_raise   <= 1'b0;
      count_en      <= 1'b0;
      phase         <= 1'b0;
    end else begin
      busy          <= next_busy;
      count         <= next_count;
      clamp         <= ~(next_busy && next_count >= 9'(RELEASE));
      ramp_clamp    <= ~(next_busy && next_count >= 9'(RAMP_STEP));
      pixel_reset_n <= ~(next_busy && next_count <= 9'(RESET_END));
      select        <= next_busy;
      floor_raise   <= next_busy && next_count >= 9'(FLOOR_START) && next_count <= 9'(FLOOR_END);
      count_en      <= next_busy && ((next_count >= 9'(RESET_WINDOW_START) && next_count <= 9'(RESET_WINDOW_END))
                                     || next_count >= 9'(SIGNAL_WINDOW_START));
      phase         <= (next_busy && next_count >= 9'(SIGNAL_PHASE)) || (busy && supply_ok && count == 9'(LAST_COUNT));
    end
  end

  // Ramp reset, on the falling edge
  // The ramp leaves its window start half a count before each window's first evaluation and returns
  // half a count after its last, so every evaluation sees the ramp an odd number of mV into the window.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) ramp_reset <= 1'b1;
    else ramp_reset <= ~(busy && ((count >= 9'(RAMP_STEP) && count < 9'(RESET_WINDOW_END))
                                  || (count >= 9'(SIGNAL_WINDOW_START - 1) && count < 9'(LAST_COUNT))));
  end

endmodule

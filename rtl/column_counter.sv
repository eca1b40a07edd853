`timescale 1ns / 1ps

// Digital CDS counter of one column. Through the reset window it counts down once per clock until the
// comparator's first high decision, and through the signal window it counts up from there in the same
// way, so the count left at the end of a row is the signed difference S - R. Registers act on the falling
// clock edge, half a period after the comparator starts to evaluate, while its SR latch holds the decision.
module column_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       phase,
    input  logic       count_en,
    input  logic       decision,
    output logic [9:0] result,
    output logic [7:0] code,
    output logic       over,
    output logic       under,
    output logic       valid
);

  typedef enum logic [1:0] {
    IDLE,
    RESET_WINDOW,
    SETTLING,
    SIGNAL_WINDOW
  } stage_t;

  localparam logic signed [9:0] COUNT_MIN = -10'sd512;
  localparam logic signed [9:0] COUNT_MAX = 10'sd511;

  stage_t            stage;
  logic              idle_last;
  logic              decided;
  logic              reset_missed;
  logic              signal_missed;
  logic signed [9:0] count;

  logic              opening;
  logic              closing;

  // Window edges
  // A window opens only after count_en has been sampled low, so a window already running when rst_n
  // is released is ignored rather than converted from its middle. The sequencer must hold count_en low
  // for at least one count between windows, and release rst_n at least one count before a reset window.
  assign opening = count_en & idle_last;
  assign closing = ~count_en & ~idle_last;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage         <= IDLE;
      idle_last     <= 1'b0;
      decided       <= 1'b0;
      reset_missed  <= 1'b0;
      signal_missed <= 1'b0;
      valid         <= 1'b0;
      count         <= '0;
    end else begin
      idle_last <= ~count_en;

      // New row
      // The opening sample is the first count of the window, so it counts like any other.
      if (opening && !phase) begin
        stage         <= RESET_WINDOW;
        decided       <= decision;
        reset_missed  <= 1'b0;
        signal_missed <= 1'b0;
        valid         <= 1'b0;
        count         <= decision ? 10'sd0 : -10'sd1;
      end else if (opening && stage == SETTLING) begin
        stage   <= SIGNAL_WINDOW;
        decided <= decision;
        if (!decision && count != COUNT_MAX) count <= count + 10'sd1;
      end else begin
        case (stage)
          RESET_WINDOW:
          if (closing) begin
            stage        <= SETTLING;
            reset_missed <= ~decided;
          end else if (!decided) begin
            if (decision) decided <= 1'b1;
            else if (count != COUNT_MIN) count <= count - 10'sd1;
          end

          // A row is complete only if phase is still high when the signal window closes; the sequencer
          // drops phase with count_en when it abandons a row.
          SIGNAL_WINDOW:
          if (closing) begin
            stage         <= IDLE;
            signal_missed <= ~decided;
            valid         <= phase;
          end else if (!decided) begin
            if (decision) decided <= 1'b1;
            else if (count != COUNT_MAX) count <= count + 10'sd1;
          end

          default: ;
        endcase
      end
    end
  end

  // Saturated code and flags
  // under (a negative result) shows code 0, and over (above 255, or a window with no decision) shows 255.
  // A reset window ends undecided only when the column has fallen below it by the decision, as a pixel
  // under steady light does, so a missed reset decision reads bright, never black.
  assign result = count;
  assign under  = count[9];
  assign over   = reset_missed | signal_missed | (~count[9] & count[8]);
  assign code   = over ? 8'd255 : under ? 8'd0 : count[7:0];

endmodule

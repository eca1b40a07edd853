`timescale 1ns / 1ps

// Real-number model of one column: the 3T pixel and its follower, the coupling network into the
// comparator's gates, and the clocked comparator with its SR latch. Every decision compares the gate
// difference, plus the comparator's offset and noise, with zero a fixed time into the evaluation.
// The defaults are the fit at the typical corner on the extracted core, and each one can be set by a
// plusarg of its name in lower case (+alpha=0.457), which is how a fit at another corner is applied.
module column_model #(
    // pixel
    parameter real PD_CAP_F           = 5.857e-15,
    parameter real FOLLOWER_GAIN      = 0.8380,
    parameter real COLUMN_DARK_V      = 1.8917,
    parameter real DARK_DRIFT_V_PER_S = -14.07,
    parameter real CLAMP_LIFT_V       = -0.106e-3,
    // coupling network, alpha = C_col / (C_col + C_ramp + Cp)
    parameter real ALPHA              = 0.45683,
    parameter real RAMP_GAIN          = 0.99967,
    parameter real RELEASE_OFFSET_V   = 0.520e-3,
    parameter real DROOP_PER_S        = -2.49,
    // comparator
    parameter real OFFSET_V           = 0.752e-3,
    parameter real DELAY_NS           = 8.89,
    parameter real REGENERATION_NS    = 0.270,
    parameter real INTEGRATION_NS     = 7.38,
    parameter real KICK_DECIDED_C     = 0.430e-15,
    parameter real KICK_UNDECIDED_C   = 0.343e-15,
    parameter real NOISE_V            = 0.0,
    parameter int  SEED               = 1
) (
    input  logic clk,
    input  logic clamp,
    input  logic pixel_reset_n,
    input  logic select,
    input  real  ramp_v,
    input  real  photocurrent_a,
    output logic decision,
    output real  kick_c
);

  real pd_cap_f, follower_gain, column_dark_v, dark_drift_v_per_s, clamp_lift_v;
  real alpha, ramp_gain, release_offset_v, droop_per_s;
  real offset_v, delay_ns, regeneration_ns, integration_ns;
  real kick_decided_c, kick_undecided_c, noise_v;
  int  seed;

  initial begin
    pd_cap_f           = PD_CAP_F;
    follower_gain      = FOLLOWER_GAIN;
    column_dark_v      = COLUMN_DARK_V;
    dark_drift_v_per_s = DARK_DRIFT_V_PER_S;
    clamp_lift_v       = CLAMP_LIFT_V;
    alpha              = ALPHA;
    ramp_gain          = RAMP_GAIN;
    release_offset_v   = RELEASE_OFFSET_V;
    droop_per_s        = DROOP_PER_S;
    offset_v           = OFFSET_V;
    delay_ns           = DELAY_NS;
    regeneration_ns    = REGENERATION_NS;
    integration_ns     = INTEGRATION_NS;
    kick_decided_c     = KICK_DECIDED_C;
    kick_undecided_c   = KICK_UNDECIDED_C;
    noise_v            = NOISE_V;
    seed               = SEED;

    void'($value$plusargs("pd_cap_f=%f", pd_cap_f));
    void'($value$plusargs("follower_gain=%f", follower_gain));
    void'($value$plusargs("column_dark_v=%f", column_dark_v));
    void'($value$plusargs("dark_drift_v_per_s=%f", dark_drift_v_per_s));
    void'($value$plusargs("clamp_lift_v=%f", clamp_lift_v));
    void'($value$plusargs("alpha=%f", alpha));
    void'($value$plusargs("ramp_gain=%f", ramp_gain));
    void'($value$plusargs("release_offset_v=%f", release_offset_v));
    void'($value$plusargs("droop_per_s=%f", droop_per_s));
    void'($value$plusargs("offset_v=%f", offset_v));
    void'($value$plusargs("delay_ns=%f", delay_ns));
    void'($value$plusargs("regeneration_ns=%f", regeneration_ns));
    void'($value$plusargs("integration_ns=%f", integration_ns));
    void'($value$plusargs("kick_decided_c=%f", kick_decided_c));
    void'($value$plusargs("kick_undecided_c=%f", kick_undecided_c));
    void'($value$plusargs("noise_v=%f", noise_v));
    void'($value$plusargs("seed=%d", seed));
  end

  // pixel
  real charge_c;
  real photocurrent_last_a;
  real integrated_ns;
  real released_ns;
  real column_v;

  initial begin
    charge_c            = 0.0;
    photocurrent_last_a = 0.0;
    integrated_ns       = 0.0;
    released_ns         = 0.0;
    column_v            = COLUMN_DARK_V;
    decision            = 1'b0;
    kick_c              = 0.0;
  end

  // The photocurrent is taken as constant between its own changes, so the charge is exact for any
  // piecewise-constant drive.
  task automatic integrate();
    if (pixel_reset_n) charge_c += photocurrent_last_a * ($realtime - integrated_ns) * 1.0e-9;
    else charge_c = 0.0;
    photocurrent_last_a = photocurrent_a;
    integrated_ns = $realtime;
    if (select)
      column_v = column_dark_v - follower_gain * charge_c / pd_cap_f
               + dark_drift_v_per_s * ($realtime - released_ns) * 1.0e-9;
  endtask

  always @(photocurrent_a) integrate();
  always @(negedge pixel_reset_n) integrate();
  always @(posedge pixel_reset_n) begin
    integrate();
    released_ns = $realtime;
  end

  // coupling network
  real column_clamp_v;
  real ramp_clamp_v;
  real droop_v;
  real droop_ns;
  real gate_difference_v;
  real sampled_difference_v;
  real decided_difference_v;

  initial begin
    column_clamp_v       = COLUMN_DARK_V;
    ramp_clamp_v         = 0.0;
    droop_v              = 0.0;
    droop_ns             = 0.0;
    gate_difference_v    = 0.0;
    sampled_difference_v = 0.0;
    decided_difference_v = 0.0;
  end

  // The clamp samples the column clamp_lift_v away from the level the windows see: the column is still
  // settling from the anti-eclipse floor's fall a count earlier and from the reset release.
  always @(negedge clamp) begin
    integrate();
    column_clamp_v = column_v + clamp_lift_v;
    ramp_clamp_v   = ramp_v;
    droop_v        = 0.0;
    droop_ns       = $realtime;
  end

  // The droop of inp against inn grows with their difference, since each gate leaks by its own level.
  task automatic update_gates();
    integrate();
    if (clamp) begin
      gate_difference_v = 0.0;
      droop_v = 0.0;
    end else begin
      droop_v += droop_per_s * gate_difference_v * ($realtime - droop_ns) * 1.0e-9;
      gate_difference_v = alpha * ((column_v - column_clamp_v) + ramp_gain * (ramp_v - ramp_clamp_v))
                        + release_offset_v + droop_v;
    end
    droop_ns = $realtime;
  endtask

  // comparator
  real overdrive_v;
  real settle_ns;
  logic outcome;

  function automatic real regeneration_delay(real overdrive);
    real magnitude;
    magnitude = overdrive < 0.0 ? -overdrive : overdrive;
    if (magnitude < 1.0e-9) magnitude = 1.0e-9;
    return delay_ns + regeneration_ns * $ln(1.0e-3 / magnitude);
  endfunction

  // The kick of an evaluation is known as the clock rises, from the side the column is on. The input
  // counts a fixed time later, once the pair has integrated, and the latch follows after the delay that
  // its overdrive sets, held under the half period.
  always @(posedge clk) begin
    update_gates();
    sampled_difference_v = gate_difference_v;
    kick_c = gate_difference_v > 0.0 ? kick_decided_c : kick_undecided_c;

    #(integration_ns);
    update_gates();
    decided_difference_v = gate_difference_v;
    overdrive_v = gate_difference_v + offset_v;
    if (noise_v > 0.0) overdrive_v += $dist_normal(seed, 0, $rtoi(noise_v * 1.0e9)) * 1.0e-9;
    outcome = overdrive_v > 0.0;

    settle_ns = regeneration_delay(overdrive_v) - integration_ns;
    if (settle_ns < 0.0) settle_ns = 0.0;
    if (settle_ns > 45.0 - integration_ns) settle_ns = 45.0 - integration_ns;
    #(settle_ns);
    decision = outcome;
  end

endmodule

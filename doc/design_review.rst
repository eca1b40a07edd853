Design review
=============

The column plan was reviewed before design work against the specification alone. Each finding below was shown with a failing case worked through with numbers. The table keeps the result: the case, its severity, the fix taken into the plan, and the bench or run that covers it. The overexposed case of R6 and the anti-eclipse mode of R7 follow the first whole-column conversion and are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - fast_hot, near full scale. With vcm at 0.62 vdda the thin-oxide input gates stay inverted while they float for up to 37 us. A 1.5 um2 gate leaks 277 pA at ff and 70 C, and the two inputs drift apart by about 11 mV at the gates (12 LSB at code 250).
     - high
     - vcm comes from a diode-connected replica of the input device, so the pair sits about 0.1 V above threshold, where gate current is about 30 times lower. Both inputs carry the same gate area and the same capacitance, and each capacitor unit is 300 to 500 fF.
     - hold bench at fast_hot (``make hold``, records/hold_fast_hot.txt): 0.151 mV of differential droop at the gates over 33 us on the schematic, against 0.18 mV; conversion_full at every corner
   * - R2
     - typical, vcm 0.744 V. A pair with 0.44 V of overdrive sits in triode through integration and its noise grows about 16 times. At fast_hot the kT terms alone pass 1.0 mV, and the ramp source, latch reset and 1/f terms were missing from the budget.
     - high
     - The near-threshold vcm of R1 keeps the pair saturated at a high gm/I. The comparator is budgeted at 0.25 mV at its gates at fast_hot, and the ramp source, latch reset noise and 1/f noise weighted by 4 sin^2(pi f dt) are in the estimate.
     - noise bench (read_noise) at every corner
   * - R3
     - fast_hot. A pair sized for a 5 mV offset (1.22 um2 a device) releases 3.1 fC of channel charge and Cgd step at each evaluation, 1.41 fC into each side after the coupling network, over the 1 fC limit.
     - high
     - The pair is sized against kick-back, offset and leakage together at fast_hot, about 0.85 um2 a device (6 mV sigma at the gates), and the near-threshold vcm cuts its channel charge. The offset target is reset-window coverage at 4.5 sigma.
     - kickback bench (kickback_ramp, kickback_column) at every corner; dark_offset mismatch run
   * - R4
     - typical, near full scale. R and S are each rounded to a clock edge, so quantization alone spans plus or minus 1 LSB (difference 250.15 LSB, code 251, error +0.85 LSB). With the other budgeted errors on the same side the error reaches 1.25 LSB.
     - medium
     - Each code-error bench puts its column-line difference at a code centre (n + 0.5 LSB) from a short calibration run of the column at its own corner, which leaves plus or minus 0.5 LSB for quantization. Every other error stays below 0.4 LSB.
     - conversion_mid and conversion_full (their calibration step), at every corner
   * - R5
     - fast_hot. With one unit on inn against two on inp, the common-mode kick of 2.2 to 3.1 fC becomes 8 to 12 mV of differential at the gates every evaluation.
     - medium
     - C_ref is two units with the same plate orientation as C_col and C_ramp.
     - cells/comparator_core.sp; kickback and dark_offset benches
   * - R6
     - vddh 3.6 V. rst_n at 0 V puts 3.6 V on the reset PMOS gate, and an overexposed pixel lets the column fall to about 0.1 V.
     - medium
     - rst_n low level at vddh minus 3.0 V, in every bench. A column floor follower in column_load holds the column line at 0.30 V (slow_cold) to 1.14 V (fast_hot), below the compliance edge at 3.0 V. The overexposed bench case is not built yet.
     - swing bench (floor off through the normal swing); the overexposed case is listed in signoff/pending
   * - R7
     - slow_cold, light during reset sampling. The photodiode empties before the clamp releases, and the code folds back toward 0.
     - low
     - An anti-eclipse mode, planned once the whole column converts at every corner.
     - not yet covered (listed in signoff/pending)
   * - R8
     - A dark offset of -3 LSB. S minus R spans -64 to 320, so a saturating code on the same port clips the negative half and the dark rows go blind.
     - low
     - result[9:0] is signed, beside code[7:0] with over and under flags. The dark rows are judged on result.
     - logic_bench; conversion_dark and dark_offset print the signed result

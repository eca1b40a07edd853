Design review
=============

The column plan was reviewed before design work against the specification alone. Each finding below was shown with a failing case worked through with numbers. The table keeps the result: the case, its severity, the fix taken into the plan, and the bench or run that covers it. The overexposed case of R6 and the eclipsed case of R7 are benches.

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
     - hold bench at fast_hot (``make hold``, records/hold_fast_hot.txt): 0.145 mV of differential droop at the gates over 33 us with the core extracted, against 0.18 mV; conversion_full at every corner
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
     - rst_n low level at vddh minus 3.0 V, in every bench. A column floor follower in column_load holds the column line at 0.30 V (slow_cold) to 1.14 V (fast_hot), below the compliance edge at 3.0 V. An overexposed case prints the code, the lowest inp and the largest sg13_hv voltages.
     - swing bench (floor off through the normal swing); overexposure at every corner
   * - R7
     - slow_cold, light during reset sampling. The photodiode empties before the clamp releases, and the code folds back toward 0.
     - low
     - An anti-eclipse floor in column_load, a copy of the pixel follower whose gate (floor_raise) was raised to vrst minus 0.3 V for counts 10 to 19 (vrst minus 0.4 V for counts 10 to 17 since F2). It held an emptied column 0.27 V below the dark level at every corner while the clamp sampled, so both windows end without a decision and the code reads 255.
     - eclipse (code, over flag and device ratings, every corner)
   * - R8
     - A dark offset of -3 LSB. S minus R spans -64 to 320, so a saturating code on the same port clips the negative half and the dark rows go blind.
     - low
     - result[9:0] is signed, beside code[7:0] with over and under flags. The dark rows are judged on result.
     - logic_bench; conversion_dark and dark_offset print the signed result

Review of the first whole column
--------------------------------

The first whole column was then read as a whole, cells, benches and measurement code, with the figures of a CI run on a clean clone. Two cases from a second reading of the plan were folded in: the kick-back at balance only (L7) and one conversion per code (L5). The revised plan was read once more (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - fast_hot. The reset PMOS lifted pd about 55 mV above vddh at release and then conducted with pd as its source, so the dark column fell 6.4 LSB between the decisions and the reset kT/C no longer cancelled (1.00 mV of chain noise).
     - high
     - The reset PMOS runs from vrst, 0.2 V below the gate's high level, with its well on vrst, and rst_n rises over 20 ns, which cuts the lift at release to under 20 mV.
     - conversion_dark (dark_drift_lsb, a row of the project within 0.25 LSB) and noise (chain_mv) at every corner: dark drift 0.060, 0.050 and 0.095 LSB and chain noise 0.31, 0.28 and 0.37 mV at typical, slow_cold and fast_hot (CI run of commit dd2bd2f, core extracted), within the 0.40 mV chain sub-budget
   * - L2
     - An overexposed pixel drove pd to -0.68 V and put 4.1 to 4.3 V on the reset PMOS and the follower at 3.6 V, and the bench rejected the row instead of reading code 255.
     - high
     - An sg13_hv anti-blooming NMOS on pd, its gate at vab from column_bias, holds pd above about 0.65 V. The overexposure bench expects code 255 with over set and prints the stress of every device.
     - overexposure at every corner: code 255 with over set at every corner, lowest pd 0.77 V, largest sg13_hv gate voltage 2.83 V and drain-to-source 3.09 V at fast_hot (CI run of commit dd2bd2f, core extracted)
   * - L3
     - fast_hot. The clamp-gate pump put 1.84 to 1.97 V on the sg13_lv pull-up PMOS.
     - medium-high
     - A series PMOS with its gate at vss sits between the pull-up and kgate, so the pull-up never sees kgate below about 0.2 V. A diode limiter on kgate was tried and dropped (see the design notes).
     - overexposure (lv figures) at every corner: the pull-up stays within 1.32 V; the lv rows are met at typical and slow_cold (1.281 V at most) and miss at fast_hot, where vdda is the rating itself and edge overshoots reach 1.367 V gate to source and 1.370 V drain to source; listed in signoff/pending after three recorded attempts (CI run of commit dd2bd2f, core extracted)
   * - L4
     - Read noise 1.20, 1.01 and 1.64 mV at typical, slow_cold and fast_hot, and the comparator's noise was referred with a coupling gain that rises to 0.74 above 63 MHz.
     - high
     - The comparator's noise is referred with the settled coupling gain. The pair is eight 0.4u/0.4u units at 6.8 to 8.9 uA a side while clocked, each latch output holds a 24 fF MIM unit beside its devices and wiring, and the replica is four units in series at 0.3 uA.
     - noise at every corner: 0.79, 0.68 and 0.81 mV at typical, slow_cold and fast_hot (CI run of commit dd2bd2f, core extracted)
   * - L5
     - A difference aimed at a code centre reads +0.5 LSB for any analog error from 0 to 1 LSB.
     - high
     - The conversion benches run each code at two ramp phases half a count apart, take the unquantized crossings from the comparator input difference sampled before each edge, and report the worst of the observed errors and of 0.5 LSB plus the analog error. The dark code is set at the centre of code 0 as well.
     - conversion_dark, conversion_mid and conversion_full at every corner: analog error at most 0.105 LSB, code error -0.51 to +0.61 LSB (CI run of commit dd2bd2f, core extracted)
   * - L6
     - typical. Every dark sample lay between 0.16 and 0.32 LSB, so the 20-sample sigma of the integer code read 0.44 whatever the spread.
     - medium
     - dark_offset judges each sample's unquantized CDS dark level and prints the integer result and the reset-window margins beside it.
     - dark_offset (20 samples at typical in CI; ``make mismatch`` at slow_cold and fast_hot): 0.0008 LSB sigma at typical (CI run of commit dd2bd2f, core extracted), 0.0007 and 0.0038 LSB at slow_cold and fast_hot (records/dark_offset_*.txt)
   * - L7
     - Decided neighbours keep evaluating, so the pair sees up to 0.3 V of input difference, but kick-back was measured at balance only.
     - medium
     - The kickback bench steps the ramp over -0.3 to +0.3 V at the gates in the clock-low half and reports the largest peak charge.
     - kickback at every corner: largest 0.68 fC into the ramp at typical and 0.84 fC into the column at slow_cold, against 0.60 and 0.73 fC at balance (CI run of commit dd2bd2f, core extracted)
   * - L8
     - A decision slower than 10 ns finished at 9 mV of overdrive, because the ramp stepped inside the evaluation it measured.
     - low
     - The steps fall in the clock-low half (760, 860 and 960 ns).
     - comparator_delay at every corner: 9.07, 10.75 and 9.90 ns at typical, slow_cold and fast_hot after 20 clamped counts (CI run of commit dd2bd2f, core extracted)
   * - L9
     - One 5 kOhm source settles about 50 columns of 0.25 pF within a count.
     - medium
     - The ramp driver's output resistance is given as at most 60 ns / (N x 0.25 pF).
     - datasheet (Ramp line); ``make ramp-line`` (records/ramp_line_CORNER.txt): every column within 1 LSB up to 120 kOhm for 16 columns
   * - L10
     - With clamp high the clamp-gate pull-up and pump draw a standing current, and with the clock stopped kgate leaks up.
     - low
     - The start-up bench prints the idle current with the clock stopped, clamp high and low, and converts a row after a stopped clock.
     - startup at every corner: idle vdda current 1.8 uA at typical and 6.7 uA at fast_hot with the clamp high and the clock stopped, under 30 nA released, and a row converted after a stopped clock (CI run of commit dd2bd2f, core extracted); the clamped current is listed in signoff/pending
   * - P1
     - Scaling the latch alone could not meet both noise and delay.
     - high
     - gm/I, output capacitance and integration swing share the product (see L4).
     - noise and comparator_delay at every corner
   * - P2
     - An overexposed column takes inp to about -0.36 V, which put 1.68 V on a released clamp PMOS with its gate at vdda.
     - medium-high
     - The clamps are NMOS only. vcm sits 0.2 to 0.4 V above vss, so an NMOS with its gate at vdda passes it at every corner.
     - overexposure (lv figures) at every corner
   * - P3
     - Half a row changing its kick-back by 0.2 fC moves the ramp line 0.4 mV whatever its source.
     - medium
     - The model carries the term and the 16-column record shows it.
     - ``make ramp-line`` (records/ramp_line_CORNER.txt, model fitted at each corner): at 15 kOhm the victim moves by at most 0.22 LSB as its neighbours decide
   * - P4
     - vab at 1.4 V held pd near 0.45 V at slow_cold.
     - low-medium
     - vab is set so that pd stays above about 0.65 V.
     - overexposure (lowest pd) at every corner
   * - P5
     - vrst up before vddh forward-biased every reset device's well.
     - medium-low
     - The reset PMOS well sits on vrst, and the start-up bench orders vrst too.
     - startup at every corner

Review of the changed cells
---------------------------

The cells as changed for L1 to L10 were read once more against the specification and the plan, by reading, arithmetic and small decks of single pieces, with no part in the change. Five findings, none in normal conversion at any corner.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - fast_hot, vdda up first with the clamp released, so kgate is pumped to -0.60 V. vddh then comes up and the column line rises 2.4 V, which lifts inp by about 1.2 V and puts 1.79 to 1.95 V on the released clamp NMOS from gate to drain.
     - medium
     - The clamp stays high whenever no row is in progress and until vddh is good, which holds kgate at vdda and both inputs on vcm. This is a rule of the row sequencer.
     - startup (every supply order, clamp high); logic_bench (start strobes before vddh is good, vddh lost in mid row) and ``make sequenced-row`` (records/sequenced_row_typical.txt)
   * - C2
     - vddh up and vdda down. The replica mirror drives ivcm to about 0.8 V, which forward-biases the source of the isolation driver's PMOS into its well on the unpowered vdda (80 nA of 100 nA at slow_cold).
     - low
     - Tie the isolation driver PMOS's well to ivcm. It was first backed out for noise, and is now in, with the pair at a higher current (see the design notes).
     - by construction: no junction joins ivcm to vdda (cells/comparator_core.sp); startup (every supply order)
   * - C3
     - fast_hot, clock stopped with the clamp released. kgate rises to 0 V in about 36 us and the clamp on a bright inp leaks 0.35 nA, about 0.35 LSB a microsecond.
     - low
     - The clock must run from the clamp's release to the signal decision. The README's interface table states it.
     - startup converts a row after a stopped clock with the clamp high
   * - C4
     - A 1 ns rst_n edge lifts pd 92 mV above vrst, which forward-biases the reset PMOS drain into its well and leaks about 1.6 mV off pd between the decisions at fast_hot.
     - low
     - rst_n rises over at least 20 ns. The README's interface table states it.
     - conversion_dark (dark_drift_lsb) with the 20 ns edge; ``make reset-edge`` (records/reset_edge_fast_hot.txt) with a 1 ns edge at fast_hot, where the dark column drifts 1.29 LSB between the decision counts and the dark calibration finds no exposure for code 0
   * - C5
     - fast_hot, vrst at 0 V with vddh at 3.6 V. The anti-blooming device pins pd to vrst and the follower and reset PMOS see 3.601 V.
     - low
     - vrst is derived from vddh by the array's rail driver, so it can't lag vddh. The README's interface table states it.
     - startup (supply orders)

Review of the core as drawn
---------------------------

The comparator core as changed for the extracted delay (the replica at 0.2 uA, the isolation driver's well on ivcm, a ratioed SR latch, resized isolation and latch devices) was read again against the specification and the plan, by reading, arithmetic and small decks of single pieces on the schematic, with no part in the change. Four findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Every rising edge charges iso, about 17 fF, from ivcm, and that charge goes to vss at the falling edge. It took 100 to 130 nA of the 0.2 uA replica current, so with the clock running vcm fell 25 to 27 mV and each side of the pair carried 4.0 to 4.3 uA, not 6.4 uA. The delay bench clamped for only 475 ns of clocking and the noise bench held its operating point with the clock stopped, so both read the idle current. After 2 us of clocked clamp the slow_cold delay on the schematic was 8.83 ns, not 7.33 ns.
     - medium
     - The delay bench clamps for 20 counts of clocking, as a row does, and the noise bench ties its held inputs to the clocked core's running vcm. The replica carries 0.3 uA, so each side runs at 6.8 to 8.9 uA while clocked. A separate mirror leg for the isolation level was proposed and not taken, since it needs a new port.
     - comparator_delay and noise at every corner
   * - D2
     - fs (fast NMOS, slow PMOS), 1.08 V, 0 C. The set of the ratioed latch, PMOS pull-ups against long NMOS, kept 10 to 20 mV of margin, and 65 of 300 mismatch draws left out at 0.31 to 0.40 V with outb high.
     - medium
     - The latch is set and reset by 0.6 um NMOS pull-downs driven from the buffered outputs against 0.3 um PMOS, so no skew reverses the ratio, and the set inverters are gone.
     - comparator_delay, the conversions and the crossings; the fs skew itself is not a corner of any configuration
   * - D3
     - The ff, 1.32 V, 0 C crossing with a dark column and the ramp at its top. inp reaches 0.576 V while kgate is still falling 29 us after release (-0.69 V), so the clamp NMOS sees 1.265 V from gate to drain and rising, against 1.32 V. The higher replica current adds about 25 mV to vcm and so to inp.
     - low
     - None needed on the column as built. Over a whole dark row run to the ramp's top at that crossing, kgate holds at -0.29 V with the clock running, and the clamp NMOS sees at most 0.887 V (inp 0.583 V). The -0.69 V came from a deck of the core alone. The row's largest sg13_lv stress there is the clock-edge overshoot of 1.375 V at the clamp release, the same as in the rail overshoot note.
     - ``make dark-row`` (records/dark_row_fast_cold_high.txt, extracted core)
   * - D4
     - ff, clamp high, clock stopped. vdda draws 6.7 uA through the clamp gate's pull-up, kgate at 1.26 V, the pump diode and the pump node at 0.67 V into the other pump diode.
     - low
     - None yet. Holding the pump node at vss while clamped, as proposed, makes the pump diode from kgate conduct harder, gating the discharge diode with the clamp left the pump node floating under the clock (2.04 V), and a 1.5 um long pull-up only halved the current (3.17 uA at fast_hot). The clamp is high for 20 of about 425 counts of a row.
     - startup prints the clamped idle current; listed in signoff/pending (clamped_idle_current)


Review of the anti-eclipse floor and the row logic
--------------------------------------------------

The anti-eclipse floor (a copy of the pixel follower on a new row line, floor_raise), the row sequencer, the counter's flags and the flow's constraints were read against the specification and the plan, with single-piece DC decks at the three corners and two supply crossings, a whole-column run under steady light and Icarus runs of the logic, with no part in the change. The floor held at every corner and crossing (0.270 to 0.275 V under the dark level, 0.78 to 1.04 V over a saturated column), and no timing fault was found in the constraints. Five findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - typical, 85 pA of steady light. The column is 5.5 mV under its dark level at the clamp and falls 11.7 mV/us, so the reset window ends with no decision and the signal window decides at count 318. The counter set under for a missed reset, and the code read 0. A reset window can end undecided only when the column has fallen below it.
     - high
     - A missed reset decision sets over, and under is kept for negative results.
     - logic_bench (two rows under steady light expecting 255 with over); ``make steady-light`` (records/steady_light_CORNER.txt, whole column at three corners, core extracted)
   * - E2
     - The logic bench instantiated the model, which was not in the tree yet, so it stopped on a missing source and the planted sequencer fault was caught only by that crash.
     - high
     - The model is in (model/), and the planted fault is caught by line and code mismatches.
     - logic_bench; the sequencer fault entry in signoff/column.toml
   * - E3
     - vddh lost at count 200. The sequencer dropped count_en and phase on one edge, the counter took it as the end of the signal window and set valid, with code 255 and over for a pixel that was never converted.
     - medium
     - phase stays high for one count after a completed row, and the counter sets valid only if phase is high when the signal window closes.
     - logic_bench (valid checked after the row dropped in mid row)
   * - E4
     - vddd last at power-up. The sequencer's clamp is active high, so unpowered logic releases the clamp, which is the C1 case (1.79 to 1.95 V on the clamp NMOS once vddh lifts the column).
     - medium
     - The driver that shifts the clamp from vddd to vdda holds the line high while vddd is down. The README's interface table and the datasheet state it. A clamp port of the other polarity would need a new core layout and was not taken.
     - not simulated; the startup bench drives the clamp from a source
   * - E5
     - The benches put the raised floor at vddh minus 0.5 V, but the dark level follows vrst. A vrst sag of 0.1, 0.2 and 0.3 V lifts the dark column by 4, 23 and 55 to 62 mV while the clamp samples.
     - low
     - floor_raise is high at vrst minus 0.3 V (0.4 V since F2) within 0.1 V, from the reset rail's driver, so that it follows a sag. The interface table states it. In the benches vrst does not sag (30 uV at 30 nA through the rail's 1 kOhm).
     - by the interface rule; DC decks of the review

Review of the plan beyond the specification
-------------------------------------------

The plan for the sensor's own ramp generator, a 16-column slice, the column drawn whole, standby and a gated counter clock was reviewed against the specification and the plan, with numbers from the crossings, dark offset and model records. Five findings. N2 is built with the ramp generator. The others belong to work that is not built yet, and they stay open here and in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Gain 2x, fast_hot, a column with +26 mV of offset at the column line (the latest reset decision of the 20-sample record, 45 counts at 1x). With the clamp level at count 64 of a 128-count reset window it decides at count 90, so a 320-count signal window ends at a signal of 230 counts and codes 231 to 254 are lost.
     - high
     - At 2x the reset window is 128 counts and the signal window 384 (128 + 256), the row takes 553 counts on a 10-bit count, and the result spans -128 to 384.
     - open: row_sequencer and the counter still run the 1x windows only
   * - N2
     - fast_hot at vdda 1.08 V with the low MIM corner. A ramp integrated from a bias current on a MIM capacitor moves its slope about 17% over the corners, and the 1x window spans about 0.75 V above the OTA's input, more than one cascoded stage swings at 1.08 V. A 1 MHz loop at 80 pF needs about 0.5 mS.
     - medium-high
     - The generator is a switched-capacitor integrator fed once a count with the charge of a MIM unit charged to vref, so the slope is vref x C1/C2. The power budget is 150 uW, and the INL and headroom are shown at the fast, hot, 1.08 V crossing.
     - ramp bench (ramp_slope, ramp_ratio, ramp_inl, ramp_settling, ramp_power), ramp_stability and ramp_noise at every corner; ``make ramp-crossing`` (records/ramp_fast_hot_low.txt)
   * - N3
     - 15 aggressors changing their kick by 0.2 fC on the full 80 pF line move it 0.04 mV (0.02 LSB), while in the array 319 columns deciding move it 0.4 LSB, so a slice row on the full line could never fail.
     - medium
     - The slice's aggressor cases run on a line scaled to 16 columns (about 4.1 pF), and the 80 pF line is kept for the generator's settling, INL and stability.
     - open: the slice is not built
   * - N4
     - The counter mapped on the kit's cells leaks 21 nA at typical and 104 nA at slow and 125 C (Liberty), so a 20 nA standby limit with vddd up can't be met.
     - medium
     - vddd is switched off in standby, the 20 nA limit covers vddh, vrst and vdda, and the counter's leakage is reported apart.
     - open: standby is not built
   * - N5
     - With every counter register gated from a reset decision at count 40, idle_last keeps its count-40 sample when the clock resumes at count 105, so the signal window never opens and every row reads 0 with under set.
     - medium-low
     - Only the ten count registers are gated. stage, idle_last, decided, the miss flags and valid stay on the running clock.
     - open: the counter's clock is not gated yet

Faults found in landed work
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - slow_cold, a row after select was low: the column's rise left inp 130 mV above inn at the release, and both windows decided at once.
     - high
     - Clamp NMOS 0.3/0.4 um, the replica's length, was 0.15/0.13.
     - release_residual and startup, every corner
   * - F2
     - tt, 1.32 V, 3.6 V, 70 C: 10% more ibias moved the reset trip 0.3 count, and a full-scale code step read +0.95 LSB.
     - low
     - Floor at vrst - 0.4 V falls at 18, clamp 19, ramp step 20.
     - code_step_error

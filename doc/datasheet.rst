tyrslopecolumn datasheet
========================

tyrslopecolumn is the readout of one pixel column of a 3T image sensor on IHP SG13G2. It converts the pixel to 8 bits by single-slope conversion and subtracts the reset level from the signal level in its counter (digital CDS). Its analog power is 12.84 uW at the typical corner with a 10 MHz clock, against the specification's limit of 20 uW, and its counter draws another 11.06 uW in the routed netlist. It is meant for the sensor of a wearable or capsule medical camera, where a whole row converts in 42.5 us and every column of the array hangs on one shared ramp line.

Each column contains a bias branch, a cascoded load and a comparator core. The pixels above it are 3T pixels with a hard reset to a reset rail and an anti-blooming device. The comparator core carries the column line and the ramp into the 1.2 V domain on two matched MIM capacitors and decides once per clock. An up/down counter in the 1.2 V digital domain counts down through the reset window and up through the signal window. A row sequencer, shared by the columns, drives the clamp, the pixel row lines and the counter windows.

Block diagram
-------------

::

    vddh 3.3 V                                  vdda 1.2 V                          vddd 1.2 V
     pixel3t            column_load            comparator_core                      column_counter
    +---------+  col  +-------------+  col  +-------------------------------+ out +------------------+
    | reset P |---+---| cascoded    |  +--->| C_col --+                     |---->| down, reset win. |--> result[9:0]
    | follow N|   |   | 2 uA sink,  |       |         +-- inp   isolated    |     | up, signal win.  |--> code[7:0]
    | select N| 1 pF  | floor       | ramp->| C_ramp -+         sense amp,  |     +------------------+--> over, under, valid
    +---------+ wire  +-------------+       | vcm replica, clamps  SR latch |
      pd                column_bias         | inn -- C_ref (two units)      |
    (photodiode)        ibias 0.5 uA        +-------------------------------+

Both coupling capacitors land on one comparator input (inp), and the other input (inn) carries two units of the same capacitor to ground. The inputs are clamped to vcm while the column sits at its reset level and the ramp at its clamp level. After the release inp returns to vcm exactly when the ramp has risen by as much as the column line has fallen, so every decision is taken at the same input common mode. The comparator's offset, delay and kick-back are then the same in both conversions and cancel in CDS. The gain from the column line to the code is set by the ratio of C_ramp to C_col alone, and one LSB is 2 mV at the column line.

The comparator is a sense amplifier whose clocked isolation devices sit between the input pair and the latch. Only the latch outputs are precharged, and the pair's drains and tail stay low, so the common-mode charge that the pair pushes back into its gates at each evaluation is small. An SR latch holds the decision through the clock's low half, and the counter samples it on the falling edge.

Ports
-----

One column channel has these ports. The pixel lines (pd, rst_n, sel) belong to the array, one pixel per row on each column.

.. list-table::
   :header-rows: 1
   :widths: 14 16 12 58

   * - Port
     - Domain
     - Direction
     - Use
   * - vddh
     - 3.0 to 3.6 V
     - supply
     - pixel, bias and load
   * - vrst
     - vddh minus 0.2 V
     - supply
     - pixel reset rail and anti-blooming drain, shared by the array
   * - vdda
     - 1.08 to 1.32 V
     - supply
     - comparator core
   * - vddd
     - 1.08 to 1.32 V
     - supply
     - counter
   * - vss
     - 0 V
     - supply
     - one ground for every domain
   * - ibias
     - vddh
     - input
     - 0.5 uA sunk into the column's bias reference, from a sensor-wide mirror
   * - ramp
     - vdda
     - input
     - shared ramp line, 2 mV a count (see Ramp line)
   * - clk
     - vdda
     - input
     - 10 MHz counting clock. The comparator evaluates while it is high.
   * - clamp
     - vdda
     - input
     - holds both comparator inputs at vcm while high. Its driver from the vddd domain must hold it high while vddd is down.
   * - rst_n
     - vddh
     - input
     - pixel reset, active low, low level vddh minus 3.0 V, rising over at least 20 ns
   * - sel
     - vddh
     - input
     - row select
   * - floor_raise
     - vddh
     - input
     - anti-eclipse floor, low at vddh minus 3.0 V, and high for counts 10 to 17 at vrst minus 0.4 V (within 0.1 V) from the reset rail's driver, so that it follows vrst
   * - result[9:0]
     - vddd
     - output
     - signed S minus R, -64 to 320
   * - code[7:0]
     - vddd
     - output
     - saturating 8-bit code
   * - over, under
     - vddd
     - output
     - code flags, also set when a window ends with no decision
   * - valid
     - vddd
     - output
     - set when the signal window ends

The row sequencer (rtl/row_sequencer.sv) is shared by the columns of a sensor. It runs from clk and rst_n and starts a row on the start strobe.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Use
   * - supply_good
     - input
     - vddh is good, from the sensor's power-on detector
   * - start
     - input
     - row-start strobe
   * - clamp
     - output
     - high from reset until count 19 and again after the signal window
   * - ramp_clamp
     - output
     - high from reset until count 20 and again after the signal window, to the ramp generator, which holds the ramp at its clamp level while it is high
   * - pixel_reset_n
     - output
     - the pixel's rst_n, low for counts 0 to 9
   * - select
     - output
     - the pixel's sel, high from count 0 to the end of the row
   * - floor_raise
     - output
     - high for counts 10 to 17, to the row driver of the column's floor_raise line
   * - count_en
     - output
     - counts 21 to 84 and 105 to 424, switched on rising edges
   * - phase
     - output
     - high from count 95 to count 425 of a completed row. A row dropped when vddh goes bad drops phase with count_en, and the counter then leaves valid low.
   * - ramp_reset
     - output
     - holds the ramp at its window start while high and ramp_clamp is low

pixel_reset_n, select and floor_raise swing in the 1.2 V domain at the sequencer. The array's row drivers shift them to the vddh levels of rst_n, sel and floor_raise, with the low level of rst_n and floor_raise at vddh minus 3.0 V so that no sg13_hv gate sees more than 3.0 V. The clamp is shifted from vddd to vdda, and its driver must hold the line high while vddd is down, because unpowered logic would otherwise release the clamp (review finding E4).

Supplies and bias lines
-----------------------

The pixel, load and bias run from vddh, the comparator core from vdda and the counter from vddd. They share one ground. vrst sits 0.2 V below vddh and feeds the source and well of every reset PMOS and the drain of every anti-blooming device. It must be derived from vddh by the array's rail driver, so that it never lags vddh. With vddh at 3.6 V and vrst still at 0 V, the follower and the reset PMOS would see 3.6 V.

ibias is the only bias input. Each column sinks 0.5 uA into its own diode reference, which sets the 2 uA load, the cascode and floor levels, the 0.3 uA replica current for the comparator's vcm, and vab. vab is the anti-blooming gate level, 1.45 V at fast_hot, 1.62 V at typical and 1.76 V at slow_cold. It runs up the column to the anti-blooming gate of every pixel (about 0.3 pF on a 320-row column) and holds an overexposed photodiode near 0.8 V. It needs no connection outside the column.

Three rules hold at power-up. The clamp stays high from power-up until vddh is good (also while vddd is down), the first row starts at least 5 us after the last supply has come up (vab charges its line at 0.1 uA), and the clock runs from the clamp's release to the signal decision of every row. With the clamp high and the clock stopped, vdda draws 0.13, 1.8 and 6.7 uA at slow_cold, typical and fast_hot, and under 30 nA with the clamp released.

Row timing
----------

One count is one 100 ns clock period, and a row takes 425 counts, 42.5 us. Between rows the sequencer holds select low and the clamp high, and the clock runs. The benches start each row after 5 us in that state, so count k starts with the rising clock edge at 5.1 us + k x 100 ns.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Counts
     - Step
   * - 0 to 9
     - select and clamp high, pixel_reset_n low. The photodiode is reset to vrst.
   * - 10 to 17
     - pixel_reset_n high and floor_raise high. The column line settles to the reset level with the clamp still high.
   * - 18
     - floor_raise falls, with the clamp still high.
   * - 19
     - clamp falls. The ramp still stands at its clamp level (0.364 V).
   * - 20
     - ramp_clamp falls, and the ramp steps 64 mV down from its clamp level to its window start.
   * - 21 to 84
     - reset window, 64 counts. ramp_reset is low, the ramp rises 128 mV and the counter counts down until the first high decision.
   * - 85 to 104
     - ramp_reset high, so the ramp rests at its window start. The exposure (a flash in a capsule camera) falls here, and phase rises at count 95.
   * - 105 to 424
     - signal window, 320 counts. The ramp rises 640 mV and the counter counts up until the first high decision.
   * - 425
     - result, code and flags are valid, the clamp is high again, and phase falls at the end of the count.

::

    count         0         10      18 20 21                   85      95      105                       425
    select        ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    pixel_reset_n __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    clamp         ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________________________________________________________/‾‾‾‾
    ramp_clamp    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________________________________________________________/‾‾‾‾
    floor_raise   __________/‾‾‾‾‾‾‾\_________________________________________________________________________
    count_en      _______________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____
    ramp_reset    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________/‾‾‾‾
    phase         _____________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_

The diagram is not to scale, and clk runs through the whole row. The ramp rests at its clamp level while ramp_clamp is high, sits at its window start (0.300 V) while ramp_reset is high, and rises 2 mV a count from the moment ramp_reset falls. count_en switches on rising edges, and ramp_reset falls on the falling edge of count 20 and of count 104 and rises on that of counts 84 and 424. The clamp is high through every move of pixel_reset_n and select. floor_raise falls a count before the clamp lets go, so that the column has taken the floor's step by the release, and the ramp steps a count after it, so that its step does not arrive while the clamps are letting go: a step that arrives then leaves part of itself on the inputs as an offset that changes from corner to corner (doc/design_notes.rst, Code step near full scale). When select rises at count 0 the column line climbs about 1.3 V off its floor, C_col passes the step to inp and lifts vcm by up to 0.11 V, and the clamp returns both inputs to vcm within about 15 counts, so at the release they stand at most 0.21 mV apart at slow_cold (release_residual, startup bench, extracted core, CI). The reset window covers offsets of plus or minus 64 mV at the column line, and the signal window leaves 256 counts of signal beyond the latest reset count.

Bright, eclipsed and overexposed pixels
---------------------------------------

A pixel under strong light while its reset level is sampled can empty before the clamp releases at count 19, and a plain 3T column would then sample a level near its floor and read the pixel as black (eclipse). The column load carries an anti-eclipse floor for this, a copy of the pixel follower from vddh to the column line whose gate is floor_raise. For counts 10 to 17 the line sits at vrst minus 0.4 V, so at the load current the copy holds the column about 0.33 V below the dark level (fast_hot). The line drops a count before the clamp releases, and in that count the column sags only part of the way toward its plain floor, so the clamp still samples a level well below the dark level. The column then falls to the plain floor, 0.55 V further at fast_hot, the reset window ends with no decision, and the code reads 255 with over set, whether or not the signal window decides late. At the dark level the copy's gate sits 0.4 V below the pixel follower's, so it carries a small fraction of the load current and no longer lifts a dark column as it did with the line at vrst minus 0.3 V (1.1 mV at the tt, 1.32 V, 3.6 V, 70 C crossing with ibias at 0.5 uA; doc/design_notes.rst, Code step near full scale).

The counter reads a missed reset decision as bright, because a reset window can end undecided only when the column has fallen below it. A pixel under steady light through the whole row (85 pA, the column falling about 12 mV/us) misses its reset window in this way and reads 255 with over at all three corners (``make steady-light``, records/steady_light_CORNER.txt, extracted core, made before the clamp's release moved to count 19). An overexposed pixel (30 nA between the windows) misses its signal window and also reads 255. The anti-blooming device holds its photodiode near 0.8 V, and the column floor keeps the column line and the select device within their ratings.

Electrical characteristics
--------------------------

Unless a row says otherwise, every figure below was simulated with the comparator core extracted from its layout (capacitance only) and the pixel, bias and load as schematics. The sign-off figures come from ``make test`` in ``.ci/run`` on a clean clone of commit 37b628a. The sweep and noise figures come from the records below, made with ``make kickback-sweep``, ``make delay-sweep`` and ``make noise-record``, each of which runs ``signoff sim`` on one bench at one corner and keeps the command at the top of its record. The corners are typical (tt, 1.2 V and 3.3 V, 27 C), slow_cold (ss, 1.08 V and 3.0 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V and 3.6 V, 70 C, bcs passives).

Figures by corner
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 12 28

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - Limit
     - Source and run
   * - clock to output at 1 mV overdrive (ns)
     - 9.10
     - 10.78
     - 9.99
     - at most 15
     - extracted core, comparator_delay in CI
   * - largest kick-back into the ramp, -0.28 to +0.28 V at the gates (fC)
     - 0.692
     - 0.660
     - 0.638
     - at most 1
     - extracted core, records/kickback_sweep_CORNER.txt
   * - largest kick-back into the column, same sweep (fC)
     - 0.686
     - 0.847
     - 0.463
     - at most 1
     - extracted core, records/kickback_sweep_CORNER.txt
   * - kick-back at balance, ramp and column (fC)
     - 0.61 and 0.61
     - 0.53 and 0.73
     - 0.61 and 0.45
     -
     - extracted core, records/kickback_sweep_CORNER.txt
   * - read noise, both conversions, estimate from .noise (mV rms)
     - 0.775
     - 0.682
     - 0.866
     - at most 1.0
     - extracted core, records/noise_CORNER.txt
   * - dark drift between the decisions (LSB)
     - 0.059
     - 0.052
     - 0.096
     - within 0.25
     - extracted core, conversion_dark in CI
   * - dark offset sigma after CDS, 20 mismatch samples (LSB)
     - 0.0011
     - no figure (one sample stopped)
     - 0.0042
     - at most 0.5
     - extracted core, dark_offset in CI (typical) and records/dark_offset_CORNER.txt (made before the clamp's release moved to count 19)
   * - vdda current, clamp high and clock stopped (uA)
     - 1.8
     - 0.13
     - 6.7
     -
     - extracted core, startup bench (CI at typical and fast_hot)

Sign-off rows
~~~~~~~~~~~~~

A row is judged at the three corners unless one is named, and the worst corner is given.

.. list-table::
   :header-rows: 1
   :widths: 30 14 22 12 22

   * - Row
     - Limit
     - Result
     - Corner
     - Source and run
   * - column_power, analog at 10 MHz
     - at most 20 uW
     - 12.95 uW, 2.40 uW of it on vdda
     - typical
     - extracted core, CI
   * - column_swing, at 3.0 V
     - at least 550 mV
     - 1116 mV
     - slow_cold
     - schematic, CI
   * - code_error_dark
     - within 1 LSB
     - -0.51 LSB
     - fast_hot
     - extracted core, CI
   * - code_error_mid
     - within 1 LSB
     - +0.55 LSB
     - typical
     - extracted core, CI
   * - code_error_full
     - within 1 LSB
     - +0.62 LSB
     - typical
     - extracted core, CI
   * - kickback_ratio against a conventional sense amplifier (stretch)
     - at least 3
     - 3.84
     - typical
     - extracted core against a schematic reference, CI
   * - startup, failures over both supply orders
     - 0
     - 0
     - all
     - extracted core, CI
   * - overexposure, code and over flag
     - 255 and 1
     - 255 and 1
     - all
     - extracted core, CI
   * - largest sg13_hv gate and drain-to-source voltage, overexposed
     - at most 3.6 V
     - 3.00 V and 3.09 V
     - fast_hot
     - extracted core, CI
   * - largest sg13_lv gate and drain-to-source voltage, overexposed
     - at most 1.32 V
     - 1.367 V and 1.370 V, not met
     - fast_hot
     - extracted core, CI
   * - eclipse, code and over flag
     - 255 and 1
     - 255 and 1
     - all
     - extracted core, CI
   * - largest sg13_hv gate and drain-to-source voltage, eclipsed
     - at most 3.6 V
     - 3.00 V and 3.12 V
     - fast_hot
     - extracted core, CI
   * - largest sg13_lv gate and drain-to-source voltage, eclipsed
     - at most 1.32 V
     - 1.367 V and 1.372 V, not met
     - fast_hot
     - extracted core, CI
   * - coupling_gain, C_ramp/C_col
     - 0.9996 to 1.0004
     - 0.99961
     - slow_cold
     - extracted core, CI
   * - model_dark, model_mid, model_full, model code minus transistor code
     - within 1 LSB
     - dark 0; mid -1 at fast_hot and full -1 at typical and fast_hot (0 elsewhere), with the unquantized results within 0.043 LSB of each other
     - all
     - model against extracted core, CI
   * - logic_bench, logic_reset
     - 0 and 0
     - 0 and 0
     -
     - RTL and model in Icarus, CI
   * - flow_setup_slack, flow_hold_slack, slow and fast corners, 5% derate
     - at least 0
     - 27.46 ns and 0.125 ns
     -
     - routed logic, CI
   * - flow_violations
     - 0
     - 0
     -
     - routed logic, CI
   * - counter_power at 10 MHz, reported
     -
     - 11.06 uW
     - typical
     - routed netlist at 10% input activity, clock tree left out, CI

The code error of each conversion is the worst of the errors observed at two ramp phases half a count apart and of 0.5 LSB plus the analog error, with the column-line difference set at a code centre. The analog error was at most 0.098 LSB (conversion_full at typical). That bound covers the other inputs of the code only while the reset trip sits half way between two evaluations. The trip moves with the comparator's offset at the release, so the code_step bench searches the inputs on both sides of the step above the centre of code 250: it bisects the step to 0.01 LSB and takes the worst error of every row it ran. Its row, code_step_error, is judged at the tt, 1.32 V, 3.6 V, 70 C crossing, and ``make -j6 code-step`` runs the same search at the 24 crossings of the supplies and temperature with each corner's transistors and passives (records/code_step/, core extracted):

.. list-table:: Worst code error over the step above the centre of code 250 (LSB)
   :header-rows: 1
   :widths: 50 25 25

   * - Transistors and passives, vdda, vddh
     - 0 C
     - 70 C
   * - tt, typical passives, 1.08 V, 3.0 V
     - +0.681
     - -0.526
   * - tt, typical passives, 1.08 V, 3.6 V
     - +0.679
     - -0.540
   * - tt, typical passives, 1.32 V, 3.0 V
     - +0.516
     - -0.610
   * - tt, typical passives, 1.32 V, 3.6 V
     - +0.516
     - -0.617 (CI)
   * - ss, wcs passives, 1.08 V, 3.0 V
     - -0.579
     - -0.711
   * - ss, wcs passives, 1.08 V, 3.6 V
     - -0.598
     - -0.733
   * - ss, wcs passives, 1.32 V, 3.0 V
     - +0.514
     - -0.765
   * - ss, wcs passives, 1.32 V, 3.6 V
     - +0.506
     - -0.786
   * - ff, bcs passives, 1.08 V, 3.0 V
     - +0.669
     - +0.538
   * - ff, bcs passives, 1.08 V, 3.6 V
     - +0.668
     - +0.530
   * - ff, bcs passives, 1.32 V, 3.0 V
     - +0.590
     - +0.550
   * - ff, bcs passives, 1.32 V, 3.6 V
     - +0.589
     - +0.544

Each record holds the rows of its search and their worst error. The tt, 1.32 V, 3.6 V, 70 C entry is the code_step_error row of the CI run of commit 64bb312; every other entry is the worst error in the record of that crossing. All 24 are within 1 LSB, the largest -0.786 LSB at the ss, wcs passives, 1.32 V, 3.6 V, 70 C crossing, 0.21 LSB inside the limit. The code steps where the column-line difference passes 0.31 to 0.79 LSB above an integer, against 0.5 with the reset trip half way between two evaluations, and the unquantized error is +0.03 to +0.12 LSB. The same search at the step above the centre of code 0 reads -0.52 to -0.71 LSB at typical, slow_cold, fast_hot and the tt, 1.32 V, 3.6 V, 70 C crossing, and at the step above the centre of code 128 -0.53 LSB at typical, -0.62 LSB at slow_cold, +0.51 LSB at fast_hot and -0.67 LSB at that crossing (``make code-step-dark-mid``, records/code_step_dark_mid/, core extracted).

The counter's 11.06 uW is nearly all the internal power of its registers (about 0.54 uW each in the flow's power report), which the clock drives through every count of the row. It is reported beside the analog power, which the specification's limit covers, and the column with its counter draws 23.9 uW at typical. Gating the counter's clock outside its windows and after each decision would remove most of it; that is not built.

Kick-back
~~~~~~~~~

.. image:: kickback_sweep.png
   :alt: kick-back into the ramp and the column against the input difference at three corners

The sweep (benches/sweep_kickback.sp) parks a dark column at balance for three counts and then steps the ramp 25 ns before each rising edge, alternating in sign and growing, so the gates sit from about 3 mV to 0.28 V either side of balance. The kick of each evaluation is the peak charge over 70 ns from the edge, taken against a second run whose clock stops after count 24. The largest kick into the ramp comes at the far negative end of the sweep, where the input device on inp is off, and the largest into the column comes 0.1 to 0.2 V on the positive side at typical and slow_cold. Every figure stays under 1 fC, with the least margin into the column at slow_cold (0.847 fC), and agrees with the kickback row in CI (0.69 fC into the ramp at typical and 0.85 fC into the column at slow_cold).

Delay against overdrive
~~~~~~~~~~~~~~~~~~~~~~~

.. image:: delay_sweep.png
   :alt: clock-to-output delay against overdrive at three corners

The sweep (benches/sweep_delay.sp) sets seven overdrives from 0.5 to 50 mV at the gates, each as a rising and a falling decision, by the same three-pass search as the delay bench. At 1 mV the longer of the two delays is 9.10, 10.79 and 9.99 ns at typical, slow_cold and fast_hot, the comparator_delay row to within 0.001 ns. Rising decisions speed up steadily with overdrive, to 5.0 to 5.7 ns at 50 mV. Falling decisions level off near 7.4 to 8.6 ns at 20 to 50 mV. At -0.5 mV after a high decision the core decided high again at typical and fast_hot (drawn as a cross), so its threshold for a falling decision lies between -0.5 and -1 mV at the gates there. A conversion uses only the first high decision of each window, and a constant offset cancels in CDS, so this does not reach the code.

Noise
~~~~~

.. image:: noise_terms.png
   :alt: read noise terms by corner

ngspice has no periodic noise analysis and its devices are silent in transient, so the read noise is an estimate from .noise. It takes the chain (pixel, load, bias and ramp source) at the comparator inputs, the comparator's integration noise through its integration window, and the latch outputs' reset kT/C over the integration gain, each through the CDS weighting of the two decisions. The reset kT/C of the photodiode is left out. The comparator's integration noise is the largest term at every corner (0.69, 0.60 and 0.76 mV at typical, slow_cold and fast_hot), the chain gives 0.31, 0.28 and 0.34 mV and the latch reset 0.19, 0.15 and 0.22 mV. The integration window is 3.3 to 4.1 ns. The decks tie kgate to vss, its pumped level while converting, since with the clock stopped it would float up to where the clamps conduct. The totals agree with the read_noise row in CI, and the least margin is at fast_hot, 0.87 mV against 1.0 mV.

Transfer curve
~~~~~~~~~~~~~~

.. image:: model_transfer.png
   :alt: transfer curve, DNL and INL of the model at three corners

The 256-code transfer curve, DNL and INL come from the real-number model fitted at each corner, with the core extracted (``make transfer``, records/model_transfer_CORNER.txt, made before the clamps were lengthened to 0.4 um; the remake ran past signoff's 30-minute time-out on a loaded machine). The sweep steps the column-line difference by 0.02 LSB and puts each code edge midway between the two points around it, so 0.01 LSB is the record's resolution. The worst DNL is -0.019 LSB at every corner and the worst INL is -0.015, -0.019 and -0.023 LSB at typical, slow_cold and fast_hot, which is the sweep step and not the converter: the model's terms (gain, droop, offset, kick-back) move every code edge alike, to within the step. Linearity on the transistors is shown at three codes by the code_error rows, and the model agrees with them there within 0.04 LSB unquantized.

Ramp line
---------

Every column loads the ramp line with about 0.25 pF, C_ramp in series with C_col. For N columns on one line the ramp driver's output resistance must be at most 60 ns / (N x 0.25 pF), so that the line settles within a count. One 5 kOhm source serves about 50 columns.

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Columns on the line
     - Largest output resistance
   * - 16
     - 15 kOhm
   * - 64
     - 3.75 kOhm
   * - 128
     - 1.9 kOhm
   * - 320
     - 750 Ohm
   * - 640
     - 375 Ohm

Within an evaluation the line is a bare capacitor of N x 0.25 pF, whatever drives it, so a low source resistance does not remove the kick-back of the other columns. If a fraction f of the columns kicks the line by q more than the rest, the line moves by f x q / 0.25 pF, and that moves the decisions of every column by the same voltage at the column line. The kick into the ramp changes with the input difference by up to 0.25 fC over the sweep, so with half a row at each end of the range the error reaches 0.5 mV (0.25 LSB) at typical, and it depends on the image. This bound takes the peak of each kick, while a decision sees what is left of it at the end of the integration, so the real error is lower.

The model's 16-column record puts a victim column at mid-scale and 15 aggressors at dark or at full scale on one ramp line, and counts how many aggressors have decided when the victim decides (``make ramp-line``, records/ramp_line_CORNER.txt, model fitted at each corner with the core extracted, made before the clamp's release moved to count 19). With the rule's 15 kOhm source, the victim's unquantized result moves by 0.10 LSB at typical and 0.05 LSB at fast_hot as all 15 aggressors decide, and by 0.47 LSB at slow_cold, where a decided column kicks the line by -0.03 fC and an undecided one by 0.35 fC. The record made before the clamps were lengthened read 0.22 LSB at slow_cold with about the same kick terms; what doubled it is not yet found. Every column stays within 1 LSB of its result alone up to 120 kOhm at every corner, eight times the rule. At 240 kOhm the line no longer settles within a count, and a full-scale column stops crossing.

Ramp generator
--------------

One ramp generator serves a whole sensor, and every column's C_ramp hangs on its line. It is a switched-capacitor integrator in the vdda domain on sg13_lv devices (cells/ramp_generator.sp, schematic, not yet drawn). Once a count, in the clock-low half, a capacitor C1 charged to vref with its top plate at vss is emptied into the summing node of a PMOS-input folded cascode whose feedback capacitor C2 drives the line. Each packet is C1 (vref + window start), so the slope is a ratio of capacitor units times vref. At 2x one of the two C1 units is parked with both plates at vss. A T switch across C2 holds the line at the OTA's reference while ramp_clamp or ramp_reset is high, and the reference is the clamp level while ramp_clamp is high and the window start otherwise. Both levels come from a divider of eight rhigh units on vref, so the 64 mV clamp step is a ratio too. The comparators evaluate on the rising edge, while the line is nearly still.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 60

   * - Port
     - Domain
     - Direction
     - Use
   * - ramp
     - vdda
     - output
     - the shared ramp line, 0.25 pF a column and a few hundred ohms of wire
   * - vref
     - vdda
     - input
     - 0.512 V from the sensor's bandgap buffer, within 1%; it draws 0.79 uA for the divider and 0.14 uA of packets at 1x
   * - iramp
     - vdda
     - input
     - 5 uA sunk from the sensor's bias, for the OTA and its cascode biases
   * - clk
     - vdda
     - input
     - the 10 MHz counting clock
   * - ramp_clamp
     - vdda
     - input
     - holds the line at the clamp level (0.256 V) while high
   * - ramp_reset
     - vdda
     - input
     - holds the line at the window start (0.192 V) while high and ramp_clamp is low; the line ramps while both are low
   * - gain
     - vdda
     - input
     - low for 2 mV a count (1x), high for 1 mV a count (2x), held for a whole row
   * - vdda, vss
     -
     - supply
     - 1.08 to 1.32 V

The figures below come from the schematic with the array's line (80 pF in three sections of 100 Ohm), vref behind 2 kOhm with 10 pF, iramp with 1 GOhm and 100 fF, and the row sequencer's timing behind 1 kOhm with 1 ns edges. Each is printed by ``signoff sim signoff/column.toml BENCH --corner CORNER``. The line is sampled at every rising clock edge, and slope, INL and settling are fitted from count 22 of a window on, where the earliest of the 20 mismatch samples of the dark-offset record decided. The line has not settled from the 64 mV clamp step over the reset window's first counts, where a column with a larger offset can decide; these figures do not cover such a decision.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Figure (bench)
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - slope at 1x, signal window (ramp)
     - 2.003 mV
     - 1.996 mV
     - 2.011 mV
     - 1.90 to 2.10 mV
   * - slope at 2x over slope at 1x, signal window (ramp)
     - 0.5019
     - 0.5020
     - 0.5023
     - 0.4975 to 0.5025
   * - the same ratio over 64 counts from a settled start (ramp_gain)
     - 0.5010
     - 0.5015
     - 0.4999
     - 0.4975 to 0.5025
   * - INL against the best-fit line, worse gain (ramp)
     - 0.041 LSB
     - 0.054 LSB
     - 0.219 LSB
     - 0.25 LSB
   * - settling, counts 22 to 63 of both windows, worse gain (ramp)
     - 0.025 LSB
     - 0.014 LSB
     - 0.040 LSB
     - 0.1 LSB
   * - reset window against signal window at count 32, 1x and 2x (ramp)
     - -0.13, -0.52 LSB
     - +0.04, -0.25 LSB
     - -0.19, -0.60 LSB
     - none
   * - phase margin, 4.1 pF and 80 pF lines (ramp_stability)
     - 77.4, 92.5 deg
     - 75.0, 92.6 deg
     - 78.2, 92.2 deg
     - 60 deg
   * - noise over both conversions at the column line, estimate (ramp_noise)
     - 0.060 mV
     - 0.057 mV
     - 0.065 mV
     - 0.2 mV
   * - power from vdda, vref and iramp over a row (ramp)
     - 109.9 uW
     - 97.5 uW
     - 124.6 uW
     - 150 uW at typical

The INL at fast_hot is the 2x window's first counts, where the line sits near 0.21 V and the output cascode at the bottom of the OTA leaves saturation. The noise is an estimate: .noise of the line in the integrating state at mid-swing, weighted for the difference of two samples 33.9 us apart, plus the kT/C of the switched C1 over the 319 packets that the two samples hold and kT/C2 for each release of the reset switch, which .noise can't see. The reset window's line sits below the signal window's because the clamp step (64 mV in the 50 ns before the release) has not settled at the release, so the summing node starts that window higher and its parasitic capacitance leaves charge on C2. The offset is the same for every column, a shift of the black level. The loop crosses unity at 0.65 to 0.76 MHz on the array's line and at 11.8 to 13.6 MHz on the slice's, with a DC loop gain of 260 to 320.

At the fast, hot, 1.08 V crossing (``make ramp-crossing``, records/ramp_fast_hot_low.txt, schematic) the slope is 1.997 mV, the INL 0.057 LSB at 1x and 0.241 LSB at 2x, the settling 0.042 LSB and the power 100.7 uW. The last sample of the 1x signal window sits at 0.826 V, 254 mV below vdda, 0.057 LSB below the fitted line. The ratio reads 0.5026 there, just over the limit of 0.5025 that the three sign-off corners meet.

A whole column converts on the generator's line as it does on the bench ramp. The bench generator_row hangs one column, its counter in the loop through d_cosim, on the far end of the array's 80 pF line, with the generator at 1x driven by the row's clock and by ramp_clamp and ramp_reset as the row sequencer gives them. It first runs the generator alone through the reset window, puts the column-line difference at the centre of code 128 for that slope, and then converts. The code is judged against the sampled column-line difference divided by the slope of the conversion's own signal window, and the figure is the worse of the observed error and 0.5 LSB plus the unquantized error, at the centre of code 128. It is not a bound over the other inputs of that code, which it would be only with the reset trip half way between two evaluations. It reads -0.60, +0.57 and -0.65 LSB at typical, slow_cold and fast_hot, against a limit of 1 LSB, with unquantized errors of -0.10, +0.07 and -0.15 LSB (``signoff run signoff/column.toml`` in CI on a clean clone of commit 64bb312, core extracted, generator schematic). The negative unquantized errors at typical and fast_hot match the generator's window offset above, which is the same for every column.

Layout and column pitch
-----------------------

.. image:: comparator_core_layout.png
   :alt: comparator core layout
   :height: 600px

The drawn comparator core is 19.85 um wide and 164.6 um tall (19.81 um below the coupling units). Its supply spines and capacitor plates reach both sides, so it fits a column pitch of 20.1 um. The two columns of coupling units keep their Metal5 bottom plates 0.25 um apart, and plates of neighbouring cores at the 20.1 um pitch are also 0.25 um apart. Both meet the kit's rule M5.e, 0.24 um between Metal5 lines wider than 0.39 um over a parallel run of more than 1 um. Most of the height is the four 500 fF capacitor units, in a common-centroid group with the inp units on one diagonal and the C_ref units on the other. The input pair sits below them as a crossed quad with dummies and the vcm replica beside it, with the isolation devices and clamps mirrored about the pair's axis. The pixel, bias and load are not drawn yet.

Changes from the 90 nm original
-------------------------------

The comparator follows the kick-back-reduced sense amplifier of *Design of High Speed ADCs*, section 4.1.5 (Kick-back), where clocked devices between the input pair and the cross-coupled latch keep the pair's drains and tail from precharging. That comparator was built in 90 nm CMOS for flash converters running at 1.5 to 2.5 GS/s (section 3.2.4, Flash ADC Performance). Three things change here.

One threshold. The core uses the kit's sg13_lv devices, with one threshold for the whole comparator, and its inputs float for up to 37 us between the clamp and the signal decision. The 2.2 nm oxide leaks through the gate, and the leak grows about 30 times from 0.4 V to 0.74 V of gate bias. We therefore set the input common mode from a replica of the input device, so the pair sits about 0.1 V above its threshold at every corner, where it leaks little, holds little channel charge and stays saturated under the isolation devices.

1.2 V headroom. At 1.08 V the stack of tail, pair, isolation device and latch has no room for a moving input common mode. Both coupling capacitors therefore land on one input, and every decision is taken at vcm. The isolation gates are driven only to one Vgs above vcm, not to vdda, which holds the pair's drains near 0.2 to 0.35 V, and a discharge device on the tail holds it at vss through the clock's low half.

Microwatt clocking. The original decides billions of times a second. Here the core decides ten million times a second, and vdda draws 2.42 uW over a whole row at typical, about 240 fJ a decision. The pair runs at 6.8 to 8.9 uA a side only while it evaluates, the latch outputs carry 24 fF MIM units so that the integration noise stays under the limit, an SR latch holds the decision through the clock's low half for the counter, and the clamps' NMOS gates are pumped below vss by the clock so that they stay off while a bright column takes inp close to vss.

Open rows
---------

These items stand in signoff/pending, each with its best figure. The four rating rows miss only at fast_hot, where vdda is 1.32 V, the sg13_lv rating itself, so edge overshoots of 30 to 50 mV past the rails fail them. Three attempts at them are recorded in the design notes (Rail overshoot at fast_hot).

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - State
   * - overexposure_lv_gate, overexposure_lv_drain_source
     - 1.367 V and 1.370 V at fast_hot against 1.32 V, met at typical (1.273 V and 1.281 V) and slow_cold (1.182 V)
   * - eclipse_lv_gate, eclipse_lv_drain_source
     - 1.367 V and 1.374 V at fast_hot against 1.32 V, met at typical (1.272 V and 1.281 V) and slow_cold (1.183 V)
   * - ramp_ratio_fast_hot_low
     - the ramp generator's 2x/1x ratio reads 0.5026 at the ff, 1.08 V, 70 C crossing against 0.5025, while the three sign-off corners meet it (0.5019 to 0.5023); not mended
   * - sixteen_column_slice
     - the 16-column slice on the generator, and the 2x gain through the row sequencer, the counter and the model, are not built yet
   * - clamped_idle_current (review finding D4)
     - vdda draws 0.13, 1.8 and 6.7 uA at slow_cold, typical and fast_hot with the clamp high and the clock stopped, so a column parked with the clamp high between rows burns it. Three attempts failed to remove it without loosening the clamp.

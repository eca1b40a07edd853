# tyrslopecolumn

tyrslopecolumn is a column-readout IP for the image sensor of a wearable or capsule medical camera, on IHP SG13G2. Each column converts its pixel to 8 bits by single-slope conversion with digital CDS. A 3T pixel with a hard reset from a reset rail and an anti-blooming device, its source follower and a cascoded load run at 3.3 V, a matched pair of MIM capacitors carries the column line and the shared ramp into the 1.2 V domain, a kick-back-reduced sense-amplifier comparator decides once per 10 MHz clock, and a SystemVerilog up/down counter subtracts the reset count from the signal count.

```
 vddh 3.3 V                                  vdda 1.2 V                          vddd 1.2 V
  pixel3t            column_load            comparator_core                      column_counter
 +---------+  col  +-------------+  col  +-------------------------------+ out +------------------+
 | reset P |---+---| cascoded    |  +--->| C_col --+                     |---->| down, reset win. |--> result[9:0]
 | follow N|   |   | 2 uA sink,  |       |         +-- inp   isolated    |     | up, signal win.  |--> code[7:0]
 | select N| 1 pF  | floor       | ramp->| C_ramp -+         sense amp,  |     +------------------+--> over, under, valid
 +---------+ wire  +-------------+       | vcm replica, clamps  SR latch |
   pd                column_bias         | inn -- C_ref (two units)      |
 (photodiode)        ibias 0.5 uA        +-------------------------------+
```

Both coupling capacitors land on the same comparator input, and the other input carries two units of the same capacitor, so every decision is taken at the same input common mode and the comparator's offset, delay and kick-back cancel in CDS. The comparator's isolation devices sit between the input pair and the latch, so only the outputs are precharged and the pair's drains and tail stay low. That cuts the common-mode kick-back onto the shared ramp, which sets the column-to-column error of a sensor whose columns all hang on one ramp line.

## Results

Every figure below comes from `signoff run signoff/column.toml` and `signoff run signoff/comparator_core.toml`, run by `make test` in `.ci/run` on a clean clone of commit 37b628a on 2026-12-24 with an empty HOME, in 81.0 minutes and 405 CPU minutes on 8 cores with nothing else running (over the 30-minute and 150-CPU-minute aims). Every bench simulates the comparator core extracted from its layout (capacitance only), and the pixel, bias, load and ramp generator as schematics. The model rows compare the real-number model, fitted in the same bench, with the transistors. A row is judged at typical, slow_cold and fast_hot unless one corner is named, and the worst corner is given.

| Row | Limit | Result | Corner | Source |
|---|---|---|---|---|
| column_power | at most 20 uW | 12.95 uW | typical | extracted core |
| counter_power (reported, no limit) | | 11.06 uW | typical | routed netlist, 10% input activity, clock tree left out |
| comparator_delay (1 mV overdrive, after 20 clamped counts) | at most 15 ns | 10.78 ns (9.10 typical, 9.99 fast_hot) | slow_cold | extracted core |
| kickback_ramp (largest over -0.3 to +0.3 V at the gates) | at most 1 fC | 0.69 fC | typical | extracted core |
| kickback_column (same sweep) | at most 1 fC | 0.85 fC | slow_cold | extracted core |
| kickback_ratio (stretch) | at least 3 | 3.84 | typical | extracted core against a schematic reference |
| column_swing | at least 550 mV | 1116 mV | slow_cold | schematic (no core) |
| startup (failures over both supply orders) | 0 | 0 | all | extracted core |
| release_residual (project row, inp - inn at the first clamp release of rows that start with select low) | at most 1 mV | 0.21 mV (0.08 typical, 0.05 fast_hot) | slow_cold | extracted core |
| function_typical | within 1 LSB | +0.55 LSB | typical | extracted core |
| code_error_dark | within 1 LSB | -0.51 LSB | fast_hot | extracted core |
| code_error_mid | within 1 LSB | +0.55 LSB | typical | extracted core |
| code_error_full | within 1 LSB | +0.62 LSB (+0.619 slow_cold, +0.569 fast_hot) | typical | extracted core |
| code_step_error (project row, worst input over the step above code 250) | within 1 LSB | -0.617 LSB | tt, 1.32 V, 3.6 V, 70 C | extracted core |
| dark_fpn (20 mismatch samples) | at most 0.5 LSB sigma | 0.0011 LSB | typical | extracted core |
| read_noise (estimate from .noise) | at most 1.0 mV rms | 0.87 mV | fast_hot | extracted core |
| model_dark, model_mid, model_full | within 1 LSB | dark 0 at every corner; mid -1 at fast_hot (0 elsewhere); full -1 at typical and fast_hot (0 at slow_cold) | all | model against extracted core |
| logic_bench, logic_reset | no failure, no unknown output | 0, 0 | | RTL and model in Icarus |
| flow_setup_slack, flow_hold_slack (slow and fast, 5% derate) | at least 0 | 27.46 ns, 0.125 ns | | routed logic |
| flow_violations | 0 | 0 | | routed logic |
| dark_drift (project row) | within 0.25 LSB | 0.096 LSB | fast_hot | extracted core |
| coupling_gain (project row) | 0.9996 to 1.0004 | 0.99961 (0.999645 typical, 0.99970 fast_hot) | slow_cold | extracted core |
| model_ramp_gain (project row, the model's fitted C_ramp/C_col) | 0.9996 to 1.0004 | 0.99961 (0.999645 typical, 0.99970 fast_hot) | slow_cold | model fit from the extracted core |
| ramp_stability (loop gain in the integrating state, 4.1 and 80 pF lines) | at least 60 deg | 75.0 deg (78.2 fast_hot) | slow_cold | ramp generator schematic |
| ramp_slope (project row, 1x, signal window, 80 pF line) | 1.90 to 2.10 mV a count | 2.011 mV (1.996 to 2.011) | fast_hot | ramp generator schematic |
| ramp_ratio (project row, 2x slope over 1x) | 0.4975 to 0.5025 | 0.50233 (0.50190 to 0.50233) | fast_hot | ramp generator schematic |
| ramp_gain_ratio (project row, the same over 64 counts, the fault's short bench) | 0.4975 to 0.5025 | 0.50153 (0.49992 to 0.50153) | slow_cold | ramp generator schematic |
| ramp_inl (project row, best-fit line, worse gain) | at most 0.25 LSB | 0.219 LSB (0.041 typical) | fast_hot | ramp generator schematic |
| ramp_settling (project row, counts 22 to 63 of each window) | at most 0.1 LSB | 0.040 LSB | fast_hot | ramp generator schematic |
| ramp_power (project row) | at most 150 uW | 109.9 uW | typical | ramp generator schematic |
| ramp_noise (project row, estimate from .noise with the switched kT/C terms) | at most 0.2 mV rms | 0.065 mV | fast_hot | ramp generator schematic |
| generator_code_error (project row, centre of code 128 on the generator at 1x, the worse of the observed error and 0.5 LSB plus the unquantized error; not a bound over the code's other inputs) | within 1 LSB | -0.65 LSB (-0.60 typical, +0.57 slow_cold) | fast_hot | extracted core, generator schematic |
| overexposure_code, overexposure_over (project rows) | 255 and 1 | 255 and 1 | all | extracted core |
| overexposure_hv_gate, _hv_drain_source (project rows) | at most 3.6 V | 3.00 V, 3.09 V | fast_hot | extracted core |
| overexposure_lv_gate (project row) | at most 1.32 V | 1.367 V, not met (1.281 typical, 1.194 slow_cold) | fast_hot | extracted core |
| overexposure_lv_drain_source (project row) | at most 1.32 V | 1.370 V, not met (1.281 typical, 1.194 slow_cold) | fast_hot | extracted core |
| eclipse_code, eclipse_over (project rows) | 255 and 1 | 255 and 1 | all | extracted core |
| eclipse_hv_gate, _hv_drain_source (project rows) | at most 3.6 V | 3.00 V, 3.12 V | fast_hot | extracted core |
| eclipse_lv_gate, _lv_drain_source (project rows) | at most 1.32 V | 1.367 V, 1.372 V, not met (1.281 and 1.284 typical, 1.194 slow_cold) | fast_hot | extracted core |

The comparator core's own configuration, with DRC, LVS, extraction and its delay row, ends SIGNOFF PASS. The column's ends SIGNOFF OPEN on the four lv rating rows, which name their three attempts' records (records/rail_overshoot_attempt1.txt to attempt3.txt) as out of reach. All seven planted faults are caught: the isolation devices clocked by the wrong phase (kickback_column), C_ramp drawn 10% large (coupling_gain, and the model's fitted model_ramp_gain), the counter's first count and the sequencer's signal window one count late (logic_bench), the ramp generator's gain select wired inverted (ramp_gain_ratio), and a missing via in the layout, which LVS catches in the core's own run. At fast_hot vdda is 1.32 V, the sg13_lv rating itself, so the lv rows of the overexposed and the eclipsed row fail on edge overshoots of 30 to 50 mV past the rails.

Each conversion bench sets the column-line difference at a code centre (n + 0.5 LSB, code 0 for dark) from a short calibration of the column at its own corner, then converts twice with the ramp shifted half a count between the runs. It also takes the unquantized crossings from the comparator input difference sampled just before each clock edge. The figure is the worst of the two observed errors and of 0.5 LSB plus the analog error. The analog error was at most 0.098 LSB in that run (conversion_full at typical). That figure holds at the code centre; it bounds the other inputs of the code only while the reset trip sits half way between two evaluations, and the comparator's threshold moves the trip by part of a count from corner to corner. The project row code_step_error therefore bisects the step above the centre of code 250 to 0.01 LSB and takes the worst error of every row it ran, at the tt, 1.32 V, 3.6 V, 70 C crossing, and `make code-step` runs the same search at 24 crossings (records/code_step/). dark_fpn judges each sample's unquantized CDS dark level, which a frame average sees once temporal noise dithers the quantizer. The integer result is printed beside it.

The same run printed these figures, which no row judges: read noise parts at fast_hot of 0.34 mV from the chain, 0.76 mV from the comparator's integration and 0.22 mV from its output reset; kick-back at balance of 0.61 fC into the ramp (typical) and 0.73 fC into the column (slow_cold); the lowest pd and inp of an overexposed pixel, 0.77 V and -0.26 V at fast_hot; the reset gate's margin over pd after release, 170 mV at fast_hot; and the idle vdda current with the clock stopped, 1.8 uA at typical and 6.7 uA at fast_hot with the clamp high, and under 30 nA with it released.

Records outside CI, each with the command that made it, all with the core extracted. They were all made with the coupling units' right column of plates 0.04 um left of where it is now; that move changes coupling_gain by at most 0.000002 (the coupling_gain paragraph under Column model). The hold droop at fast_hot is 0.145 mV at the gates over 33 us (records/hold_fast_hot.txt), and swing, comparator_delay and kickback meet their rows at all six supply, temperature and passive crossings, 24 of 24, with the delay at most 10.5 ns and the kick-back at most 0.90 fC (records/crossings.txt); those benches have row timing of their own. The code_step search reads -0.786 to +0.681 LSB at the 24 crossings of `make code-step` (23 records and CI's code_step_error row), the largest -0.786 LSB at the ss, wcs passives, 1.32 V, 3.6 V, 70 C crossing, and -0.52 to -0.71 LSB at the step above code 0 and -0.67 to +0.51 LSB at the step above code 128, each at four crossings (records/code_step/ and records/code_step_dark_mid/). One mid-scale row driven by the sequencer through d_cosim reads 128 for a column difference of 128.46 LSB, with every line switching at its count (records/sequenced_row_typical.txt). The records that follow convert whole rows and were made before the clamp's release moved to count 19, the floor's fall to count 18 and its level to vrst minus 0.4 V, with rows that start after 5 us with select low: the 20-sample dark offset gives 0.0042 LSB sigma at fast_hot, with the reset decision between 22 and 38 counts into the 64-count window, and at slow_cold one of the 20 samples stopped on "timestep too small", so that record holds no figure (records/dark_offset_*.txt; listed in signoff/pending). With a 1 ns rst_n edge at fast_hot the dark column drifts 1.29 LSB, and the dark calibration fails (records/reset_edge_fast_hot.txt). Over a whole dark row at the ff, 1.32 V, 0 C crossing the clamp NMOS sees at most 0.887 V (records/dark_row_fast_cold_high.txt). Under 85 pA of steady light the reset window ends with no decision and the pixel reads 255 with over at the three corners (records/steady_light_*.txt). The model's 256-code transfer keeps DNL and INL within the sweep step of 0.02 LSB at every corner (records/model_transfer_*.txt, made before the 0.4 um clamps as well: the remake ran past signoff's 30-minute time-out on a loaded machine). On one ramp line of 16 columns with a 15 kOhm source the victim moves by at most 0.47 LSB (slow_cold; 0.10 typical, 0.05 fast_hot) as its neighbours decide, against 0.22 LSB before the 0.4 um clamps, and every column stays within 1 LSB up to 120 kOhm (records/ramp_line_*.txt).

The drawn core is 19.85 um wide and 164.6 um tall, with its supply spines and capacitor plates reaching both sides, so it fits a column pitch of 20.1 um. It is 19.81 um wide below the coupling units. Their right column of Metal5 bottom plates stands 0.25 um from the left one and reaches 0.04 um further, for the kit's rule M5.e (0.24 um between Metal5 lines wider than 0.39 um over a parallel run of more than 1 um). At the 20.1 um pitch the plates of neighbouring cores also stand 0.25 um apart. The sign-off's DRC run does not report M5.e on these plates: it passed with them 0.21 um apart, as did the kit's deck run alone (run_drc.py, deep, flat and tiling modes, on the GDS of commit 85a9d88). The unit tests in tests/test_layout.py stand in for that rule on the plates alone, within one core and to the next core at 20.1 um. For the core's other shapes, one read of the GDS as drawn now (a script that is not kept) found no pair of separate shapes on Metal2 to Metal5 closer than M5.e's figures allow.

![comparator core layout](doc/comparator_core_layout.png)

Rows not yet met, and parts not yet built, are listed in [signoff/pending](signoff/pending), which CI prints.

## Using it

The project needs these tools, all of which are on the machine image: ngspice 45 (with XSPICE d_cosim), Icarus Verilog 13, Python 3.11, KLayout's Python module (in `$PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the run ends SIGNOFF OPEN.

One whole conversion at the typical corner, counter in the loop, at a photocurrent in nA through the exposure gap (1.27 nA by default, which lands near code 128):

    make convert
    make convert EXPOSURE_NA=2.0

It runs the bench row of records/column_records.toml (tyrslope/row.py) and prints the code, the signed result, the over and under flags and the column-line difference sampled at the two decisions, in LSB. With the default it read code 128 for 128.01 LSB in 2.1 CPU minutes, extraction of the core included (core extracted, typical, after 5 us with select low). The run stops four counts after the signal decision, before valid rises at the window's end, and runs at reltol 2e-4 instead of the configuration's 1e-4, so its figures can differ from the conversion benches' by a few hundredths of an LSB. A photocurrent past full scale runs to the end of the window and reads 255 with over set, with no column-line difference, since the signal window never decided.

All tests: the unit tests of the measurement scripts, then `signoff run` on every configuration in signoff/, side by side, each one's output printed in turn:

    make test

Both commands build the counter's cosimulation model first, and `make test` also builds the comparator core's GDS (`make gds`, into build/gds/). `.ci/run` installs what the checks use and calls `make test`.

Runs too long for CI write their output, failures included, to records/ with the command that made them:

| Target | Run |
|---|---|
| `make hold` | gate-leakage droop of the floating comparator inputs over 40 us at fast_hot |
| `make mismatch` | 20-sample dark_offset runs at slow_cold and fast_hot |
| `make crossings` | the shortest bench of each block (swing, comparator_delay, kickback) at six supply, temperature and passive crossings |
| `make steady-light` | a pixel under 85 pA of steady light through the whole row, whose reset window ends with no decision, at the three corners |
| `make dark-row` | a dark row run to the end of the signal window at the ff, 1.32 V, 0 C crossing, for the clamp NMOS's rating |
| `make reset-edge` | a dark conversion with a 1 ns rst_n edge at fast_hot, faster than the interface allows |
| `make ramp-crossing` | the ramp generator's whole row at both gains at the ff, 1.08 V, 70 C crossing, for its INL and output headroom (records/ramp_fast_hot_low.txt) |
| `make -j6 code-step` | the code_step search (the worst input over one code step near full scale; bench code_step_full of records/crossings.toml, which waits 150 minutes for it) at the 24 crossings of vdda 1.08 and 1.32 V, vddh 3.0 and 3.6 V and 0 and 70 C with each corner's transistors and passives, one target a crossing (records/code_step/CORNER-VDDA-VDDH-TEMP.txt); a search takes about 45 minutes alone and about an hour with seven beside it |
| `make -j4 code-step-dark-mid` | the same search at the step above the centre of code 0 and of code 128, at the three corners and at the tt, 1.32 V, 3.6 V, 70 C crossing (records/code_step_dark_mid/KIND-CORNER-VDDA-VDDH-TEMP.txt) |
| `make layout-png` | the layout picture in doc/ |

## Datasheet

doc/datasheet.rst describes the column for a sensor designer, with its ports, row timing, figures by corner, ramp-line rule and pitch. Its sweep and noise figures come from records that these targets write, each with the command first, failures included, one bench at one corner at a time:

| Target | Run |
|---|---|
| `make kickback-sweep` | kick-back into the ramp and the column against the input difference, about -0.28 to +0.28 V at the gates (records/kickback_sweep_CORNER.txt) |
| `make delay-sweep` | clock-to-output delay at seven overdrives from 0.5 to 50 mV, rising and falling (records/delay_sweep_CORNER.txt) |
| `make noise-record` | the noise bench's terms (records/noise_CORNER.txt) |
| `make plots` | the PNGs in doc/ from those records and the model's transfer records, by `python3 -m tyrslope.plots`, which needs matplotlib (`python3 -m pip install matplotlib`) |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE: pixel3t, column_bias, column_load, comparator_core, ramp_generator (the sensor's own ramp), and column (the channel that benches include) |
| layout/ | the comparator core's layout, one KLayout Python script that places the kit's PCells (`make gds`) |
| rtl/ | column_counter, row_sequencer, column_logic (the two together) and their d_cosim wrappers |
| model/ | the real-number SystemVerilog model of the column, the row's ramp and a shared ramp line, with their model benches |
| flow/ | the logic's configuration, constraints and report script for the stock OpenROAD flow |
| benches/ | ngspice testbenches, the photodiode model, row drive sources, and the conventional comparator used as the kick-back reference |
| tyrslope/ | measurement scripts: conversions with the counter in the loop, waveform measures, the noise estimate, the model's fit and agreement, the logic checks and flow reports, and the plots |
| tests/ | unit tests, RTL testbenches, test cases, planted faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| records/ | runs too long for CI, with the command that made them |
| doc/ | datasheet with its plots, design review and design notes |

## Interface

| Port | Domain | Direction | Use |
|---|---|---|---|
| vddh | 3.0 to 3.6 V | supply | pixel, bias, load |
| vrst | vddh minus 0.2 V | supply | pixel reset rail and anti-blooming drain, derived from vddh by the array's rail driver so that it never lags vddh |
| vdda | 1.08 to 1.32 V | supply | comparator core |
| vddd | 1.08 to 1.32 V | supply | counter |
| vss | 0 V | supply | one ground for every domain |
| ibias | vddh | input | 0.5 uA sunk into the column's reference |
| ramp | vdda | input | rising ramp, 2 mV a count, shared by every column through 5 kOhm |
| clk | vdda | input | 10 MHz counting clock, running through the row's 19 clamped counts and on to the signal decision, so that vcm and the pair current settle at their running levels before the release |
| rst_n | vddh | input | row reset, active low, low level vddh minus 3.0 V, rising over at least 20 ns |
| sel | vddh | input | row select |
| floor_raise | vddh | input | anti-eclipse floor, low level vddh minus 3.0 V, high for counts 10 to 17 of every row at vrst minus 0.4 V (within 0.1 V), taken from the reset rail's driver so that it follows vrst when the rail sags |
| clamp | vdda | input | clamps both comparator inputs to vcm while high; held high from power-up until vddh is good, and the first row starts at least 5 us after the last supply. The sequencer's clamp is in the vddd domain, so the driver that shifts it to vdda must hold the line high while vddd is down |
| result[9:0] | vddd | output | signed S minus R, -64 to 320 |
| code[7:0], over, under | vddd | output | saturating code and its flags |
| valid | vddd | output | set when the signal window ends |

One LSB is 2 mV at the column line. The reset window is 64 counts and the signal window 320 counts, and a row takes 425 counts (42.5 us).

## Row sequencer and logic flow

rtl/row_sequencer.sv drives one row from a start strobe. The rising clock edge that samples the strobe, once vddh is good, starts count 0, and every line then follows the row timing above, switched on rising edges, except ramp_reset, which switches on falling edges. Between rows, after a reset and whenever vddh goes bad, both clamps are high, the count windows are shut and the ramp is held. A strobe during a row is ignored. floor_raise falls at count 18, the clamp at count 19 and ramp_clamp at count 20, so that the column has taken the floor's step by the release and the ramp's step does not arrive while the clamps are letting go (doc/design_notes.rst, Code step near full scale). rtl/column_logic.sv puts the sequencer and column_counter together, and is the block that goes through the flow.

| Port | Direction | Use |
|---|---|---|
| clk | input | 10 MHz column clock, the same as the comparator's |
| rst_n | input | logic reset, active low, asynchronous |
| supply_good | input | vddh good from the sensor's power-on detector, synchronized inside over two rising edges |
| start | input | row-start strobe, sampled on rising edges |
| clamp | output | high from reset until a row reaches count 19, and again from count 425 |
| ramp_clamp | output | high from reset until a row reaches count 20, and again from count 425, to the ramp generator, which holds the ramp at its clamp level while it is high |
| pixel_reset_n | output | low for counts 0 to 9, to the row driver of rst_n |
| select | output | high for counts 0 to 424, to the row driver of sel |
| floor_raise | output | high for counts 10 to 17, to the row driver of the column's anti-eclipse floor line |
| count_en | output | counts 21 to 84 and 105 to 424 |
| phase | output | high from count 95 to the end of the row |
| ramp_reset | output | low from the falling edge of count 20 to that of count 84, and from that of count 104 to that of count 424 |

The first row can start on the third rising edge after vddh good rises. Two rules of the interface table stay with the sensor: the clock must run from the clamp's release to the signal decision, because the sequencer does not gate it, and the row driver must slew rst_n up over at least 20 ns.

`python3 -m tyrslope.logic bench` runs the counter's own bench and then column_logic_tb, in which the sequencer drives column_model (model/, through ramp_source for the ramp) and the counter over 100 rows. The bench takes the model's gain from two code transitions found by bisection at its default (typical) parameters, and then checks every line of every count against the row timing and every code against the photocurrent times that gain, within 1 LSB, with the flags beyond full scale. The photocurrent flows only in the exposure gap (counts 86 to 99), as in the transistor benches. `python3 -m tyrslope.logic reset` runs the reset tests of the counter alone and of column_logic.

The flow is one script, `make logic-flow` by hand or the command bench logic_flow. It runs column_logic through the kit's stock OpenROAD flow (flow/config.mk, into build/flow or $SIGNOFF_DIR/flow) on two threads, at the slow and fast corners with a 5% derate in the SDC, and then times the routed design at both corners with its extracted parasitics (flow/report.tcl). violations sums the router's DRC, antenna, slew, capacitance and fanout violations. counter_power_uw is the power of the counter's cells in the routed netlist at the typical corner and 10 MHz, with every data input toggling on 10% of the clock cycles and OpenSTA propagating that activity. It leaves out the clock tree, which logic_power_uw (the whole block) includes.

`make sequenced-row` (the bench sequenced_row of records/logic_records.toml, `python3 -m tyrslope.sequenced_row`) converts one mid-scale row on the whole column at the typical corner, with the comparator core extracted, driven by column_logic in Icarus through d_cosim. The row drivers (floor_raise among them), the ramp generator (from ramp_clamp and ramp_reset, through the 5 kOhm of the ramp line) and the sources of clk, start and vddh good sit on the bench side (benches/sequenced_row.sp). The bench raises start again at count 200, which the row ignores. The record (records/sequenced_row_typical.txt) gives the code, the conversion's error, the count at which each line switched, and the number of lines and ramp levels that missed the row timing at any count.

## Column model

model/ holds a real-number SystemVerilog model of the column for Icarus. column_model carries the pixel (the column's dark level, the photodiode capacitance, the follower gain and the dark drift between the decisions), the coupling network (alpha = C_col/(C_col + C_ramp + Cp), the gain C_ramp/C_col, the differential step at the clamp release, and the droop of inp against inn), and the comparator (its offset at the gates, its delay against overdrive, the SR latch that holds each decision through the clock's low half, the kick-back charge of a decided and of an undecided column, and gaussian noise at the gates, seeded and off by default because ngspice's devices are silent in transient). ramp_source gives the row's ramp, and ramp_line models a ramp line shared by many columns: the driver's source resistance into N column loads, each column's kick-back landing on the line at every evaluation, and the charge that moving column lines push through the coupling capacitors.

Every parameter comes from three short block runs at the bench's own corner, with the core extracted:

| Run | Parameters |
|---|---|
| pixel run, seven whole columns from dark to past full scale with the clock stopped | dark level, drift, follower gain, photodiode capacitance |
| benches/coupling.sp, opposite steps of the ramp and the column line at the released gates | alpha, C_ramp/C_col |
| benches/model/comparator.sp, the clamp release and the ramp's step a count later, a slow ramp of 0.5 mV a count, then the gates parked 0.23 V either side | release step, offset, delay and regeneration time, kick-back, droop |

The defaults in model/column_model.sv are the fit at typical, and a plusarg named after each parameter in lower case (+alpha=0.4568) sets it.

The model_fit bench makes the three block runs and the fit alone, and prints every parameter, so a circuit fault shows in the model's own figures. Its row model_ramp_gain holds the fitted ramp_gain (C_ramp/C_col) to the coupling_gain limits, 0.9996 to 1.0004:

    signoff sim signoff/column.toml model_fit --corner typical

With the core extracted it reads 0.99967 at typical, the same as the coupling row, in 6.0 CPU minutes (3.7 minutes on the clock, since the three runs go side by side). The pixel run takes most of that. With the planted C_ramp fault applied to a copy of the project (`make gds` there) the same command reads 1.0995 at typical, outside the row, which is what the patch's second fault entry (ramp_cap_large_model) expects. Its other corners were not run by hand.

The model_agreement bench fits the model again, since benches share no results, converts dark, mid-scale and near full scale on the transistors (whole column with the counter, one ramp phase) with photocurrents from the pixel run that put the column-line difference near a code centre, and runs the model at the column-line difference that each transistor conversion sampled. It prints the model's result minus the transistor's (dark_lsb, mid_lsb, full_lsb, judged by model_dark, model_mid and model_full) and the same difference between the unquantized crossings (dark_analog_lsb and so on):

    signoff sim signoff/column.toml model_agreement --corner typical

With the core extracted and the pixel, bias and load as schematics, the model agrees with the transistors on every code at every corner (`signoff sim signoff/column.toml model_agreement --corner CORNER`, run one corner at a time with the three block runs and then the three conversions one after another, CPU time on a shared machine):

| Corner | dark_lsb | mid_lsb | full_lsb | Unquantized, dark, mid and full | CPU time |
|---|---|---|---|---|---|
| typical | 0 | 0 | 0 | +0.004, -0.012 and -0.034 LSB | 11.2 min |
| slow_cold | 0 | 0 | 0 | +0.004, -0.010 and -0.039 LSB | 11.3 min |
| fast_hot | 0 | 0 | 0 | +0.004, -0.014 and -0.037 LSB | 11.0 min |

The bench now runs its three block runs side by side, and then its three conversions, each a single-thread ngspice, so it ends in under 7 minutes (6.8 at fast_hot) with the same figures.

The coupling_gain row holds C_ramp/C_col within 0.04% of 1, the 0.1 LSB at full scale that the code-error budget gives the ratio. The extracted core reads 0.999645, 0.999611 and 0.999704 at typical, slow_cold and fast_hot (`signoff sim signoff/column.toml coupling --corner typical,slow_cold,fast_hot` on the core as drawn now), so slow_cold keeps only 0.001% of margin. The same command on commit 85a9d88, with the coupling units' right column of plates 0.04 um further left, read 0.999643, 0.999610 and 0.999703. The planted fault draws C_ramp 10% long in the schematic and the layout, which still pass DRC and LVS, and reads 1.0995 at every corner.

Two records use the model, fitted at each corner, and write records/ with the command that made them:

| Target | Record |
|---|---|
| `make transfer` | the 256-code transfer with DNL and INL, from a sweep of the column difference in steps of 0.02 LSB, with each code edge taken midway between the two sweep points around it (records/model_transfer_CORNER.txt) |
| `make ramp-line` | 16 columns on one ramp line, the victim at mid-scale and the aggressors dark or at full scale, at 15 to 240 kOhm of source resistance (records/ramp_line_CORNER.txt) |

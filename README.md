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

Every figure below comes from `signoff run signoff/column.toml`, run by `make test` in `.ci/run` on 2026-12-20, and is taken on the schematic with estimated wire loads. Nothing is drawn or extracted yet, and there is no model yet. A row is judged at typical, slow_cold and fast_hot unless one corner is named, and the worst corner is given.

| Row | Limit | Result | Corner | Source |
|---|---|---|---|---|
| column_power | at most 20 uW | 9.95 uW | typical | schematic |
| comparator_delay (1 mV overdrive) | at most 15 ns | 4.74 ns | slow_cold | schematic |
| kickback_ramp | at most 1 fC | 0.27 fC | fast_hot | schematic |
| kickback_column | at most 1 fC | 0.47 fC | slow_cold | schematic |
| kickback_ratio (stretch) | at least 3 | 4.75 | typical | schematic |
| column_swing | at least 550 mV | 1256 mV | slow_cold | schematic |
| function_typical (code 129 for 128.51 LSB) | within 1 LSB | +0.49 LSB | typical | schematic |
| code_error_dark | within 1 LSB | +0.59 LSB | fast_hot | schematic |
| code_error_mid | within 1 LSB | +0.49 LSB | typical | schematic |
| code_error_full | within 1 LSB | +0.52 LSB | fast_hot | schematic |
| dark_fpn (20 mismatch samples) | at most 0.5 LSB sigma | 0.44 LSB | typical | schematic |
| read_noise (estimate from .noise) | at most 1.0 mV rms | 1.64 mV, not met | fast_hot | schematic |
| logic_bench, logic_reset | no failure, no unknown output | 0, 0 | | RTL in Icarus |
| model_dark, model_mid, model_full | within 1 LSB | not built | | |
| flow_setup_slack, flow_hold_slack, flow_violations, counter_power | | not built | | |

The conversion rows compare the signed result with the column-line difference sampled at the two deciding clock edges, and each bench sets that difference half an LSB off a code boundary, so quantization alone accounts for plus or minus 0.5 LSB. At fast_hot the dark column line falls by 6.4 LSB between the two decisions, because the photodiode leaks back after its hard reset, and the code follows it (7 for 6.41 LSB). The hold run (`make hold`, records/hold_fast_hot.txt) shows 0.15 mV of droop between the comparator inputs over 33 us at fast_hot.

Rows not yet met, and parts not yet built, are listed in [signoff/pending](signoff/pending), which CI prints.

## Using it

The project needs these tools, all of which are on the machine image: ngspice 45 (with XSPICE d_cosim), Icarus Verilog 13, Python 3.11, KLayout's Python module (in `$PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the run ends SIGNOFF OPEN.

One whole conversion at the typical corner, mid-scale, counter in the loop, printing its code:

    make convert

All tests: the unit tests of the measurement scripts, then `signoff run` on every configuration in signoff/:

    make test

Both commands build the counter's cosimulation model first, and `make test` also builds the comparator core's GDS (`make gds`, into build/gds/). `.ci/run` installs what the checks use and calls `make test`.

Runs too long for CI write their output, failures included, to records/ with the command that made them:

| Target | Run |
|---|---|
| `make hold` | gate-leakage droop of the floating comparator inputs over 40 us at fast_hot |
| `make mismatch` | 20-sample dark_offset runs at slow_cold and fast_hot |
| `make crossings` | the shortest bench of each block (swing, comparator_delay, kickback) at six supply, temperature and passive crossings |
| `make reset-edge` | a dark conversion with a 1 ns rst_n edge at fast_hot, faster than the interface allows |
| `make layout-png` | the layout picture in doc/ |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE: pixel3t, column_bias, column_load, comparator_core, and column (the channel that benches include) |
| layout/ | the comparator core's layout, one KLayout Python script that places the kit's PCells (`make gds`) |
| rtl/ | column_counter and its d_cosim wrapper |
| benches/ | ngspice testbenches, the photodiode model, row drive sources, and the conventional comparator used as the kick-back reference |
| tyrslope/ | measurement scripts: conversions with the counter in the loop, waveform measures, the noise estimate, the logic checks |
| tests/ | unit tests, RTL testbenches, test cases, planted faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| records/ | runs too long for CI, with the command that made them |
| doc/ | design review and design notes |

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
| clk | vdda | input | 10 MHz counting clock, running from the clamp's release to the signal decision |
| rst_n | vddh | input | row reset, active low, low level vddh minus 3.0 V, rising over at least 20 ns |
| sel | vddh | input | row select |
| clamp | vdda | input | clamps both comparator inputs to vcm while high; held high from power-up until vddh is good, and the first row starts at least 5 us after the last supply |
| result[9:0] | vddd | output | signed S minus R, -64 to 320 |
| code[7:0], over, under | vddd | output | saturating code and its flags |
| valid | vddd | output | set when the signal window ends |

One LSB is 2 mV at the column line. The reset window is 64 counts and the signal window 320 counts, and a row takes 425 counts (42.5 us).

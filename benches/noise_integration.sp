* read-chain noise, part 2: the clocked comparator's running vcm and integration time
* Run by tyrslope.noise, which puts the models and cells ahead of this text.
.include $ROOT/benches/row_sources.sp

Vvddh vddh 0 {vddh}
Vvdda vdda 0 {vdd}
Vcol col 0 1.8
Vramp ramp_source 0 0.364
Rramp ramp_source ramp 5k

* the core clocked, clamped for 20 counts as in a row
Xreference_clocked ibias_clocked vddh 0 bias_reference
Xbias_clocked ibias_clocked vbn_clocked vbc_clocked vfloor_clocked vab_clocked ivcm_clocked vddh 0 column_bias
Vclk clk_source 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
Rclk clk_source clk 1k
Vclamp clamp_source 0 pwl(0 {vdd} 2075n {vdd} 2076n 0)
Rclamp clamp_source clamp 1k
Xclocked col ramp ivcm_clocked clk clamp out_clocked vdda 0 comparator_core

* as in part 3, for the operating point at slow_cold
.option itl1=1000

.control
set wr_singlescale
set wr_vecnames

* integration time: clock edge to the output common mode 0.35 V (one PMOS threshold) below vdda
* The largest step of 0.2 ns is the delay bench's. At 0.05 ns this run took 2.5 times as long, and the
* integration time moved by 0.1%.
tran 0.05n 2.3u 0 0.2n
let vdda_level = v(vdda)[0]
let common = (v(xclocked.latp) + v(xclocked.latn)) / 2
let integration_swing_v = 0.35
let threshold = vdda_level - integration_swing_v
let half = vdda_level / 2
meas tran clock_edge when v(clk)=$&half rise=1 td=2150n
meas tran common_drop when common=$&threshold fall=1 td=2150n
let integration_s = common_drop - clock_edge
print integration_s
print integration_swing_v
meas tran vcm_running avg v(xclocked.vcm) from=1975n to=2075n
let vcm_running_v = vcm_running
print vcm_running_v
.endc
.end

* coupling gain C_ramp/C_col and attenuation alpha of the comparator core's input network

.param tick=100n start=100n edge=1n
.param clamp_level=0.364 dark=1.8 step=0.2

* supplies, and the replica current of column_bias with its output resistance
Vvdda vdda 0 {vdd}
Vvddh vddh 0 {vddh}
Vvddd vddd 0 {vdd}
Iivcm vddh ivcm 0.3u
Rivcm vddh ivcm 1G

* clock, clamp released 25 ns before count 20 after 20 counts of clocking, about as in a row
Vclk clk_source 0 pulse(0 {vdd} {start} {edge} {edge} {tick/2-edge} {tick})
Rclk clk_source clk 1k
Vclamp clamp_source 0 pwl(0 {vdd} 2075n {vdd} {2075n+edge} 0)
Rclamp clamp_source clamp 1k

* ramp up by one step in the clock-low half of count 22, column down by the same step in that of count 25
* The two steps are opposite, as in a conversion, so inp returns to where it started and the input
* pair's nonlinear gate capacitance divides both steps alike.
Vramp ramp_source 0 pwl(0 {clamp_level} 2360n {clamp_level} {2360n+edge} {clamp_level+step})
Rramp ramp_source ramp 5k
Vcol col_source 0 pwl(0 {dark} 2660n {dark} {2660n+edge} {dark-step})
Rcol col_source col 55k
Cwire col 0 1p

Xcore col ramp ivcm clk clamp out vdda 0 comparator_core

* counter input standing in as the load
XMloadn out_load out 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMloadp out_load out vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cout out 0 3f

.control
set num_threads=1
save v(col) v(ramp) v(xcore.inp) v(xcore.inn)
tran 0.2n 3.5u 0 1n
let diff = v(xcore.inp) - v(xcore.inn)

* samples 1 ns before the rising edges of counts 22, 25 and 34
* The column line settles through the follower's 55 ns, so the last sample waits eight counts.
let d0 = -1
let d1 = -1
let d2 = -1
meas tran d0 find diff at=2299n
meas tran d1 find diff at=2599n
meas tran d2 find diff at=3499n
meas tran ramp0 find v(ramp) at=2299n
meas tran ramp1 find v(ramp) at=2599n
meas tran ramp2 find v(ramp) at=3499n
meas tran col0 find v(col) at=2299n
meas tran col1 find v(col) at=2599n
meas tran col2 find v(col) at=3499n

* gains from both steps together
* The ramp step kicks the column line through the two capacitors, and it has not settled back by
* count 25, so each step moves both plates and the two gains come from a 2 x 2 solve.
let ramp_a = ramp1 - ramp0
let col_a = col1 - col0
let diff_a = d1 - d0
let ramp_b = ramp2 - ramp1
let col_b = col2 - col1
let diff_b = d2 - d1
let det = ramp_a * col_b - col_a * ramp_b
let alpha_ramp = (diff_a * col_b - col_a * diff_b) / det
let alpha = (ramp_a * diff_b - diff_a * ramp_b) / det
let gain = alpha_ramp / alpha
let residual_mv = (d2 - d0) * 1e3
echo "alpha_ramp = $&alpha_ramp"
echo "alpha = $&alpha"
echo "residual_mv = $&residual_mv"
echo "coupling_gain = $&gain"
.endc
.end

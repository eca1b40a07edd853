* gate-leakage droop of the floating comparator inputs near full scale, core alone
* Run at fast_hot. The column line falls 0.5 V after the clamp releases, as after a bright exposure, and the
* ramp stays at its window start, so inp sits about 0.28 V below inn for the whole hold.

.param tick=100n start=100n edge=1n
.param clamp_level=0.364 window_start=0.300
.param dark=1.8 bright=1.3

Vvdda vdda 0 {vdd}
Vvddh vddh 0 {vddh}
Vvddd vddd 0 {vdd}

* replica current of column_bias with its output resistance
Iivcm vddh ivcm 0.3u
Rivcm vddh ivcm 1G

Vclk clk_source 0 pulse(0 {vdd} {start} {edge} {edge} {tick/2-edge} {tick})
Rclk clk_source clk 1k
Vclamp clamp_source 0 pwl(0 {vdd} 575n {vdd} {575n+edge} 0)
Rclamp clamp_source clamp 1k

* ramp steps to its window start after the release and stays there
Vramp ramp_source 0 pwl(0 {clamp_level} 580n {clamp_level} {580n+edge} {window_start})
Rramp ramp_source ramp 5k

* column line: the follower's output resistance and the wire, falling 0.5 V over 500 ns
Vcol col_source 0 pwl(0 {dark} 650n {dark} 1150n {bright})
Rcol col_source col 55k
Cwire col 0 1p

Xcore col ramp ivcm clk clamp out vdda 0 comparator_core

* counter input standing in as the load
XMloadn out_load out 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMloadp out_load out vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cout out 0 3f

.control
set num_threads=1
save v(col) v(xcore.inp) v(xcore.inn)
tran 1n 40.1u 0 2n
let diff = v(xcore.inp) - v(xcore.inn)

* gain from the column line to inp, from the column step before the hold starts
meas tran col_a find v(col) at=599n
meas tran col_b find v(col) at=1999n
meas tran inp_a find v(xcore.inp) at=599n
meas tran inp_b find v(xcore.inp) at=1999n
let alpha = (inp_b - inp_a) / (col_b - col_a)

* differential droop over 33 us, sampled 1 ns before rising clock edges
meas tran d_start find diff at=1999n
meas tran d_33 find diff at=34999n
meas tran d_38 find diff at=39999n
let droop_mv = (d_33 - d_start) * 1e3
let droop_38_mv = (d_38 - d_start) * 1e3
let droop_lsb = droop_mv / alpha / 2
let gap_mv = d_start * 1e3
echo "alpha = $&alpha"
echo "gap_mv = $&gap_mv"
echo "droop_38us_mv = $&droop_38_mv"
echo "droop_mv = $&droop_mv"
echo "droop_lsb = $&droop_lsb"
.endc
.end

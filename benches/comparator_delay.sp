* comparator core delay at 1 mV on the input pair
* The ramp levels for +1 mV and -1 mV at the gates come from three runs: a first guess, a step at the
* nominal gain, then a secant step on the gate difference measured just before each clock edge.

.param tick=100n start=100n edge=1n
.param clamp_level=0.364 step=20m
.param r_up={clamp_level+2m} r_dn={clamp_level-2m}

* supplies, and the replica current of column_bias with its output resistance
Vvdda vdda 0 {vdd}
Vvddh vddh 0 {vddh}
Vvddd vddd 0 {vdd}
Iivcm vddh ivcm 0.3u
Rivcm vddh ivcm 1G

* clock, clamp released 25 ns before count 20, after 20 counts of clocking, about as in a row, so the
* isolation gates' charge has drawn ivcm and vcm down to their running levels
Vclk clk_source 0 pulse(0 {vdd} {start} {edge} {edge} {tick/2-edge} {tick})
Rclk clk_source clk 1k
Vclamp clamp_source 0 pwl(0 {vdd} 2075n {vdd} {2075n+edge} 0)
Rclamp clamp_source clamp 1k

* ramp levels, low for counts 20 and 21, r_up for count 22, high for count 23, r_dn for count 24
* Each step falls in the clock-low half, so no evaluation sees its input move.
Vramp ramp_source 0 pwl(0 {clamp_level} 2080n {clamp_level} {2080n+edge} {clamp_level-step}
+ 2260n {clamp_level-step} {2260n+edge} {r_up} 2360n {r_up} {2360n+edge} {clamp_level+step}
+ 2460n {clamp_level+step} {2460n+edge} {r_dn})
Rramp ramp_source ramp 5k

* column line: follower output resistance at 2 uA and the 320-row wire
Vcol col_source 0 1.8
Rcol col_source col 55k
Cwire col 0 1p

Xcore col ramp ivcm clk clamp out vdda 0 comparator_core

* counter input standing in as the load
XMloadn out_load out 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMloadp out_load out vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cout out 0 3f

.control
set num_threads=1
save v(vdda) v(clk) v(out) v(xcore.inp) v(xcore.inn)

* pass 1 at the first guess
* The two search passes take steps of up to 1 ns, which moves their gate differences by under 1 uV,
* and the measured pass keeps 0.2 ns.
tran 0.05n 2.56u 0 1n
let diff = v(xcore.inp) - v(xcore.inn)
meas tran d_up find diff at=2300n
meas tran d_dn find diff at=2500n
let next_up = 0.366 + (1m - d_up) / 0.49
let next_dn = 0.362 + (-1m - d_dn) / 0.49
set up_1 = $&d_up
set dn_1 = $&d_dn
set r_up_2 = $&next_up
set r_dn_2 = $&next_dn
alterparam r_up = $r_up_2
alterparam r_dn = $r_dn_2
reset

* pass 2, then a secant step
tran 0.05n 2.56u 0 1n
let diff = v(xcore.inp) - v(xcore.inn)
meas tran d_up find diff at=2300n
meas tran d_dn find diff at=2500n
let gain_up = (d_up - $up_1) / ($r_up_2 - 0.366)
let gain_dn = (d_dn - $dn_1) / ($r_dn_2 - 0.362)
let next_up = $r_up_2 + (1m - d_up) / gain_up
let next_dn = $r_dn_2 + (-1m - d_dn) / gain_dn
set r_up_3 = $&next_up
set r_dn_3 = $&next_dn
alterparam r_up = $r_up_3
alterparam r_dn = $r_dn_3
reset

* pass 3, measured
tran 0.05n 2.56u 0 0.2n
let diff = v(xcore.inp) - v(xcore.inn)
meas tran d_up find diff at=2300n
meas tran d_dn find diff at=2500n

* clk 50% to out 50%, rising decision at count 22 and falling at count 24
let half = v(vdda)[0] / 2
let clk_up = -1
let out_up = -1
let clk_dn = -1
let out_dn = -1
meas tran clk_up when v(clk)=$&half rise=1 td=2299n
meas tran out_up when v(out)=$&half rise=1 td=2299n
meas tran clk_dn when v(clk)=$&half rise=1 td=2499n
meas tran out_dn when v(out)=$&half fall=1 td=2499n
let rise_ns = (out_up - clk_up) * 1e9
let fall_ns = (out_dn - clk_dn) * 1e9
if out_up lt clk_up
  let rise_ns = 999
end
if out_up gt 2349n
  let rise_ns = 999
end
if out_dn lt clk_dn
  let fall_ns = 999
end
if out_dn gt 2549n
  let fall_ns = 999
end
let delay = rise_ns
if fall_ns gt rise_ns
  let delay = fall_ns
end
let up_mv = d_up * 1e3
let dn_mv = d_dn * 1e3
echo "overdrive_up_mv = $&up_mv"
echo "overdrive_down_mv = $&dn_mv"
echo "delay_rise_ns = $&rise_ns"
echo "delay_fall_ns = $&fall_ns"
echo "delay_ns = $&delay"
.endc
.end

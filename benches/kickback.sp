* comparator kick-back into the ramp line and the column line, whole column at dark
.include $ROOT/cells/column.sp
.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/row_sources.sp

.param tick=100n start=100n edge=1n
.param t10={start+10*tick} t20={start+20*tick}
.param clamp_level=0.364 clocked=1

Vvddh vddh 0 {vddh}
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vdd}
Xreference ibias vddh 0 bias_reference
Xrail vrst vddh 0 reset_rail

* row drive: reset for counts 0 to 9, clamp released at count 20
Vclk clk_source 0 pulse(0 {vdd*clocked} {start} {edge} {edge} {tick/2-edge} {tick})
Rclk clk_source clk 1k
Vclamp clamp_source 0 pwl(0 {vdd} {t20} {vdd} {t20+edge} 0)
Rclamp clamp_source clamp 1k
Vrst rst_source 0 pwl(0 {vddh-3.0} {t10} {vddh-3.0} {t10+edge} {vddh})
Rrst rst_source rst_n 1k
Vsel sel_source 0 {vddh}
Rsel sel_source sel 1k

* ramp parked at the dark crossing
* A 10 mV step while clamped (counts 12 to 15) measures C_ramp, which is also C_col, so the bench needs
* no capacitor size. After the kick-back counts the ramp goes 60 mV above, then below, the crossing.
Vramp ramp_source 0 pwl(0 {clamp_level} 1.25u {clamp_level} {1.25u+edge} {clamp_level+10m}
+ 1.55u {clamp_level+10m} {1.55u+edge} {clamp_level}
+ 2.71u {clamp_level} {2.71u+edge} {clamp_level+60m} 2.91u {clamp_level+60m} {2.91u+edge} {clamp_level-60m})
Rramp ramp_source ramp 5k

Xpd pd 0 photodiode iph=0
Xcol pd rst_n sel ibias ramp clk clamp out vrst vddh vdda 0 column

* counter input standing in as the load
XMloadn out_load out 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMloadp out_load out vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cout out 0 3f

.control
set num_threads=1
save v(ramp_source) v(ramp) v(xcol.col) v(xcol.xcore.inp) v(vdda) i(vvdda) v(out)

* The dark column line still settles after reset. A second run with the clock stopped carries the same
* drift, so the kick-back is the difference of the two runs, sampled on one 0.1 ns grid.
tran 0.1n 3.1u 0 0.2n

* core power at 10 MHz over counts 21 to 25, since vdda feeds the core alone
meas tran vdda_a avg i(vvdda) from=2.199u to=2.699u
let core_uw = -vdda_a * v(vdda)[0] * 1e6
let core_fj = core_uw * 100
echo "core_uw = $&core_uw"
echo "core_fj_per_decision = $&core_fj"

* out must be high after counts 27 and 28 and low after count 29
let half = v(vdda)[0] / 2
meas tran out_high find v(out) at=2.96u
meas tran out_low find v(out) at=3.06u
let decides = 0
if out_high gt half
  if out_low lt half
    let decides = 1
  end
end
echo "decides = $&decides"
set decides_run = $&decides

let q_ramp = integ((v(ramp) - v(ramp_source)) / 5k) * 1e15
let v_col = v(xcol.col) - v(xcol.xcore.inp)
linearize q_ramp v_col
set clocked_plot = $curplot
alterparam clocked = 0
reset
tran 0.1n 3.1u 0 0.2n
let q_ramp = integ((v(ramp) - v(ramp_source)) / 5k) * 1e15
let v_col = v(xcol.col) - v(xcol.xcore.inp)
let v_ramp = v(ramp) - v(xcol.xcore.inp)
linearize q_ramp v_col v_ramp

* C_ramp, in fF, from the 10 mV step while clamped
meas tran q_before find q_ramp at=1.24u
meas tran q_after find q_ramp at=1.54u
meas tran v_before find v_ramp at=1.24u
meas tran v_after find v_ramp at=1.54u
let c_unit_ff = (q_before - q_after) / (v_after - v_before)
echo "c_unit_ff = $&c_unit_ff"

let k_ramp = {$clocked_plot}.q_ramp - q_ramp
let k_col = c_unit_ff * ({$clocked_plot}.v_col - v_col)

* per evaluation, counts 21 to 25: the peak change from 1 ns before the rising edge over the clock period
let ramp_fc = 0
let column_fc = 0
let count = 21
while count le 25
  let t0 = 100n + count * 100n - 1n
  let t1 = t0 + 99n
  meas tran r0 find k_ramp at=$&t0
  meas tran c0 find k_col at=$&t0
  let r_dev = abs(k_ramp - r0)
  let c_dev = abs(k_col - c0)
  meas tran r_peak max r_dev from=$&t0 to=$&t1
  meas tran c_peak max c_dev from=$&t0 to=$&t1
  echo "count $&count: ramp $&r_peak fC, column $&c_peak fC"
  if r_peak gt ramp_fc
    let ramp_fc = r_peak
  end
  if c_peak gt column_fc
    let column_fc = c_peak
  end
  let count = count + 1
end

* A comparator that does not decide gives no valid kick-back figure, so none is printed.
if $decides_run eq 1
  echo "ramp_fc = $&ramp_fc"
  echo "column_fc = $&column_fc"
end
.endc
.end

* comparator kick-back into the ramp line and the column line, whole column at dark
.include $ROOT/cells/column.sp
.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/row_sources.sp

.param tick=100n start=100n edge=1n
.param t10={start+10*tick} t20={start+20*tick}
.param clamp_level=0.364 pulses=100

Vvddh vddh 0 {vddh}
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vdd}
Xreference ibias vddh 0 bias_reference
Xrail vrst vddh 0 reset_rail

* row drive: reset for counts 0 to 9, clamp released at count 20
Vclk clk_source 0 pulse(0 {vdd} {start} {edge} {edge} {tick/2-edge} {tick} {pulses})
Rclk clk_source clk 1k
Vclamp clamp_source 0 pwl(0 {vdd} {t20} {vdd} {t20+edge} 0)
Rclamp clamp_source clamp 1k
Vrst rst_source 0 pwl(0 {vddh-3.0} {t10} {vddh-3.0} {t10+edge} {vddh})
Rrst rst_source rst_n 1k
Vsel sel_source 0 {vddh}
Rsel sel_source sel 1k

* anti-eclipse floor line held low; it is raised only for counts 10 to 17 of a row, before anything here is measured
Vfloor_raise floor_raise_source 0 {vddh-3.0}
Rfloor_raise floor_raise_source floor_raise 1k

* ramp parked at the dark crossing, then stepped
* A 10 mV step while clamped (counts 12 to 15) measures C_ramp, which is also C_col, so the bench needs
* no capacitor size. Counts 25 to 27 evaluate at balance. From count 28 on, the ramp steps 25 ns
* before each rising edge, so the gates sit 30, 100, 200 and 300 mV either side of balance, as the
* columns of a row do while their neighbours decide.
Vramp ramp_source 0 pwl(0 {clamp_level} 1.25u {clamp_level} {1.25u+edge} {clamp_level+10m} 1.55u {clamp_level+10m}
+ {1.55u+edge} {clamp_level} 2875n {clamp_level} {2875n+edge} {clamp_level+0.05} 2975n {clamp_level+0.05}
+ {2975n+edge} {clamp_level-0.05} 3075n {clamp_level-0.05} {3075n+edge} {clamp_level+0.17} 3175n {clamp_level+0.17}
+ {3175n+edge} {clamp_level-0.17} 3275n {clamp_level-0.17} {3275n+edge} {clamp_level+0.33} 3375n {clamp_level+0.33}
+ {3375n+edge} {clamp_level-0.33} 3475n {clamp_level-0.33} {3475n+edge} {clamp_level+0.5} 3575n {clamp_level+0.5}
+ {3575n+edge} {clamp_level-0.5})
Rramp ramp_source ramp 5k

Xpd pd 0 photodiode iph=0
Xcol pd rst_n sel floor_raise ibias ramp clk clamp out vrst vddh vdda 0 column

* counter input standing in as the load
XMloadn out_load out 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMloadp out_load out vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cout out 0 3f

.control
set num_threads=1
save v(ramp_source) v(ramp) v(xcol.col) v(xcol.xcore.inp) v(xcol.xcore.inn) v(vdda) i(vvdda) v(out)

* The dark column line still settles after reset. A second run with the clock stopped after count 24
* carries the same drift and the same ramp steps, so the kick-back is the difference of the two runs, on
* one 0.1 ns grid. Its clock runs on after the release until the pump has taken kgate below vss, because
* a clamp gate left near 0.1 V conducts once a step takes inp below vss.
* Steps of up to 1 ns, where 0.2 ns took 1.8 times as long and moved no kick by more than 0.004 fC, since
* the edges set much finer steps of their own.
tran 0.1n 3.7u 0 1n

* core power at 10 MHz over the balanced counts 25 to 27, since vdda feeds the core alone
meas tran vdda_a avg i(vvdda) from=2.599u to=2.899u
let core_uw = -vdda_a * v(vdda)[0] * 1e6
let core_fj = core_uw * 100
echo "core_uw = $&core_uw"
echo "core_fj_per_decision = $&core_fj"

* each swept count must decide with the sign of its step, out high above balance
let half = v(vdda)[0] / 2
let gates = v(xcol.xcore.inp) - v(xcol.xcore.inn)
let wrong = 0
let count = 28
while count le 35
  let edge_time = 100n + count * 100n
  let sample_time = edge_time + 45n
  let before_time = edge_time - 1n
  let out_level = -1
  let gate_level = 0
  meas tran out_level find v(out) at=$&sample_time
  meas tran gate_level find gates at=$&before_time
  let gate_mv = gate_level * 1e3
  let above = 1 - (count - 28) % 2
  let high = 0
  if out_level gt half
    let high = 1
  end
  if high ne above
    let wrong = wrong + 1
  end
  echo "count $&count: gates $&gate_mv mV, out $&out_level V"
  let count = count + 1
end
let decides = 0
if wrong eq 0
  let decides = 1
end
echo "decides = $&decides"
set decides_run = $&decides

let q_ramp = integ((v(ramp) - v(ramp_source)) / 5k) * 1e15
let v_col = v(xcol.col) - v(xcol.xcore.inp)
linearize q_ramp v_col
set clocked_plot = $curplot
alterparam pulses = 25
reset
tran 0.1n 3.7u 0 1n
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

* per evaluation: the peak change from 1 ns before the rising edge over the evaluation, the reset edge
* and 20 ns after it, which leaves out the ramp steps 25 ns before the next edge
let ramp_balanced_fc = 0
let column_balanced_fc = 0
let ramp_fc = 0
let column_fc = 0
let count = 25
while count le 35
  let t0 = 100n + count * 100n - 1n
  let t1 = t0 + 70n
  meas tran r0 find k_ramp at=$&t0
  meas tran c0 find k_col at=$&t0
  let r_dev = abs(k_ramp - r0)
  let c_dev = abs(k_col - c0)
  meas tran r_peak max r_dev from=$&t0 to=$&t1
  meas tran c_peak max c_dev from=$&t0 to=$&t1
  echo "count $&count: ramp $&r_peak fC, column $&c_peak fC"
  if count le 27
    if r_peak gt ramp_balanced_fc
      let ramp_balanced_fc = r_peak
    end
    if c_peak gt column_balanced_fc
      let column_balanced_fc = c_peak
    end
  end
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
  echo "ramp_balanced_fc = $&ramp_balanced_fc"
  echo "column_balanced_fc = $&column_balanced_fc"
  echo "ramp_fc = $&ramp_fc"
  echo "column_fc = $&column_fc"
end
.endc
.end

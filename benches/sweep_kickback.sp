* comparator kick-back against the input difference at the gates, whole column at dark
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

* row drive, reset for counts 0 to 9, clamp released at count 20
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

* ramp steps
* A 10 mV step while clamped (counts 12 to 15) measures the unit capacitor. Counts 25 to 27 evaluate at
* balance. From count 28 on, the ramp steps 25 ns before each rising edge, alternating in sign and
* growing, so the gates sit about 3, 10, 30, 60, 100, 200 and 300 mV either side of balance.
Vramp ramp_source 0 pwl(0 {clamp_level} 1.25u {clamp_level} {1.25u+edge} {clamp_level+10m} 1.55u {clamp_level+10m}
+ {1.55u+edge} {clamp_level} 2875n {clamp_level} {2875n+edge} {clamp_level+5m}
+ 2975n {clamp_level+5m} {2975n+edge} {clamp_level-5m}
+ 3075n {clamp_level-5m} {3075n+edge} {clamp_level+17m}
+ 3175n {clamp_level+17m} {3175n+edge} {clamp_level-17m}
+ 3275n {clamp_level-17m} {3275n+edge} {clamp_level+50m}
+ 3375n {clamp_level+50m} {3375n+edge} {clamp_level-50m}
+ 3475n {clamp_level-50m} {3475n+edge} {clamp_level+0.1}
+ 3575n {clamp_level+0.1} {3575n+edge} {clamp_level-0.1}
+ 3675n {clamp_level-0.1} {3675n+edge} {clamp_level+0.17}
+ 3775n {clamp_level+0.17} {3775n+edge} {clamp_level-0.17}
+ 3875n {clamp_level-0.17} {3875n+edge} {clamp_level+0.33}
+ 3975n {clamp_level+0.33} {3975n+edge} {clamp_level-0.33}
+ 4075n {clamp_level-0.33} {4075n+edge} {clamp_level+0.5}
+ 4175n {clamp_level+0.5} {4175n+edge} {clamp_level-0.5})
Rramp ramp_source ramp 5k

Xpd pd 0 photodiode iph=0
Xcol pd rst_n sel floor_raise ibias ramp clk clamp out vrst vddh vdda 0 column

* counter input as the load
XMloadn out_load out 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMloadp out_load out vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cout out 0 3f

.control
set num_threads=1
save v(ramp_source) v(ramp) v(xcol.col) v(xcol.xcore.inp) v(xcol.xcore.inn) v(vdda) v(out)

* clocked run
tran 0.1n 4.3u 0 0.2n

* decision check
* Each swept count must decide with the sign of the difference sampled just before its edge. Counts
* whose difference lies within 0.5 mV of balance are not judged, because the dark offset may tip them.
let half = v(vdda)[0] / 2
let gates = v(xcol.xcore.inp) - v(xcol.xcore.inn)
let wrong = 0
let count = 25
while count le 41
  let edge_time = 100n + count * 100n
  let sample_time = edge_time + 45n
  let before_time = edge_time - 1n
  let out_level = -1
  let gate_level = 1e3
  meas tran out_level find v(out) at=$&sample_time
  meas tran gate_level find gates at=$&before_time
  if out_level lt 0
    let wrong = wrong + 1
  end
  if gate_level gt 0.5m
    if out_level lt half
      let wrong = wrong + 1
    end
  end
  if gate_level lt -0.5m
    if out_level gt half
      let wrong = wrong + 1
    end
  end
  let gate_mv = gate_level * 1e3
  echo "gates_mv_$&count = $&gate_mv"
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

* reference run
* The clock stops after count 24, once the pump has taken kgate below vss, so the difference of the two
* runs carries the kick-back alone and neither the column's settling nor the ramp steps.
alterparam pulses = 25
reset
tran 0.1n 4.3u 0 0.2n
let q_ramp = integ((v(ramp) - v(ramp_source)) / 5k) * 1e15
let v_col = v(xcol.col) - v(xcol.xcore.inp)
let v_ramp = v(ramp) - v(xcol.xcore.inp)
linearize q_ramp v_col v_ramp

* unit capacitor from the clamped step
let q_before = 0
let q_after = 0
let v_before = 0
let v_after = 0
meas tran q_before find q_ramp at=1.24u
meas tran q_after find q_ramp at=1.54u
meas tran v_before find v_ramp at=1.24u
meas tran v_after find v_ramp at=1.54u
let c_unit_ff = (q_before - q_after) / (v_after - v_before)
echo "c_unit_ff = $&c_unit_ff"

let k_ramp = {$clocked_plot}.q_ramp - q_ramp
let k_col = c_unit_ff * ({$clocked_plot}.v_col - v_col)

* peak kick per evaluation
* Taken from 1 ns before the rising edge over 70 ns, which leaves out the next ramp step.
let ramp_fc = 0
let column_fc = 0
let missing = 0
let count = 25
while count le 41
  let t0 = 100n + count * 100n - 1n
  let t1 = t0 + 70n
  let r0 = 1e3
  let c0 = 1e3
  let r_peak = -1
  let c_peak = -1
  meas tran r0 find k_ramp at=$&t0
  meas tran c0 find k_col at=$&t0
  let r_dev = abs(k_ramp - r0)
  let c_dev = abs(k_col - c0)
  meas tran r_peak max r_dev from=$&t0 to=$&t1
  meas tran c_peak max c_dev from=$&t0 to=$&t1
  if r_peak lt 0
    let missing = missing + 1
  end
  if c_peak lt 0
    let missing = missing + 1
  end
  if $decides_run eq 1
    echo "ramp_fc_$&count = $&r_peak"
    echo "column_fc_$&count = $&c_peak"
  end
  if r_peak gt ramp_fc
    let ramp_fc = r_peak
  end
  if c_peak gt column_fc
    let column_fc = c_peak
  end
  let count = count + 1
end

* A comparator that does not decide, or a failed measure, gives no kick-back figure.
if $decides_run eq 1
  if missing eq 0
    echo "ramp_fc = $&ramp_fc"
    echo "column_fc = $&column_fc"
  end
end
.endc
.end

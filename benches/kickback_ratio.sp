* kick-back of a conventional sense-amplifier comparator against comparator_core, same column and drive
.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/reference/conventional_core.sp
.include $ROOT/benches/row_sources.sp

.param tick=100n start=100n edge=1n
.param t10={start+10*tick} t20={start+20*tick}
.param clamp_level=0.364 clocked=1

Vvddh vddh 0 {vddh}
Vvdda vdda 0 {vdd}

* row drive shared by both columns, each behind its own source resistance
Vclk clk_source 0 pulse(0 {vdd*clocked} {start} {edge} {edge} {tick/2-edge} {tick})
Vclamp clamp_source 0 pwl(0 {vdd} {t20} {vdd} {t20+edge} 0)
Vrst rst_source 0 pwl(0 {vddh-3.0} {t10} {vddh-3.0} {t10+edge} {vddh})
Vsel sel_source 0 {vddh}
Vramp ramp_source 0 {clamp_level}

* anti-eclipse floor line held low; it is raised only for counts 10 to 17 of a row, before anything here is measured
Vfloor_raise floor_raise_source 0 {vddh-3.0}

* column with comparator_core
Rclk_r clk_source clk_r 1k
Rclamp_r clamp_source clamp_r 1k
Rrst_r rst_source rst_r 1k
Rsel_r sel_source sel_r 1k
Rfloor_raise_r floor_raise_source floor_raise_r 1k
Rramp_r ramp_source ramp_r 5k
Xreference_r ibias_r vddh 0 bias_reference
Xrail_r vrst_r vddh 0 reset_rail
Xpd_r pd_r 0 photodiode iph=0
Xpixel_r pd_r col_r rst_r sel_r vrst_r vab_r vddh 0 pixel3t
Xbias_r ibias_r vbn_r vbc_r vfloor_r vab_r ivcm_r vddh 0 column_bias
Xload_r col_r vbn_r vbc_r vfloor_r floor_raise_r vddh 0 column_load
Xwire_r col_r 0 cparasitic c=1p
Xreduced col_r ramp_r ivcm_r clk_r clamp_r out_r vdda 0 comparator_core
Cout_r out_r 0 5f

* column with the conventional comparator
Rclk_c clk_source clk_c 1k
Rclamp_c clamp_source clamp_c 1k
Rrst_c rst_source rst_c 1k
Rsel_c sel_source sel_c 1k
Rfloor_raise_c floor_raise_source floor_raise_c 1k
Rramp_c ramp_source ramp_c 5k
Xreference_c ibias_c vddh 0 bias_reference
Xrail_c vrst_c vddh 0 reset_rail
Xpd_c pd_c 0 photodiode iph=0
Xpixel_c pd_c col_c rst_c sel_c vrst_c vab_c vddh 0 pixel3t
Xbias_c ibias_c vbn_c vbc_c vfloor_c vab_c ivcm_c vddh 0 column_bias
Xload_c col_c vbn_c vbc_c vfloor_c floor_raise_c vddh 0 column_load
Xwire_c col_c 0 cparasitic c=1p
Xconventional col_c ramp_c ivcm_c clk_c clamp_c out_c vdda 0 conventional_core
Cout_c out_c 0 5f

.control
set num_threads=1
save v(ramp_source) v(ramp_r) v(ramp_c)

* A second run with the clock stopped carries the column lines' settling drift alone, so the kick-back
* is the difference of the two runs, sampled on one 0.1 ns grid. Steps of up to 1 ns, as in the kickback bench.
tran 0.1n 2.7u 0 1n
let q_r = integ((v(ramp_r) - v(ramp_source)) / 5k) * 1e15
let q_c = integ((v(ramp_c) - v(ramp_source)) / 5k) * 1e15
linearize q_r q_c
set clocked_plot = $curplot
alterparam clocked = 0
reset
tran 0.1n 2.7u 0 1n
let q_r = integ((v(ramp_r) - v(ramp_source)) / 5k) * 1e15
let q_c = integ((v(ramp_c) - v(ramp_source)) / 5k) * 1e15
linearize q_r q_c
let k_r = {$clocked_plot}.q_r - q_r
let k_c = {$clocked_plot}.q_c - q_c

* peak ramp charge per evaluation, counts 21 to 25, from 1 ns before the rising edge over the clock period
let reduced_ramp_fc = 0
let conventional_ramp_fc = 0
let count = 21
while count le 25
  let t0 = 100n + count * 100n - 1n
  let t1 = t0 + 99n
  meas tran r0 find k_r at=$&t0
  meas tran c0 find k_c at=$&t0
  let r_dev = abs(k_r - r0)
  let c_dev = abs(k_c - c0)
  meas tran r_peak max r_dev from=$&t0 to=$&t1
  meas tran c_peak max c_dev from=$&t0 to=$&t1
  if r_peak gt reduced_ramp_fc
    let reduced_ramp_fc = r_peak
  end
  if c_peak gt conventional_ramp_fc
    let conventional_ramp_fc = c_peak
  end
  let count = count + 1
end
let ratio = conventional_ramp_fc / reduced_ramp_fc
echo "conventional_ramp_fc = $&conventional_ramp_fc"
echo "reduced_ramp_fc = $&reduced_ramp_fc"
echo "ratio = $&ratio"
.endc
.end

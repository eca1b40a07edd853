* read-chain noise, part 3: the comparator held as in its integration phase
* Run by tyrslope.noise, which puts the models and cells ahead of this text, and sets running_vcm to the
* clocked core's vcm from part 2.
.include $ROOT/benches/row_sources.sp

Vvddh vddh 0 {vddh}
Vvdda vdda 0 {vdd}
Vcol col 0 1.8 ac 1
Vramp ramp_source 0 0.364
Rramp ramp_source ramp 5k

* Clock held high, inputs tied to the clocked core's running vcm, and both outputs held just below vdda
* by noiseless 10 kOhm loads: the pair, isolation devices and latch nmos then sit as in the first
* nanoseconds of an evaluation. A stopped clock would leave vcm higher, since the isolation gates'
* charge no longer draws on the replica current.
Xreference ibias vddh 0 bias_reference
Xbias ibias vbn vbc vfloor vab ivcm vddh 0 column_bias
Vclk_high clk_high 0 {vdd}
Vclamp_low clamp_low 0 0
Xcmp col ramp ivcm clk_high clamp_low out vdda 0 comparator_core
Vrunning running_vcm 0 {running_vcm}
Rtie_p xcmp.inp running_vcm 1G noisy=0
Rtie_n xcmp.inn running_vcm 1G noisy=0
Rout_p xcmp.latp vdda 10k noisy=0
Rout_n xcmp.latn vdda 10k noisy=0
* With the clock held the pump stops, and the pull-up's leakage lifts kgate to 0.39 V at fast_hot, where
* the 0.4 um clamps conduct. While converting the pump holds kgate 0.2 to 0.6 V below vss; this noiseless
* tie holds it at vss, no lower than at any corner.
Rtie_k xcmp.kgate 0 10Meg noisy=0

* The held core's operating point, like the chain's, needs more than 100 Newton iterations at slow_cold.
.option itl1=1000

* The clocked core of part 2 stays here as a load on the ramp, whose pole above 60 MHz it sets with the
* held core, but only the held core is measured.
Xreference_clocked ibias_clocked vddh 0 bias_reference
Xbias_clocked ibias_clocked vbn_clocked vbc_clocked vfloor_clocked vab_clocked ivcm_clocked vddh 0 column_bias
Vclk clk_source 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
Rclk clk_source clk 1k
Vclamp clamp_source 0 pwl(0 {vdd} 2075n {vdd} 2076n 0)
Rclamp clamp_source clamp 1k
Xclocked col ramp ivcm_clocked clk clamp out_clocked vdda 0 comparator_core

.control
set wr_singlescale
set wr_vecnames

* evaluation current of each side, gain from the column to the inputs and to the held outputs
op
let side_current_a = (v(vdda) - v(xcmp.latp)) / 10k
echo "side_current_a = $&side_current_a"
ac lin 1 100k 100k
let alpha = mag(v(xcmp.inp) - v(xcmp.inn))
let pair_gm_s = mag(v(xcmp.latp) - v(xcmp.latn)) / (alpha * 10k)
echo "comparator_alpha = $&alpha"
echo "pair_gm_s = $&pair_gm_s"

noise v(xcmp.latp, xcmp.latn) vcol dec 20 1 10g
setplot noise1
wrdata comparator_noise.txt inoise_spectrum

* gain from the column to the gates on the same grid
* Above about 63 MHz the ramp node floats behind its 5 kOhm and this gain rises to 0.74, but a decision
* sees the settled column, so the estimate takes the gate noise back to the column at comparator_alpha.
ac dec 20 1 10g
let gate_gain = mag(v(xcmp.inp) - v(xcmp.inn))
wrdata comparator_gain.txt gate_gain
.endc
.end

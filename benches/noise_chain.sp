* read-chain noise, part 1: pixel, load, bias and ramp source at the comparator inputs
* Run by tyrslope.noise, which puts the models and cells ahead of this text.
.include $ROOT/cells/column.sp
.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/row_sources.sp

Vvddh vddh 0 {vddh}
Vvdda vdda 0 {vdd}

* dark column after reset, clamp released, clock low between evaluations
Xreference ibias vddh 0 bias_reference
Xrail vrst vddh 0 reset_rail
Xpd pd 0 photodiode
Vrst rst_n 0 {vddh}
Vsel sel 0 {vddh}
Vfloor_raise floor_raise 0 {vddh-3.0}
Vramp ramp_source 0 0.364 ac 1
Rramp ramp_source ramp 5k
Vclk clk 0 0
Vclamp clamp 0 0
Xcol pd rst_n sel floor_raise ibias ramp clk clamp out vrst vddh vdda 0 column

* The released inputs and the reset photodiode float, so noiseless ties give them their levels for the
* operating point. The input ties corner at 160 Hz and the photodiode's at 16 Hz, far below 1/dt (30 kHz).
Rtie_p xcol.xcore.inp xcol.xcore.vcm 1G noisy=0
Rtie_n xcol.xcore.inn xcol.xcore.vcm 1G noisy=0
Rtie_pd pd vrst 1T noisy=0
* With the clock stopped the pump stops too, and the pull-up's leakage lifts kgate to 0.39 V at fast_hot,
* where the 0.4 um clamps conduct and shunt the inputs (alpha 0.437 against 0.453). While converting the
* pump holds kgate 0.2 to 0.6 V below vss; this noiseless tie holds it at vss, no lower than at any corner.
Rtie_k xcol.xcore.kgate 0 10Meg noisy=0

* With the clock stopped, kgate and the replica level leave the operating point ill-conditioned, and at
* slow_cold it needs more than the default 100 Newton iterations.
.option itl1=1000

.control
set wr_singlescale
set wr_vecnames
op
let column_v = v(xcol.col)
echo "column_v = $&column_v"

* coupling gain from the ramp to the differential input (C_ramp equals C_col)
* Taken at 100 kHz, because at fast_hot the leakage of the released inputs already shunts them at 1 kHz.
ac lin 1 100k 100k
let alpha = mag(v(xcol.xcore.inp) - v(xcol.xcore.inn))
echo "alpha = $&alpha"

noise v(xcol.xcore.inp, xcol.xcore.inn) vramp dec 20 1 10g
setplot noise1
wrdata chain_noise.txt onoise_spectrum
.endc
.end

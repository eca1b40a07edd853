* read-chain noise estimate from .noise, referred to the column line
.include $ROOT/cells/column.sp
.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/row_sources.sp

Vvddh vddh 0 {vddh}
Vvdda vdda 0 {vdd}

* chain: dark column after reset, clamp released, clock stopped between evaluations
Xreference ibias vddh 0 bias_reference
Xpd pd 0 photodiode
Vrst rst_n 0 {vddh}
Vsel sel 0 {vddh}
Vramp ramp_source 0 0.364 ac 1
Rramp ramp_source ramp 5k
Vclk clk_low 0 0
Vclamp clamp_low 0 0
Xcol pd rst_n sel ibias ramp clk_low clamp_low out vddh vdda 0 column

* The released inputs float, so noiseless 1 TOhm ties give them the clamp level for the operating point.
* Their corner at 0.2 Hz lies far below 1/dt, where the CDS weighting is nil.
Rtie_p xcol.xcore.inp xcol.xcore.vcm 1T noisy=0
Rtie_n xcol.xcore.inn xcol.xcore.vcm 1T noisy=0

* comparator alone, clock held high at its balanced point; its input source stands for the column line
Xreference_cmp ibias_cmp vddh 0 bias_reference
Xbias_cmp ibias_cmp vbn_cmp vbc_cmp vfloor_cmp ivcm_cmp vddh 0 column_bias
Vcol_cmp col_cmp 0 1.9 ac 1
Vramp_cmp ramp_cmp_source 0 0.364
Rramp_cmp ramp_cmp_source ramp_cmp 5k
Vclk_high clk_high 0 {vdd}
Xcmp col_cmp ramp_cmp ivcm_cmp clk_high clamp_low out_cmp vdda 0 comparator_core
Rtie_cmp_p xcmp.inp xcmp.vcm 1T noisy=0
Rtie_cmp_n xcmp.inn xcmp.vcm 1T noisy=0
.nodeset v(xcmp.latp)=0.7 v(xcmp.latn)=0.7

* comparator clocked, for its integration time
Xreference_int ibias_int vddh 0 bias_reference
Xbias_int ibias_int vbn_int vbc_int vfloor_int ivcm_int vddh 0 column_bias
Vclk_int clk_int_source 0 pulse(0 {vdd} 200n 1n 1n 49n 100n)
Rclk_int clk_int_source clk_int 1k
Vclamp_int clamp_int_source 0 pwl(0 {vdd} 150n {vdd} 151n 0)
Rclamp_int clamp_int_source clamp_int 1k
Xint col_cmp ramp_cmp ivcm_int clk_int clamp_int out_int vdda 0 comparator_core

.control
set wr_singlescale
set wr_vecnames

* integration time: clock edge to the output common mode one PMOS threshold below vdda
tran 0.05n 400n 0 0.05n
let common = (v(xint.latp) + v(xint.latn)) / 2
let vdda_level = v(vdda)[0]
let threshold = vdda_level - 0.35
let half = vdda_level / 2
meas tran clock_edge when v(clk_int)=$&half rise=1 td=250n
meas tran common_drop when common=$&threshold fall=1 td=250n
let integration_s = common_drop - clock_edge
let integration_ns = integration_s * 1e9
echo "integration_s = $&integration_s" > noise_scalars.txt
echo "integration_ns = $&integration_ns"

* coupling gain from the ramp (C_ramp equals C_col) to the differential input
ac lin 1 1k 1k
let alpha = mag(v(xcol.xcore.inp) - v(xcol.xcore.inn))
let alpha_value = alpha
echo "alpha = $&alpha_value" >> noise_scalars.txt
echo "alpha = $&alpha_value"

noise v(xcol.xcore.inp, xcol.xcore.inn) vramp dec 20 1 10g
setplot noise1
wrdata chain_noise.txt onoise_spectrum

noise v(xcmp.latp, xcmp.latn) vcol_cmp dec 20 1 10g
setplot noise3
wrdata comparator_noise.txt inoise_spectrum
.endc
.end

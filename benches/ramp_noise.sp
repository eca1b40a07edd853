* ramp line noise in the integrating state on the array's 80 pF line, for the estimate in tyrslope.ramp
* Run by tyrslope.ramp, which puts the models and cells ahead of this text. The state and the mid-swing
* hold are those of the stability bench; the hold is noiseless and corners near 16 Hz.
.include $ROOT/benches/ramp_sources.sp

Vvdda vdda 0 {vdd}
Vclk clk 0 {vdd}
Vclamp ramp_clamp 0 0
Vreset ramp_reset 0 0
Vgain gain 0 0
Xref vref iramp vdda 0 ramp_reference
Xgen near vref iramp clk ramp_clamp ramp_reset gain vdda 0 ramp_generator
Xline near line 0 ramp_line
Vmid near hold dc 0.336
Rhold hold xgen.sum 1G noisy=0

* one capacitor unit at this corner, for the kT/C terms
Vunit unit 0 dc 0 ac 1
XCunit unit 0 cap_cmim w=3u l=3u

.control
set wr_singlescale
set wr_vecnames
op
let line_v = v(line)
echo "line_v = $&line_v"
ac lin 1 1meg 1meg
let unit_f = mag(i(vunit)) / (2 * pi * 1e6)
echo "unit_f = $&unit_f"
noise v(line) vunit dec 20 1 1g
setplot noise1
wrdata ramp_noise.txt onoise_spectrum
.endc
.end

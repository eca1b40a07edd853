* ramp generator loop gain in its integrating state, on the slice line (4.1 pF) and the array line (80 pF)
* Run by tyrslope.ramp, which puts the models and cells ahead of this text, with ramp_generator_probe: the
* cell as it stands, except that the gate of the OTA's inverting input is its own port, gate, and the
* summing node is brought out as sum, so the loop can be broken between them.
.include $ROOT/benches/ramp_sources.sp

* Integrating state: ramp_clamp and ramp_reset low, clk held high (charge phase). C1 is then off the summing
* node, which gives the larger feedback factor of the two phases.
* An integrator has no DC feedback through C2, so its output would rest at a rail. A 1 GOhm path from the
* line to the summing node through a 0.336 V source holds the line at mid-swing, the window start plus half
* of 672 mV, without loading the loop: it corners near 16 Hz, far below the loop's unity crossing.
* Each line is driven twice, once with a unit voltage in series between sum and gate and once with a unit
* current into sum, for Middlebrook's double injection.
.subckt probed_loop line vdda_level=1.2 load=80p vac=0 iac=0
Vvdda vdda 0 {vdda_level}
Vclk clk 0 {vdda_level}
Vclamp ramp_clamp 0 0
Vreset ramp_reset 0 0
Vgain gain 0 0
Xref vref iramp vdda 0 ramp_reference
Xgen near vref iramp clk ramp_clamp ramp_reset gain vdda 0 gate sum ramp_generator_probe
Xline near line 0 ramp_line c={load}
Vmid near hold dc 0.336
Rhold hold sum 1G
Vinject gate sum dc 0 ac {vac}
Iinject 0 sum dc 0 ac {iac}
.ends probed_loop

Xarray_v line_array_v probed_loop vdda_level={vdd} load=80p vac=1
Xarray_i line_array_i probed_loop vdda_level={vdd} load=80p iac=1
Xslice_v line_slice_v probed_loop vdda_level={vdd} load=4.1p vac=1
Xslice_i line_slice_i probed_loop vdda_level={vdd} load=4.1p iac=1

.control
set wr_singlescale
set wr_vecnames
op
let line_v = v(line_array_v)
echo "line_v = $&line_v"
ac dec 20 1k 1g
let array_forward_re = real(v(xarray_v.gate))
let array_forward_im = imag(v(xarray_v.gate))
let array_returned_re = real(v(xarray_v.sum))
let array_returned_im = imag(v(xarray_v.sum))
let array_through_re = -real(i(v.xarray_i.vinject))
let array_through_im = -imag(i(v.xarray_i.vinject))
let slice_forward_re = real(v(xslice_v.gate))
let slice_forward_im = imag(v(xslice_v.gate))
let slice_returned_re = real(v(xslice_v.sum))
let slice_returned_im = imag(v(xslice_v.sum))
let slice_through_re = -real(i(v.xslice_i.vinject))
let slice_through_im = -imag(i(v.xslice_i.vinject))
wrdata ramp_loop.txt array_forward_re array_forward_im array_returned_re array_returned_im array_through_re array_through_im slice_forward_re slice_forward_im slice_returned_re slice_returned_im slice_through_re slice_through_im
.endc
.end

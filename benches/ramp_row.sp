* ramp generator over a whole row at one gain setting, on the array's 80 pF line
* Run by tyrslope.ramp once for each gain, side by side, each in its own folder, with the models, the cells
* and gain_level (0 for 1x, vdd for 2x) put ahead of this text.
.include $ROOT/benches/ramp_sources.sp

Xrow clk ramp_clamp ramp_reset ramp_row vdd_level={vdd}
Vgain gain_source 0 {gain_level}
Rgain gain_source gain 1k
Vvdda vdda 0 {vdd}
Xref vref iramp vdda 0 ramp_reference
Xgen near vref iramp clk ramp_clamp ramp_reset gain vdda 0 ramp_generator
Xline near line 0 ramp_line

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(line) v(vdda) i(vvdda) v(xref.vref_source) i(v.xref.vref)
tran 1n 47.7u 0 5n
let power = -v(vdda) * i(vvdda) - v(xref.vref_source) * i(v.xref.vref)
wrdata ramp_row.txt v(clk) v(line) power
.endc
.end

* ramp generator at one gain setting: 64 counts of ramp from a settled window start, 80 pF line
* Run by tyrslope.ramp once for each gain, side by side, each in its own folder, with the models, the cells
* and gain_level (0 for 1x, vdd for 2x) put ahead of this text. ramp_clamp stays low, and ramp_reset falls at
* mid count 9, as it does half a count before a signal window, so the window's count 0 is count 10 here.
.include $ROOT/benches/ramp_sources.sp

.param tick=100n start=5.1u edge=1n
Vclk clk_source 0 pulse(0 {vdd} {start} {edge} {edge} {tick/2-edge} {tick})
Rclk clk_source clk 1k
Vclamp clamp_source 0 0
Rclamp clamp_source ramp_clamp 1k
Vreset reset_source 0 pwl(0 {vdd} {start+9.5*tick} {vdd} {start+9.5*tick+edge} 0)
Rreset reset_source ramp_reset 1k
Vgain gain_source 0 {gain_level}
Rgain gain_source gain 1k
Vvdda vdda 0 {vdd}
Xref vref iramp vdda 0 ramp_reference
Xgen near vref iramp clk ramp_clamp ramp_reset gain vdda 0 ramp_generator
Xline near line 0 ramp_line

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(line)
tran 1n 12.5u 0 5n
wrdata ramp_row.txt v(clk) v(line)
.endc
.end

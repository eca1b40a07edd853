* column power over a whole row at 10 MHz
.include $ROOT/cells/column.sp
.include $ROOT/benches/row_sources.sp
.include $ROOT/benches/photodiode.sp

Vvddh vddh 0 {vddh}
Vvdda vdda 0 {vdd}
Xreference ibias vddh 0 bias_reference
Xrail vrst vddh 0 reset_rail

Xrow clk clamp rst_n sel floor_raise ramp count_en phase logic_rst_n vddh vdda 0 row_sources
Xpd pd 0 photodiode iph=2n t_on=13.7u t_off=15.1u
Xcol pd rst_n sel floor_raise ibias ramp clk clamp out vrst vddh vdda 0 column

* ngspice's default truncation tolerance rather than the configuration's 2, which takes a third fewer
* time points and moved the power by under 0.1% at typical
.option trtol=7

.control
save v(vddh) v(vdda) i(vvddh) i(vvdda) v(out) v(xcol.col)
tran 2n 47.7u 0 10n

* count 0 (after 5 us with select low) to the end of count 424
meas tran vddh_v avg v(vddh) from=5.1u to=47.6u
meas tran vdda_v avg v(vdda) from=5.1u to=47.6u
meas tran vddh_a avg i(vvddh) from=5.1u to=47.6u
meas tran vdda_a avg i(vvdda) from=5.1u to=47.6u
let vddh_uw = -vddh_a * vddh_v * 1e6
let vdda_uw = -vdda_a * vdda_v * 1e6
let analog_uw = vddh_uw + vdda_uw
echo "vddh_uw = $&vddh_uw"
echo "vdda_uw = $&vdda_uw"
echo "analog_uw = $&analog_uw"
.endc
.end

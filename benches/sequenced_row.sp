* column_logic in Icarus through d_cosim, with the bench's row drivers and ramp generator
* Port order of column_logic_digital: clk logic_rst_n supply_good start decision, then the analog row lines
* clamp rst_n sel floor_raise ramp, then the bridged logic outputs (bit 0 first), then vddh vdda vss.

.subckt column_logic_digital clk logic_rst_n supply_good start decision clamp rst_n sel floor_raise ramp
+ clamp_n_d ramp_clamp_n_d pixel_reset_n_d select_d floor_raise_d ramp_reset_n_d count_en_d phase_d
+ result0 result1 result2 result3 result4 result5 result6 result7 result8 result9
+ code0 code1 code2 code3 code4 code5 code6 code7 over under valid vddh vdda vss supply={vdd}

* Input pin loads of the mapped logic, about as on the counter alone
Xpin_clk clk vss cparasitic c=60f
Xpin_rst_n logic_rst_n vss cparasitic c=100f
Xpin_supply_good supply_good vss cparasitic c=5f
Xpin_start start vss cparasitic c=5f
Xpin_decision decision vss cparasitic c=10f

* Bridges and the Icarus model
* The input bridges switch at exactly supply/2, because a band between in_low and in_high hands X to
* Icarus on every slow edge.
.model logic_in adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=0.1n fall_delay=0.1n
.model logic_out dac_bridge out_low=0 out_high={supply} out_undef={supply/2} t_rise=0.2n t_fall=0.2n
.model logic_vvp d_cosim simulation="ivlng" delay=0.1n
+ sim_args=["$ROOT/build/rtl/column_logic_cosim.vvp"]

Ain [%vd(clk vss) %vd(logic_rst_n vss) %vd(supply_good vss) %vd(start vss) %vd(decision vss)]
+ [d_clk d_rst_n d_supply_good d_start d_decision] logic_in

* d_cosim gives the first node of each list to the vector's most significant bit.
Alogic [d_clk d_rst_n d_supply_good d_start d_decision]
+ [d_clamp_n d_ramp_clamp_n d_pixel_reset_n d_select d_floor_raise d_ramp_reset_n d_count_en d_phase
+ d_result9 d_result8 d_result7 d_result6 d_result5 d_result4 d_result3 d_result2 d_result1 d_result0
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_over d_under d_valid] logic_vvp

Aout [d_clamp_n d_ramp_clamp_n d_pixel_reset_n d_select d_floor_raise d_ramp_reset_n d_count_en d_phase
+ d_result0 d_result1 d_result2 d_result3 d_result4 d_result5 d_result6 d_result7 d_result8 d_result9
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_over d_under d_valid]
+ [%vd(clamp_n_d vss) %vd(ramp_clamp_n_d vss) %vd(pixel_reset_n_d vss) %vd(select_d vss) %vd(floor_raise_d vss) %vd(ramp_reset_n_d vss)
+ %vd(count_en_d vss) %vd(phase_d vss)
+ %vd(result0 vss) %vd(result1 vss) %vd(result2 vss) %vd(result3 vss) %vd(result4 vss)
+ %vd(result5 vss) %vd(result6 vss) %vd(result7 vss) %vd(result8 vss) %vd(result9 vss)
+ %vd(code0 vss) %vd(code1 vss) %vd(code2 vss) %vd(code3 vss) %vd(code4 vss) %vd(code5 vss)
+ %vd(code6 vss) %vd(code7 vss) %vd(over vss) %vd(under vss) %vd(valid vss)] logic_out

* Row drivers
* The pixel lines swing in the vddh domain, rst_n from vddh - 3.0 V and rising over 20 ns, floor_raise
* from vddh - 3.0 V to vrst - 0.4 V, and every line leaves its driver through 1 kOhm. The clamp driver inverts clamp_n back.
.model clamp_driver dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=1n t_fall=1n
.model reset_driver dac_bridge out_low={vddh-3.0} out_high={vddh} out_undef={vddh-1.5} t_rise=20n t_fall=1n
.model select_driver dac_bridge out_low=0 out_high={vddh} out_undef={vddh/2} t_rise=1n t_fall=1n
.model floor_driver dac_bridge out_low={vddh-3.0} out_high={vddh-0.6} out_undef={vddh-1.8} t_rise=20n t_fall=20n
Aclamp [d_clamp_n] [%vd(clamp_source vss)] clamp_driver
Areset [d_pixel_reset_n] [%vd(rst_source vss)] reset_driver
Aselect [d_select] [%vd(sel_source vss)] select_driver
Afloor [d_floor_raise] [%vd(floor_source vss)] floor_driver
Rclamp clamp_source clamp 1k
Rrst rst_source rst_n 1k
Rsel sel_source sel 1k
Rfloor floor_source floor_raise 1k

* Ramp generator
* elapsed integrates 2 mV a count while ramp_reset is low and is discharged within a few ns once it
* is high. The ramp rests at 0.364 V while ramp_clamp is high and starts its windows 64 mV below. The integrating
* capacitor is a plain one, because the kit's parasitic capacitor follows the corner and would move the slope.
.model ramp_control dac_bridge out_low=1 out_high=0 out_undef=0.5 t_rise=1n t_fall=1n
Aramp_reset [d_ramp_reset_n] [%vd(ramp_held vss)] ramp_control
Aramp_clamp [d_ramp_clamp_n] [%vd(ramp_clamped vss)] ramp_control
Belapsed vss elapsed i = 2e-3 / 100n * 1p * (1 - v(ramp_held)) - v(elapsed) / 1k * v(ramp_held)
Celapsed elapsed vss 1p
Bramp ramp_source vss v = v(ramp_clamped) * 0.364 + (1 - v(ramp_clamped)) * (0.300 + v(elapsed))
Rramp ramp_source ramp 5k
.ends column_logic_digital

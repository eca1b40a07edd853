* column_counter in Icarus through ngspice d_cosim, for the transistor benches
* Port order: clk rst_n phase count_en decision result0..result9 code0..code7 over under valid vddd vss (bit 0 first)

.subckt column_counter_digital clk rst_n phase count_en decision
+ result0 result1 result2 result3 result4 result5 result6 result7 result8 result9
+ code0 code1 code2 code3 code4 code5 code6 code7 over under valid vddd vss supply={vdd}

* Input pin loads
* Each is the sum of the kit's standard-cell input capacitances on that pin after mapping, before
* clock-tree and fan-out buffering, plus about 1 fF of wire.
Xpin_clk clk vss cparasitic c=53f
Xpin_rst_n rst_n vss cparasitic c=93f
Xpin_phase phase vss cparasitic c=10f
Xpin_count_en count_en vss cparasitic c=18f
Xpin_decision decision vss cparasitic c=10f

* Bridges and the Icarus model
* The input bridges switch at exactly supply/2 with no band between in_low and in_high, because a band
* hands X to Icarus on every slow edge, and 1 -> x -> 0 is two falling edges in Verilog.
* supply sets the levels, so it must match the voltage on vddd (which draws no current here).
.model counter_in adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=0.1n fall_delay=0.1n
.model counter_out dac_bridge out_low=0 out_high={supply} out_undef={supply/2}
+ t_rise=0.2n t_fall=0.2n
.model counter_vvp d_cosim simulation="ivlng" delay=0.1n
+ sim_args=["$ROOT/build/rtl/column_counter_cosim.vvp"]

Ain [%vd(clk vss) %vd(rst_n vss) %vd(phase vss) %vd(count_en vss) %vd(decision vss)]
+ [d_clk d_rst_n d_phase d_count_en d_decision] counter_in

* d_cosim gives the first node of each list to the vector's most significant bit.
Acounter [d_clk d_rst_n d_phase d_count_en d_decision]
+ [d_result9 d_result8 d_result7 d_result6 d_result5 d_result4 d_result3 d_result2 d_result1 d_result0
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_over d_under d_valid] counter_vvp

Aout [d_result0 d_result1 d_result2 d_result3 d_result4 d_result5 d_result6 d_result7 d_result8 d_result9
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_over d_under d_valid]
+ [%vd(result0 vss) %vd(result1 vss) %vd(result2 vss) %vd(result3 vss) %vd(result4 vss)
+ %vd(result5 vss) %vd(result6 vss) %vd(result7 vss) %vd(result8 vss) %vd(result9 vss)
+ %vd(code0 vss) %vd(code1 vss) %vd(code2 vss) %vd(code3 vss) %vd(code4 vss) %vd(code5 vss)
+ %vd(code6 vss) %vd(code7 vss) %vd(over vss) %vd(under vss) %vd(valid vss)] counter_out
.ends column_counter_digital

* comparator core block run for the column model: release offset, threshold, delay, kick-back and droop

.param tick=100n start=5.1u edge=1n
.param clamp_level=0.364 dark=1.8 fine=10m swing=0.5

.include $ROOT/benches/row_sources.sp

* supplies, and column_bias for the replica current, so that vcm and the pair current, and with them
* the offset, are those of the whole column
Vvdda vdda 0 {vdd}
Vvddh vddh 0 {vddh}
Vvddd vddd 0 {vdd}
Xreference ibias vddh 0 bias_reference
Xbias ibias vbn vbc vfloor vab ivcm vddh 0 column_bias
Xab_line vab 0 cparasitic c=0.3p

* count 0 at 5.1 us, as in row_sources; clock from count 0, clamp released at count 19 after 19 counts
* of clocking, as in a row
Vclk clk_source 0 pulse(0 {vdd} {start} {edge} {edge} {tick/2-edge} {tick})
Rclk clk_source clk 1k
Vclamp clamp_source 0 pwl(0 {vdd} {start+19*tick} {vdd} {start+19*tick+edge} 0)
Rclamp clamp_source clamp 1k

* ramp: down to the window start a count after the clamp releases, as in a row, then a slow ramp of 0.5 mV a count
* over counts 29 to 68 around the clamp level, then parked 0.5 V above it (counts 69 to 73) and 0.5 V
* below it (counts 74 to 105)
Vramp ramp_source 0 pwl(0 {clamp_level} {start+20*tick} {clamp_level} {start+20*tick+edge} {clamp_level-64m}
+ {start+25.5*tick} {clamp_level-64m} {start+25.5*tick+edge} {clamp_level-fine} {start+28.5*tick} {clamp_level-fine}
+ {start+68.5*tick} {clamp_level+fine} {start+68.6*tick} {clamp_level+fine} {start+68.6*tick+edge} {clamp_level+swing}
+ {start+73.6*tick} {clamp_level+swing} {start+73.6*tick+edge} {clamp_level-swing})
Rramp ramp_source ramp 5k

* column line: follower output resistance at 2 uA and the 320-row wire
Vcol col_source 0 {dark}
Rcol col_source col 55k
Cwire col 0 1p

Xcore col ramp ivcm clk clamp out vdda 0 comparator_core

* counter input standing in as the load
XMloadn out_load out 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMloadp out_load out vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cout out 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(out) v(ramp) v(col) v(ramp_source) v(xcore.inp) v(xcore.inn)
tran 0.1n 15.7u 0 0.5n
let diff = v(xcore.inp) - v(xcore.inn)
let kick = integ((v(ramp) - v(ramp_source)) / 5k)
linearize diff kick v(clk) v(out) v(ramp) v(col)
wrdata comparator.txt diff kick v(clk) v(out) v(ramp) v(col)
.endc
.end

* column_counter_digital through d_cosim: one short row read back through the dac bridges
.param vdd=1.2

* Short row, 100 ns a count from 100 ns
* Reset window: counts 4 to 15, decision at count 7, so R = 3.
* Signal window: counts 18 to 47, decision at count 40, so S = 22 and S - R = 19.
* The logic reset is held for counts 0 and 1.
Vclk clk_source 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
Vrst rst_source 0 pwl(0 0 301n 0 302n {vdd})
Vphase phase_source 0 pwl(0 0 1701n 0 1702n {vdd})
Vcount count_source 0 pwl(0 0 501n 0 502n {vdd} 1701n {vdd} 1702n 0
+ 1901n 0 1902n {vdd} 4901n {vdd} 4902n 0)
Vdecision decision_source 0 pwl(0 0 805n 0 806n {vdd} 1705n {vdd} 1706n 0
+ 4105n 0 4106n {vdd} 4905n {vdd} 4906n 0)

Rclk clk_source clk 1k
Rrst rst_source rst_n 1k
Rphase phase_source phase 1k
Rcount count_source count_en 1k
Rdecision decision_source decision 1k

Vvddd vddd 0 {vdd}

Xcounter clk rst_n phase count_en decision
+ result0 result1 result2 result3 result4 result5 result6 result7 result8 result9
+ code0 code1 code2 code3 code4 code5 code6 code7 over under valid vddd 0 column_counter_digital

.lib cornerCAP.lib cap_typ
.include $ROOT/benches/column_counter.sp

.control
set num_threads=1
save clk result0 result1 result2 result3 result4 result5 result6 result7 result8 result9
+ code0 code1 code2 code3 code4 code5 code6 code7 over under valid
tran 0.5n 5.2u

* Words read back from the bridges
let threshold = 0.6
let word_result = (v(result0) gt threshold) + 2 * (v(result1) gt threshold)
+ + 4 * (v(result2) gt threshold) + 8 * (v(result3) gt threshold) + 16 * (v(result4) gt threshold)
+ + 32 * (v(result5) gt threshold) + 64 * (v(result6) gt threshold) + 128 * (v(result7) gt threshold)
+ + 256 * (v(result8) gt threshold) - 512 * (v(result9) gt threshold)
let word_code = (v(code0) gt threshold) + 2 * (v(code1) gt threshold)
+ + 4 * (v(code2) gt threshold) + 8 * (v(code3) gt threshold) + 16 * (v(code4) gt threshold)
+ + 32 * (v(code5) gt threshold) + 64 * (v(code6) gt threshold) + 128 * (v(code7) gt threshold)
let word_flags = 4 * (v(over) gt threshold) + 2 * (v(under) gt threshold) + (v(valid) gt threshold)

* Reset window after its decision, signal window after its decision, and after valid
meas tran result_reset find word_result at=1260n
meas tran flags_reset find word_flags at=1260n
meas tran result_live find word_result at=4460n
meas tran code_live find word_code at=4460n
meas tran flags_live find word_flags at=4460n
meas tran result_end find word_result at=5060n
meas tran code_end find word_code at=5060n
meas tran flags_end find word_flags at=5060n

let failures = 0
if result_reset ne -3
  let failures = failures + 1
end
if flags_reset ne 2
  let failures = failures + 1
end
if result_live ne 19
  let failures = failures + 1
end
if code_live ne 19
  let failures = failures + 1
end
if flags_live ne 0
  let failures = failures + 1
end
if result_end ne 19
  let failures = failures + 1
end
if code_end ne 19
  let failures = failures + 1
end
if flags_end ne 1
  let failures = failures + 1
end

echo "cosim_result_reset = $&result_reset"
echo "cosim_result_end = $&result_end"
echo "cosim_code_end = $&code_end"
echo "cosim_flags_end = $&flags_end"
echo "cosim_failures = $&failures"
.endc
.end

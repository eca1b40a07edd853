* ramp generator surroundings: reference inputs, row controls and the ramp line
* vref comes from the sensor's bandgap buffer: 0.512 V behind 2 kOhm, with 10 pF at the pin. iramp is a
* current from the sensor's bias with its output resistance and line load, as bias_reference gives ibias.
.subckt ramp_reference vref iramp vdda vss
Vref vref_source vss 0.512
Rref vref_source vref 2k
Cref vref vss 10p
Ibias vdda iramp 5u
Rbias vdda iramp 1G
Xline iramp vss cparasitic c=100f
.ends ramp_reference

* ramp line: 0.25 pF a column and its wire, 300 Ohm end to end, in three sections
* The array is 320 columns and 1.3 pF of wire (80 pF); a 16-column slice is 4.1 pF.
.subckt ramp_line near far vss c=80p r=300
R1 near l1 {r/3}
C1 l1 vss {c/3}
R2 l1 l2 {r/3}
C2 l2 vss {c/3}
R3 l2 far {r/3}
C3 far vss {c/3}
.ends ramp_line

* row controls from the row sequencer, behind 1 kOhm with 1 ns edges
* Count k starts at 5.1 us + k * 100 ns, as in row_sources, and the clock starts at count 0. ramp_clamp
* falls at the start of count 20 and rises again after count 424. ramp_reset switches on falling clock edges:
* low from mid count 20 to mid count 84 (reset window) and from mid count 104 to mid count 424 (signal window).
.subckt ramp_row clk ramp_clamp ramp_reset vdd_level=1.2
.param tick=100n start=5.1u edge=1n
Vclk clk_source 0 pulse(0 {vdd_level} {start} {edge} {edge} {tick/2-edge} {tick})
Rclk clk_source clk 1k
Xcontrols ramp_clamp ramp_reset ramp_controls vdd_level={vdd_level}
.ends ramp_row

* ramp_clamp and ramp_reset alone, for whole-column rows whose clock and comparator clamp come from row_sources
.subckt ramp_controls ramp_clamp ramp_reset vdd_level=1.2
.param tick=100n start=5.1u edge=1n
.param t20={start+20*tick} t84={start+84*tick} t104={start+104*tick} t424={start+424*tick} t425={start+425*tick}
Vclamp clamp_source 0 pwl(0 {vdd_level} {t20} {vdd_level} {t20+edge} 0 {t425} 0 {t425+edge} {vdd_level})
Rclamp clamp_source ramp_clamp 1k
Vreset reset_source 0 pwl(0 {vdd_level} {t20+tick/2} {vdd_level} {t20+tick/2+edge} 0
+ {t84+tick/2} 0 {t84+tick/2+edge} {vdd_level} {t104+tick/2} {vdd_level} {t104+tick/2+edge} 0
+ {t424+tick/2} 0 {t424+tick/2+edge} {vdd_level})
Rreset reset_source ramp_reset 1k
.ends ramp_controls

* row drive for whole-column benches
* Count k starts at 5.1 us + k * 100 ns. The clock rises at the start of each count and falls 50 ns later.
* It runs from 100 ns, so that the column idles for 5 us before count 0 as row_sequencer leaves it
* between rows: select low with the column line at its floor, rst_n high, the clamp high and the ramp
* at its clamp level.
* Digital drivers have 1 ns edges behind 1 kOhm; the ramp comes through the 5 kOhm of the shared ramp line.
* The row driver slews rst_n up over 20 ns. A 1 ns edge lifts pd 50 to 60 mV at release, which leaves it
* less than 0.15 V below the reset gate.
.subckt row_sources clk clamp rst_n sel floor_raise ramp count_en phase logic_rst_n vddh vdda vss clocked=1 ramp_shift=0 reset_edge=20n
.param tick=100n start=5.1u edge=1n
.param t5={start+5*tick} t10={start+10*tick} t18={start+18*tick} t19={start+19*tick} t20={start+20*tick}
.param t21={start+21*tick}
.param t85={start+85*tick} t95={start+95*tick} t105={start+105*tick} t425={start+425*tick}

* ramp levels
* ramp_shift moves both windows against the clamp level, which moves every crossing by a fraction of a count.
.param clamp_level=0.364 window_start={clamp_level-64m+ramp_shift}
.param reset_top={window_start+128m} signal_top={window_start+640m}

* clock and clamp; the clamp lets go at count 19, a count before the ramp steps to its window start
Vclk clk_source vss pulse(0 {vdd*clocked} {start-50*tick} {edge} {edge} {tick/2-edge} {tick})
Rclk clk_source clk 1k
Vclamp clamp_source vss pwl(0 {vdd} {t19} {vdd} {t19+edge} 0)
Rclamp clamp_source clamp 1k

* pixel row lines: rst_n low (at vddh - 3.0 V) and select high from count 0, with 1 ns falling and rising edges
Vrst rst_source vss pwl(0 {vddh} {start} {vddh} {start+edge} {vddh-3.0} {t10} {vddh-3.0} {t10+reset_edge} {vddh})
Rrst rst_source rst_n 1k
Vsel sel_source vss pwl(0 0 {start} 0 {start+edge} {vddh})
Rsel sel_source sel 1k

* anti-eclipse floor, high at vrst - 0.4 V from the reset rail's driver for counts 10 to 17
Vfloor_raise floor_raise_source vss pwl(0 {vddh-3.0} {t10} {vddh-3.0} {t10+20n} {vddh-0.6}
+ {t18} {vddh-0.6} {t18+20n} {vddh-3.0})
Rfloor_raise floor_raise_source floor_raise 1k

* The ramp holds its clamp level until ramp_clamp falls at count 20, then steps to its window start.
* Ramp starts each window half a count before the first evaluation, so evaluations see window_start + 1 mV, + 3 mV, ...
Vramp ramp_source vss pwl(0 {clamp_level} {t20} {clamp_level} {t20+edge} {window_start}
+ {t20+tick/2} {window_start} {t85-tick/2} {reset_top} {t85} {window_start}
+ {t105-tick/2} {window_start} {t425-tick/2} {signal_top})
Rramp ramp_source ramp 5k

* counter controls, switched on rising clock edges away from the sampling edge
Vlogic_rst logic_rst_source vss pwl(0 0 {t5} 0 {t5+edge} {vdd})
Rlogic_rst logic_rst_source logic_rst_n 1k
Ven en_source vss pwl(0 0 {t21} 0 {t21+edge} {vdd} {t85} {vdd} {t85+edge} 0 {t105} 0 {t105+edge} {vdd} {t425} {vdd} {t425+edge} 0)
Ren en_source count_en 1k
Vphase phase_source vss pwl(0 0 {t95} 0 {t95+edge} {vdd})
Rphase phase_source phase 1k
.ends row_sources

* pixel reset rail, 0.2 V below vddh from the array's rail driver, with its output resistance and line load
.subckt reset_rail vrst vddh vss
Vdrop vddh rail_source 0.2
Rrail rail_source vrst 1k
Xline vrst vss cparasitic c=1p
.ends reset_rail

* per-column bias reference: 0.5 uA from the sensor-wide mirror, with its output resistance and line load
.subckt bias_reference ibias vddh vss
Ireference vddh ibias 0.5u
Routput vddh ibias 1G
Xline ibias vss cparasitic c=100f
.ends bias_reference

* pixel row lines alone, for decks without a comparator core: the same rst_n, sel and floor_raise as
* row_sources, with no clock, whose edges would set breakpoints every count even when it is stopped
.subckt pixel_row_sources rst_n sel floor_raise vddh vss reset_edge=20n
.param tick=100n start=5.1u edge=1n
.param t10={start+10*tick} t18={start+18*tick}
Vrst rst_source vss pwl(0 {vddh} {start} {vddh} {start+edge} {vddh-3.0} {t10} {vddh-3.0} {t10+reset_edge} {vddh})
Rrst rst_source rst_n 1k
Vsel sel_source vss pwl(0 0 {start} 0 {start+edge} {vddh})
Rsel sel_source sel 1k
Vfloor_raise floor_raise_source vss pwl(0 {vddh-3.0} {t10} {vddh-3.0} {t10+20n} {vddh-0.6}
+ {t18} {vddh-0.6} {t18+20n} {vddh-3.0})
Rfloor_raise floor_raise_source floor_raise 1k
.ends pixel_row_sources

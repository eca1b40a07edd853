* photodiode bench model: junction, dark current and a gated photocurrent

* ngspice puts gmin across every diode junction, and the default 1 pS alone would discharge the pixel by a few mV/us.
* At 10 fS that drift is a hundred times smaller. 1 fS leaves the floating pd so weakly tied that
* whole-column runs stopped on timestep too small at a clock edge.
.option gmin=1e-14

.subckt photodiode pd vss iph=0 idark=1f t_on=13.7u t_off=15.0u

* junction capacitance of a 3 um x 3 um diode
* dpantenna, because dantenna's breakdown fit leaks 0.2 to 1.4 nA at 3 V and more, and ddnwpsub stops
* the simulator once an overexposed pd goes below ground.
Xjunction vss pd dpantenna w=3u l=3u

Idark pd vss {idark}

* photocurrent, flowing only between t_on and t_off with 5 ns edges
Iphoto pd vss PWL(0 0 {t_on} 0 {t_on + 5n} {iph} {t_off - 5n} {iph} {t_off} 0)
.ends photodiode

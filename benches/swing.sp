* column swing: dc sweep of the photodiode node through pixel, load and bias

* supplies, each on its own 0 V meter
Vsupply vddh 0 {vddh}
Vbias_supply vddh bias_supply 0
Vfloor_supply vddh floor_supply 0
Vsink_ground sink_ground 0 0

* photodiode node, stepped down from its dark level
* After release pd sits at vrst plus a lift of about 30 mV, so the sweep starts 0.17 V below vddh.
Vdrop vddh pd 0

* row lines at their readout levels
Vrst rst_drive 0 {vddh}
Rrst rst_drive rst_n 1k
Vsel sel_drive 0 {vddh}
Rsel sel_drive sel 1k
Vfloor_raise floor_raise 0 {vddh-3.0}

* reset rail, feeding the released reset device and the anti-blooming device
Vrail vrst 0 {vddh-0.2}

* sensor-wide reference
Ibias bias_supply ibias 0.5u

Xpixel pd col rst_n sel vrst vab vddh 0 pixel3t
Xbias ibias vbn vbc vfloor vab ivcm bias_supply 0 column_bias
Xload col vbn vbc vfloor floor_raise floor_supply sink_ground column_load
Xwire col 0 cparasitic c=1p

* comparator replica stand-in
Vreplica_meter ivcm replica 0
XMreplica replica replica 0 0 sg13_lv_nmos w=1.7u l=0.5u as=0.46p ad=0.46p ps=3.94u pd=3.94u

.control
dc Vdrop 0.17 2.7 2m

* dark point
let col_dark_v = v(col)[0]
let load_ua = i(Vsink_ground)[0] * 1e6
let bias_ua = i(Vbias_supply)[0] * 1e6
let ivcm_ua = i(Vreplica_meter)[0] * 1e6
let vddh_ua = -i(Vsupply)[0] * 1e6

* linear edge
* The load cell's net pull on the column is its sink current less the floor follower's current, so the edge
* is wherever either the sink leaves saturation or the floor starts to conduct.
let column_current = i(Vsink_ground) - i(Vfloor_supply)
let current_ratio = column_current / column_current[0]
meas dc edge_v find v(col) when current_ratio=0.99 cross=1
let linear_mv = (col_dark_v - edge_v) * 1000
meas dc edge_pd_v find v(pd) when current_ratio=0.99 cross=1

* leakage from the rail into pd 0.2 V below the edge, where the anti-blooming device must still be off
let below_edge = v(pd) - edge_pd_v + 0.2
meas dc rail_current find i(Vrail) when below_edge=0 cross=1
let rail_leak_fa = -rail_current * 1e15

* follower gain d col / d pd, at dark and over the first 0.5 V
let gain = (v(col)[0] - v(col)[10]) / 0.02
let gain_mid = (v(col)[0] - v(col)[250]) / 0.5

* floor current 600 mV below dark, in fA, and the floor with pd at its lowest
let below_dark = v(col) - col_dark_v + 0.6
meas dc floor_current find i(Vfloor_supply) when below_dark=0 cross=1
let floor_fa = floor_current * 1e15
let floor_v = v(col)[length(v(col)) - 1]

print linear_mv col_dark_v load_ua bias_ua ivcm_ua vddh_ua gain gain_mid floor_fa floor_v rail_leak_fa
.endc
.end

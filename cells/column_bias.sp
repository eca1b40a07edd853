* column bias: sink, cascode and floor biases, replica current
.subckt column_bias ibias vbn vbc vfloor vab ivcm vddh vss

* reference diode
* The cascode copy puts the unit's drain at the sink's drain voltage, so the 1:4 ratio carries no
* channel-length error. ibias and vbn are separate ports, and an always-on device joins them. It carries
* no current, and its few kOhm keep the reference loop single-pole.
XMreference reference vbn vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sink unit, 0.5 uA
XMreference_cascode ibias vbc reference vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a quarter of the load cascode
XMdiode_tie ibias vddh vbn vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum size

* pmos reference and floor level
* Four sink units in series draw a quarter of the unit current, 0.13 uA. The two pmos diodes hang vfloor
* 1.5 to 1.8 V below vddh, and the floor follower's own drop puts the floor at vddh - 2.7 V when slow and cold.
XMfloor_sink1 floor_tap1 vbn vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.24p ps=2.68u pd=1.38u
XMfloor_sink2 floor_tap2 vbn floor_tap1 vss sg13_hv_nmos w=1u l=8u as=0.24p ad=0.24p ps=1.38u pd=1.38u
XMfloor_sink3 floor_tap3 vbn floor_tap2 vss sg13_hv_nmos w=1u l=8u as=0.24p ad=0.24p ps=1.38u pd=1.38u
XMfloor_sink4 vfloor vbn floor_tap3 vss sg13_hv_nmos w=1u l=8u as=0.24p ad=0.34p ps=1.38u pd=2.68u
XMpmos_diode vbp vbp vddh vddh sg13_hv_pmos w=1.5u ng=5 l=4u as=0.33p ad=0.33p ps=4u pd=4u $ 5 mirror units, long for a flat ivcm
XMfloor_diode vfloor vfloor vbp vbp sg13_hv_pmos w=0.9u ng=3 l=10u as=0.216p ad=0.216p ps=2.64u pd=2.64u $ 3 fingers, 10 um long, to set the floor level

* cascode bias
* A 0.3u/30u diode stack at 0.1 uA holds the sink's drain at 0.33 V at every corner, about 50 mV above
* the point where its current starts to fall.
XMcascode_source vbc vbp vddh vddh sg13_hv_pmos w=1.2u ng=4 l=4u as=0.318p ad=0.228p ps=3.92u pd=2.72u $ 4 mirror units
XMcascode_diode1 vbc vbc cascode_tap1 vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcascode_diode2 cascode_tap1 vbc cascode_tap2 vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcascode_diode3 cascode_tap2 vbc vss vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* replica current
XMreplica_source ivcm vbp vddh vddh sg13_hv_pmos w=3.6u ng=12 l=4u as=0.954p ad=0.684p ps=11.76u pd=8.16u $ 12 mirror units, 0.3 uA, of which the isolation gates take about a third while clocked

* anti-blooming level
* Two stacked hv diodes, so vab follows the anti-blooming device's threshold with body effect: 1.45 V at
* fast_hot, 1.62 V typical and 1.76 V at slow_cold, which holds an overexposed pd near 0.8 V at each corner.
XMab_source vab vbp vddh vddh sg13_hv_pmos w=1.2u ng=4 l=4u as=0.318p ad=0.228p ps=3.92u pd=2.72u $ 4 mirror units, 0.1 uA
XMab_diode1 vab vab ab_tap vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ source near pd's clamp level, like the pixel device
XMab_diode2 ab_tap ab_tap vss vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sets that level at one Vgs
.ends column_bias

* ramp generator: switched-capacitor integrator driving the shared ramp line
.subckt ramp_generator ramp vref iramp clk ramp_clamp ramp_reset gain vdda vss

* bias from iramp
* iramp (5 uA) is sunk by a unit NMOS mirror. Every bottom device sits behind a cascode at the fold-node
* drain voltage, so the sinks and the tail copy it within a few percent. With plain mirrors DIBL gave the
* tail 38% more than its share, and the cascode branches went dry.
XMbias nref iramp vss vss sg13_lv_nmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 units, 0.3 uA/sq, weak inversion for a 0.1 V fold node
XMbiasc iramp ncasc nref vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ same density as the output cascodes
XMbiasp pref_n iramp vss vss sg13_lv_nmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA into the PMOS reference
XMbiaspc pbias ncasc pref_n vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMpdiode pref_p pbias vdda vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tail unit
XMpdiodec pbias pcasc pref_p vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMncsrc ncasc pbias vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA for the NMOS cascode bias
XMncasc ncasc ncasc vss vss sg13_lv_nmos w=1u l=1.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 20 times the cascode density, fold nodes near 0.1 V
XMpcsnk pcasc iramp vss vss sg13_lv_nmos w=4u l=1u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2.5 uA for the PMOS cascode bias
XMpcasc pcasc pcasc vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ top sources near 0.12 V below vdda

* folded cascode
* The input common mode is the window start (0.19 V), so the input pair is PMOS. The cascode branches
* carry only 5 uA, which gives a gain near 300 with these short-channel devices. Slew is set by the 35 uA
* sinks either way. The 60 uA tail is there for gm: the OTA's input lags by the line current over gm, and
* that lag shortens each 1x packet twice as much as a 2x packet.
XMtail tail_top pbias vdda vdda sg13_lv_pmos w=4u l=1u m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 60 uA
XMtailc tail pcasc tail_top vdda sg13_lv_pmos w=16u l=1u ng=2 m=12 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ cascoded, so the tail keeps its share
XMinp fold_p level tail tail sg13_lv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u $ 100 sq, moderate inversion at 30 uA; well on its source
XMinn fold_n sum tail tail sg13_lv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
XMsinkp fold_p iramp vss vss sg13_lv_nmos w=4u l=1u m=28 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 35 uA
XMsinkn fold_n iramp vss vss sg13_lv_nmos w=4u l=1u m=28 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcasnp mirror ncasc fold_p vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 5 uA, 0.6 uA/sq
XMcasnn ramp ncasc fold_n vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMcaspp mirror pcasc top_p vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMcaspn ramp pcasc top_n vdda sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMtopp top_p mirror vdda vdda sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ weak inversion for headroom; short, so the mirror pole stays far above the slice loop crossing
XMtopn top_n mirror vdda vdda sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* reference divider
* Eight equal rhigh units from vref: the window start is 3/8 of vref and the clamp level 4/8, 64 mV above
* it at vref = 0.512 V. No switched charge returns to either tap, whose resistance is 152 and 163 kOhm.
XRtop1 vref tap1 vss rhigh w=0.5u l=25u
XRtop2 tap1 tap2 vss rhigh w=0.5u l=25u
XRtop3 tap2 tap3 vss rhigh w=0.5u l=25u
XRtop4 tap3 clamp_level vss rhigh w=0.5u l=25u
XRstep clamp_level start vss rhigh w=0.5u l=25u
XRbot1 start tap5 vss rhigh w=0.5u l=25u
XRbot2 tap5 tap6 vss rhigh w=0.5u l=25u
XRbot3 tap6 vss vss rhigh w=0.5u l=25u
XCstart start vss cap_cmim w=81.6u l=81.6u $ 10 pF, 20 uV of kT/C and a 1.5 us time constant
XCclamp clamp_level vss cap_cmim w=36.5u l=36.5u $ 2 pF
XCvref vref vss cap_cmim w=25.8u l=25.8u $ 1 pF, supplies C1 at each charge phase

* level select
XMselstart level clamp_b start vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMselclamp level clamp_i clamp_level vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* integrator
* Every capacitor is a 3 um by 3 um unit (14.0 fF), so C1/C2 is a ratio of unit counts at every corner.
* Each count C1 is charged from vref with its top plate at vss, then emptied into the summing node, so it
* takes C1 (vref + window start) from the summing node, 0.704 V x 2/704 at 1x (both units) and half that
* at 2x (unit a alone). The top plate's junctions and wire and the summing switch's channel add about 4%,
* so C2 has 735 units for 2.00 mV a count at typical.
XC2 sum ramp cap_cmim w=3u l=3u m=735
XC1a c1a_top c1a_bot cap_cmim w=3u l=3u
XC1b c1b_top c1b_bot cap_cmim w=3u l=3u
XMrefa c1a_bot ref_a vref vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgnda c1a_bot gnd_a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlowa c1a_top low_a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsuma c1a_top sum_a sum vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrefb c1b_bot ref_b vref vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgndb c1b_bot gnd_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlowb c1b_top low_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsumb c1b_top sum_b sum vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reset switch
* A T switch: while integrating, its middle is held at the window start, so the device on the summing
* node sees no drain-source voltage and leaks nothing onto C2.
XMreset1 sum reset_on reset_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMreset2 reset_mid reset_on ramp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMshunt reset_mid shunt start vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* clock phases
* charge while clk is high, transfer while it is low, so the line moves in the clock-low half and is
* nearly still when the comparators evaluate on the rising edge. The slow inverters set the gap.
XMck1n clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMck1p clkb clk vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMck2n clki clkb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMck2p clki clkb vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMph1na charge clkb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMph1nb charge transfer_d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMph1pa ph1_m clkb vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMph1pb charge transfer_d ph1_m vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMph2na transfer clki vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMph2nb transfer charge_d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMph2pa ph2_m clki vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMph2pb transfer charge_d ph2_m vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMph1bn charge_b charge vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMph1bp charge_b charge vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMph1dn charge_d charge_b vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMph1dp charge_d charge_b vdda vdda sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMph2bn transfer_b transfer vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMph2bp transfer_b transfer vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMph2dn transfer_d transfer_b vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMph2dp transfer_d transfer_b vdda vdda sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* unit gating
* Both units have the same gates in front of their switches, so their switches see the same edges and
* inject the same charge. Unit b is parked at 2x with both plates at vss; unit a is never parked.
XMg1n park_b gain vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg1p park_b gain vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMg2n park park_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMg2p park park_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMrana ref_a charge_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMranb ref_a vss vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrapa ra_m charge_b vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMrapb ref_a vss ra_m vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMsana sum_a transfer_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsanb sum_a vss vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsapa sa_m transfer_b vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMsapb sum_a vss sa_m vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgana gnd_a transfer_b ga_m vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMganb ga_m vdda vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgapa gnd_a transfer_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgapb gnd_a vdda vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlana low_a charge_b la_m vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlanb la_m vdda vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlapa low_a charge_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlapb low_a vdda vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMrbna ref_b charge_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrbnb ref_b park vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrbpa rb_m charge_b vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMrbpb ref_b park rb_m vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMsbna sum_b transfer_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsbnb sum_b park vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsbpa sb_m transfer_b vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMsbpb sum_b park sb_m vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgbna gnd_b transfer_b gb_m vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgbnb gb_m park_b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgbpa gnd_b transfer_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgbpb gnd_b park_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlbna low_b charge_b lb_m vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlbnb lb_m park_b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlbpa low_b charge_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlbpb low_b park_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* reset and level control
* The reset switch closes only after the shunt has opened, and the shunt closes only after the reset
* switch has opened, so the line is never shorted to the window start.
XMh0na hold_b ramp_clamp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMh0nb hold_b ramp_reset vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMh0pa h0_m ramp_clamp vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMh0pb hold_b ramp_reset h0_m vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMh1n hold hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMh1p hold hold_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMh2n hold_db hold vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMh2p hold_db hold vdda vdda sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMh3n hold_d hold_db vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMh3p hold_d hold_db vdda vdda sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMronna reset_on hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMronnb reset_on hold_db vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMronpa ron_m hold_b vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMronpb reset_on hold_db ron_m vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMshna shunt hold vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMshnb shunt hold_d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMshpa sh_m hold vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMshpb shunt hold_d sh_m vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMcl1n clamp_b ramp_clamp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcl1p clamp_b ramp_clamp vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMcl2n clamp_i clamp_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcl2p clamp_i clamp_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* wire loads
* The C2 array's top plates and their wiring on sum, its bottom plates (Metal5 over the substrate) on ramp.
Xw_sum sum vss cparasitic c=40f
Xw_ramp ramp vss cparasitic c=120f
Xw_start start vss cparasitic c=20f
Xw_level level vss cparasitic c=10f
Xw_clamp_level clamp_level vss cparasitic c=10f
Xw_fold_p fold_p vss cparasitic c=5f
Xw_fold_n fold_n vss cparasitic c=5f
Xw_mirror mirror vss cparasitic c=5f
Xw_tail tail vss cparasitic c=5f
Xw_c1a_top c1a_top vss cparasitic c=2f
Xw_c1b_top c1b_top vss cparasitic c=2f
Xw_c1a_bot c1a_bot vss cparasitic c=2f
Xw_c1b_bot c1b_bot vss cparasitic c=2f
Xw_reset_mid reset_mid vss cparasitic c=2f
Xw_vref vref vss cparasitic c=20f

.ends ramp_generator

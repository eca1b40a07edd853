* comparator core: coupling capacitors, clamps, vcm replica, kick-back-reduced sense amplifier, SR latch
.subckt comparator_core col ramp ivcm clk clamp out vdda vss

* coupling network
* Each unit is 8.6 um by 38.8 um, 500 fF, tall for a narrow core, and a separate instance. The gates
* sit on the top plates. 500 fF holds the gate-leakage droop at fast_hot, with the ramp parked near
* full scale, under 0.18 mV.
XCcol inp col cap_cmim w=8.6u l=38.8u
XCramp inp ramp cap_cmim w=8.6u l=38.8u
XCref1 inn vss cap_cmim w=8.6u l=38.8u
XCref2 inn vss cap_cmim w=8.6u l=38.8u

* vcm replica
* Four units of 0.4u/0.4u in series, where each input device is eight such units in parallel (one
* finger each). The pair runs at 32 times the replica current at the same unit shape, so it tracks at
* every corner, in weak inversion with a gm/I of 19 to 23 per volt.
XMr1 vcm vcm r1 vss sg13_lv_nmos w=0.4u l=0.4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMr2 r1 vcm r2 vss sg13_lv_nmos w=0.4u l=0.4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMr3 r2 vcm r3 vss sg13_lv_nmos w=0.4u l=0.4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMr4 r3 vcm vss vss sg13_lv_nmos w=0.4u l=0.4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XCvcm vcm vss cap_cmim w=4u l=4u $ 24 fF, holds vcm while the level diode is briefly cut off

* isolation gate level
* The bias current passes this diode before the replica, so ivcm sits one Vgs above vcm. The isolation
* gates are driven to that level only, which holds the pair drains near 0.2 to 0.35 V while evaluating.
XMlevel ivcm ivcm vcm vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 0.28 to 0.46 V above vcm at 0.08 uA
XChold ivcm vss cap_cmim w=6.3u l=6.3u $ 60 fF, supplies the isolation gates' charge at each rising edge

* clamps
* Plain nmos clamps: vcm sits 0.23 to 0.41 V above vss, so a gate at vdda passes it at every corner.
* A clamp pmos with its gate at vdda would see 1.68 V once an overexposed column takes inp to -0.36 V.
* At fast_hot an lv nmos with its gate at vss leaks about 90 pA once a bright column has taken inp
* near vss, so the clamp gates get their own line, kgate, which sits below vss while released.
XMcn clampb clamp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, drives two gates
XMcp clampb clamp vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdn clampd clampb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the 24 fF kick capacitor
XMdp clampd clampb vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMkpn inp kgate vcm vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, least charge and leakage
XMknn inn kgate vcm vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as on inp

* clamp gate below vss
* kgate is pulled to vdda while clamped. At release the kick capacitor takes it to about 0.1 V within
* a nanosecond, and the clock-driven pump then pulls it to -0.2 V (slow_cold) to -0.6 V (fast_hot).
* The series pmos, its gate at vss, stops one threshold above vss, so the pull-up never sees kgate.
* We use no diode limiter on kgate: it lets kgate rise again within nanoseconds whenever the pump stops.
XMkup kup clampb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u $ overrides the pump while clamped
XMkser kgate vss kup vdda sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.98u pd=1.28u
XCkick kgate clampd cap_cmim w=4u l=4u $ 24 fF, about six times the rest of kgate
XCpump pump clki cap_cmim w=3u l=3u $ 13 fF, refills kgate within a few counts
XMpa pump vss vss vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ diode, lets pump rise only to |Vtp|
XMpb kgate pump pump vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ diode, drains kgate into pump

* clock buffer
XMb1n clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small load on the shared clock line
XMb1p clkb clk vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb2n clki clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives tail and both output resets
XMb2p clki clkb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* isolation driver
XMip iso clkb ivcm vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives both isolation gates
XMin iso clkb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* sense amplifier
* Only the outputs are precharged. The clock-low discharge device holds the tail, and through the pair
* both drains, at vss while the clock is low, so the falling edge cannot pull them below ground.
XMtail tail clki vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ about 20 mV drop at 7 uA
XMrest tail clkb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, little feedthrough
XM1 dp inp tail vss sg13_lv_nmos w=3.2u l=0.4u ng=8 as=0.728p ad=0.608p ps=7.64u pd=6.24u $ 1.28 um2, 3.4 mV sigma; wide for gm/I, short for little Cgd
XM2 dn inn tail vss sg13_lv_nmos w=3.2u l=0.4u ng=8 as=0.728p ad=0.608p ps=7.64u pd=6.24u $ eight replica units, 3 uA while integrating
XMsp sp iso dp vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 0.24 um2, its Vt sets the pair's Vds
XMsn sn iso dn vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlnp latp latn sp vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.34p ps=2.38u pd=2.68u $ wide, so the sagging outputs still carry the pair current
XMlnn latn latp sn vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.34p ps=2.38u pd=2.68u
XMlpp latp latn vdda vdda sg13_lv_pmos w=1u l=0.18u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regenerates the 30 fF outputs within a few ns
XMlpn latn latp vdda vdda sg13_lv_pmos w=1u l=0.18u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Each output holds about 30 fF, half of it this MIM unit, so that the integration noise meets its
* budget. Device capacitance would grow with every resize of the latch.
XCoutp latp vss cap_cmim w=2.6u l=4u $ 16 fF
XCoutn latn vss cap_cmim w=2.6u l=4u
XMrp latp clki vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ precharge in well under 50 ns
XMrn latn clki vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffers
* Both first inverters start every evaluation in the same state, so the comparator outputs see the
* same load whatever the SR latch holds. Their low threshold ignores the common-mode sag.
XMu1n bufp latp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu1p bufp latp vdda vdda sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the threshold sits low
XMu2n bufn latn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu2p bufn latn vdda vdda sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMv1n setp bufp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMv1p setp bufp vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMv2n setn bufn vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMv2p setn bufn vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SR latch
XMs1a out setp vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, drives the counter input
XMs1b out outb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs1c out outb nand1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.98u pd=1.28u
XMs1d nand1 setp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u
XMs2a outb setn vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2b outb out vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2c outb out nand2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.98u pd=1.28u
XMs2d nand2 setn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u

.ends comparator_core

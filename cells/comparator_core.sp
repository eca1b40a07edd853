* comparator core: coupling capacitors, clamps, vcm replica, kick-back-reduced sense amplifier, SR latch
.subckt comparator_core col ramp ivcm clk clamp out vdda vss

* coupling network
* Each unit is 18.26 um square, 500 fF, and a separate instance. The gates sit on the top plates.
* 500 fF holds the gate-leakage droop at fast_hot, with the ramp parked near full scale, under 0.18 mV.
XCcol inp col cap_cmim w=18.26u l=18.26u
XCramp inp ramp cap_cmim w=18.26u l=18.26u
XCref1 inn vss cap_cmim w=18.26u l=18.26u
XCref2 inn vss cap_cmim w=18.26u l=18.26u

* vcm replica
* Twenty-four copies of the input device in series behave as one device 24 times longer, so the
* pair runs at 24 times the replica current (about 2 uA) at every corner, near threshold.
XMr1 vcm vcm r1 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.289p ps=2.08u pd=2.38u
XMr2 r1 vcm r2 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr3 r2 vcm r3 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr4 r3 vcm r4 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr5 r4 vcm r5 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr6 r5 vcm r6 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr7 r6 vcm r7 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr8 r7 vcm r8 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr9 r8 vcm r9 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr10 r9 vcm r10 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr11 r10 vcm r11 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr12 r11 vcm r12 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr13 r12 vcm r13 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr14 r13 vcm r14 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr15 r14 vcm r15 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr16 r15 vcm r16 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr17 r16 vcm r17 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr18 r17 vcm r18 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr19 r18 vcm r19 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr20 r19 vcm r20 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr21 r20 vcm r21 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr22 r21 vcm r22 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr23 r22 vcm r23 vss sg13_lv_nmos w=0.85u l=1u as=0.162p ad=0.162p ps=2.08u pd=2.08u
XMr24 r23 vcm vss vss sg13_lv_nmos w=0.85u l=1u as=0.289p ad=0.162p ps=2.38u pd=2.08u
XCvcm vcm vss cap_cmim w=4u l=4u $ 24 fF, holds vcm while the level diode is briefly cut off

* isolation gate level
* The bias current passes this diode before the replica, so ivcm sits one Vgs above vcm. The isolation
* gates are driven to that level only, which holds the pair drains near 0.2 to 0.35 V while evaluating.
XMlevel ivcm ivcm vcm vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 0.28 to 0.46 V above vcm at 0.08 uA
XChold ivcm vss cap_cmim w=6.3u l=6.3u $ 60 fF, supplies the isolation gates' charge at each rising edge

* clamps
* At fast_hot an lv nmos with its gate at vss leaks about 90 pA once a bright column has taken inp
* to within 30 mV of vss, 16 times the droop budget. The nmos halves of the clamps therefore get
* their own gate line, kgate, which sits below vss while released.
XMcn clampb clamp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, drives two gates
XMcp clampb clamp vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdn clampd clampb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the 24 fF kick capacitor
XMdp clampd clampb vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMkpn inp kgate vcm vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, least charge and leakage
XMkpp inp clampb vcm vdda sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 1 pF settles within 0.5 us at slow_cold
XMknn inn kgate vcm vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as on inp
XMknp inn clampb vcm vdda sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* clamp gate below vss
* kgate is pulled to vdda while clamped. At release the kick capacitor takes it to about 0.1 V within
* a nanosecond, and the clock-driven pump then pulls it to -0.2 V (slow_cold) to -0.65 V (fast_hot).
* Only pmos drains and MIM plates touch kgate and pump, so no junction is forward biased below vss.
XMkup kgate clampb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ overrides the pump while clamped
XCkick kgate clampd cap_cmim w=4u l=4u $ 24 fF, about eight times the rest of kgate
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
XMtail tail clki vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 10 mV drop at 4 uA
XMrest tail clkb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, little feedthrough
XM1 dp inp tail vss sg13_lv_nmos w=0.85u l=1u as=0.289p ad=0.289p ps=2.38u pd=2.38u $ 0.85 um2 for 6 mV sigma with low kick and leakage
XM2 dn inn tail vss sg13_lv_nmos w=0.85u l=1u as=0.289p ad=0.289p ps=2.38u pd=2.38u $ L = 1 um halves Cgd against L = 0.5 um
XMsp sp iso dp vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 0.24 um2, its Vt sets the pair's Vds
XMsn sn iso dn vss sg13_lv_nmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlnp latp latn sp vss sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.98u pd=1.28u $ small latch, about 8 fF on each output
XMlnn latn latp sn vss sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.98u pd=1.28u
XMlpp latp latn vdda vdda sg13_lv_pmos w=0.5u l=0.18u as=0.170p ad=0.170p ps=1.68u pd=1.68u $ stronger than the nmos, limits the common-mode sag
XMlpn latn latp vdda vdda sg13_lv_pmos w=0.5u l=0.18u as=0.170p ad=0.170p ps=1.68u pd=1.68u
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

* wire loads until drawn
Xw1 inp vss cparasitic c=3f
Xw2 inn vss cparasitic c=3f
Xw3 col vss cparasitic c=3f
Xw4 ramp vss cparasitic c=3f
Xw5 vcm vss cparasitic c=2f
Xw6 ivcm vss cparasitic c=2f
Xw7 iso vss cparasitic c=1f
Xw8 tail vss cparasitic c=1f
Xw9 dp vss cparasitic c=1f
Xw10 dn vss cparasitic c=1f
Xw11 sp vss cparasitic c=1f
Xw12 sn vss cparasitic c=1f
Xw13 latp vss cparasitic c=2f
Xw14 latn vss cparasitic c=2f
Xw15 clkb vss cparasitic c=2f
Xw16 clki vss cparasitic c=3f
Xw17 clampb vss cparasitic c=2f
Xw18 clampd vss cparasitic c=1f
Xw19 kgate vss cparasitic c=2f
Xw20 pump vss cparasitic c=1f
Xw21 out vss cparasitic c=2f
Xw22 outb vss cparasitic c=1f
Xw23 bufp vss cparasitic c=1f
Xw24 bufn vss cparasitic c=1f
Xw25 setp vss cparasitic c=1f
Xw26 setn vss cparasitic c=1f
.ends comparator_core

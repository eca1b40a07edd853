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
* finger each). The pair runs at 32 times the replica's current at the same unit shape, so it tracks
* at every corner. While clocked the isolation gates draw about a third of the 0.3 uA through ivcm,
* and each side carries 6.8 to 8.9 uA.
XMr1 vcm vcm r1 vss sg13_lv_nmos w=0.4u l=0.4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMr2 r1 vcm r2 vss sg13_lv_nmos w=0.4u l=0.4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMr3 r2 vcm r3 vss sg13_lv_nmos w=0.4u l=0.4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMr4 r3 vcm vss vss sg13_lv_nmos w=0.4u l=0.4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XCvcm vcm vss cap_cmim w=4u l=4u $ 24 fF, holds vcm while the level diode is briefly cut off

* isolation gate level
* The bias current passes this diode before the replica, so ivcm sits one Vgs above vcm. The isolation
* gates are driven to that level only, which holds the pair drains near 0.2 to 0.35 V while evaluating.
XMlevel ivcm ivcm vcm vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ about 0.3 to 0.5 V above vcm
XChold ivcm vss cap_cmim w=6.3u l=6.3u $ 60 fF, supplies the isolation gates' charge at each rising edge

* clamps
* Plain nmos clamps. vcm rests 0.27 V (fast_hot) to 0.45 V (slow_cold) above vss, and when select rises
* at count 0 the column's 1.3 V rise off its floor, passed on by C_col, lifts it by up to 0.11 V while the
* clamp on inp returns that charge. A clamp pmos with its gate at vdda would see 1.68 V once an
* overexposed column takes inp to -0.36 V.
* At fast_hot an lv nmos with its gate at vss leaks about 90 pA once a bright column has taken inp
* near vss, so the clamp gates get their own line, kgate, which sits below vss while released.
XMcn clampb clamp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, drives two gates
XMcp clampb clamp vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Each pump stroke moves kgate and, through the kick capacitor, clampd with it. We make the driver
* wide so that clampd stays within about 12 mV of its rail at fast_hot, where vdda is the lv rating.
XMdn clampd clampb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds clampd at vss under the first pump strokes
XMdp clampd clampb vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds clampd at vdda while clamped
* The clamps are 0.4 um long, as the replica's units. At 0.13 um the threshold sits higher: at slow_cold,
* with vcm lifted to 0.55 V and 0.1 V across it, a 0.15/0.13 clamp passes 20 nA where this one passes 0.78 uA.
XMkpn inp kgate vcm vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ returns inp within 15 counts at slow_cold
XMknn inn kgate vcm vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as on inp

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
* The driver's well sits on ivcm. On vdda its body effect left it barely on at fast_hot, and with vdda
* down the replica current forward-biased its source into the well.
XMip iso clkb ivcm ivcm sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ takes iso to ivcm within 1 ns
XMin iso clkb vss vss sg13_lv_nmos w=0.15u l=1.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, so iso falls after the precharge has reached the latch sources

* sense amplifier
* Only the outputs are precharged. The clock-low discharge device holds the tail, and through the pair
* both drains, at vss while the clock is low, so the falling edge cannot pull them below ground.
XMtail tail clki vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ stiff, so the drains' charge at the edge barely lifts the tail
XMrest tail clkb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, little feedthrough
XM1 dp inp tail vss sg13_lv_nmos w=3.2u l=0.4u ng=8 as=0.728p ad=0.608p ps=7.64u pd=6.24u $ 1.28 um2, 3.4 mV sigma; no wider, since its gate charge is the kick-back
XM2 dn inn tail vss sg13_lv_nmos w=3.2u l=0.4u ng=8 as=0.728p ad=0.608p ps=7.64u pd=6.24u $ eight replica units
XMsp sp iso dp vss sg13_lv_nmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ its Vt sets the pair's Vds; wide, for little noise of its own
XMsn sn iso dn vss sg13_lv_nmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMlnp latp latn sp vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.68p ps=4.38u pd=4.68u $ wide, so the sagging outputs still carry the pair current
XMlnn latn latp sn vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.68p ps=4.38u pd=4.68u
XMlpp latp latn vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regenerates the outputs within a few ns
XMlpn latn latp vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Each output holds this 24 fF MIM unit beside its devices, so that the integration noise meets its
* budget. Device capacitance would grow with every resize of the latch.
XCoutp latp vss cap_cmim w=2.6u l=6u $ 24 fF
XCoutn latn vss cap_cmim w=2.6u l=6u
XMrp latp clki vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ precharge in well under 50 ns
XMrn latn clki vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffers
* Both first inverters start every evaluation in the same state, so the comparator outputs see the
* same load whatever the SR latch holds. Their low threshold ignores the common-mode sag.
XMu1n bufp latp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu1p bufp latp vdda vdda sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the threshold sits below the outputs' common-mode sag
XMu2n bufn latn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu2p bufn latn vdda vdda sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SR latch
* Cross-coupled inverters, set and reset by NMOS pull-downs from the buffered outputs. An NMOS twice
* the width of the PMOS it overrides wins at every process skew, and no node floats between series devices.
XMset outb bufp vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ a falling latp sets out
XMreset out bufn vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ a falling latn clears out
XMs1p out outb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the counter input
XMs1n out outb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs2p outb out vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2n outb out vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends comparator_core

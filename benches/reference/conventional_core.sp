* conventional sense-amplifier comparator with the coupling network, clamps, replica and SR latch of comparator_core
.subckt conventional_core col ramp ivcm clk clamp out vdda vss

* coupling network
XCcol inp col cap_cmim w=8.6u l=38.8u
XCramp inp ramp cap_cmim w=8.6u l=38.8u
XCref1 inn vss cap_cmim w=8.6u l=38.8u
XCref2 inn vss cap_cmim w=8.6u l=38.8u

* vcm replica
XMr1 vcm vcm r1 vss sg13_lv_nmos w=0.4u l=0.4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMr2 r1 vcm r2 vss sg13_lv_nmos w=0.4u l=0.4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMr3 r2 vcm r3 vss sg13_lv_nmos w=0.4u l=0.4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMr4 r3 vcm vss vss sg13_lv_nmos w=0.4u l=0.4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XCvcm vcm vss cap_cmim w=4u l=4u

* level diode and its capacitor, kept so that vcm matches comparator_core
XMlevel ivcm ivcm vcm vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XChold ivcm vss cap_cmim w=6.3u l=6.3u

* clamps
XMcn clampb clamp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMcp clampb clamp vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdn clampd clampb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdp clampd clampb vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMkpn inp kgate vcm vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMknn inn kgate vcm vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* clamp gate below vss
XMkup kup clampb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.98u
XMkser kgate vss kup vdda sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.98u pd=1.28u
XCkick kgate clampd cap_cmim w=4u l=4u
XCpump pump clki cap_cmim w=3u l=3u
XMpa pump vss vss vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpb kgate pump pump vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* clock buffer
XMb1n clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb1p clkb clk vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb2n clki clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb2p clki clkb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sense amplifier
* The pair drains and the tail are precharged to vdda while the clock is low, and the latch nmos
* sources are the pair drains themselves.
XMtail tail clki vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMpt tail clki vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1 dp inp tail vss sg13_lv_nmos w=3.2u l=0.4u ng=8 as=0.728p ad=0.608p ps=7.64u pd=6.24u
XM2 dn inn tail vss sg13_lv_nmos w=3.2u l=0.4u ng=8 as=0.728p ad=0.608p ps=7.64u pd=6.24u
XMpdp dp clki vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpdn dn clki vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlnp latp latn dp vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.68p ps=4.38u pd=4.68u
XMlnn latn latp dn vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.68p ps=4.38u pd=4.68u
XMlpp latp latn vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlpn latn latp vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCoutp latp vss cap_cmim w=2.6u l=6u
XCoutn latn vss cap_cmim w=2.6u l=6u
XMrp latp clki vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrn latn clki vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffers
XMu1n bufp latp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu1p bufp latp vdda vdda sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMu2n bufn latn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu2p bufn latn vdda vdda sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SR latch
XMset outb bufp vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMreset out bufn vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs1p out outb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs1n out outb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMs2p outb out vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2n outb out vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads until drawn
Xw1 inp vss cparasitic c=3f
Xw2 inn vss cparasitic c=3f
Xw3 col vss cparasitic c=3f
Xw4 ramp vss cparasitic c=3f
Xw5 vcm vss cparasitic c=2f
Xw6 ivcm vss cparasitic c=2f
Xw8 tail vss cparasitic c=1f
Xw9 dp vss cparasitic c=1f
Xw10 dn vss cparasitic c=1f
Xw13 latp vss cparasitic c=2f
Xw14 latn vss cparasitic c=2f
Xw15 clkb vss cparasitic c=2f
Xw16 clki vss cparasitic c=3f
Xw17 clampb vss cparasitic c=1f
Xw17b clampd vss cparasitic c=1f
Xw17c kgate vss cparasitic c=2f
Xw17e kup vss cparasitic c=1f
Xw17d pump vss cparasitic c=1f
Xw18 out vss cparasitic c=2f
Xw19 outb vss cparasitic c=1f
Xw20 bufp vss cparasitic c=1f
Xw21 bufn vss cparasitic c=1f
.ends conventional_core

* column load with floor
.subckt column_load col vbn vbc vfloor vddh vss

* cascoded 2 uA sink
XMsink tail vbn vss vss sg13_hv_nmos w=4u ng=4 l=8u as=1.06p ad=0.76p ps=8.12u pd=5.52u $ 4 reference units, long for low noise
XMcascode col vbc tail vss sg13_hv_nmos w=4u ng=4 l=1u as=1.06p ad=0.76p ps=8.12u pd=5.52u $ W/L 4 for a small saturation voltage

* column floor
XMfloor vddh vfloor col vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ W/L 1 turns on sharply below the swing
.ends column_load

* column load with floor
.subckt column_load col vbn vbc vfloor floor_raise vddh vss

* cascoded 2 uA sink
XMsink tail vbn vss vss sg13_hv_nmos w=4u ng=4 l=8u as=1.06p ad=0.76p ps=8.12u pd=5.52u $ 4 reference units, long for low noise
XMcascode col vbc tail vss sg13_hv_nmos w=4u ng=4 l=1u as=1.06p ad=0.76p ps=8.12u pd=5.52u $ W/L 4 for a small saturation voltage

* column floor
XMfloor vddh vfloor col vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ W/L 1 turns on sharply below the swing

* anti-eclipse floor
* A copy of the pixel follower, so at the load current its gate-source drop equals the follower's at every
* corner. With floor_raise at vrst - 0.3 V during counts 10 to 19 it holds the column 0.27 V below the dark
* level, which is what the clamp samples when a bright pixel has emptied before count 20. At a dark level
* it stays 0.3 V under its own threshold and carries a few nA, which moves the column by under 1 mV.
XMeclipse vddh floor_raise col vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ the follower's W/L
.ends column_load

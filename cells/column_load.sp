* column load with floor
.subckt column_load col vbn vbc vfloor floor_raise vddh vss

* cascoded 2 uA sink
XMsink tail vbn vss vss sg13_hv_nmos w=4u ng=4 l=8u as=1.06p ad=0.76p ps=8.12u pd=5.52u $ 4 reference units, long for low noise
XMcascode col vbc tail vss sg13_hv_nmos w=4u ng=4 l=1u as=1.06p ad=0.76p ps=8.12u pd=5.52u $ W/L 4 for a small saturation voltage

* column floor
XMfloor vddh vfloor col vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ W/L 1 turns on sharply below the swing

* anti-eclipse floor
* A copy of the pixel follower, so at the load current its gate-source drop equals the follower's at every
* corner. With floor_raise at vrst - 0.4 V during counts 10 to 17 it holds the column about 0.33 V below the
* dark level when a bright pixel has emptied. floor_raise falls a count before the clamp samples at count 19,
* so that its step is over by the release; in that count such a column sags only part of the way to its
* floor. At a dark level its gate sits 0.4 V below the follower's, so it does not lift a dark column (at
* vrst - 0.3 V the lift was 1.1 mV at tt, 1.32 V, 3.6 V, 70 C and moved the reset trip with ibias).
XMeclipse vddh floor_raise col vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ the follower's W/L
.ends column_load

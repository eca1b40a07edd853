* 3T pixel with hard reset
.subckt pixel3t pd col rst_n sel vrst vab vddh vss

* hard reset
* Kept at minimum size. Its channel charge lifts pd about 55 mV above vddh at release, and since its gate
* is only at vddh, pd then leaks back down (13 mV at the column between the dark decisions at fast_hot).
* A longer channel leaks less but lifts pd further, which brings that drift to the typical corner.
XMreset pd rst_n vrst vrst sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* anti-blooming
XMantibloom vddh vab pd vss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ first cut

* follower and select
XMfollower vddh pd follower vss sg13_hv_nmos w=0.5u l=1u as=0.1p ad=0.17p ps=0.88u pd=1.68u $ W/L 0.5, so col sits at 1.7 V when slow and cold
XMselect follower sel col vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.38p ps=4.68u pd=2.38u $ 9x the follower's W/L keeps it in triode at dark
.ends pixel3t

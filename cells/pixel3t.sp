* 3T pixel with hard reset and anti-blooming
.subckt pixel3t pd col rst_n sel vrst vab vddh vss

* hard reset
* Source and well on vrst, 0.2 V under the gate's high level, so the released device stays off with pd
* as its source. With rst_n rising over 20 ns its charge lifts pd 29 to 32 mV above vrst (a 1 ns edge
* lifted a 0.4 um device 52 to 59 mV). L = 0.8 um quarters the leakage of 0.4 um at fast_hot, which
* holds the dark drift to 0.19 mV and this device's share of the chain noise to 0.08 mV at fast_hot.
XMreset pd rst_n vrst vrst sg13_hv_pmos w=0.3u l=0.8u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* anti-blooming
* Drain on vrst rather than vddh, so pd can never be pulled above the reset device's well, whatever
* order the rails come up in. Gate at vab: 30 nA holds pd at 0.77 to 0.89 V, and it is off (under 2 fA)
* from about 1.4 V up.
XMantibloom vrst vab pd vss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* follower and select
XMfollower vddh pd follower vss sg13_hv_nmos w=0.5u l=1u as=0.1p ad=0.17p ps=0.88u pd=1.68u $ W/L 0.5, so col sits at 1.6 V when slow and cold
XMselect follower sel col vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.38p ps=4.68u pd=2.38u $ 9x the follower's W/L keeps it in triode at dark
.ends pixel3t

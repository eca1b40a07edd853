* column channel with its wire load
.subckt column pd rst_n sel floor_raise ibias ramp clk clamp out vrst vddh vdda vss
Xpixel pd col rst_n sel vrst vab vddh vss pixel3t
Xbias ibias vbn vbc vfloor vab ivcm vddh vss column_bias
Xload col vbn vbc vfloor floor_raise vddh vss column_load
Xcore col ramp ivcm clk clamp out vdda vss comparator_core

* 320-row column line
Xwire col vss cparasitic c=1p

* anti-blooming line, 320 pixel gates and the wire
Xab_line vab vss cparasitic c=0.3p
.ends column

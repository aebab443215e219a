* Two-level CML latch

.subckt div_latch vcc vss tail dp dn cp cn qp qn lr=3.8u
* Load, 264 ohm/sq rppd: w=2u l=3.8u is 500 ohm (0.3 V at 600 uA), l=5.7u is 750 ohm (0.3 V at 400 uA)
XR1 vcc qn vss rppd w=2u l={lr}
XR2 vcc qp vss rppd w=2u l={lr}

* Data pair, driven straight from the previous latch so its off device sees only Vbe
Xq1 qn dp ed vss npn13G2 Nx=1
Xq2 qp dn ed vss npn13G2 Nx=1

* Hold pair
Xq3 qn qp eh vss npn13G2 Nx=1
Xq4 qp qn eh vss npn13G2 Nx=1

* Clock pair. Nx=1 everywhere, since 400 to 600 uA is well below the 2 mA peak-fT current
* and the smallest device gives the least capacitance
Xq5 ed cp tail vss npn13G2 Nx=1
Xq6 eh cn tail vss npn13G2 Nx=1
.ends div_latch

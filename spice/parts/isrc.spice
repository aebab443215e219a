* Unit current source

.subckt isrc out vb vss
* 100 uA at Vbe 0.79 V (tt), 0.1 V across the emitter resistor
Xq1 out vb e vss npn13G2 Nx=1
* rppd 256 ohm/sq plus 80 ohm of heads, w=1u l=3.6u gives 1.0 k
XR1 e vss vss rppd w=1u l=3.6u
.ends isrc

* DCO fine DAC unit source

.subckt dco_unit out vb vss on
* 22 uA at tt. Every weight of the fine DAC is a count of these cells, so they must stay identical
Xq1 out vb e vss npn13G2 Nx=1
XR1 e s vss rppd w=1u l=20u
XM1 s on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends dco_unit

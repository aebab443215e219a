* DCO fine tail-current DAC

.subckt dco_dac out vb vss fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
* Bit 9 is one isrc unit with its emitter resistor switched to ground
Xs9 out vb e9 isrc

* Bits 8 to 0 halve the current at each step. Each resistor also carries the drop in Vbe at the lower
* density (VT ln 2 a bit), and the rhigh lengths were set 12 % short of sheet value from a DC sweep at tt
Xq8 out vb n8 vss npn13G2 Nx=1
XR8 n8 e8 vss rppd w=0.5u l=4.4u
Xq7 out vb n7 vss npn13G2 Nx=1
XR7 n7 e7 vss rppd w=0.5u l=10.55u
Xq6 out vb n6 vss npn13G2 Nx=1
XR6 n6 e6 vss rppd w=0.5u l=24.4u
Xq5 out vb n5 vss npn13G2 Nx=1
XR5 n5 e5 vss rhigh w=0.5u l=9u
Xq4 out vb n4 vss npn13G2 Nx=1
XR4 n4 e4 vss rhigh w=0.5u l=19.9u
Xq3 out vb n3 vss npn13G2 Nx=1
XR3 n3 e3 vss rhigh w=0.5u l=44.5u
Xq2 out vb n2 vss npn13G2 Nx=1
XR2 n2 e2 vss rhigh w=0.5u l=96.5u
Xq1 out vb n1 vss npn13G2 Nx=1
XR1 n1 e1 vss rhigh w=0.5u l=208u
Xq0 out vb n0 vss npn13G2 Nx=1
XR0 n0 e0 vss rhigh w=0.5u l=448u

* Switches, width scaled with current so every bit loses the same share to Ron
XM9 e9 fine9 vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM8 e8 fine8 vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM7 e7 fine7 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM6 e6 fine6 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM5 e5 fine5 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM4 e4 fine4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM3 e3 fine3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM2 e2 fine2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM1 e1 fine1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM0 e0 fine0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Wire load
XW1 out vss cparasitic c=8f
.ends dco_dac

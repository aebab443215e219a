* TDC delay stage

.subckt tdc_stage in mid out vdd vss
* Kit inverter sizes, 0.34 um diffusion ends
XN1 mid in vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XP1 mid in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XN2 out mid vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XP2 out mid vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u

* Wires
XW1 mid vss cparasitic c=1f
XW2 out vss cparasitic c=2f
.ends tdc_stage

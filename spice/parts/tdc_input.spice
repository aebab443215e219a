* TDC input stage

.subckt tdc_input in mid out vdd vss
* Kit inverter into a double one, because the output drives both delay lines and two samplers
XN1 mid in vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XP1 mid in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XN2 out mid vss vss sg13_lv_nmos w=1.48u l=0.13u ad=0.5032p as=0.5032p pd=3.64u ps=3.64u
XP2 out mid vdd vdd sg13_lv_pmos w=2.24u l=0.13u ad=0.7616p as=0.7616p pd=5.16u ps=5.16u

* Wires
XW1 mid vss cparasitic c=1f
XW2 out vss cparasitic c=5f
.ends tdc_input

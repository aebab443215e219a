* CML to CMOS level converter

.subckt div_level vdd vss inp inn nbias out
* NMOS pair with mirror load, 2u for gm near 1.5 mS at 100 uA a side. The pair needs a common mode
* of Vgs plus the tail's Vds, about 0.65 V at ss_cold, which the 0.7 V tap just clears.
XM1 mir inp ns vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2 amp inn ns vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM3 mir mir vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM4 amp mir vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Tail, twice the 2u/0.26u bias reference, so 200 uA
XM5 ns nbias vss vss sg13_lv_nmos w=4u l=0.26u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Output inverters. The first has a low threshold to keep the phase duty at or above 50 % in the slow corners,
* and the second is sized for the pass gate, two select stacks and about 11 fF of wire
XM7 mid amp vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM8 mid amp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM9 out mid vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM10 out mid vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.7u ps=10.7u
.ends div_level

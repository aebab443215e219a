* Phase multiplexer and glitch filter

.subckt div_mux vdd vss ph0 ph1 ph2 ph3 sel0 sel1 sel2 sel3 f4
* Select inverters for the PMOS halves, with a strong pull-up because the old gate is off only once selb rises.
* The 3u pull-down turns the new gate's PMOS half on 66 ps before its window closes at ss_cold and 3.1 GHz
* (78 ps at ss_hot, where 1u left 52 ps).
XMi0 selb0 sel0 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMi1 selb0 sel0 vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMi2 selb1 sel1 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMi3 selb1 sel1 vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMi4 selb2 sel2 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMi5 selb2 sel2 vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMi6 selb3 sel3 vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMi7 selb3 sel3 vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* Pass gates, 1u and 2u, about 2 k in parallel against 20 fF on mux
XMn0 ph0 sel0 mux vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp0 ph0 selb0 mux vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMn1 ph1 sel1 mux vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp1 ph1 selb1 mux vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMn2 ph2 sel2 mux vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp2 ph2 selb2 mux vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMn3 ph3 sel3 mux vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp3 ph3 selb3 mux vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Delayed copy of the multiplexer output, two small inverters of about 45 ps each at tt
XMd0 d1 mux vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u
XMd1 d1 mux vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.381p as=0.381p pd=2.92u ps=2.92u
XMd2 late d1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd3 late d1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* Muller element, so a pulse shorter than the delay line never reaches f4. 2u and 3u stacks drive
* the output driver's 18 fF of gate.
XMc0 z mux nc vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMc1 nc late vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMc2 z mux pc vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMc3 pc late vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* Output driver for three TSPC clocks, a kit inverter and about 12 fF of wire
XMo0 f4 z vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMo1 f4 z vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.7u ps=12.7u

* Keeper, weak feedback through long devices
XMk0 z f4 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMk1 z f4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends div_mux

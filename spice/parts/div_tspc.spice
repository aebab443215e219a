* TSPC flip-flop with load enable

.subckt div_tspc vdd vss ck d en q qb
* Input stage, a NAND of d and en, so en low loads a zero. 1u devices settle each stage in about
* 40 ps at tt, well inside the 210 ps half period of f4 at 4.7 GHz.
XM1 x ck p1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM2 p1 d vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM3 p1 en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM4 x d n1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM5 n1 en vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Precharged stage
XM6 y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM7 y x n2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM8 n2 ck vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Output stage
XM9 qb y vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM10 qb ck n3 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM11 n3 y vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Output inverter, sized for a kit buffer, two gate inputs and 10 fF of wire
XM12 q qb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM13 q qb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Wire loads
XW1 x vss cparasitic c=1f
XW2 y vss cparasitic c=1f
XW3 qb vss cparasitic c=2f
.ends div_tspc

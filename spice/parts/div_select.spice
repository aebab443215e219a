* One-hot select bit

.subckt div_select vdd vss ck ckprev selprev move anext force_set force_clear_b a sel
* Set stack, open only while ck and the previous phase are both high, which is the glitch-free window.
* Four 4u devices in series act as one 1u device against about 25 fF on a.
XM1 a ck n1 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2 n1 ckprev n2 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM3 n2 selprev n3 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM4 n3 move vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Clear, held while the next bit is set. 5u pulls a up in about 50 ps at tt against the keeper.
XM5 a anext vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.7u ps=10.7u

* Keeper, long devices so that both the stack and the clear win
XM6 a sel vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM7 a sel vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* Start-up forcing from sync
XM8 a force_set vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM9 a force_clear_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Pass-gate driver for about 25 fF on sel. The 3u pull-down clears the old gate fast, and the 1.5u
* pull-up holds the new gate's opening past 60 ps at ff_cold.
XM10 sel a vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM11 sel a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* Wire loads
XW1 a vss cparasitic c=3f
XW2 n1 vss cparasitic c=1f
.ends div_select

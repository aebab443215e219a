* DCO coarse capacitor bank

.subckt dco_bank node vss on0 on1 on2 on3
* Binary cap_cmim at 1.5 fF/um2, 9.75 fF for the unit, so that all four bits double the node capacitance
XC0 node d0 cap_cmim w=2.55u l=2.55u
XC1 node d1 cap_cmim w=3.61u l=3.61u
XC2 node d2 cap_cmim w=5.1u l=5.1u
XC3 node d3 cap_cmim w=7.21u l=7.21u

* Switches scaled with their caps, Ron C about 4 ps against a 270 ps period
XM0 d0 on0 vss vss sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XM1 d1 on1 vss vss sg13_lv_nmos w=3.2u l=0.13u ad=1.088p as=1.088p pd=7.08u ps=7.08u
XM2 d2 on2 vss vss sg13_lv_nmos w=6.4u l=0.13u ad=2.176p as=2.176p pd=13.48u ps=13.48u
XM3 d3 on3 vss vss sg13_lv_nmos w=12.8u l=0.13u ad=4.352p as=4.352p pd=26.28u ps=26.28u

* Hold open drains at ground. 54 k is ten times the reactance of the unit cap at 3 GHz
XR0 d0 vss vss rhigh w=0.5u l=20u
XR1 d1 vss vss rhigh w=0.5u l=20u
XR2 d2 vss vss rhigh w=0.5u l=20u
XR3 d3 vss vss rhigh w=0.5u l=20u

* Wire loads
XW0 d0 vss cparasitic c=1f
XW1 d1 vss cparasitic c=1f
XW2 d2 vss cparasitic c=2f
XW3 d3 vss cparasitic c=3f
.ends dco_bank

* Divider counter and phase select

.include parts/div_select.spice
.include parts/div_tspc.spice

.subckt div_counter vdd vss ph0 ph1 ph2 ph3 f4 m0 m1 sync sel0 sel1 sel2 sel3 div div_half
* Select bits, each clocked by its own phase. A move from position p is pending while req differs from
* the parity of p, because every move toggles the acknowledge and advances the position by one.
Xb0 vdd vss ph0 ph3 sel3 reqb a1 sync vdd a0 sel0 div_select
Xb1 vdd vss ph1 ph0 sel0 req a2 vss syncb a1 sel1 div_select
Xb2 vdd vss ph2 ph1 sel1 reqb a3 vss syncb a2 sel2 div_select
Xb3 vdd vss ph3 ph2 sel2 req a0 vss syncb a3 sel3 div_select

* Divide-by-4 Johnson pair on f4, held at zero by sync. The fed-back bits come through static
* inverters because a TSPC output node floats while its clock is low.
Xt0 vdd vss f4 q1n syncb q0 q0b div_tspc
Xt1 vdd vss f4 q0 syncb q1 q1b div_tspc
Xi5 q1n q1 vdd vss sg13g2_inv_1

* Output buffer for the TDC input and the logic
Xbd div q1 vdd vss sg13g2_buf_2

* Halved output, toggled on the rising div edge
Xt2 vdd vss div halfn syncb div_half halfb div_tspc
Xi6 halfn div_half vdd vss sg13g2_inv_1

* Clocks and resets of the slow logic
Xi1 syncb sync vdd vss sg13g2_inv_1
Xi2 f4b f4 vdd vss sg13g2_inv_1

* Ratio register, loaded as div falls, half a period after the reference edge in lock
Xi3 divb div vdd vss sg13g2_inv_1
Xr0 r0 r0b divb m0 syncb vdd vss sg13g2_dfrbp_1
Xr1 r1 r1b divb m1 syncb vdd vss sg13g2_dfrbp_1

* Move enable for the coming f4 period, decoded from the state it leaves: 10 asks M >= 1, 11 asks M >= 2,
* 01 asks M = 3. A TSPC stage takes it on the rising f4 edge because a kit flip-flop leaves too little
* of the half period for the request at 3.1 GHz.
Xg1 ge1 r0 r1 vdd vss sg13g2_or2_1
Xg3 ge3 r0 r1 vdd vss sg13g2_and2_1
Xmx2 move_next vss ge1 ge3 r1 q0 q1 vdd vss sg13g2_mux4_1
Xt3 vdd vss f4 move_next syncb enr enrb div_tspc

* Move request, toggled on the falling f4 edge. It is a TSPC stage because it must settle about 3T after
* that edge, less the filter delay, and a kit flip-flop takes 0.4 ns at ss_hot.
Xx reqd req enr vdd vss sg13g2_xor2_1
Xt4 vdd vss f4b reqd syncb req reqq div_tspc
Xi4 reqb req vdd vss sg13g2_inv_2

* Wire loads
XW1 sel0 vss cparasitic c=10f
XW2 sel1 vss cparasitic c=10f
XW3 sel2 vss cparasitic c=10f
XW4 sel3 vss cparasitic c=10f
XW5 req vss cparasitic c=5f
XW6 reqb vss cparasitic c=5f
XW7 q0 vss cparasitic c=3f
XW8 q1 vss cparasitic c=4f
XW9 div_half vss cparasitic c=5f
XW10 f4b vss cparasitic c=3f
XW11 div vss cparasitic c=5f
* Wire from the drawn front end's phase and f4 pins to the flip-flops
XW12 ph0 vss cparasitic c=8f
XW13 ph1 vss cparasitic c=8f
XW14 ph2 vss cparasitic c=8f
XW15 ph3 vss cparasitic c=8f
XW16 f4 vss cparasitic c=10f
.ends div_counter

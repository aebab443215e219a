* TDC sense-amplifier flip-flop

.subckt tdc_saff clk d db q vdd vss
* Tail at 1.5 times the input pair, so the pair and not the tail sets the decision
XN1 tail clk vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* Input pair, about 1.5 fF on each buffer output
XN2 xa d tail vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN3 xb db tail vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Regenerative pair, kit inverter NMOS and a weaker PMOS so that it resolves on the discharge
XN4 na nb xa vss sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XN5 nb na xb vss sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XP1 na nb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XP2 nb na vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* Keep both regenerative sources grounded. Without it, data that turns round during the decision leaves
* one source floating and the outputs half way for over a nanosecond at ss_cold.
XN6 xa vdd xb vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Precharge, small to keep the clock load down (3.3 ns to restore a few fF)
XP3 na clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XP4 nb clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XP5 xa clk vdd vdd sg13_lv_pmos w=0.22u l=0.13u ad=0.0748p as=0.0748p pd=1.12u ps=1.12u
XP6 xb clk vdd vdd sg13_lv_pmos w=0.22u l=0.13u ad=0.0748p as=0.0748p pd=1.12u ps=1.12u

* Set-reset latch, holds the result while the clock is low
Xg1 qb na q vdd vss sg13g2_nand2_1
Xg2 q nb qb vdd vss sg13g2_nand2_1

* Wires
XW1 tail vss cparasitic c=0.5f
XW2 xa vss cparasitic c=0.3f
XW3 xb vss cparasitic c=0.3f
XW4 na vss cparasitic c=0.8f
XW5 nb vss cparasitic c=0.8f
XW6 qb vss cparasitic c=0.8f
XW7 q vss cparasitic c=1f
.ends tdc_saff

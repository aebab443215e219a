* TDC tap sampler

.subckt tdc_sampler clk data q vdd vss
* Clock buffer, half kit size into kit size for the flip-flop clock
XN1 clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP1 clkb clk vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
XN2 clkl clkb vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XP2 clkl clkb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u

* Data buffer with the same input, so both chains carry equal loads.
* It also keeps the flip-flop off the chain: a fired input pair loads its gate more and slowed a directly
* connected chain by 9 ps a stage.
XN3 datab data vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP3 datab data vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
XN4 datal datab vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP4 datal datab vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u

* Wires
XW1 clkb vss cparasitic c=0.5f
XW2 clkl vss cparasitic c=0.5f
XW3 datab vss cparasitic c=0.5f
XW4 datal vss cparasitic c=0.5f

* Flip-flop
Xff clkl datal datab q vdd vss tdc_saff
.ends tdc_sampler

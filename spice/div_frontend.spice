* Divider front end

.include parts/isrc.spice
.include parts/div_latch.spice
.include parts/div_level.spice
.include parts/div_mux.spice

.subckt div_frontend vcc vdd vss vb inp inn sel0 sel1 sel2 sel3 ph0 ph1 ph2 ph3 f4
* First divide-by-2, 600 uA a latch into 500 ohm for 0.3 V up to 4.7 GHz
Xm1 vcc vss t1 h1n h1p inp inn g1p g1n div_latch lr=3.8u
Xs1 vcc vss t2 g1p g1n inn inp h1p h1n div_latch lr=3.8u
Xu1 t1 vb vss isrc
Xu2 t1 vb vss isrc
Xu3 t1 vb vss isrc
Xu4 t1 vb vss isrc
Xu5 t1 vb vss isrc
Xu6 t1 vb vss isrc
Xu7 t2 vb vss isrc
Xu8 t2 vb vss isrc
Xu9 t2 vb vss isrc
Xu10 t2 vb vss isrc
Xu11 t2 vb vss isrc
Xu12 t2 vb vss isrc

* Followers to the second clock pair, 400 uA each to slew 50 fF by 0.3 V in 40 ps
Xq1 vcc h1p c2p vss npn13G2 Nx=1
Xq2 vcc h1n c2n vss npn13G2 Nx=1

* Follower current, through 600 ohm (0.24 V at 400 uA) because the sources alone would see 1.65 V of
* Vce at ff_cold
XR10 c2p c2ps vss rppd w=2u l=4.5u
XR11 c2n c2ns vss rppd w=2u l=4.5u
Xu13 c2ps vb vss isrc
Xu14 c2ps vb vss isrc
Xu15 c2ps vb vss isrc
Xu16 c2ps vb vss isrc
Xu17 c2ns vb vss isrc
Xu18 c2ns vb vss isrc
Xu19 c2ns vb vss isrc
Xu20 c2ns vb vss isrc

* Second divide-by-2, 400 uA a latch into 750 ohm, master gives I and slave gives Q
Xm2 vcc vss t3 qn qp c2p c2n ip in div_latch lr=5.7u
Xs2 vcc vss t4 ip in c2n c2p qp qn div_latch lr=5.7u
Xu21 t3 vb vss isrc
Xu22 t3 vb vss isrc
Xu23 t3 vb vss isrc
Xu24 t3 vb vss isrc
Xu25 t4 vb vss isrc
Xu26 t4 vb vss isrc
Xu27 t4 vb vss isrc
Xu28 t4 vb vss isrc

* Level shift, one follower and a 6.45 k over 8.55 k divider (100 uA) per output. The tap sits near
* 0.57 (vcc - 0.15 - Vbe), 0.7 V at ss_cold and 0.86 V at ss_hot, above the NMOS pair's least common mode
Xq3 vcc ip fip vss npn13G2 Nx=1
Xq4 vcc in fin vss npn13G2 Nx=1
Xq5 vcc qp fqp vss npn13G2 Nx=1
Xq6 vcc qn fqn vss npn13G2 Nx=1
XR1 fip lip vss rppd w=0.5u l=12.2u
XR2 lip vss vss rppd w=0.5u l=16.2u
XR3 fin lin vss rppd w=0.5u l=12.2u
XR4 lin vss vss rppd w=0.5u l=16.2u
XR5 fqp lqp vss rppd w=0.5u l=12.2u
XR6 lqp vss vss rppd w=0.5u l=16.2u
XR7 fqn lqn vss rppd w=0.5u l=12.2u
XR8 lqn vss vss rppd w=0.5u l=16.2u

* Speed-up capacitors, 32 fF for a flat divider against the drawn tap load of about 24 fF (two converter
* gates, 12 to 14 fF of wire and twice the 4.7 fF to the opposite tap)
XC1 fip lip cap_cmim w=4.6u l=4.6u
XC2 fin lin cap_cmim w=4.6u l=4.6u
XC3 fqp lqp cap_cmim w=4.6u l=4.6u
XC4 fqn lqn cap_cmim w=4.6u l=4.6u

* Tail bias of the converters, about 100 uA from (vdd - 0.6 V) over 6.2 k
XR9 vdd nbias vss rppd w=0.5u l=12u
XM1 nbias nbias vss vss sg13_lv_nmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Level converters
Xl0 vdd vss lip lin nbias ph0 div_level
Xl1 vdd vss lqp lqn nbias ph1 div_level
Xl2 vdd vss lin lip nbias ph2 div_level
Xl3 vdd vss lqn lqp nbias ph3 div_level

* Multiplexer and glitch filter
Xmux vdd vss ph0 ph1 ph2 ph3 sel0 sel1 sel2 sel3 f4 div_mux
.ends div_frontend

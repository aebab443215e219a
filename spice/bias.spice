* Bias cell

.include parts/isrc.spice

* The cell runs from vdd alone. A diode at vb (0.80 to 0.95 V) fed from vcc would put more than the
* rating across any single feed device once standby grounds vb, so vcc is a port only for the interface.
* A block that merges k units into one device uses npn13G2 Nx=k over rppd w=k*1u l=3.6u.

.subckt bias vcc vdd vss standby vb_dco vb_div vb_drv

* Standby inverter
* minimum devices, it drives only gates
XMi1 standby_n standby vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMi2 standby_n standby vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XW1 standby_n vss cparasitic c=2f

* PTAT core, 50 uA a side
* Q2 has eight times the instances of Q1, so the emitter resistors carry VT ln 8 (54 mV at tt).
* rsil rises with temperature nearly as fast as VT, which holds the current flat.
* The kit draws one area factor per instance, so both sides are split to average it.
XQ1a core_a core_a vss vss npn13G2 Nx=1
XQ1b core_a core_a vss vss npn13G2 Nx=1
XQ2a core_b core_a core_e vss npn13G2 Nx=1
XQ2b core_b core_a core_e vss npn13G2 Nx=1
XQ2c core_b core_a core_e vss npn13G2 Nx=1
XQ2d core_b core_a core_e vss npn13G2 Nx=1
XQ2e core_b core_a core_e vss npn13G2 Nx=1
XQ2f core_b core_a core_e vss npn13G2 Nx=1
XQ2g core_b core_a core_e vss npn13G2 Nx=1
XQ2h core_b core_a core_e vss npn13G2 Nx=1
XQ2i core_b core_a core_e vss npn13G2 Nx=1
XQ2j core_b core_a core_e vss npn13G2 Nx=1
XQ2k core_b core_a core_e vss npn13G2 Nx=1
XQ2l core_b core_a core_e vss npn13G2 Nx=1
XQ2m core_b core_a core_e vss npn13G2 Nx=1
XQ2n core_b core_a core_e vss npn13G2 Nx=1
XQ2o core_b core_a core_e vss npn13G2 Nx=1
XQ2p core_b core_a core_e vss npn13G2 Nx=1
* 54 mV / 50 uA = 1.07 k in all, rsil 6.9 ohm/sq
XRp core_e core_f vss rsil w=1u l=131u
* 15 % of the resistance in rppd narrows the wcs to bcs spread at -40 C from 1.32 to 1.29
XRq core_f vss vss rppd w=2u l=1u
* W/L 40 keeps Vsg near 0.65 V at ss_cold, L=1u for matching at unequal Vsd
XMp1 core_p core_b vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=6.8p as=6.8p pd=48u ps=48u
XMp2 core_a core_b vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=6.8p as=6.8p pd=48u ps=48u
* 4 k drops 0.2 V under Mp1, so that its drain sits near core_a and both sides mirror alike
XRd core_p core_b vss rppd w=1u l=15.3u
XW2 core_a vss cparasitic c=5f
XW3 core_b vss cparasitic c=5f
XW4 core_e vss cparasitic c=3f
XW5 core_p vss cparasitic c=2f
* 340 fF holds core_b against vdd steps
XC1 vdd core_b cap_cmim w=15u l=15u

* Start-up
* start pulls core_b down until a copy of the core current lifts sense. The copy is 3/40 of a side against
* the 1 to 2 uA of the long sense load, so the pull stops near 70 % of the final current and is off at 0.01 V.
XMs1 start standby vdd vdd sg13_lv_pmos w=0.3u l=2u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMs2 start sense vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 3/1 discharges the 1000 um2 of gates on core_b fast enough to restart the cell within 80 ns
XMs3 core_b start vss vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMs4 sense core_b vdd vdd sg13_lv_pmos w=3u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMs5 sense standby_n vss vss sg13_lv_nmos w=0.15u l=8u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XW6 start vss cparasitic c=2f
XW7 sense vss cparasitic c=2f

* Outputs, 400 uA each into four unit replicas
* Four units a reference keep the base current of about 90 load units under 3 % of it.
* W/L 320 is eight times Mp2, at 0.2 V of Vsd at ss_cold.
XMo1 vb_dco core_b vdd vdd sg13_lv_pmos w=320u l=1u ng=64 ad=54p as=54p pd=384u ps=384u
Xd1a vb_dco vb_dco vss isrc
Xd1b vb_dco vb_dco vss isrc
Xd1c vb_dco vb_dco vss isrc
Xd1d vb_dco vb_dco vss isrc
XMo2 vb_div core_b vdd vdd sg13_lv_pmos w=320u l=1u ng=64 ad=54p as=54p pd=384u ps=384u
Xd2a vb_div vb_div vss isrc
Xd2b vb_div vb_div vss isrc
Xd2c vb_div vb_div vss isrc
Xd2d vb_div vb_div vss isrc
XMo3 vb_drv core_b vdd vdd sg13_lv_pmos w=320u l=1u ng=64 ad=54p as=54p pd=384u ps=384u
Xd3a vb_drv vb_drv vss isrc
Xd3b vb_drv vb_drv vss isrc
Xd3c vb_drv vb_drv vss isrc
Xd3d vb_drv vb_drv vss isrc
XW8 vb_dco vss cparasitic c=10f
XW9 vb_div vss cparasitic c=10f
XW10 vb_drv vss cparasitic c=10f

* Decoupling
* 1.35 pF a line, 1.5 fF/um2, against the Miller charge of the block tails
XC2 vb_dco vss cap_cmim w=30u l=30u
XC3 vb_div vss cap_cmim w=30u l=30u
XC4 vb_drv vss cap_cmim w=30u l=30u

* Standby switches
* each discharges its node in a few ns, and every drain sits below vdd
XMx1 core_b standby_n vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMx2 core_a standby vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMx3 start standby vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* sense starts low, so the start-up acts as soon as standby falls
XMx4 sense standby vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMx5 vb_dco standby vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMx6 vb_div standby vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMx7 vb_drv standby vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends bias

Ormsel DCO bench
@PRELUDE@
* Supplies, with the oscillator on sources of its own
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vccdco vcc_dco 0 {vcc}
Vdddco vdd_dco 0 {vdd}

* The counter rises from 0 V over the first nanosecond while sync is held, so the operating point holds
* no undecided latch
Vcount vdd_count 0 pwl(0 0 1n {vdd})

* Static controls, low through kit buffers
Vlow low_source 0 0
Rlow low_source low_in 50
Xstandby standby low_in vdd 0 sg13g2_buf_2
Xm0 m0 low_in vdd 0 sg13g2_buf_2
Xm1 m1 low_in vdd 0 sg13g2_buf_2

* Hold div_sync through start-up, as the logic does, to load the one-hot select
Vsync sync_source 0 pwl(0 {vdd} 1.2n {vdd} 1.23n 0)
Rsync sync_source sync_in 50
Xsync sync sync_in vdd_count 0 sg13g2_buf_2

* Code bits, stepped through 50 ohm into kit buffers
@CODES@

* Blocks
Xbias vcc vdd 0 standby vb_dco vb_div vb_drv bias
Xdco vcc_dco vdd_dco 0 vb_dco band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ divp divn drvp drvn dco
Xfront vcc vdd 0 vb_div divp divn sel0 sel1 sel2 sel3 ph0 ph1 ph2 ph3 f4 div_frontend
Xcount vdd_count 0 ph0 ph1 ph2 ph3 f4 m0 m1 sync sel0 sel1 sel2 sel3 div div_half div_counter
Xdrv vcc 0 vb_drv drvp drvn clkp clkn cml_driver

* Wire loads that the core carries on the DCO's outputs and the driver's
XWd1 divp 0 cparasitic c=5f
XWd2 divn 0 cparasitic c=5f
XWd3 drvp 0 cparasitic c=5f
XWd4 drvn 0 cparasitic c=5f
XWo1 clkp 0 cparasitic c=5f
XWo2 clkn 0 cparasitic c=5f

* Link clock driver, an npn13G2 pair with 100 fF of wire a side
* Its 2 mA tail is a 680 ohm resistor, because an ideal current source here stops the operating point
XWp clkp 0 cparasitic c=100f
XWn clkn 0 cparasitic c=100f
Xlinkp link_n clkp link_tail 0 npn13G2 Nx=2
Xlinkn link_p clkn link_tail 0 npn13G2 Nx=2
XRlinkp vcc link_p 0 rppd w=2u l=1.4u
XRlinkn vcc link_n 0 rppd w=2u l=1.4u
XRlink link_tail 0 0 rppd w=2u l=5u

* Unbalance the divider clock by 25 mV at the operating point and release it after 100 ps to kick the ring.
* A balanced divider input leaves the operating point unsolved, and an .ic inside the ring does too
Ikick divp 0 pwl(0 1m 100p 1m 110p 0)

* Operating point aids
@START@

.control
@SAVES@
@ANALYSIS@
set wr_singlescale
set wr_vecnames
set numdgt=7
@WRITES@
.endc
.end

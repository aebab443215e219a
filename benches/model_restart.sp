Ormsel divider restart
@PRELUDE@
* Supplies, with the oscillator on sources of its own
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vccdco vcc_dco 0 {vcc}
Vdddco vdd_dco 0 {vdd}

* The counter rises from 0 V over the first nanosecond while sync is held, so the operating point holds
* no undecided latch
Vcount vdd_count 0 pwl(0 0 1n {vdd})

* Static levels through 50 ohm
Vhigh high_source 0 {vdd}
Rhigh high_source high 50
Vlow low_source 0 0
Rlow low_source low 50

* Codes at the lock point and the ratio, from kit buffers
@CODES@
Xstandby standby low vdd 0 sg13g2_buf_2
Xm0 corem0 high vdd 0 sg13g2_buf_1
Xm1 corem1 ratioq vdd 0 sg13g2_buf_1
XWm0 corem0 0 cparasitic c=10f
XWm1 corem1 0 cparasitic c=10f

* Reference through 50 ohm with a 100 ps edge, buffered as in ormsel_core
Vref refsource 0 pwl(0 0 @REF_START@ 0 @REF_END@ {vdd})
Rref refsource ref 50
XWr1 ref 0 cparasitic c=20f
Xrefin refint ref vdd 0 sg13g2_buf_2
XWr2 refint 0 cparasitic c=5f
Xreftdc tdcref refint vdd 0 sg13g2_buf_2
Xrefclk refclk refint vdd 0 sg13g2_buf_4
XWr3 tdcref 0 cparasitic c=10f
XWr4 refclk 0 cparasitic c=20f
Xtdcref tdcref tdcrefmid tdcrefout vdd 0 tdc_input

* div_sync from a kit flip-flop on refclk
* The logic's div_sync resets high, so the reset flip-flop drives it from Q_N. The reset is let go
* before the reference edge, and D is high, so the edge clears div_sync.
Vreset reset_source 0 pwl(0 0 @RESET_END@ 0 @RESET_RISE@ {vdd})
Rreset reset_source reset_in 50
Xreset reset_b reset_in vdd 0 sg13g2_buf_1
Xsyncff syncq sync refclk high reset_b vdd 0 sg13g2_dfrbp_1
XWs1 sync 0 cparasitic c=5f
Xbufsync coresync sync vdd 0 sg13g2_buf_1
XWs2 coresync 0 cparasitic c=10f

* Ratio 3 from just after div rise 1, as the logic writes it just after a reference edge
* Two kit flip-flops on div shift a high level in from the first div rise after the release, so m1 rises
* once, on the second rise. Their clock is taken behind the TDC's first div stage, which the next stage
* loads on the chip, and their reset is the div_sync flip-flop's own Q, the inverse of div_sync. A tap on
* div or coresync would load it and move the restart delay by about 6 ps each.
Xdivclk divclk tdcdivout vdd 0 sg13g2_buf_1
Xratio0 ratio0 divclk high syncq vdd 0 sg13g2_dfrbpq_1
Xratio1 ratioq divclk ratio0 syncq vdd 0 sg13g2_dfrbpq_1
XWm2 divclk 0 cparasitic c=5f
XWm3 ratio0 0 cparasitic c=2f
XWm4 ratioq 0 cparasitic c=5f

* Blocks
Xbias vcc vdd 0 standby vb_dco vb_div vb_drv bias
Xdco vcc_dco vdd_dco 0 vb_dco band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ divp divn drvp drvn dco
XWd1 divp 0 cparasitic c=5f
XWd2 divn 0 cparasitic c=5f
XWd3 drvp 0 cparasitic c=5f
XWd4 drvn 0 cparasitic c=5f
Xfront vcc vdd 0 vb_div divp divn sel0 sel1 sel2 sel3 ph0 ph1 ph2 ph3 f4 div_frontend
Xcount vdd_count 0 ph0 ph1 ph2 ph3 f4 corem0 corem1 coresync sel0 sel1 sel2 sel3 div divhalfint div_counter
Xdrv vcc 0 vb_drv drvp drvn clkp clkn cml_driver

* Divider wires and outputs, as in ormsel_core, with the TDC's div input as the load
XWv1 ph0 0 cparasitic c=5f
XWv2 ph1 0 cparasitic c=5f
XWv3 ph2 0 cparasitic c=5f
XWv4 ph3 0 cparasitic c=5f
XWv5 f4 0 cparasitic c=5f
XWv6 sel0 0 cparasitic c=5f
XWv7 sel1 0 cparasitic c=5f
XWv8 sel2 0 cparasitic c=5f
XWv9 sel3 0 cparasitic c=5f
XWv10 div 0 cparasitic c=10f
XWv11 divhalfint 0 cparasitic c=10f
Xdivtdc tdcdiv div vdd 0 sg13g2_buf_2
Xdivhalf div_half divhalfint vdd 0 sg13g2_buf_2
XWv12 tdcdiv 0 cparasitic c=10f
XWv13 div_half 0 cparasitic c=20f
Xtdcdiv tdcdiv tdcdivmid tdcdivout vdd 0 tdc_stage

* Link clock driver, an npn13G2 pair with 100 fF of wire a side, as in the DCO bench
XWp clkp 0 cparasitic c=100f
XWn clkn 0 cparasitic c=100f
Xlinkp link_n clkp link_tail 0 npn13G2 Nx=2
Xlinkn link_p clkn link_tail 0 npn13G2 Nx=2
XRlinkp vcc link_p 0 rppd w=2u l=1.4u
XRlinkn vcc link_n 0 rppd w=2u l=1.4u
XRlink link_tail 0 0 rppd w=2u l=5u

* Unbalance the divider clock at the operating point and release it after 100 ps to start the ring
Ikick divp 0 pwl(0 1m 100p 1m 110p 0)

* Operating point aids
@START@

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
@ANALYSIS@
.endc
.end

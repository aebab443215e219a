Ormsel step run, transistor DCO with the logic, a counted divider and the TDC's transfer
* The divider and the TDC are bench code in d_cosim beside the logic. The divider counts the DCO's
* own edges, and the TDC turns the reference and div edge times into its measured code.
@PRELUDE@
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vvss vss 0 0
@BIAS_NODESETS@

* Unbalance the DCO at the operating point and release it after 100 ps to start the ring
Ikick dcodivp 0 pwl(0 1m 100p 1m 110p 0)

* reference through 50 ohm, buffered as in ormsel_core
Vref refsource 0 pwl(@REF_PWL@)
Rref refsource ref 50
XWr1 ref vss cparasitic c=20f
Xrefin refint ref vdd vss sg13g2_buf_2
XWr2 refint vss cparasitic c=5f
Xreftdc tdcref refint vdd vss sg13g2_buf_2
Xrefclk refclk refint vdd vss sg13g2_buf_4
XWr3 tdcref vss cparasitic c=10f
XWr4 refclk vss cparasitic c=20f
* the TDC's reference input stage as the load of tdcref
Xtdcref tdcref tdcrefmid tdcrefout vdd vss tdc_input

* code buffers, as in ormsel_core
Xbandbuf0 coreband0 band0 vdd vss sg13g2_buf_1
Xbandbuf1 coreband1 band1 vdd vss sg13g2_buf_1
Xbandbuf2 coreband2 band2 vdd vss sg13g2_buf_1
Xbandbuf3 coreband3 band3 vdd vss sg13g2_buf_1
Xfinebuf0 corefine0 fine0 vdd vss sg13g2_buf_2
Xfinebuf1 corefine1 fine1 vdd vss sg13g2_buf_2
Xfinebuf2 corefine2 fine2 vdd vss sg13g2_buf_2
Xfinebuf3 corefine3 fine3 vdd vss sg13g2_buf_2
Xfinebuf4 corefine4 fine4 vdd vss sg13g2_buf_2
Xfinebuf5 corefine5 fine5 vdd vss sg13g2_buf_2
Xfinebuf6 corefine6 fine6 vdd vss sg13g2_buf_2
Xfinebuf7 corefine7 fine7 vdd vss sg13g2_buf_2
Xfinebuf8 corefine8 fine8 vdd vss sg13g2_buf_2
Xfinebuf9 corefine9 fine9 vdd vss sg13g2_buf_2
Xbufstandby corestandby bias_standby vdd vss sg13g2_buf_1
XWc1 coreband0 vss cparasitic c=15f
XWc2 coreband1 vss cparasitic c=15f
XWc3 coreband2 vss cparasitic c=15f
XWc4 coreband3 vss cparasitic c=15f
XWc5 corefine0 vss cparasitic c=15f
XWc6 corefine1 vss cparasitic c=15f
XWc7 corefine2 vss cparasitic c=15f
XWc8 corefine3 vss cparasitic c=15f
XWc9 corefine4 vss cparasitic c=15f
XWc10 corefine5 vss cparasitic c=15f
XWc11 corefine6 vss cparasitic c=15f
XWc12 corefine7 vss cparasitic c=15f
XWc13 corefine8 vss cparasitic c=15f
XWc14 corefine9 vss cparasitic c=15f
XWc18 corestandby vss cparasitic c=10f

* bias
Xbias vcc vdd vss corestandby vb_dco vb_div vb_drv bias
XWb1 vb_dco vss cparasitic c=10f
XWb2 vb_div vss cparasitic c=10f
XWb3 vb_drv vss cparasitic c=10f

* DCO
Xdco vcc vdd vss vb_dco coreband0 coreband1 coreband2 coreband3
+ corefine0 corefine1 corefine2 corefine3 corefine4 corefine5 corefine6 corefine7 corefine8 corefine9 dcodivp dcodivn dcodrvp dcodrvn dco
XWd1 dcodivp vss cparasitic c=5f
XWd2 dcodivn vss cparasitic c=5f
XWd3 dcodrvp vss cparasitic c=5f
XWd4 dcodrvn vss cparasitic c=5f
* the divider front end's input, which this run does not simulate
XWf1 dcodivp vss cparasitic c=25f
XWf2 dcodivn vss cparasitic c=25f

* output driver and link, as in the whole-loop run
Xdriver vcc vss vb_drv dcodrvp dcodrvn clkp clkn cml_driver
XWo1 clkp vss cparasitic c=5f
XWo2 clkn vss cparasitic c=5f
Vlink vlink 0 {vcc}
XWl1 clkp vss cparasitic c=100f
XWl2 clkn vss cparasitic c=100f
XQl1 linkn clkp linktail vss npn13G2 Nx=2
XQl2 linkp clkn linktail vss npn13G2 Nx=2
XRl1 vlink linkn vss rppd w=2u l=1.4u
XRl2 vlink linkp vss rppd w=2u l=1.4u
XRl3 linktail vss vss rppd w=2u l=5u

* DCO edges as the divider's counter sees them, a probe only
Bdco dcodiff 0 V=v(dcodivp)-v(dcodivn)

* codes, from the logic or held
@LOGIC@

.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran @STEP@ @STOP@ 0 @MAX_STEP@
wrdata @NAME@.txt @SAVES@
rusage all
.endc
.end

Ormsel whole loop on transistors, started in lock
@PRELUDE@
.include "@ROOT@/spice/ormsel_core.spice"
* Supplies
* The counter's supply rises after the operating point, with the divider held in sync, as in the divider
* bench. The bias cell starts from node sets of its own operating point.
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vvdddiv vdd_div 0 pwl(0 0 1n {vdd})
Vvss vss 0 0
@BIAS_NODESETS@

* Unbalance the divider clock at the operating point and release it after 100 ps to start the ring
Ikick xcore.dcodivp 0 pwl(0 1m 100p 1m 110p 0)

* reference through 50 ohm
Vref refsource 0 pwl(@REF_PWL@)
Rref refsource ref 50

* divider restart
* The bench restarts the divider, not the logic, so that the first div edge can be placed against the
* reference. The logic's own div_sync is recorded and is low for every cycle that is measured.
Vsync syncsource 0 pwl(0 {vdd} @SYNC_TIME@ {vdd} @SYNC_END@ 0)
Rsync syncsource sync 50

Xcore vcc vdd vdd_div vss ref clkp clkn band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 m0 m1 sync bias_standby
+ @TDC_CODE@
+ sign divhalf refclk ormsel_core

* link clock driver
* Its 2 mA tail is a kit resistor, because an ideal current source there stops the run on a time step
* too small.
Vlink vlink 0 {vcc}
XWl1 clkp vss cparasitic c=100f
XWl2 clkn vss cparasitic c=100f
XQl1 linkn clkp linktail vss npn13G2 Nx=2
XQl2 linkp clkn linktail vss npn13G2 Nx=2
XRl1 vlink linkn vss rppd w=2u l=1.4u
XRl2 vlink linkp vss rppd w=2u l=1.4u
XRl3 linktail vss vss rppd w=2u l=5u

* logic in d_cosim
@LOGIC@

* KLU, because the whole loop makes this deck large
.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran @STEP@ @STOP@ 0 @MAX_STEP@
wrdata @OUTPUT@ v(ref) v(xcore.tdcref) v(xcore.tdcdiv) v(xcore.dcodivp) v(xcore.dcodivn) i(vvcc) i(vvdd) i(vvdddiv) v(logicsync) @CODE_VECTORS@
.endc
.end

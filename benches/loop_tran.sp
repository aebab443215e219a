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
* Short pulses step the logic through its wake-up. The 150 MHz reference then starts on a trigger from
* the first div edge after the divider's restart, so that its first edge leads the next div edge by the
* start error. Its pulses are half a period wide: at ss_cold the TDC reads 0.3 ns pulses wrong.
Vref refsource refreal pwl(@REF_PWL@)
Bref refreal 0 V={vdd}*0.25*(1+tanh(40*sin(2*pi*(time-@ARM@-1e-9*v(stamp)-@DELAY@)*@REF_FREQ@)))
+ *(1+tanh(40*((time-@ARM@-1e-9*v(stamp)-@DELAY@)*@REF_FREQ@+0.25)))
Rref refsource ref 50

* reference trigger
* trigger latches high within about 10 ps of the first div edge after ARM, and stamp counts the time
* from ARM to then at 1 V a nanosecond.
Btrigger 0 trigger I=0.1*(1-v(trigger))*(0.5+0.5*tanh((time-@ARM@)*1e11))
+ *(0.5+0.5*tanh((v(xcore.tdcdiv)-{vdd}/2)*20/{vdd}))
Ctrigger trigger 0 1p
Rtrigger trigger 0 1e12
Bstamp 0 stamp I=1e-3*(1-v(trigger))*(0.5+0.5*tanh((time-@ARM@)*1e11))
Cstamp stamp 0 1p
Rstamp stamp 0 1e15

* divider restart
* The bench restarts the divider, not the logic, so that the reference can start from its first edge.
* The logic's own div_sync is recorded and is low for every cycle that is measured.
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

* TDC reading as the logic takes it, a probe only
Bones tdcones 0 V=@ONES@

* logic in d_cosim
@LOGIC@

* KLU, because the whole loop makes this deck large
.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran @STEP@ @STOP@ 0 @MAX_STEP@
wrdata tran.txt v(ref) v(xcore.tdcref) v(xcore.tdcdiv) v(xcore.dcodivp) v(xcore.dcodivn) i(vvcc) i(vvdd) i(vvdddiv) v(logicsync) v(tdcones) v(sign) v(stamp) @CODE_VECTORS@
rusage all
.endc
.end

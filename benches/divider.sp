Ormsel divider bench
@PRELUDE@
.param period=@PERIOD@
.param level=@LEVEL@

* Supplies. The counter rises from 0 V over the first nanosecond while sync is held, so the
* operating point holds no undecided latch, and the logic side has a source of its own. The DCO's
* follower has its own vcc source, so that the power is the divider's alone.
Vcc vcc 0 {vcc}
Vccdco vccdco 0 {vcc}
Vdd vdd 0 {vdd}
Vcount vdd_count 0 pwl(0 0 1n {vdd})
Vlogic vdd_logic 0 pwl(0 0 1n {vdd})
Vstandby standby 0 0

* Ring node through 50 ohm, with the swing, level and 20-80 % edge that the DCO's last cell gave at
* this corner. The wave is a trapezoid summed to its ninth harmonic, because a source with corners
* would set a breakpoint at each, and every breakpoint costs about four extra time steps.
.func wave(x) {@WAVE@}
Bringp sp 0 v = level + wave(2*pi*(time/period - 0.25))
Bringn sn 0 v = level - wave(2*pi*(time/period - 0.25))
XRringp sp ringp 0 rppd w=4u l=0.8u
XRringn sn ringn 0 rppd w=4u l=0.8u

* The DCO's divider follower, biased from vb_dco and loaded by its wires in the DCO and the core
Xfollow vccdco 0 vb_dco ringp ringn inp inn dco_follower
XWdcop inp 0 cparasitic c=10f
XWdcon inn 0 cparasitic c=10f
XWcorep inp 0 cparasitic c=5f
XWcoren inn 0 cparasitic c=5f

* Ratio and sync from the logic. The ratio bits are launched by div, as the logic launches them from the
* reference edge in lock, and are held at zero through sync.
Vm0 m0_in 0 pwl(@M0@)
Vm1 m1_in 0 pwl(@M1@)
Vsync sync_in 0 pwl(0 {vdd} @SYNC_END@ {vdd} {@SYNC_END@ + 50p} 0)
Vrun run 0 pwl(0 0 @SYNC_END@ 0 {@SYNC_END@ + 50p} {vdd})
Xm0 m0 div_logic m0_in run vdd_logic 0 sg13g2_dfrbpq_1
Xm1 m1 div_logic m1_in run vdd_logic 0 sg13g2_dfrbpq_1
Xsync sync sync_in vdd_logic 0 sg13g2_buf_1

* Blocks
Xbias vcc vdd 0 standby vb_dco vb_div vb_drv bias
Xfront vcc vdd 0 vb_div inp inn sel0 sel1 sel2 sel3 ph0 ph1 ph2 ph3 f4 div_frontend
Xcount vdd_count 0 ph0 ph1 ph2 ph3 f4 m0 m1 sync sel0 sel1 sel2 sel3 div div_half div_counter

* Loads, the TDC's input buffer and two logic inputs
Xtdc div_tdc div vdd_logic 0 sg13g2_buf_1
Xlogic1 div_logic div vdd_logic 0 sg13g2_buf_1
Xlogic2 half_logic div_half vdd_logic 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
save @SAVE@
tran @MAXSTEP@ @STOP@ 0 @MAXSTEP@
wrdata @TABLE@ @VECTORS@
@VCE@
.endc
.end

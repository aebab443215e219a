Ormsel settling run, TDC and logic with a fitted phase integrator
* The DCO, div_frontend and div_counter are not in this deck. A behavioural phase integrator stands in
* for them, fitted to this corner's measured tuning curve, so that the run steps at reference edges.
* It is the only place in the project where a behavioural element replaces analog blocks.
@PRELUDE@
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* reference through 50 ohm, fast edges while the logic wakes up
Vref refsource 0 pwl(@REF_PWL@)
Rref refsource ref 50
XW1 ref vss cparasitic c=20f

* reference buffer, as in ormsel_core
Xrefin refint ref vdd vss sg13g2_buf_2
XW2 refint vss cparasitic c=5f
Xrefclk refclk refint vdd vss sg13g2_buf_4
XW4 refclk vss cparasitic c=20f

* the TDC's reference, a copy of the path without the fast edges
* The fast edges only step the logic, and each would cost as many time steps in the TDC as a real one.
Vreftdc tdcrefsource 0 pwl(@TDC_REF_PWL@)
Rreftdc tdcrefsource tdcrefpad 50
XW9 tdcrefpad vss cparasitic c=20f
Xrefintdc tdcrefint tdcrefpad vdd vss sg13g2_buf_2
XW10 tdcrefint vss cparasitic c=5f
Xreftdc tdcref tdcrefint vdd vss sg13g2_buf_2
XW3 tdcref vss cparasitic c=10f
Xrefclkload tdcrefload tdcrefint vdd vss sg13g2_buf_4
XW11 tdcrefload vss cparasitic c=20f

* fitted tuning curve, in GHz
Bfreq fghz 0 V=@FIT@

* phase integrator
* The node holds the div phase in div cycles less the reference phase, which keeps it within a few
* volts for the whole run. While div_sync is asserted the div phase stands still, pulled with a 10 ps
* time constant to the restart phase, as the counter is held at zero. A restart phase below zero
* delays the first div edge by that share of a cycle, which sets the step that the run starts from.
Bphase 0 phase I=1e-12*((1-v(sync)/{vdd})*(v(fghz)*1e9/(16+v(m0)/{vdd}+2*v(m1)/{vdd})-@REF_FREQ@)
+ -v(sync)/{vdd}*@REF_FREQ@) - 0.1*v(sync)/{vdd}*(v(phase)+@REF_FREQ@*time-(@RESTART@))
Cphase phase 0 1p
Rphase phase 0 1e15
.ic v(phase)=0

* div and div_half edges
* div rises as the div phase passes each whole cycle, so the first edge after a restart comes a whole
* count later. The gate keeps div low until three quarters of that count, where the sine is low too.
Bdiv divsource 0 V={vdd}*0.25*(1+tanh(40*sin(2*pi*(@REF_FREQ@*time+v(phase)))))
+ *(1+tanh(40*(@REF_FREQ@*time+v(phase)-0.75)))
Bhalf halfsource 0 V={vdd}*0.25*(1-tanh(40*sin(pi*(@REF_FREQ@*time+v(phase)))))
+ *(1+tanh(40*(@REF_FREQ@*time+v(phase)-0.75)))
* Buffer div as the reference is buffered, so that the start error lands at the TDC as set.
Rdiv divsource divin 50
XW5 divin vss cparasitic c=20f
Xdivin divint divin vdd vss sg13g2_buf_2
XW6 divint vss cparasitic c=5f
Xdivbuf tdcdiv divint vdd vss sg13g2_buf_2
XW7 tdcdiv vss cparasitic c=10f
Xhalfbuf divhalf halfsource vdd vss sg13g2_buf_2
XW8 divhalf vss cparasitic c=20f

* TDC
@TDC@
@TDC_LOADS@

* TDC reading as the logic takes it, a probe only
Bones tdcones 0 V=@ONES@

* logic in d_cosim
@LOGIC@

* KLU, because the TDC makes this deck large
.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran @STEP@ @STOP@ 0 @MAX_STEP@
wrdata @NAME@.txt v(refclk) v(tdcref) v(tdcdiv) v(fghz) v(phase) v(sync) v(tdcones) v(sign) @CODE_VECTORS@
rusage all
.endc
.end

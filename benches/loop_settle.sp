Ormsel settling run, TDC and logic with a fitted phase integrator
* The DCO, div_frontend and div_counter are not in this deck. A behavioural phase integrator stands in
* for them, fitted to this corner's measured tuning curve, so that the run steps at reference edges.
* It is the only place in the project where a behavioural element replaces analog blocks.
@PRELUDE@
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* reference through 50 ohm, fast edges while the logic is in START
Vref refsource 0 pwl(@REF_PWL@)
Rref refsource ref 50
XW1 ref vss cparasitic c=20f

* reference buffer, as in ormsel_core
Xrefin refint ref vdd vss sg13g2_buf_2
XW2 refint vss cparasitic c=5f
Xreftdc tdcref refint vdd vss sg13g2_buf_2
Xrefclk refclk refint vdd vss sg13g2_buf_4
XW3 tdcref vss cparasitic c=10f
XW4 refclk vss cparasitic c=20f

* fitted tuning curve, in GHz
Bfreq fghz 0 V=@FIT@

* phase integrator
* Integrate f/N less the reference frequency, in cycles, and add the reference phase in the edge
* sources. This keeps the node near zero, where the solver's tolerances are fine enough.
* While div_sync is asserted the phase is pulled back to its start, as the divider restart would do.
Bphase 0 phase I=1e-12*(1-v(sync)/{vdd})*(v(fghz)*1e9/(16+v(m0)/{vdd}+2*v(m1)/{vdd})-@REF_FREQ@)
+ -1e-3*v(sync)/{vdd}*(v(phase)-@PHASE0@)
Cphase phase 0 1p
Rphase phase 0 1e15
.ic v(phase)=@PHASE0@

* div and div_half edges
* Each rises as the div phase passes a whole cycle (div_half every second one), with an edge of about 100 ps.
Bdiv divsource 0 V={vdd}*0.5*(1+tanh(40*sin(2*pi*(@REF_FREQ@*time+v(phase)))))
Bhalf halfsource 0 V={vdd}*0.5*(1+tanh(40*sin(pi*(@REF_FREQ@*time+v(phase)))))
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
Xtdc vdd vss tdcref tdcdiv @TDC_CODE@ tdcsign tdc
@TDC_LOADS@

* logic in d_cosim
@LOGIC@

* KLU, because the TDC makes this deck large
.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran @STEP@ @STOP@ 0 @MAX_STEP@
wrdata settle.txt v(tdcref) v(tdcdiv) v(fghz) v(phase) v(sync) @CODE_VECTORS@
.endc
.end

Ormsel DCO impulse sensitivity
@PRELUDE@
* Supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* Static levels through 50 ohm, for the kit buffers that drive the codes
Vlow low_source 0 0
Rlow low_source low 50
Vhigh high_source 0 {vdd}
Rhigh high_source high 50

* Two equal oscillators: copy a takes the kicks, copy b runs undisturbed
@COPIES@

* Charge kicks into the first ring node pair of copy a
Ikick xdco_a.ringn1 xdco_a.ringp1 pwl(@KICKS@)

.control
save @VECTORS@
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata isf.txt @VECTORS@
.endc
.end

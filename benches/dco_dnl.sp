Ormsel DCO fine DAC, DC currents at its carries
@PRELUDE@
Vdd vdd 0 {vdd}
Vvb vb 0 @VB@

* Outputs held at the first cell's sink and tail voltages
Vsink sink 0 @SINK@
Vtail tail 0 @TAIL@

* Code bits from one code source
Vcode code 0 0
@BITS@

* The emitters of the units that are off float between two junctions, and at 125 C some codes found no
* operating point at the default gmin. 1e-11 S leaks 1e-4 of an LSB
.options gmin=1e-11

Xdac sink tail vdd vb 0 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 dco_dac

.control
set numdgt=10
set appendwrite
set wr_singlescale
@CODES@
.endc
.end

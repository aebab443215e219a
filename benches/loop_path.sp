Ormsel reference path to the TDC
@PRELUDE@
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* one reference edge through 50 ohm
Vref refsource 0 pwl(0 0 0.45n 0 0.55n {vdd})
Rref refsource ref 50
XW1 ref vss cparasitic c=20f

* reference buffer and TDC, as in ormsel_core
Xrefin refint ref vdd vss sg13g2_buf_2
XW2 refint vss cparasitic c=5f
Xreftdc tdcref refint vdd vss sg13g2_buf_2
Xrefclk refclk refint vdd vss sg13g2_buf_4
XW3 tdcref vss cparasitic c=10f
XW4 refclk vss cparasitic c=20f
Xtdc vdd vss tdcref vss @TDC_CODE@ tdcsign tdc

.options klu

.control
set wr_singlescale
set wr_vecnames
tran 2p 1.2n 0 5p
wrdata path.txt v(refsource) v(tdcref) v(vdd)
.endc
.end

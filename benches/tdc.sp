* TDC bench: Vernier TDC swept across its span

@PRELUDE@
.param period=@PERIOD@ edge=@EDGE@ first=@FIRST@

* Supplies, the TDC on its own rail for the power figure
VDD vdd 0 {vdd}
VDDT vddt 0 {vdd}

* Reference and divider sources behind 100 ohm, then kit buffers
VREF refs 0 PULSE(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
VDIV divs 0 PWL(@DIVPWL@)
RREF refs refr 100
RDIV divs divr 100
XBREF ref refr vdd 0 sg13g2_buf_2
XBDIV div divr vdd 0 sg13g2_buf_2
XWREF ref 0 cparasitic c=10f
XWDIV div 0 cparasitic c=10f

* Device under test
XDUT vddt 0 ref div @QNODES@ sign tdc

* Logic input buffers and wires on every output
@LOADS@

* KLU runs this deck about three times as fast as the default solver, with equal codes
.options klu

.control
set wr_singlescale
set wr_vecnames
tran 2p @STOP@ 0 @TMAX@
wrdata @TABLE@ @VECTORS@
meas tran tdc_current AVG i(VDDT) FROM=@POWERFROM@ TO=@POWERTO@
.endc
.end

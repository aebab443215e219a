* TDC bench: Vernier TDC, one reference cycle a run

@PRELUDE@
.param period=@PERIOD@ edge=@EDGE@ lead=@LEAD@

* Supplies, the TDC on its own rail for the power figure
VDD vdd 0 {vdd}
VDDT vddt 0 {vdd}

* Reference and divider sources behind 100 ohm, then kit buffers
* The script sets both pulses by alter before each run, because each divider edge depends on the codes
* read so far.
VREF refs 0 PULSE(0 {vdd} {lead-edge/2} {edge} {edge} {period/2-edge} {period})
VDIV divs 0 PULSE(0 {vdd} {lead-edge/2} {edge} {edge} {period/2-edge} {period})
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

.options klu
.save @SAVES@
.end

Ormsel DCO cell noise at points of its cycle
@PRELUDE@
* Supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* Static levels through 50 ohm, for the kit buffers that drive the codes
Vlow low_source 0 0
Rlow low_source low 50
Vhigh high_source 0 {vdd}
Rhigh high_source high 50
Xstandby standby low vdd 0 sg13g2_buf_2
@CODES@

* One oscillator with its own bias for each point of the cycle, its ring opened at the first cell's input
* Each input is held by a source, so that the third cell's noise is not counted twice
@CELLS@

* Input of the noise analyses, which only the output noise is taken from
Vnoise noise_input 0 dc 0 ac 1

@START@

.control
@ANALYSES@
.endc
.end

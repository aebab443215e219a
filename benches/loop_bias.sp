Ormsel bias operating point for the loop's start
@PRELUDE@
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Xbias vcc vdd 0 0 vb_dco vb_div vb_drv bias

.control
op
print all
.endc
.end

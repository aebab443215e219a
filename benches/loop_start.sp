Ormsel logic start-up, alone in d_cosim
Vvdd vdd 0 @VDD@
Vref refclk 0 pwl(@REF_PWL@)
@SOURCES@
@LOGIC@

.control
set wr_singlescale
set wr_vecnames
tran 10p @STOP@ 0 50p
wrdata start.txt v(refclk) v(logicsync)
.endc
.end

Ormsel buffer bench: DCO, bias and CML driver into the link load
@PRELUDE@
* Supplies, the driver on its own vcc source for its power
Vcc vcc 0 {vcc}
Vccd vccd 0 {vcc}
Vdd vdd 0 {vdd}

* Standby held low through a kit buffer
Vstandby standby_source 0 0
Rstandby standby_source standby_in 50
Xbufstandby standby standby_in vdd 0 sg13g2_buf_1

* Band and fine codes through kit buffers
@CODES@

* Divider selects, phase 0 only
Vsel0 sel0_source 0 {vdd}
Vsel1 sel1_source 0 0
Vsel2 sel2_source 0 0
Vsel3 sel3_source 0 0
Rsel0 sel0_source sel0_in 50
Rsel1 sel1_source sel1_in 50
Rsel2 sel2_source sel2_in 50
Rsel3 sel3_source sel3_in 50
Xbufsel0 sel0 sel0_in vdd 0 sg13g2_buf_1
Xbufsel1 sel1 sel1_in vdd 0 sg13g2_buf_1
Xbufsel2 sel2 sel2_in vdd 0 sg13g2_buf_1
Xbufsel3 sel3 sel3_in vdd 0 sg13g2_buf_1

* Blocks
Xbias vcc vdd 0 standby vb_dco vb_div vb_drv bias
Xdco vcc vdd 0 vb_dco band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ divp divn drvp drvn dco
Xdiv vcc vdd 0 vb_div divp divn sel0 sel1 sel2 sel3 ph0 ph1 ph2 ph3 f4 div_frontend
Xdriver vccd 0 vb_drv drvp drvn outp outn cml_driver

* Wire loads that the core carries on the DCO's outputs and the driver's
XWd1 divp 0 cparasitic c=5f
XWd2 divn 0 cparasitic c=5f
XWd3 drvp 0 cparasitic c=5f
XWd4 drvn 0 cparasitic c=5f
XWo1 outp 0 cparasitic c=5f
XWo2 outn 0 cparasitic c=5f

* Counter inputs stand in as kit inverters
Xloadph0 ph0_load ph0 vdd 0 sg13g2_inv_1
Xloadph1 ph1_load ph1 vdd 0 sg13g2_inv_1
Xloadph2 ph2_load ph2 vdd 0 sg13g2_inv_1
Xloadph3 ph3_load ph3 vdd 0 sg13g2_inv_1
Xloadf4 f4_load f4 vdd 0 sg13g2_inv_1

* Link clock driver: one pair, 2 mA tail, 100 fF of wire a side
XWlinkp outp 0 cparasitic c=100f
XWlinkn outn 0 cparasitic c=100f
XRlinkp vcc link_cp 0 rppd w=2u l=1.4u
XRlinkn vcc link_cn 0 rppd w=2u l=1.4u
Xqlinkp link_cp outp link_tail 0 npn13G2 Nx=1
Xqlinkn link_cn outn link_tail 0 npn13G2 Nx=1
XRlinktail link_tail link_sink 0 rppd w=4u l=2.2u
Xqlinks1 link_sink vb_drv link_e1 0 npn13G2 Nx=10
XRlinks1 link_e1 0 0 rppd w=10u l=3.6u
Xqlinks2 link_sink vb_drv link_e2 0 npn13G2 Nx=10
XRlinks2 link_e2 0 0 rppd w=10u l=3.6u

.control
set wr_singlescale
set wr_vecnames
save @SAVE@
tran @STEP@ @STOP@ 0 @MAXSTEP@
@WRITE@
.endc
.end

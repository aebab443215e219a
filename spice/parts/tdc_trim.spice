* TDC trim load

.subckt tdc_trim node vdd vss w=0.3u
* Gate pair in the chain's 1 to 1.5 ratio, so the load holds over the whole swing
XN1 vss node vss vss sg13_lv_nmos w={w} l=0.13u ad={w*0.34u} as={w*0.34u} pd={2*w+0.68u} ps={2*w+0.68u}
XP1 vdd node vdd vdd sg13_lv_pmos w={1.5*w} l=0.13u ad={1.5*w*0.34u} as={1.5*w*0.34u} pd={3*w+0.68u} ps={3*w+0.68u}
.ends tdc_trim

* Three-stage HBT ring DCO

.include parts/isrc.spice
.include parts/dco_cell.spice
.include parts/dco_bank.spice
.include parts/dco_unit.spice
.include parts/dco_dac.spice
.include parts/dco_follower.spice

.subckt dco vcc vdd vss vb band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ divp divn drvp drvn
* Ring, inverted once at the last stage
Xcell1 vcc vss vb ringp3 ringn3 ringp1 ringn1 sink1 tail1 dco_cell
Xcell2 vcc vss vb ringp1 ringn1 ringp2 ringn2 sink2 tail2 dco_cell
Xcell3 vcc vss vb ringp2 ringn2 ringn3 ringp3 sink3 tail3 dco_cell

* Fine DACs, one per cell. The groups sink from the tail source's node and the ladder from the tail
* itself, whose low impedance keeps the ladder's gain equal to the groups'
Xdac1 sink1 tail1 vdd vb vss fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 dco_dac
Xdac2 sink2 tail2 vdd vb vss fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 dco_dac
Xdac3 sink3 tail3 vdd vb vss fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 dco_dac

* Band switches close on a low bit, so the frequency rises with the band code
Xinv0 on0 band0 vdd vss sg13g2_inv_1
Xinv1 on1 band1 vdd vss sg13g2_inv_1
Xinv2 on2 band2 vdd vss sg13g2_inv_2
Xinv3 on3 band3 vdd vss sg13g2_inv_4

* Coarse banks on every ring node
Xbank1 ringp1 vss on0 on1 on2 on3 dco_bank
Xbank2 ringn1 vss on0 on1 on2 on3 dco_bank
Xbank3 ringp2 vss on0 on1 on2 on3 dco_bank
Xbank4 ringn2 vss on0 on1 on2 on3 dco_bank
Xbank5 ringp3 vss on0 on1 on2 on3 dco_bank
Xbank6 ringn3 vss on0 on1 on2 on3 dco_bank

* Fixed node capacitance, 80 fF, which puts band 15 at 3.7 GHz at tt
XC1 ringp1 vss cap_cmim w=7.3u l=7.3u
XC2 ringn1 vss cap_cmim w=7.3u l=7.3u
XC3 ringp2 vss cap_cmim w=7.3u l=7.3u
XC4 ringn2 vss cap_cmim w=7.3u l=7.3u
XC5 ringp3 vss cap_cmim w=7.3u l=7.3u
XC6 ringn3 vss cap_cmim w=7.3u l=7.3u

* Output followers, one pair for each load
Xdiv vcc vss vb ringp3 ringn3 divp divn dco_follower
Xdrv vcc vss vb ringp3 ringn3 drvp drvn dco_follower

* Wire loads
XW1 ringp1 vss cparasitic c=8f
XW2 ringn1 vss cparasitic c=8f
XW3 ringp2 vss cparasitic c=8f
XW4 ringn2 vss cparasitic c=8f
XW5 ringp3 vss cparasitic c=12f
XW6 ringn3 vss cparasitic c=12f
XW7 divp vss cparasitic c=10f
XW8 divn vss cparasitic c=10f
XW9 drvp vss cparasitic c=10f
XW10 drvn vss cparasitic c=10f
XW11 on0 vss cparasitic c=10f
XW12 on1 vss cparasitic c=10f
XW13 on2 vss cparasitic c=15f
XW14 on3 vss cparasitic c=20f
.ends dco

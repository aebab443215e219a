* DCO fine tail-current DAC

.subckt dco_dac out ladder vdd vb vss fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
* Bits 9 to 7, binary groups of unit sources into the sink
X9a out vb vss fine9 dco_unit
X9b out vb vss fine9 dco_unit
X9c out vb vss fine9 dco_unit
X9d out vb vss fine9 dco_unit
X8a out vb vss fine8 dco_unit
X8b out vb vss fine8 dco_unit
X7a out vb vss fine7 dco_unit

* Bits 6 to 0, one unit each into a node of the ladder
X6 l6 vb vss fine6 dco_unit
X5 l5 vb vss fine5 dco_unit
X4 l4 vb vss fine4 dco_unit
X3 l3 vb vss fine3 dco_unit
X2 l2 vb vss fine2 dco_unit
X1 l1 vb vss fine1 dco_unit
X0 l0 vb vss fine0 dco_unit

* R-2R ladder from vdd into the tail. Each 2R is one 76.27 um resistor, which stays within 0.04 % of two
* 38 um resistors in series from -40 to 125 C. The shunts return to vdd, because the ladder's weights hold
* against the groups' only while its reference is stiff
XRo l6 ladder vss rppd w=1u l=38u
XRs6 l6 l5 vss rppd w=1u l=38u
XRs5 l5 l4 vss rppd w=1u l=38u
XRs4 l4 l3 vss rppd w=1u l=38u
XRs3 l3 l2 vss rppd w=1u l=38u
XRs2 l2 l1 vss rppd w=1u l=38u
XRs1 l1 l0 vss rppd w=1u l=38u
XRp6 l6 vdd vss rppd w=1u l=76.27u
XRp5 l5 vdd vss rppd w=1u l=76.27u
XRp4 l4 vdd vss rppd w=1u l=76.27u
XRp3 l3 vdd vss rppd w=1u l=76.27u
XRp2 l2 vdd vss rppd w=1u l=76.27u
XRp1 l1 vdd vss rppd w=1u l=76.27u
XRp0 l0 vdd vss rppd w=1u l=76.27u
XRt l0 vdd vss rppd w=1u l=76.27u

* Wire loads
XW1 out vss cparasitic c=8f
XW2 ladder vss cparasitic c=4f
.ends dco_dac

* DCO output follower pair

.subckt dco_follower vcc vss vb inp inn outp outn
* 0.6 mA a side slews 40 fF of load by 0.35 V in 25 ps
Xq1 vcc inp outp vss npn13G2 Nx=1
Xq2 vcc inn outn vss npn13G2 Nx=1

* Collector resistors, 330 ohm at 0.6 mA, take 0.2 V off the sources
XR3 outp sinkp vss rppd w=2u l=2.3u
XR4 outn sinkn vss rppd w=2u l=2.3u

* Six isrc units a side, each merged into one device
Xs1 sinkp vb e1 vss npn13G2 Nx=6
XRs1 e1 vss vss rppd w=6u l=3.6u
Xs2 sinkn vb e2 vss npn13G2 Nx=6
XRs2 e2 vss vss rppd w=6u l=3.6u

* Wire loads
XW1 sinkp vss cparasitic c=3f
XW2 sinkn vss cparasitic c=3f
.ends dco_follower

* DCO delay cell

.subckt dco_cell vcc vss vb inp inn outp outn sink tail
* 350 ohm: 1.2 to 1.4 mA gives 0.4 to 0.5 V a side at DC, small enough that the next pair stays out of
* saturation without followers
XR1 vcc outp vss rppd w=2u l=2.4u
XR2 vcc outn vss rppd w=2u l=2.4u

* Switching pair, Nx=1 peaks fT near 2 mA
Xq1 outn inp tail vss npn13G2 Nx=1
Xq2 outp inn tail vss npn13G2 Nx=1

* Latch pair, 0.4 mA. The switching current from the DAC outweighs it more as the code rises, which
* speeds the cell
Xq3 outn outp latch vss npn13G2 Nx=1
Xq4 outp outn latch vss npn13G2 Nx=1

* 300 ohm and 750 ohm drop 0.3 to 0.4 V, so that no tail source sees 1.6 V from collector to emitter
XR3 tail sink vss rppd w=2u l=2u
XR4 latch latch_sink vss rppd w=1u l=2.6u

* Fixed switching tail, eight isrc units merged into one device (Nx=8 over rppd w=8u)
Xs1 sink vb e1 vss npn13G2 Nx=8
XRs1 e1 vss vss rppd w=8u l=3.6u

* Latch tail, four isrc units merged
Xs2 latch_sink vb e2 vss npn13G2 Nx=4
XRs2 e2 vss vss rppd w=4u l=3.6u

* Wire loads
XW1 tail vss cparasitic c=6f
XW2 latch vss cparasitic c=4f
XW3 sink vss cparasitic c=6f
XW4 latch_sink vss cparasitic c=3f
.ends dco_cell

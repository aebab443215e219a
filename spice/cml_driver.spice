* CML output driver

.include parts/isrc.spice

.subckt cml_driver vcc vss vb inp inn outp outn

* Cascode base bias
* one unit through 3 k sets vcc - 0.3 V, and the 8 k below holds the unit under 1.45 V of Vce
XR1 vcc cas vss rppd w=1u l=11.4u
XR2 cas cas_sink vss rppd w=1u l=31u
Xs1 cas_sink vb vss isrc
* 600 fF to vcc, so that cas follows supply steps
XC1 vcc cas cap_cmim w=20u l=20u

* Input coupling
* 380 fF into 20 k passes the clock and drops the static offset of the oscillator's followers
XC2 inp inp_ac cap_cmim w=16u l=16u
XC3 inn inn_ac cap_cmim w=16u l=16u
XR14 ref inp_ac vss rppd w=0.5u l=39u
XR15 ref inn_ac vss rppd w=0.5u l=39u

* Input reference
* one unit through 11 k puts the pair bases near the oscillator's common mode (vcc - 1.1 V)
XR16 vcc ref vss rppd w=1u l=42.7u
Xs8 ref vb vss isrc
XC4 vcc ref cap_cmim w=20u l=20u

* Predriver
* The inputs come from the oscillator's emitter followers, so without the cascode the off device of the
* pair would see about 2 Vbe (1.8 V at tt) from collector to emitter.
* 268 ohm at 1.5 mA gives 0.4 V a side, no more than the output pair can take on its bases without saturating
XR3 vcc prep vss rppd w=2u l=1.8u
XR4 vcc pren vss rppd w=2u l=1.8u
Xq3 pren cas cp vss npn13G2 Nx=1
Xq4 prep cas cn vss npn13G2 Nx=1
* The kit draws one area factor (10 % sigma) per instance whatever its Nx, so each side is four instances.
* Nx=2 keeps each under 0.1 of the knee current when one side takes the whole tail.
Xq1a cp inp_ac pre_tail vss npn13G2 Nx=2
Xq1b cp inp_ac pre_tail vss npn13G2 Nx=2
Xq1c cp inp_ac pre_tail vss npn13G2 Nx=2
Xq1d cp inp_ac pre_tail vss npn13G2 Nx=2
Xq2a cn inn_ac pre_tail vss npn13G2 Nx=2
Xq2b cn inn_ac pre_tail vss npn13G2 Nx=2
Xq2c cn inn_ac pre_tail vss npn13G2 Nx=2
Xq2d cn inn_ac pre_tail vss npn13G2 Nx=2

* Predriver tail, fifteen units merged into two devices
Xs2 pre_tail vb e2 vss npn13G2 Nx=10
XR5 e2 vss vss rppd w=10u l=3.6u
Xs3 pre_tail vb e3 vss npn13G2 Nx=5
XR6 e3 vss vss rppd w=5u l=3.6u

* Output pair
* 99 ohm at 4 mA gives 0.4 V a side, and with about 170 fF of link input and wire a time constant of 17 ps
XR7 vcc outn vss rppd w=4u l=1.25u
XR8 vcc outp vss rppd w=4u l=1.25u
* four instances a side for matching, each 1 mA against a 2.25 mA knee current
Xq5a outn prep out_tail vss npn13G2 Nx=1
Xq5b outn prep out_tail vss npn13G2 Nx=1
Xq5c outn prep out_tail vss npn13G2 Nx=1
Xq5d outn prep out_tail vss npn13G2 Nx=1
Xq6a outp pren out_tail vss npn13G2 Nx=1
Xq6b outp pren out_tail vss npn13G2 Nx=1
Xq6c outp pren out_tail vss npn13G2 Nx=1
Xq6d outp pren out_tail vss npn13G2 Nx=1

* Output tail, forty units merged into four devices
* 70 ohm takes 0.28 V off the sources, which keeps them under 1.5 V of Vce at vcc = 2.625 V
XR9 out_tail out_sink vss rppd w=8u l=1.9u
Xs4 out_sink vb e4 vss npn13G2 Nx=10
XR10 e4 vss vss rppd w=10u l=3.6u
Xs5 out_sink vb e5 vss npn13G2 Nx=10
XR11 e5 vss vss rppd w=10u l=3.6u
Xs6 out_sink vb e6 vss npn13G2 Nx=10
XR12 e6 vss vss rppd w=10u l=3.6u
Xs7 out_sink vb e7 vss npn13G2 Nx=10
XR13 e7 vss vss rppd w=10u l=3.6u

* Wire loads
XW1 cas vss cparasitic c=5f
XW2 cas_sink vss cparasitic c=2f
XW3 cp vss cparasitic c=3f
XW4 cn vss cparasitic c=3f
XW5 pre_tail vss cparasitic c=5f
XW6 prep vss cparasitic c=8f
XW7 pren vss cparasitic c=8f
XW8 out_tail vss cparasitic c=8f
XW9 out_sink vss cparasitic c=5f
XW10 outp vss cparasitic c=10f
XW11 outn vss cparasitic c=10f
XW12 inp vss cparasitic c=5f
XW13 inn vss cparasitic c=5f
XW14 inp_ac vss cparasitic c=5f
XW15 inn_ac vss cparasitic c=5f
XW16 ref vss cparasitic c=3f
.ends cml_driver

* Signed Vernier TDC

.include parts/tdc_stage.spice
.include parts/tdc_input.spice
.include parts/tdc_trim.spice
.include parts/tdc_saff.spice
.include parts/tdc_sampler.spice
.include parts/tdc_cell.spice
.include parts/tdc_line.spice

.subckt tdc vdd vss ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22
+ q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49
+ q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 sign

* Divider delay
* Two stages hold the divider back by the flip-flop decision offset (95 ps at tt, 136 ps at ss_hot).
* The offset scales like an inverter delay, so stages track it over corners.
Xdd1 div divd1m divd1 vdd vss tdc_stage
Xdd2 divd1 divd2m divd2 vdd vss tdc_stage

* Input stages
Xri ref refm reff vdd vss tdc_input
Xdi divd2 divm divf vdd vss tdc_input
* Holds the reference back by about 30 ps at tt, the excess of the two stages over the offset
Xrt refm vdd vss tdc_trim w=2u

* Sign sampler, and its mirror so that both inputs carry equal loads
Xsign reff divf sign vdd vss tdc_sampler
Xmirror divf reff mirror vdd vss tdc_sampler

* Delay lines
Xlate vdd vss reff divf q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52
+ q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 tdc_line_late
Xearly vdd vss reff divf q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11
+ q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tdc_line_early
.ends tdc

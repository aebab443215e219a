* Ormsel core

.subckt ormsel_core vcc vdd vdd_div vss ref clkp clkn band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 m0 m1 sync bias_standby
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ sign div_half refclk

* Reference buffer
* The pad net carries the bond wire and the pin's ESD load ahead of the first cell
XWr1 ref vss cparasitic c=20f
Xrefin refint ref vdd vss sg13g2_buf_2
XWr2 refint vss cparasitic c=5f
Xreftdc tdcref refint vdd vss sg13g2_buf_2
Xrefclk refclk refint vdd vss sg13g2_buf_4
XWr3 tdcref vss cparasitic c=10f
* refclk is the root of the logic's clock tree
XWr4 refclk vss cparasitic c=20f

* Code buffers from the logic
Xbandbuf0 coreband0 band0 vdd vss sg13g2_buf_1
Xbandbuf1 coreband1 band1 vdd vss sg13g2_buf_1
Xbandbuf2 coreband2 band2 vdd vss sg13g2_buf_1
Xbandbuf3 coreband3 band3 vdd vss sg13g2_buf_1
* Each fine bit drives a switch in all three tail DACs, hence buf_2
Xfinebuf0 corefine0 fine0 vdd vss sg13g2_buf_2
Xfinebuf1 corefine1 fine1 vdd vss sg13g2_buf_2
Xfinebuf2 corefine2 fine2 vdd vss sg13g2_buf_2
Xfinebuf3 corefine3 fine3 vdd vss sg13g2_buf_2
Xfinebuf4 corefine4 fine4 vdd vss sg13g2_buf_2
Xfinebuf5 corefine5 fine5 vdd vss sg13g2_buf_2
Xfinebuf6 corefine6 fine6 vdd vss sg13g2_buf_2
Xfinebuf7 corefine7 fine7 vdd vss sg13g2_buf_2
Xfinebuf8 corefine8 fine8 vdd vss sg13g2_buf_2
Xfinebuf9 corefine9 fine9 vdd vss sg13g2_buf_2
Xbufm0 corem0 m0 vdd vss sg13g2_buf_1
Xbufm1 corem1 m1 vdd vss sg13g2_buf_1
Xbufsync coresync sync vdd vss sg13g2_buf_1
Xbufstandby corestandby bias_standby vdd vss sg13g2_buf_1
* codes run about 100 um from the logic to the DCO and the counter
XWc1 coreband0 vss cparasitic c=15f
XWc2 coreband1 vss cparasitic c=15f
XWc3 coreband2 vss cparasitic c=15f
XWc4 coreband3 vss cparasitic c=15f
XWc5 corefine0 vss cparasitic c=15f
XWc6 corefine1 vss cparasitic c=15f
XWc7 corefine2 vss cparasitic c=15f
XWc8 corefine3 vss cparasitic c=15f
XWc9 corefine4 vss cparasitic c=15f
XWc10 corefine5 vss cparasitic c=15f
XWc11 corefine6 vss cparasitic c=15f
XWc12 corefine7 vss cparasitic c=15f
XWc13 corefine8 vss cparasitic c=15f
XWc14 corefine9 vss cparasitic c=15f
XWc15 corem0 vss cparasitic c=10f
XWc16 corem1 vss cparasitic c=10f
XWc17 coresync vss cparasitic c=10f
XWc18 corestandby vss cparasitic c=10f

* Bias
Xbias vcc vdd vss corestandby vb_dco vb_div vb_drv bias
XWb1 vb_dco vss cparasitic c=10f
XWb2 vb_div vss cparasitic c=10f
XWb3 vb_drv vss cparasitic c=10f

* DCO
Xdco vcc vdd vss vb_dco coreband0 coreband1 coreband2 coreband3
+ corefine0 corefine1 corefine2 corefine3 corefine4 corefine5 corefine6 corefine7 corefine8 corefine9 dcodivp dcodivn dcodrvp dcodrvn dco
XWd1 dcodivp vss cparasitic c=5f
XWd2 dcodivn vss cparasitic c=5f
XWd3 dcodrvp vss cparasitic c=5f
XWd4 dcodrvn vss cparasitic c=5f

* Divider
* The counter has its own supply pin, so that it can be powered after the rest has found its
* operating point. With keepers and dynamic TSPC nodes on the main supply, the core has none that ngspice finds.
Xfrontend vcc vdd vss vb_div dcodivp dcodivn sel0 sel1 sel2 sel3 ph0 ph1 ph2 ph3 f4 div_frontend
Xcounter vdd_div vss ph0 ph1 ph2 ph3 f4 corem0 corem1 coresync sel0 sel1 sel2 sel3 div divhalfint div_counter
XWv1 ph0 vss cparasitic c=5f
XWv2 ph1 vss cparasitic c=5f
XWv3 ph2 vss cparasitic c=5f
XWv4 ph3 vss cparasitic c=5f
XWv5 f4 vss cparasitic c=5f
XWv6 sel0 vss cparasitic c=5f
XWv7 sel1 vss cparasitic c=5f
XWv8 sel2 vss cparasitic c=5f
XWv9 sel3 vss cparasitic c=5f
XWv10 div vss cparasitic c=10f
XWv11 divhalfint vss cparasitic c=10f
Xdivtdc tdcdiv div vdd vss sg13g2_buf_2
Xdivhalf div_half divhalfint vdd vss sg13g2_buf_2
XWv12 tdcdiv vss cparasitic c=10f
XWv13 div_half vss cparasitic c=20f

* TDC
Xtdc vdd vss tdcref tdcdiv
+ tdcq0 tdcq1 tdcq2 tdcq3 tdcq4 tdcq5 tdcq6 tdcq7 tdcq8 tdcq9 tdcq10 tdcq11 tdcq12 tdcq13 tdcq14 tdcq15
+ tdcq16 tdcq17 tdcq18 tdcq19 tdcq20 tdcq21 tdcq22 tdcq23 tdcq24 tdcq25 tdcq26 tdcq27 tdcq28 tdcq29 tdcq30 tdcq31
+ tdcq32 tdcq33 tdcq34 tdcq35 tdcq36 tdcq37 tdcq38 tdcq39 tdcq40 tdcq41 tdcq42 tdcq43 tdcq44 tdcq45 tdcq46 tdcq47
+ tdcq48 tdcq49 tdcq50 tdcq51 tdcq52 tdcq53 tdcq54 tdcq55 tdcq56 tdcq57 tdcq58 tdcq59 tdcq60 tdcq61 tdcq62 tdcq63
+ tdcsign tdc
* One kit buffer a bit stands for the input load of the logic's capture flip-flops
Xqbuf0 q0 tdcq0 vdd vss sg13g2_buf_1
Xqbuf1 q1 tdcq1 vdd vss sg13g2_buf_1
Xqbuf2 q2 tdcq2 vdd vss sg13g2_buf_1
Xqbuf3 q3 tdcq3 vdd vss sg13g2_buf_1
Xqbuf4 q4 tdcq4 vdd vss sg13g2_buf_1
Xqbuf5 q5 tdcq5 vdd vss sg13g2_buf_1
Xqbuf6 q6 tdcq6 vdd vss sg13g2_buf_1
Xqbuf7 q7 tdcq7 vdd vss sg13g2_buf_1
Xqbuf8 q8 tdcq8 vdd vss sg13g2_buf_1
Xqbuf9 q9 tdcq9 vdd vss sg13g2_buf_1
Xqbuf10 q10 tdcq10 vdd vss sg13g2_buf_1
Xqbuf11 q11 tdcq11 vdd vss sg13g2_buf_1
Xqbuf12 q12 tdcq12 vdd vss sg13g2_buf_1
Xqbuf13 q13 tdcq13 vdd vss sg13g2_buf_1
Xqbuf14 q14 tdcq14 vdd vss sg13g2_buf_1
Xqbuf15 q15 tdcq15 vdd vss sg13g2_buf_1
Xqbuf16 q16 tdcq16 vdd vss sg13g2_buf_1
Xqbuf17 q17 tdcq17 vdd vss sg13g2_buf_1
Xqbuf18 q18 tdcq18 vdd vss sg13g2_buf_1
Xqbuf19 q19 tdcq19 vdd vss sg13g2_buf_1
Xqbuf20 q20 tdcq20 vdd vss sg13g2_buf_1
Xqbuf21 q21 tdcq21 vdd vss sg13g2_buf_1
Xqbuf22 q22 tdcq22 vdd vss sg13g2_buf_1
Xqbuf23 q23 tdcq23 vdd vss sg13g2_buf_1
Xqbuf24 q24 tdcq24 vdd vss sg13g2_buf_1
Xqbuf25 q25 tdcq25 vdd vss sg13g2_buf_1
Xqbuf26 q26 tdcq26 vdd vss sg13g2_buf_1
Xqbuf27 q27 tdcq27 vdd vss sg13g2_buf_1
Xqbuf28 q28 tdcq28 vdd vss sg13g2_buf_1
Xqbuf29 q29 tdcq29 vdd vss sg13g2_buf_1
Xqbuf30 q30 tdcq30 vdd vss sg13g2_buf_1
Xqbuf31 q31 tdcq31 vdd vss sg13g2_buf_1
Xqbuf32 q32 tdcq32 vdd vss sg13g2_buf_1
Xqbuf33 q33 tdcq33 vdd vss sg13g2_buf_1
Xqbuf34 q34 tdcq34 vdd vss sg13g2_buf_1
Xqbuf35 q35 tdcq35 vdd vss sg13g2_buf_1
Xqbuf36 q36 tdcq36 vdd vss sg13g2_buf_1
Xqbuf37 q37 tdcq37 vdd vss sg13g2_buf_1
Xqbuf38 q38 tdcq38 vdd vss sg13g2_buf_1
Xqbuf39 q39 tdcq39 vdd vss sg13g2_buf_1
Xqbuf40 q40 tdcq40 vdd vss sg13g2_buf_1
Xqbuf41 q41 tdcq41 vdd vss sg13g2_buf_1
Xqbuf42 q42 tdcq42 vdd vss sg13g2_buf_1
Xqbuf43 q43 tdcq43 vdd vss sg13g2_buf_1
Xqbuf44 q44 tdcq44 vdd vss sg13g2_buf_1
Xqbuf45 q45 tdcq45 vdd vss sg13g2_buf_1
Xqbuf46 q46 tdcq46 vdd vss sg13g2_buf_1
Xqbuf47 q47 tdcq47 vdd vss sg13g2_buf_1
Xqbuf48 q48 tdcq48 vdd vss sg13g2_buf_1
Xqbuf49 q49 tdcq49 vdd vss sg13g2_buf_1
Xqbuf50 q50 tdcq50 vdd vss sg13g2_buf_1
Xqbuf51 q51 tdcq51 vdd vss sg13g2_buf_1
Xqbuf52 q52 tdcq52 vdd vss sg13g2_buf_1
Xqbuf53 q53 tdcq53 vdd vss sg13g2_buf_1
Xqbuf54 q54 tdcq54 vdd vss sg13g2_buf_1
Xqbuf55 q55 tdcq55 vdd vss sg13g2_buf_1
Xqbuf56 q56 tdcq56 vdd vss sg13g2_buf_1
Xqbuf57 q57 tdcq57 vdd vss sg13g2_buf_1
Xqbuf58 q58 tdcq58 vdd vss sg13g2_buf_1
Xqbuf59 q59 tdcq59 vdd vss sg13g2_buf_1
Xqbuf60 q60 tdcq60 vdd vss sg13g2_buf_1
Xqbuf61 q61 tdcq61 vdd vss sg13g2_buf_1
Xqbuf62 q62 tdcq62 vdd vss sg13g2_buf_1
Xqbuf63 q63 tdcq63 vdd vss sg13g2_buf_1
Xsignbuf sign tdcsign vdd vss sg13g2_buf_1
XWq1 tdcq0 vss cparasitic c=3f
XWq2 tdcq1 vss cparasitic c=3f
XWq3 tdcq2 vss cparasitic c=3f
XWq4 tdcq3 vss cparasitic c=3f
XWq5 tdcq4 vss cparasitic c=3f
XWq6 tdcq5 vss cparasitic c=3f
XWq7 tdcq6 vss cparasitic c=3f
XWq8 tdcq7 vss cparasitic c=3f
XWq9 tdcq8 vss cparasitic c=3f
XWq10 tdcq9 vss cparasitic c=3f
XWq11 tdcq10 vss cparasitic c=3f
XWq12 tdcq11 vss cparasitic c=3f
XWq13 tdcq12 vss cparasitic c=3f
XWq14 tdcq13 vss cparasitic c=3f
XWq15 tdcq14 vss cparasitic c=3f
XWq16 tdcq15 vss cparasitic c=3f
XWq17 tdcq16 vss cparasitic c=3f
XWq18 tdcq17 vss cparasitic c=3f
XWq19 tdcq18 vss cparasitic c=3f
XWq20 tdcq19 vss cparasitic c=3f
XWq21 tdcq20 vss cparasitic c=3f
XWq22 tdcq21 vss cparasitic c=3f
XWq23 tdcq22 vss cparasitic c=3f
XWq24 tdcq23 vss cparasitic c=3f
XWq25 tdcq24 vss cparasitic c=3f
XWq26 tdcq25 vss cparasitic c=3f
XWq27 tdcq26 vss cparasitic c=3f
XWq28 tdcq27 vss cparasitic c=3f
XWq29 tdcq28 vss cparasitic c=3f
XWq30 tdcq29 vss cparasitic c=3f
XWq31 tdcq30 vss cparasitic c=3f
XWq32 tdcq31 vss cparasitic c=3f
XWq33 tdcq32 vss cparasitic c=3f
XWq34 tdcq33 vss cparasitic c=3f
XWq35 tdcq34 vss cparasitic c=3f
XWq36 tdcq35 vss cparasitic c=3f
XWq37 tdcq36 vss cparasitic c=3f
XWq38 tdcq37 vss cparasitic c=3f
XWq39 tdcq38 vss cparasitic c=3f
XWq40 tdcq39 vss cparasitic c=3f
XWq41 tdcq40 vss cparasitic c=3f
XWq42 tdcq41 vss cparasitic c=3f
XWq43 tdcq42 vss cparasitic c=3f
XWq44 tdcq43 vss cparasitic c=3f
XWq45 tdcq44 vss cparasitic c=3f
XWq46 tdcq45 vss cparasitic c=3f
XWq47 tdcq46 vss cparasitic c=3f
XWq48 tdcq47 vss cparasitic c=3f
XWq49 tdcq48 vss cparasitic c=3f
XWq50 tdcq49 vss cparasitic c=3f
XWq51 tdcq50 vss cparasitic c=3f
XWq52 tdcq51 vss cparasitic c=3f
XWq53 tdcq52 vss cparasitic c=3f
XWq54 tdcq53 vss cparasitic c=3f
XWq55 tdcq54 vss cparasitic c=3f
XWq56 tdcq55 vss cparasitic c=3f
XWq57 tdcq56 vss cparasitic c=3f
XWq58 tdcq57 vss cparasitic c=3f
XWq59 tdcq58 vss cparasitic c=3f
XWq60 tdcq59 vss cparasitic c=3f
XWq61 tdcq60 vss cparasitic c=3f
XWq62 tdcq61 vss cparasitic c=3f
XWq63 tdcq62 vss cparasitic c=3f
XWq64 tdcq63 vss cparasitic c=3f
XWq65 tdcsign vss cparasitic c=3f
XWq66 q0 vss cparasitic c=10f
XWq67 q1 vss cparasitic c=10f
XWq68 q2 vss cparasitic c=10f
XWq69 q3 vss cparasitic c=10f
XWq70 q4 vss cparasitic c=10f
XWq71 q5 vss cparasitic c=10f
XWq72 q6 vss cparasitic c=10f
XWq73 q7 vss cparasitic c=10f
XWq74 q8 vss cparasitic c=10f
XWq75 q9 vss cparasitic c=10f
XWq76 q10 vss cparasitic c=10f
XWq77 q11 vss cparasitic c=10f
XWq78 q12 vss cparasitic c=10f
XWq79 q13 vss cparasitic c=10f
XWq80 q14 vss cparasitic c=10f
XWq81 q15 vss cparasitic c=10f
XWq82 q16 vss cparasitic c=10f
XWq83 q17 vss cparasitic c=10f
XWq84 q18 vss cparasitic c=10f
XWq85 q19 vss cparasitic c=10f
XWq86 q20 vss cparasitic c=10f
XWq87 q21 vss cparasitic c=10f
XWq88 q22 vss cparasitic c=10f
XWq89 q23 vss cparasitic c=10f
XWq90 q24 vss cparasitic c=10f
XWq91 q25 vss cparasitic c=10f
XWq92 q26 vss cparasitic c=10f
XWq93 q27 vss cparasitic c=10f
XWq94 q28 vss cparasitic c=10f
XWq95 q29 vss cparasitic c=10f
XWq96 q30 vss cparasitic c=10f
XWq97 q31 vss cparasitic c=10f
XWq98 q32 vss cparasitic c=10f
XWq99 q33 vss cparasitic c=10f
XWq100 q34 vss cparasitic c=10f
XWq101 q35 vss cparasitic c=10f
XWq102 q36 vss cparasitic c=10f
XWq103 q37 vss cparasitic c=10f
XWq104 q38 vss cparasitic c=10f
XWq105 q39 vss cparasitic c=10f
XWq106 q40 vss cparasitic c=10f
XWq107 q41 vss cparasitic c=10f
XWq108 q42 vss cparasitic c=10f
XWq109 q43 vss cparasitic c=10f
XWq110 q44 vss cparasitic c=10f
XWq111 q45 vss cparasitic c=10f
XWq112 q46 vss cparasitic c=10f
XWq113 q47 vss cparasitic c=10f
XWq114 q48 vss cparasitic c=10f
XWq115 q49 vss cparasitic c=10f
XWq116 q50 vss cparasitic c=10f
XWq117 q51 vss cparasitic c=10f
XWq118 q52 vss cparasitic c=10f
XWq119 q53 vss cparasitic c=10f
XWq120 q54 vss cparasitic c=10f
XWq121 q55 vss cparasitic c=10f
XWq122 q56 vss cparasitic c=10f
XWq123 q57 vss cparasitic c=10f
XWq124 q58 vss cparasitic c=10f
XWq125 q59 vss cparasitic c=10f
XWq126 q60 vss cparasitic c=10f
XWq127 q61 vss cparasitic c=10f
XWq128 q62 vss cparasitic c=10f
XWq129 q63 vss cparasitic c=10f
XWq130 sign vss cparasitic c=10f

* Output driver
Xdriver vcc vss vb_drv dcodrvp dcodrvn clkp clkn cml_driver
XWo1 clkp vss cparasitic c=5f
XWo2 clkn vss cparasitic c=5f
.ends ormsel_core

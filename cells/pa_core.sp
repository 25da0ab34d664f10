* Amplifier core: three cascode stages, their networks and the bias, differential input
.subckt pa_core inp inn outp outn vcc gnd iref t3 t2 t1 t0 irep

xbias vcc gnd iref t3 t2 t1 t0 ib1 ib2 ib3 bias3 vcb pa_bias

xstage1 inp inn c1p c1n vcc vcb ib1 gnd pa_cascode4  $ 12 mA, input near 50 ohm a half
xismn1 c1p c1n b2p b2n vcc gnd ismn1
xstage2 b2p b2n c2p c2n vcc vcb ib2 gnd pa_cascode7  $ 20 mA
xismn2 c2p c2n b3p b3n vcc gnd ismn2
xstage3 b3p b3n c3p c3n vcc vcb ib3 bias3 irep gnd pa_stage3
xomn c3p c3n outp outn vcc gnd omn
.ends pa_core

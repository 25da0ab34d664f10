* Amplifier core: three cascode stages, their networks and the bias, differential input
.subckt pa_core inp inn outp outn vcc gnd iref t3 t2 t1 t0 irep

xbias vcc gnd iref t3 t2 t1 t0 ib1 ib2 ib3 vcb pa_bias

xstage1 inp inn c1p c1n vcc vcb ib1 gnd pa_cascode4  $ 12 mA, input near 50 ohm a half
xismn1 c1p c1n b2p b2n vcc gnd ismn1
xstage2 b2p b2n c2p c2n vcc vcb ib2 gnd pa_cascode7  $ 20 mA
xismn2 c2p c2n b3p b3n vcc gnd ismn2

* stage 3 with its RF port wires
* The wires are an estimate (20 um at 0.5 pH/um) until the drawn stage prints its lengths.
xwire3ip b3p w3ip ind_q10 l=10p
xwire3in b3n w3in ind_q10 l=10p
xstage3 w3ip w3in w3op w3on vcc vcb ib3 irep gnd pa_stage3
xwire3op w3op c3p ind_q10 l=10p
xwire3on w3on c3n ind_q10 l=10p
xomn c3p c3n outp outn vcc gnd omn
.ends pa_core

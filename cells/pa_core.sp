* Amplifier core: three cascode stages, their networks and the bias, differential input
.subckt pa_core inp inn outp outn vcc vss iref t3 t2 t1 t0 irep

xbias vcc vss iref t3 t2 t1 t0 ib1 ib2 ib3 bias3 vcb pa_bias

xstage1 inp inn c1p c1n vcc vcb ib1 vss pa_cascode4  $ 12 mA, input near 50 ohm a half
xismn1 c1p c1n b2p b2n vcc vss ismn1
xstage2 b2p b2n c2p c2n vcc vcb ib2 vss s2bp s2bn pa_cascode7  $ 20 mA, CB bases brought out on nets of their own
xismn2 c2p c2n b3p b3n vcc vss ismn2
xstage3 s3ip s3in s3op s3on vcc vcb ib3 bias3 irep vss s3bp s3bn s3dp s3dn s3ep s3en pa_stage3
xomn c3p c3n outp outn vcc vss omn

* stage 3 wiring, from the layout script's printout at 0.5 pH/um
xw3ip b3p s3ip ind_q10 l=7.01p  $ input wire and lines
xw3in b3n s3in ind_q10 l=7.01p
xw3op s3op c3p ind_q10 l=10.01p  $ output wire and lines
xw3on s3on c3n ind_q10 l=10.01p

* A lumped wire inductance with the wire's capacitance at its ends rings near 1 THz, which a
* drawn line does not, so each wire carries a shunt resistor that damps it there.
xr3ip b3p s3ip vss rppd w=2.6u l=0.5u  $ about 77 ohm, against 44 ohm of the wire's 7 pH at 1 THz
xr3in b3n s3in vss rppd w=2.6u l=0.5u
xr3op s3op c3p vss rppd w=2.6u l=0.5u  $ about 77 ohm, against 63 ohm of the wire's 10 pH at 1 THz
xr3on s3on c3n vss rppd w=2.6u l=0.5u
xw3ep s3ep vss ind_q10 l=0.88p  $ emitter bus
xw3en s3en vss ind_q10 l=0.88p
xw3bp s3bp s3lp ind_q10 l=1.77p  $ CB-base bus
xw3bn s3bn s3ln ind_q10 l=1.77p
xlb3p s3lp s3dp ind_q10 l=0.23p  $ boost inductor: 2 pH less the CB-base bus; 3 pH with the drawn bus's capacitance is unstable at ff_cold
xlb3n s3ln s3dn ind_q10 l=0.23p
.ends pa_core

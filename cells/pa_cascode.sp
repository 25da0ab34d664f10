* Stages 1 and 2: pseudo-differential cascode with gm-boosted common-base devices, 4 and 7 units a half
.subckt pa_cascode4 inp inn outp outn vcc vcb ib vss
* common-emitter units
xcep1 midp inp tail vss npn13G2 Nx=1  $ 1.5 mA a unit, 95 % of peak fT at tt, below the card's 2.25 mA knee
xcep2 midp inp tail vss npn13G2 Nx=1
xcep3 midp inp tail vss npn13G2 Nx=1
xcep4 midp inp tail vss npn13G2 Nx=1
xcen1 midn inn tail vss npn13G2 Nx=1
xcen2 midn inn tail vss npn13G2 Nx=1
xcen3 midn inn tail vss npn13G2 Nx=1
xcen4 midn inn tail vss npn13G2 Nx=1

* common-base units
xcbp1 outp cbbp midp vss npn13G2 Nx=1  $ same unit as the CE, so the pair shares one current density
xcbp2 outp cbbp midp vss npn13G2 Nx=1
xcbp3 outp cbbp midp vss npn13G2 Nx=1
xcbp4 outp cbbp midp vss npn13G2 Nx=1
xcbn1 outn cbbn midn vss npn13G2 Nx=1
xcbn2 outn cbbn midn vss npn13G2 Nx=1
xcbn3 outn cbbn midn vss npn13G2 Nx=1
xcbn4 outn cbbn midn vss npn13G2 Nx=1

* gm-boost inductors and VCB decoupling
xlbp cbbp cbdp ind_q10 l=8.03p  $ 32 pH x unit, from scripts/tune_chain.py, damped below
xrbp cbbp cbdp vss rppd w=1u l=0.77u  $ 268 ohm, damps the boost's peaking at the fast corners
xlbn cbbn cbdn ind_q10 l=8.03p
xrbn cbbn cbdn vss rppd w=1u l=0.77u
xcd cbdp cbdn cap_cmim w=21.2u l=21.2u  $ 0.67 pF across the halves: the CB base's AC ground in differential drive only
xrdp cbdp vcb vss rppd w=4u l=0.5u  $ about 50 ohm, the CB base's common-mode loss
xrdn cbdn vcb vss rppd w=4u l=0.5u

* reference unit and beta helper
xqref refc refb vss vss npn13G2 Nx=1  $ one unit at the CE unit's current density
xqrefcb ib ib refc vss npn13G2 Nx=1  $ diode-connected cascode keeps the reference CE near the output CE's VCE and heating
xrref refb bias vss rppd w=0.5u l=54u  $ 28 kohm, Ic R / (beta VT) = 3 at tt for one unit
xqhelp vcc ib bias vss npn13G2v Nx=1 le=2.5u  $ beta helper, keeps the base currents out of IB. High-voltage HBT, because it sits near 1.8 V of VCE at 2.7 V with its base on a high-impedance node
xrhelp bias vss vss rppd w=0.5u l=12u  $ about 6 kohm, 150 uA through the helper
xcbias bias vss cap_cmim w=20u l=20u  $ 0.6 pF, keeps RF off the bias node
xcref ib vss cap_cmim w=10u l=10u  $ 150 fF, helper loop compensation

* base feeds, ballast scaled by current
xrfp bias inp vss rppd w=0.5u l=13.5u  $ 28 kohm / n: Ic R / (beta VT) = 3 at tt
xrfn bias inn vss rppd w=0.5u l=13.5u

* common-mode termination of the input
* The stage takes its input common mode from whatever drives the core, so a centre-tapped
* shunt gives it a lossy return to the stage's own ground. The bases share their DC level
* through it, and the capacitor keeps the bias off the resistor. In differential drive the
* shunt meets the balun near 38 GHz, so each half has a series resistor to damp that.
xrsp inp cmp vss rppd w=10u l=0.5u  $ about 20 ohm
xrsn inn cmn vss rppd w=10u l=0.5u
xlcm cmp cmn cmi ind_ct_q10 l=200p k=0.6  $ 176 ohm a half at 140 GHz in differential drive
xrcm cmi cmc vss rppd w=8u l=0.5u  $ about 25 ohm, the common mode of a 100 ohm source
xccm cmc vss cap_cmim w=36.5u l=36.5u  $ 2 pF

* estimated wire loads
xwmp midp vss cparasitic c=6f
xwmn midn vss cparasitic c=6f
xwip inp vss cparasitic c=4f
xwin inn vss cparasitic c=4f
xwop outp vss cparasitic c=6f
xwon outn vss cparasitic c=6f
xwbp cbbp vss cparasitic c=4f
xwbn cbbn vss cparasitic c=4f

* common-mode tail
* The emitters of both halves meet here, a virtual ground in differential drive, so the tail
* degenerates only the common mode.
xlt tail vss ind_q10 l=100p rdc=0.2  $ 38 ohm at 30 GHz against the stage's 11 ohm of emitter resistance; a wide winding, 2 mV at 12 mA
xrt tail vss vss rppd w=4u l=0.5u  $ about 50 ohm, damps the tail's resonance
xwt tail vss cparasitic c=6f
.ends pa_cascode4

.subckt pa_cascode7 inp inn outp outn vcc vcb ib vss cbbp cbbn

* common-emitter units
xcep1 midp inp tail vss npn13G2 Nx=1  $ 1.5 mA a unit, 95 % of peak fT at tt, below the card's 2.25 mA knee
xcep2 midp inp tail vss npn13G2 Nx=1
xcep3 midp inp tail vss npn13G2 Nx=1
xcep4 midp inp tail vss npn13G2 Nx=1
xcep5 midp inp tail vss npn13G2 Nx=1
xcep6 midp inp tail vss npn13G2 Nx=1
xcep7 midp inp tail vss npn13G2 Nx=1
xcen1 midn inn tail vss npn13G2 Nx=1
xcen2 midn inn tail vss npn13G2 Nx=1
xcen3 midn inn tail vss npn13G2 Nx=1
xcen4 midn inn tail vss npn13G2 Nx=1
xcen5 midn inn tail vss npn13G2 Nx=1
xcen6 midn inn tail vss npn13G2 Nx=1
xcen7 midn inn tail vss npn13G2 Nx=1

* common-base units
xcbp1 outp cbbp midp vss npn13G2 Nx=1  $ same unit as the CE, so the pair shares one current density
xcbp2 outp cbbp midp vss npn13G2 Nx=1
xcbp3 outp cbbp midp vss npn13G2 Nx=1
xcbp4 outp cbbp midp vss npn13G2 Nx=1
xcbp5 outp cbbp midp vss npn13G2 Nx=1
xcbp6 outp cbbp midp vss npn13G2 Nx=1
xcbp7 outp cbbp midp vss npn13G2 Nx=1
xcbn1 outn cbbn midn vss npn13G2 Nx=1
xcbn2 outn cbbn midn vss npn13G2 Nx=1
xcbn3 outn cbbn midn vss npn13G2 Nx=1
xcbn4 outn cbbn midn vss npn13G2 Nx=1
xcbn5 outn cbbn midn vss npn13G2 Nx=1
xcbn6 outn cbbn midn vss npn13G2 Nx=1
xcbn7 outn cbbn midn vss npn13G2 Nx=1

* gm-boost inductors and VCB decoupling
xlbp cbbp cbdp ind_q10 l=3.17p  $ 22 pH x unit, from scripts/tune_chain.py, damped below
xrbp cbbp cbdp vss rppd w=7.03u l=0.5u  $ 28 ohm, damps the boost's peaking at the fast corners
xlbn cbbn cbdn ind_q10 l=3.17p
xrbn cbbn cbdn vss rppd w=7.03u l=0.5u
xcd cbdp cbdn cap_cmim w=21.2u l=21.2u  $ 0.67 pF across the halves: the CB base's AC ground in differential drive only
xrdp cbdp vcb vss rppd w=4u l=0.5u  $ about 50 ohm, the CB base's common-mode loss
xrdn cbdn vcb vss rppd w=4u l=0.5u

* reference unit and beta helper
xqref refc refb vss vss npn13G2 Nx=1  $ one unit at the CE unit's current density
xqrefcb ib ib refc vss npn13G2 Nx=1  $ diode-connected cascode keeps the reference CE near the output CE's VCE and heating
xrref refb bias vss rppd w=0.5u l=54u  $ 28 kohm, Ic R / (beta VT) = 3 at tt for one unit
xqhelp vcc ib bias vss npn13G2v Nx=1 le=2.5u  $ beta helper, keeps the base currents out of IB. High-voltage HBT, because it sits near 1.8 V of VCE at 2.7 V with its base on a high-impedance node
xrhelp bias vss vss rppd w=0.5u l=12u  $ about 6 kohm, 150 uA through the helper
xcbias bias vss cap_cmim w=20u l=20u  $ 0.6 pF, keeps RF off the bias node
xcref ib vss cap_cmim w=10u l=10u  $ 150 fF, helper loop compensation

* base feeds, ballast scaled by current
xrfp bias inp vss rppd w=0.5u l=7.71u  $ 28 kohm / n: Ic R / (beta VT) = 3 at tt
xrfn bias inn vss rppd w=0.5u l=7.71u

* estimated wire loads
xwmp midp vss cparasitic c=10.5f
xwmn midn vss cparasitic c=10.5f
xwip inp vss cparasitic c=7f
xwin inn vss cparasitic c=7f
xwop outp vss cparasitic c=10.5f
xwon outn vss cparasitic c=10.5f
xwbp cbbp vss cparasitic c=7f
xwbn cbbn vss cparasitic c=7f

* common-mode tail
xlt tail vss ind_q10 l=60p rdc=0.2  $ 23 ohm at 30 GHz against the stage's 6 ohm of emitter resistance; 4 mV at 20 mA
xrt tail vss vss rppd w=4u l=0.5u  $ about 50 ohm, damps the tail's resonance
xwt tail vss cparasitic c=10f
.ends pa_cascode7

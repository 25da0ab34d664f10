* Stage 3: output cascode pair with its reference array and the replica slice
.subckt pa_stage3 inp inn outp outn vcc vcb ib irep gnd

* common-emitter units, 12 a half
xcep1 midp inp gnd gnd npn13G2 Nx=1  $ 1.5 mA a unit: 36 mA in all, below the knee at ff_hot
xcep2 midp inp gnd gnd npn13G2 Nx=1
xcep3 midp inp gnd gnd npn13G2 Nx=1
xcep4 midp inp gnd gnd npn13G2 Nx=1
xcep5 midp inp gnd gnd npn13G2 Nx=1
xcep6 midp inp gnd gnd npn13G2 Nx=1
xcep7 midp inp gnd gnd npn13G2 Nx=1
xcep8 midp inp gnd gnd npn13G2 Nx=1
xcep9 midp inp gnd gnd npn13G2 Nx=1
xcep10 midp inp gnd gnd npn13G2 Nx=1
xcep11 midp inp gnd gnd npn13G2 Nx=1
xcep12 midp inp gnd gnd npn13G2 Nx=1
xcen1 midn inn gnd gnd npn13G2 Nx=1
xcen2 midn inn gnd gnd npn13G2 Nx=1
xcen3 midn inn gnd gnd npn13G2 Nx=1
xcen4 midn inn gnd gnd npn13G2 Nx=1
xcen5 midn inn gnd gnd npn13G2 Nx=1
xcen6 midn inn gnd gnd npn13G2 Nx=1
xcen7 midn inn gnd gnd npn13G2 Nx=1
xcen8 midn inn gnd gnd npn13G2 Nx=1
xcen9 midn inn gnd gnd npn13G2 Nx=1
xcen10 midn inn gnd gnd npn13G2 Nx=1
xcen11 midn inn gnd gnd npn13G2 Nx=1
xcen12 midn inn gnd gnd npn13G2 Nx=1

* common-base units, 12 a half
xcbp1 outp cbbp midp gnd npn13G2 Nx=1  $ takes the swing, its base is an AC ground
xcbp2 outp cbbp midp gnd npn13G2 Nx=1
xcbp3 outp cbbp midp gnd npn13G2 Nx=1
xcbp4 outp cbbp midp gnd npn13G2 Nx=1
xcbp5 outp cbbp midp gnd npn13G2 Nx=1
xcbp6 outp cbbp midp gnd npn13G2 Nx=1
xcbp7 outp cbbp midp gnd npn13G2 Nx=1
xcbp8 outp cbbp midp gnd npn13G2 Nx=1
xcbp9 outp cbbp midp gnd npn13G2 Nx=1
xcbp10 outp cbbp midp gnd npn13G2 Nx=1
xcbp11 outp cbbp midp gnd npn13G2 Nx=1
xcbp12 outp cbbp midp gnd npn13G2 Nx=1
xcbn1 outn cbbn midn gnd npn13G2 Nx=1
xcbn2 outn cbbn midn gnd npn13G2 Nx=1
xcbn3 outn cbbn midn gnd npn13G2 Nx=1
xcbn4 outn cbbn midn gnd npn13G2 Nx=1
xcbn5 outn cbbn midn gnd npn13G2 Nx=1
xcbn6 outn cbbn midn gnd npn13G2 Nx=1
xcbn7 outn cbbn midn gnd npn13G2 Nx=1
xcbn8 outn cbbn midn gnd npn13G2 Nx=1
xcbn9 outn cbbn midn gnd npn13G2 Nx=1
xcbn10 outn cbbn midn gnd npn13G2 Nx=1
xcbn11 outn cbbn midn gnd npn13G2 Nx=1
xcbn12 outn cbbn midn gnd npn13G2 Nx=1

* gm-boost inductors and VCB decoupling
xlbp cbbp cbdp ind_q10 l=3p  $ 36 pH x unit; more is potentially unstable at ff_cold
xlbn cbbn cbdn ind_q10 l=3p
xcdp cbdp gnd cap_cmim w=30u l=30u  $ 1.35 pF a half
xcdn cbdn gnd cap_cmim w=30u l=30u
xrdp cbdp vcb gnd rppd w=4u l=0.5u  $ about 30 ohm damping against the VCB line
xrdn cbdn vcb gnd rppd w=4u l=0.5u

* reference array, two units
xqref1 refc refb gnd gnd npn13G2 Nx=1  $ two units average the area spread
xqref2 refc refb gnd gnd npn13G2 Nx=1
xqrefcb1 ib ib refc gnd npn13G2 Nx=1  $ diode-connected cascode keeps the reference CE near the output CE's VCE and heating
xqrefcb2 ib ib refc gnd npn13G2 Nx=1
xrref1 bias ref1 gnd rppd w=0.5u l=4.5u  $ six feed segments for two units
xrref2 ref1 ref2 gnd rppd w=0.5u l=4.5u
xrref3 ref2 ref3 gnd rppd w=0.5u l=4.5u
xrref4 ref3 ref4 gnd rppd w=0.5u l=4.5u
xrref5 ref4 ref5 gnd rppd w=0.5u l=4.5u
xrref6 ref5 refb gnd rppd w=0.5u l=4.5u
xqhelp vcc ib bias gnd npn13G2 Nx=1  $ beta helper
xrhelp bias gnd gnd rppd w=0.5u l=12u  $ about 6 kohm, 150 uA through the helper
xcbias bias gnd cap_cmim w=20u l=20u  $ 0.6 pF, keeps RF off the bias node
xcref ib gnd cap_cmim w=10u l=10u  $ 150 fF, helper loop compensation

* base feeds, one segment a 12-unit device
xrfp bias inp gnd rppd w=0.5u l=4.5u  $ 2.3 kohm: Ic R / (beta VT) = 3 at tt
xrfn bias inn gnd rppd w=0.5u l=4.5u

* replica slice, 3 + 3 units
xqrce1 rmid rb gnd gnd npn13G2 Nx=1  $ 1/8 of the output stage
xqrce2 rmid rb gnd gnd npn13G2 Nx=1
xqrce3 rmid rb gnd gnd npn13G2 Nx=1
xqrcb1 irep vcb rmid gnd npn13G2 Nx=1  $ cascode holds the CE at the output's VCE
xqrcb2 irep vcb rmid gnd npn13G2 Nx=1
xqrcb3 irep vcb rmid gnd npn13G2 Nx=1
xrrep1 bias rep1 gnd rppd w=0.5u l=4.5u  $ four feed segments for three units
xrrep2 rep1 rep2 gnd rppd w=0.5u l=4.5u
xrrep3 rep2 rep3 gnd rppd w=0.5u l=4.5u
xrrep4 rep3 rb gnd rppd w=0.5u l=4.5u

* estimated wire loads
xwmp midp gnd cparasitic c=18f
xwmn midn gnd cparasitic c=18f
xwip inp gnd cparasitic c=12f
xwin inn gnd cparasitic c=12f
xwop outp gnd cparasitic c=18f
xwon outn gnd cparasitic c=18f
xwbp cbbp gnd cparasitic c=12f
xwbn cbbn gnd cparasitic c=12f
.ends pa_stage3

* Stage 3: output cascode pair with its reference array and the replica slice
.subckt pa_stage3 inp inn outp outn vcc vcb ib bias irep vss cbbp cbbn cbdp cbdn ep en

* common-emitter units, 12 a half
xcep1 midp inp ep vss npn13G2 Nx=1  $ 1.5 mA a unit: 36 mA in all, below the knee at ff_hot
xcep2 midp inp ep vss npn13G2 Nx=1
xcep3 midp inp ep vss npn13G2 Nx=1
xcep4 midp inp ep vss npn13G2 Nx=1
xcep5 midp inp ep vss npn13G2 Nx=1
xcep6 midp inp ep vss npn13G2 Nx=1
xcep7 midp inp ep vss npn13G2 Nx=1
xcep8 midp inp ep vss npn13G2 Nx=1
xcep9 midp inp ep vss npn13G2 Nx=1
xcep10 midp inp ep vss npn13G2 Nx=1
xcep11 midp inp ep vss npn13G2 Nx=1
xcep12 midp inp ep vss npn13G2 Nx=1
xcen1 midn inn en vss npn13G2 Nx=1
xcen2 midn inn en vss npn13G2 Nx=1
xcen3 midn inn en vss npn13G2 Nx=1
xcen4 midn inn en vss npn13G2 Nx=1
xcen5 midn inn en vss npn13G2 Nx=1
xcen6 midn inn en vss npn13G2 Nx=1
xcen7 midn inn en vss npn13G2 Nx=1
xcen8 midn inn en vss npn13G2 Nx=1
xcen9 midn inn en vss npn13G2 Nx=1
xcen10 midn inn en vss npn13G2 Nx=1
xcen11 midn inn en vss npn13G2 Nx=1
xcen12 midn inn en vss npn13G2 Nx=1

* common-base units, 12 a half
xcbp1 outp cbbp midp vss npn13G2 Nx=1  $ takes the swing, its base is an AC ground
xcbp2 outp cbbp midp vss npn13G2 Nx=1
xcbp3 outp cbbp midp vss npn13G2 Nx=1
xcbp4 outp cbbp midp vss npn13G2 Nx=1
xcbp5 outp cbbp midp vss npn13G2 Nx=1
xcbp6 outp cbbp midp vss npn13G2 Nx=1
xcbp7 outp cbbp midp vss npn13G2 Nx=1
xcbp8 outp cbbp midp vss npn13G2 Nx=1
xcbp9 outp cbbp midp vss npn13G2 Nx=1
xcbp10 outp cbbp midp vss npn13G2 Nx=1
xcbp11 outp cbbp midp vss npn13G2 Nx=1
xcbp12 outp cbbp midp vss npn13G2 Nx=1
xcbn1 outn cbbn midn vss npn13G2 Nx=1
xcbn2 outn cbbn midn vss npn13G2 Nx=1
xcbn3 outn cbbn midn vss npn13G2 Nx=1
xcbn4 outn cbbn midn vss npn13G2 Nx=1
xcbn5 outn cbbn midn vss npn13G2 Nx=1
xcbn6 outn cbbn midn vss npn13G2 Nx=1
xcbn7 outn cbbn midn vss npn13G2 Nx=1
xcbn8 outn cbbn midn vss npn13G2 Nx=1
xcbn9 outn cbbn midn vss npn13G2 Nx=1
xcbn10 outn cbbn midn vss npn13G2 Nx=1
xcbn11 outn cbbn midn vss npn13G2 Nx=1
xcbn12 outn cbbn midn vss npn13G2 Nx=1

* VCB decoupling; the boost inductors and the drawn buses' inductance are in pa_core
xcdp cbdp ep cap_cmim w=36u l=25u  $ 1.35 pF a half, drawn over the array on the emitter plate
xcdn cbdn en cap_cmim w=36u l=25u
xrdp cbdp vcb vss rppd w=4u l=0.5u  $ about 50 ohm damping against the VCB line
xrdn cbdn vcb vss rppd w=4u l=0.5u

* reference array, two units, one each side of the centre line
xqref1 refc refb vss vss npn13G2 Nx=1  $ two units average the area spread
xqref2 refc refb vss vss npn13G2 Nx=1
xqrefcb1 ib ib refc vss npn13G2 Nx=1  $ diode-connected cascode keeps the reference CE near the output CE's VCE and heating
xqrefcb2 ib ib refc vss npn13G2 Nx=1
xrref1 bias ref1 vss rppd w=1u l=5u  $ twelve feed segments for two units
xrref2 ref1 ref2 vss rppd w=1u l=5u
xrref3 ref2 ref3 vss rppd w=1u l=5u
xrref4 ref3 ref4 vss rppd w=1u l=5u
xrref5 ref4 ref5 vss rppd w=1u l=5u
xrref6 ref5 ref6 vss rppd w=1u l=5u
xrref7 ref6 ref7 vss rppd w=1u l=5u
xrref8 ref7 ref8 vss rppd w=1u l=5u
xrref9 ref8 ref9 vss rppd w=1u l=5u
xrref10 ref9 ref10 vss rppd w=1u l=5u
xrref11 ref10 ref11 vss rppd w=1u l=5u
xrref12 ref11 refb vss rppd w=1u l=5u
xrpull bias vss vss rppd w=0.5u l=12u  $ about 6 kohm, keeps the helper in pa_bias conducting
xcbias bias vss cap_cmim w=20u l=20u  $ 0.6 pF, keeps RF off the bias node
xcref ib vss cap_cmim w=10u l=10u  $ 150 fF on the sensed node

* base feeds, two segments a 12-unit device
* The drop (about 0.29 V at ss_hot, where beta is near 190) sits under the helper in pa_bias
* and takes the IB3 output's headroom. Longer segments lose the operating point at ff_cold.
xrfp1 bias inp1 vss rppd w=1u l=5u  $ 2.7 kohm a half, 1.15 times the old feed
xrfp2 inp1 inp vss rppd w=1u l=5u
xrfn1 bias inn1 vss rppd w=1u l=5u
xrfn2 inn1 inn vss rppd w=1u l=5u

* replica slice, 16 + 16 units, eight each side of the centre line
xqrce1 rmid rb vss vss npn13G2 Nx=1  $ 2/3 of the output stage: 16 units against 24 set the tracking
xqrce2 rmid rb vss vss npn13G2 Nx=1
xqrce3 rmid rb vss vss npn13G2 Nx=1
xqrce4 rmid rb vss vss npn13G2 Nx=1
xqrce5 rmid rb vss vss npn13G2 Nx=1
xqrce6 rmid rb vss vss npn13G2 Nx=1
xqrce7 rmid rb vss vss npn13G2 Nx=1
xqrce8 rmid rb vss vss npn13G2 Nx=1
xqrce9 rmid rb vss vss npn13G2 Nx=1
xqrce10 rmid rb vss vss npn13G2 Nx=1
xqrce11 rmid rb vss vss npn13G2 Nx=1
xqrce12 rmid rb vss vss npn13G2 Nx=1
xqrce13 rmid rb vss vss npn13G2 Nx=1
xqrce14 rmid rb vss vss npn13G2 Nx=1
xqrce15 rmid rb vss vss npn13G2 Nx=1
xqrce16 rmid rb vss vss npn13G2 Nx=1
xqrcb1 irep vcb rmid vss npn13G2 Nx=1  $ cascode holds the CE at the output VCE
xqrcb2 irep vcb rmid vss npn13G2 Nx=1
xqrcb3 irep vcb rmid vss npn13G2 Nx=1
xqrcb4 irep vcb rmid vss npn13G2 Nx=1
xqrcb5 irep vcb rmid vss npn13G2 Nx=1
xqrcb6 irep vcb rmid vss npn13G2 Nx=1
xqrcb7 irep vcb rmid vss npn13G2 Nx=1
xqrcb8 irep vcb rmid vss npn13G2 Nx=1
xqrcb9 irep vcb rmid vss npn13G2 Nx=1
xqrcb10 irep vcb rmid vss npn13G2 Nx=1
xqrcb11 irep vcb rmid vss npn13G2 Nx=1
xqrcb12 irep vcb rmid vss npn13G2 Nx=1
xqrcb13 irep vcb rmid vss npn13G2 Nx=1
xqrcb14 irep vcb rmid vss npn13G2 Nx=1
xqrcb15 irep vcb rmid vss npn13G2 Nx=1
xqrcb16 irep vcb rmid vss npn13G2 Nx=1
xrrepa1 bias repa1 vss rppd w=1u l=5u  $ two strings of three segments, 3/4 of an output half's feed
xrrepa2 repa1 repa2 vss rppd w=1u l=5u
xrrepa3 repa2 rb vss rppd w=1u l=5u
xrrepb1 bias repb1 vss rppd w=1u l=5u
xrrepb2 repb1 repb2 vss rppd w=1u l=5u
xrrepb3 repb2 rb vss rppd w=1u l=5u

.ends pa_stage3

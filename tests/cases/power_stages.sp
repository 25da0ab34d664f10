* two cascode stages and their bias, named units in the first and numbered ones in the second
.subckt amp inp inn outp outn vcc vss
xs1 inp inn m1p m1n vcc vss cascode
xs2 m1p m1n outp outn vcc vss out_stage
.ends

.subckt cascode inp inn outp outn vcc vss
xcep1 midp inp tail vss npn13G2 Nx=1  $ CE unit
xcen1 midn inn tail vss npn13G2 Nx=1
xcbp1 outp vcb midp vss npn13G2 Nx=1  $ CB unit
xcbn1 outn vcb midn vss npn13G2 Nx=1
xqref refc refb vss vss npn13G2 Nx=1
xqhelp vcc refc refb vss npn13G2v Nx=1 le=2.5u
.ends

* as extraction writes it: numbered units, a clamp on an output and a dummy
.subckt out_stage inp inn outp outn vcc vss
X0 a inp e vss npn13g2 nx=1
X1 b inn e vss npn13g2 nx=1
X2 outp vb a vss npn13g2 nx=1
X3 outn vb b vss npn13g2 nx=1
X4 outp outp vss vss npn13g2 nx=1
X5 vss vss vss vss npn13g2 nx=1
X6 a inp e vss
+ npn13g2 nx=1
.ends

xdut in1 in2 o1 o2 vcc 0 amp

.control
xignored a b c d npn13g2
.endc
.end

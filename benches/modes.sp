* mudflat_pa natural modes: ring-down after one current kick at every interface, terminated as in use
.include cells/pa_core.sp
.include cells/pa_top.sp

.param lsup=0 lgnd=0
.param first=0.2n

* One kick reaches every interface at once. Each is injected into the p net only, so it holds a
* differential and a common-mode part, and the tail at every interface then shows the least
* damped mode that any of the kicks excites. The strengths differ from one interface to the
* next, so that no mode is cancelled between them by the circuit's symmetry.
* The kick is a doublet of two 2 ps lobes of opposite sign, so it leaves no net charge behind.
* A single 1 mA lobe shifts the stage 2 bases by about 5 mV, which relaxes over nanoseconds
* and moves the bias far enough to make the ring-down nonlinear.
vshape drive 0 pwl(0 0 {first} 0 {first+0.5p} 1 {first+2p} 1 {first+2.5p} -1 {first+4p} -1 {first+4.5p} 0)

xdut rfin rfoutp rfoutn vcc vss iref t3 t2 t1 t0 vcc pa_top

* supply and ground pins with their wiring
* The ground pin also has a pad's 20 fF to the bench ground. Held by the two inductances alone,
* the macro would move against the bench ground in a mode far faster than the step, which the
* trapezoidal rule rings at its sampling limit.
vsup vsrc 0 {vdd}
lsupply vsrc vcc {lsup}
lground vss 0 {lgnd}
cpad vss 0 20f

* reference and code pins
iref vcc iref 100u
rref vcc iref 1meg
vt3 t3d 0 {vdd*floor(code/8)}
vt2 t2d 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1d 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0d 0 {vdd*(code-2*floor(code/2))}
rt3 t3d t3 1k
rt2 t2d t2 1k
rt1 t1d t1 1k
rt0 t0d t0 1k

* source and loads
rsrc rfin 0 50
rlp rfoutp 0 50
rln rfoutn 0 50

* kicks
* They return to the macro's own ground, so that the ground wiring carries only what the
* circuit sends through it.
gk1 vss xdut.inp drive 0 0.3m
gk2 vss xdut.xcore.c1p drive 0 -0.25m
gk3 vss xdut.xcore.b2p drive 0 0.2m
gk4 vss xdut.xcore.c2p drive 0 -0.3m
gk5 vss xdut.xcore.b3p drive 0 0.25m
gk6 vss xdut.xcore.c3p drive 0 -0.2m

* Keep trapezoidal integration. Gear damps a lossless 100 GHz tank by about 5 dB/ns at this step.
.options method=trap reltol=1e-4
.control
set num_threads=1
set filetype=binary
save xdut.inp xdut.inn xdut.xcore.c1p xdut.xcore.c1n xdut.xcore.b2p xdut.xcore.b2n
+ xdut.xcore.c2p xdut.xcore.c2n xdut.xcore.b3p xdut.xcore.b3n xdut.xcore.c3p xdut.xcore.c3n
+ vss drive
tran 0.25p 1.5n 0 0.25p
* Common modes are read against the macro's own ground, because with ground wiring the whole
* macro also moves against the bench ground.
let response1 = v(xdut.inp)-v(xdut.inn)
let response2 = (v(xdut.inp)+v(xdut.inn))/2-v(vss)
let response3 = v(xdut.xcore.c1p)-v(xdut.xcore.c1n)
let response4 = (v(xdut.xcore.c1p)+v(xdut.xcore.c1n))/2-v(vss)
let response5 = v(xdut.xcore.b2p)-v(xdut.xcore.b2n)
let response6 = (v(xdut.xcore.b2p)+v(xdut.xcore.b2n))/2-v(vss)
let response7 = v(xdut.xcore.c2p)-v(xdut.xcore.c2n)
let response8 = (v(xdut.xcore.c2p)+v(xdut.xcore.c2n))/2-v(vss)
let response9 = v(xdut.xcore.b3p)-v(xdut.xcore.b3n)
let response10 = (v(xdut.xcore.b3p)+v(xdut.xcore.b3n))/2-v(vss)
let response11 = v(xdut.xcore.c3p)-v(xdut.xcore.c3n)
let response12 = (v(xdut.xcore.c3p)+v(xdut.xcore.c3n))/2-v(vss)
write modes.raw response1 response2 response3 response4 response5 response6
+ response7 response8 response9 response10 response11 response12 drive
.endc
.end

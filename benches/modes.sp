* mudflat_pa natural modes: ring-down after current kicks at every interface, terminated as in use
.include cells/pa_core.sp
.include cells/pa_top.sp

.param lsup=0 lgnd=0
.param first=0.5n spacing=1.5n

* Each kick is a doublet of two 2 ps lobes of opposite sign, so it leaves no net charge behind.
* A single 1 mA lobe shifts the stage 2 bases by about 5 mV, which relaxes over nanoseconds
* and moves the bias far enough to make the ring-down nonlinear.
.subckt kick p n drive params: at=1n sign=-1 amp=0.3m
vshape drive 0 pwl(0 0 {at} 0 {at+0.5p} 1 {at+2p} 1 {at+2.5p} -1 {at+4p} -1 {at+4.5p} 0)
gp 0 p drive 0 {amp}
gn 0 n drive 0 {sign*amp}
.ends kick

xdut rfin rfoutp rfoutn vcc 0 iref t3 t2 t1 t0 vcc pa_top

* supply with its wiring
vsup vsrc sret {vdd}
lsupply vsrc vcc {lsup}
lreturn sret 0 {lgnd}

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

* kicks, differential (sign -1) then common mode (sign 1) at each interface
xk1 xdut.inp xdut.inn drive1 kick at={first} sign=-1
xk2 xdut.inp xdut.inn drive2 kick at={first+1*spacing} sign=1
xk3 xdut.xcore.c1p xdut.xcore.c1n drive3 kick at={first+2*spacing} sign=-1
xk4 xdut.xcore.c1p xdut.xcore.c1n drive4 kick at={first+3*spacing} sign=1
xk5 xdut.xcore.b2p xdut.xcore.b2n drive5 kick at={first+4*spacing} sign=-1
xk6 xdut.xcore.b2p xdut.xcore.b2n drive6 kick at={first+5*spacing} sign=1
xk7 xdut.xcore.c2p xdut.xcore.c2n drive7 kick at={first+6*spacing} sign=-1
xk8 xdut.xcore.c2p xdut.xcore.c2n drive8 kick at={first+7*spacing} sign=1
xk9 xdut.xcore.b3p xdut.xcore.b3n drive9 kick at={first+8*spacing} sign=-1
xk10 xdut.xcore.b3p xdut.xcore.b3n drive10 kick at={first+9*spacing} sign=1
xk11 xdut.xcore.c3p xdut.xcore.c3n drive11 kick at={first+10*spacing} sign=-1
xk12 xdut.xcore.c3p xdut.xcore.c3n drive12 kick at={first+11*spacing} sign=1

* Keep trapezoidal integration. Gear damps a lossless 100 GHz tank by about 5 dB/ns at this step.
.options method=trap reltol=1e-4
.control
set num_threads=1
set filetype=binary
save xdut.inp xdut.inn xdut.xcore.c1p xdut.xcore.c1n xdut.xcore.b2p xdut.xcore.b2n
+ xdut.xcore.c2p xdut.xcore.c2n xdut.xcore.b3p xdut.xcore.b3n xdut.xcore.c3p xdut.xcore.c3n
+ drive1 drive2 drive3 drive4 drive5 drive6 drive7 drive8 drive9 drive10 drive11 drive12
tran 0.25p 18.5n 0 0.25p
let response1 = v(xdut.inp)-v(xdut.inn)
let response2 = (v(xdut.inp)+v(xdut.inn))/2
let response3 = v(xdut.xcore.c1p)-v(xdut.xcore.c1n)
let response4 = (v(xdut.xcore.c1p)+v(xdut.xcore.c1n))/2
let response5 = v(xdut.xcore.b2p)-v(xdut.xcore.b2n)
let response6 = (v(xdut.xcore.b2p)+v(xdut.xcore.b2n))/2
let response7 = v(xdut.xcore.c2p)-v(xdut.xcore.c2n)
let response8 = (v(xdut.xcore.c2p)+v(xdut.xcore.c2n))/2
let response9 = v(xdut.xcore.b3p)-v(xdut.xcore.b3n)
let response10 = (v(xdut.xcore.b3p)+v(xdut.xcore.b3n))/2
let response11 = v(xdut.xcore.c3p)-v(xdut.xcore.c3n)
let response12 = (v(xdut.xcore.c3p)+v(xdut.xcore.c3n))/2
write modes.raw response1 response2 response3 response4 response5 response6
+ response7 response8 response9 response10 response11 response12
+ drive1 drive2 drive3 drive4 drive5 drive6 drive7 drive8 drive9 drive10 drive11 drive12
.endc
.end

* mudflat_pa 140 GHz power sweep: input stepped up without restarting, code 8
.include cells/pa_core.sp
.include cells/pa_top.sp

xdut rfin rfoutp rfoutn vcc 0 iref t3 t2 t1 t0 vcc pa_top

* supply and reference, from the DC operating point so that the junctions start warm
vsup vcc 0 {vdd}
iref vcc iref 100u
rref vcc iref 1meg
vt3 t3d 0 {vdd}
rt3 t3d t3 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* stepped 140 GHz source behind 50 ohm, env is its open-circuit amplitude
* The first level is small signal and leaves the bias as it is, so it needs only its two windows.
.param tw=0.5n t1=5n th=15n tr=0.1n
.param a1={sqrt(8*50*1e-3*pwr(10,-45/10))}
.param a2={sqrt(8*50*1e-3*pwr(10,-19/10))}
.param a3={sqrt(8*50*1e-3*pwr(10,-13/10))}
.param a4={sqrt(8*50*1e-3*pwr(10,-7/10))}
.param tb={tw+t1}
venv env 0 pwl(0 0 {tw} 0 {tw+tr} {a1} {tb} {a1}
+ {tb+tr} {a2} {tb+th} {a2} {tb+th+tr} {a3} {tb+2*th} {a3}
+ {tb+2*th+tr} {a4} {tb+3*th} {a4})
bsrc src 0 v=v(env)*sin(2*3.14159265358979*140e9*time)
rsrc src rfin 50

* load, 50 ohm from each output to ground
rlp rfoutp 0 50
rln rfoutn 0 50

* reltol 1e-4 keeps the small-signal level within 0.8 dB of S21 (gear damps the tanks a little at
* this step); 1e-3 read it 5 dB low
.options method=gear reltol=1e-4 trtol=20
.control
set num_threads=1
set filetype=binary
save env rfoutp rfoutn vcc vsup#branch xdut.xcore.xstage3.xcbp1.t xdut.xcore.xstage3.xcbn1.t xdut.xcore.xstage3.xcep1.t xdut.xcore.xstage2.xcbp1.t xdut.xcore.xstage3.xqrcb1.t
tran 0.7p 50.5n 0 0.7p
let vout = v(rfoutp)-v(rfoutn)
let ivcc = -i(vsup)
let vsup = v(vcc)
let tj1 = v(xdut.xcore.xstage3.xcbp1.t)
let tj2 = v(xdut.xcore.xstage3.xcbn1.t)
let tj3 = v(xdut.xcore.xstage3.xcep1.t)
let tj4 = v(xdut.xcore.xstage2.xcbp1.t)
let tj5 = v(xdut.xcore.xstage3.xqrcb1.t)
write power.raw env vout ivcc vsup tj1 tj2 tj3 tj4 tj5
.endc
.end

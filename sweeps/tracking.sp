* mudflat_pa replica tracking: IREP against the output stage's idle current, code 8
.include cells/pa_core.sp

.param code=8
xdut inp inn outp outn vcc 0 iref t3 t2 t1 t0 irep pa_core

vsup vcc 0 {vdd}
virep vcc irep 0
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

* idle ports, DC blocked as at the balun
xblockp portp inp cap_cmim w=19u l=19u
xblockn portn inn cap_cmim w=19u l=19u
rsrcp portp 0 50
rsrcn portn 0 50
rlp outp 0 50
rln outn 0 50

.options method=gear reltol=1e-4
.control
set num_threads=1
save virep#branch l.xdut.xomn.xlc.l1a#branch l.xdut.xomn.xlc.l1b#branch xdut.bias3 xdut.ib3
tran 0.1n 40n
let iq = -(i(l.xdut.xomn.xlc.l1a)+i(l.xdut.xomn.xlc.l1b))*1000
let irep = i(virep)*1000
let ratio = irep/iq
meas tran iq_ma avg iq from=36n to=40n
meas tran irep_ma avg irep from=36n to=40n
meas tran irep_ratio avg ratio from=36n to=40n
meas tran ratio_before avg ratio from=32n to=36n
meas tran bias3_v avg v(xdut.bias3) from=36n to=40n
meas tran ib3_node_v avg v(xdut.ib3) from=36n to=40n
let ratio_drift = irep_ratio-ratio_before
echo "iq_ma = $&iq_ma"
echo "irep_ma = $&irep_ma"
echo "irep_ratio = $&irep_ratio"
echo "ratio_drift = $&ratio_drift"
echo "bias3_v = $&bias3_v"
echo "ib3_node_v = $&ib3_node_v"
.endc
.end

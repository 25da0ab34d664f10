* mudflat_pa junction temperatures, idle and after 30 ns at 0 dBm in, 140 GHz, code 8
.include cells/pa_core.sp
.include cells/pa_top.sp

xdut rfin rfoutp rfoutn vcc 0 iref t3 t2 t1 t0 vcc pa_top

vsup vcc 0 {vdd}
iref vcc iref 100u
rref vcc iref 1meg
vt3 t3d 0 {vdd}
rt3 t3d t3 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* 0 dBm available from 1 ns on, behind 50 ohm
venv env 0 pwl(0 0 1n 0 1.5n {sqrt(8*50*1e-3)} 31.5n {sqrt(8*50*1e-3)})
bsrc src 0 v=v(env)*sin(2*3.14159265358979*140e9*time)
rsrc src rfin 50
rlp rfoutp 0 50
rln rfoutn 0 50

* Thermal probes need the schematic stage 3 (signoff sim --schematic), whose units keep their names.
.options method=trap reltol=1e-4 trtol=20
.control
set num_threads=1
save vsup#branch xdut.xcore.xstage3.xcbp1.t xdut.xcore.xstage3.xcep1.t xdut.xcore.xstage3.xqrcb1.t
+ xdut.xcore.xstage3.xqrce1.t xdut.xcore.xstage3.xqrefcb1.t xdut.xcore.xstage2.xcbp1.t xdut.xcore.xstage1.xcbp1.t
tran 0.7p 31.5n 0 0.7p

* idle from the operating point, driven over the last 2 ns, drift over the 2 ns before
let stage3_cb = v(xdut.xcore.xstage3.xcbp1.t)
let stage3_cb_idle_rise_k = stage3_cb[0]
meas tran stage3_cb_driven_rise_k avg stage3_cb from=29.5n to=31.5n
meas tran stage3_cb_before avg stage3_cb from=27.5n to=29.5n
let stage3_cb_drift_k = stage3_cb_driven_rise_k-stage3_cb_before
echo "stage3_cb_idle_rise_k = $&stage3_cb_idle_rise_k"
echo "stage3_cb_driven_rise_k = $&stage3_cb_driven_rise_k"
echo "stage3_cb_drift_k = $&stage3_cb_drift_k"
let stage3_ce = v(xdut.xcore.xstage3.xcep1.t)
let stage3_ce_idle_rise_k = stage3_ce[0]
meas tran stage3_ce_driven_rise_k avg stage3_ce from=29.5n to=31.5n
meas tran stage3_ce_before avg stage3_ce from=27.5n to=29.5n
let stage3_ce_drift_k = stage3_ce_driven_rise_k-stage3_ce_before
echo "stage3_ce_idle_rise_k = $&stage3_ce_idle_rise_k"
echo "stage3_ce_driven_rise_k = $&stage3_ce_driven_rise_k"
echo "stage3_ce_drift_k = $&stage3_ce_drift_k"
let replica_cb = v(xdut.xcore.xstage3.xqrcb1.t)
let replica_cb_idle_rise_k = replica_cb[0]
meas tran replica_cb_driven_rise_k avg replica_cb from=29.5n to=31.5n
meas tran replica_cb_before avg replica_cb from=27.5n to=29.5n
let replica_cb_drift_k = replica_cb_driven_rise_k-replica_cb_before
echo "replica_cb_idle_rise_k = $&replica_cb_idle_rise_k"
echo "replica_cb_driven_rise_k = $&replica_cb_driven_rise_k"
echo "replica_cb_drift_k = $&replica_cb_drift_k"
let replica_ce = v(xdut.xcore.xstage3.xqrce1.t)
let replica_ce_idle_rise_k = replica_ce[0]
meas tran replica_ce_driven_rise_k avg replica_ce from=29.5n to=31.5n
meas tran replica_ce_before avg replica_ce from=27.5n to=29.5n
let replica_ce_drift_k = replica_ce_driven_rise_k-replica_ce_before
echo "replica_ce_idle_rise_k = $&replica_ce_idle_rise_k"
echo "replica_ce_driven_rise_k = $&replica_ce_driven_rise_k"
echo "replica_ce_drift_k = $&replica_ce_drift_k"
let reference_cb = v(xdut.xcore.xstage3.xqrefcb1.t)
let reference_cb_idle_rise_k = reference_cb[0]
meas tran reference_cb_driven_rise_k avg reference_cb from=29.5n to=31.5n
meas tran reference_cb_before avg reference_cb from=27.5n to=29.5n
let reference_cb_drift_k = reference_cb_driven_rise_k-reference_cb_before
echo "reference_cb_idle_rise_k = $&reference_cb_idle_rise_k"
echo "reference_cb_driven_rise_k = $&reference_cb_driven_rise_k"
echo "reference_cb_drift_k = $&reference_cb_drift_k"
let stage2_cb = v(xdut.xcore.xstage2.xcbp1.t)
let stage2_cb_idle_rise_k = stage2_cb[0]
meas tran stage2_cb_driven_rise_k avg stage2_cb from=29.5n to=31.5n
meas tran stage2_cb_before avg stage2_cb from=27.5n to=29.5n
let stage2_cb_drift_k = stage2_cb_driven_rise_k-stage2_cb_before
echo "stage2_cb_idle_rise_k = $&stage2_cb_idle_rise_k"
echo "stage2_cb_driven_rise_k = $&stage2_cb_driven_rise_k"
echo "stage2_cb_drift_k = $&stage2_cb_drift_k"
let stage1_cb = v(xdut.xcore.xstage1.xcbp1.t)
let stage1_cb_idle_rise_k = stage1_cb[0]
meas tran stage1_cb_driven_rise_k avg stage1_cb from=29.5n to=31.5n
meas tran stage1_cb_before avg stage1_cb from=27.5n to=29.5n
let stage1_cb_drift_k = stage1_cb_driven_rise_k-stage1_cb_before
echo "stage1_cb_idle_rise_k = $&stage1_cb_idle_rise_k"
echo "stage1_cb_driven_rise_k = $&stage1_cb_driven_rise_k"
echo "stage1_cb_drift_k = $&stage1_cb_drift_k"
meas tran isup_idle avg i(vsup) from=0.2n to=0.9n
meas tran isup_driven avg i(vsup) from=29.5n to=31.5n
let idle_ma = -isup_idle*1000
let driven_ma = -isup_driven*1000
echo "supply_idle_ma = $&idle_ma"
echo "supply_driven_ma = $&driven_ma"
.endc
.end

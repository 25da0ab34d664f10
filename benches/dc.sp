* mudflat_pa idle currents and DC power, from a settled transient at code 8
.include cells/pa_core.sp
.include cells/pa_top.sp

xdut rfin rfoutp rfoutn vcc 0 iref t3 t2 t1 t0 vcc pa_top

* supply and reference ramp up from a small value
vsup vcc 0 {vdd}
iref vcc iref 100u
rref vcc iref 1meg
vt3 t3d 0 {vdd}
rt3 t3d t3 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* idle ports
rsrc rfin 0 50
rlp rfoutp 0 50
rln rfoutn 0 50

.options method=gear reltol=1e-4
.control
set num_threads=1
save vcc vsup#branch l.xdut.xcore.xismn1.xlc.l1a#branch l.xdut.xcore.xismn1.xlc.l1b#branch
+ l.xdut.xcore.xismn2.xlc.l1a#branch l.xdut.xcore.xismn2.xlc.l1b#branch
+ l.xdut.xcore.xomn.xlc.l1a#branch l.xdut.xcore.xomn.xlc.l1b#branch
+ xdut.xcore.xstage3.rmid xdut.xcore.xstage3.midp xdut.xcore.s3ep xdut.xcore.vcb
+ xdut.xcore.c1p xdut.xcore.c2p xdut.xcore.s3op xdut.xcore.ib3
+ xdut.xcore.xstage1.bias xdut.xcore.xstage2.bias xdut.xcore.bias3
tran 10p 40n
let psup = -v(vcc)*i(vsup)
let istage1 = -i(l.xdut.xcore.xismn1.xlc.l1a)-i(l.xdut.xcore.xismn1.xlc.l1b)
let istage2 = -i(l.xdut.xcore.xismn2.xlc.l1a)-i(l.xdut.xcore.xismn2.xlc.l1b)
let istage3 = -i(l.xdut.xcore.xomn.xlc.l1a)-i(l.xdut.xcore.xomn.xlc.l1b)
let vcerepcb = v(vcc)-v(xdut.xcore.xstage3.rmid)
meas tran pdc_w avg psup from=36n to=40n
meas tran i1 avg istage1 from=36n to=40n
meas tran i2 avg istage2 from=36n to=40n
meas tran i3 avg istage3 from=36n to=40n
meas tran vce_rep avg v(xdut.xcore.xstage3.rmid) from=36n to=40n
let vceoutce = v(xdut.xcore.xstage3.midp)-v(xdut.xcore.s3ep)
meas tran vce_out avg vceoutce from=36n to=40n
meas tran vce_repcb avg vcerepcb from=36n to=40n
meas tran vcb avg v(xdut.xcore.vcb) from=36n to=40n
meas tran vib3 avg v(xdut.xcore.ib3) from=36n to=40n

* beta helpers, collector on the supply
let vcehelp1 = v(vcc)-v(xdut.xcore.xstage1.bias)
let vcehelp2 = v(vcc)-v(xdut.xcore.xstage2.bias)
let vcehelp3 = v(vcc)-v(xdut.xcore.bias3)
meas tran helper1_vce max vcehelp1 from=36n to=40n
meas tran helper2_vce max vcehelp2 from=36n to=40n
meas tran helper3_vce max vcehelp3 from=36n to=40n
let helper_vce_max = helper1_vce
if helper2_vce > helper_vce_max
  let helper_vce_max = helper2_vce
end
if helper3_vce > helper_vce_max
  let helper_vce_max = helper3_vce
end

* collector-base headroom of each stage's common-base devices
meas tran vc1 avg v(xdut.xcore.c1p) from=36n to=40n
meas tran vc2 avg v(xdut.xcore.c2p) from=36n to=40n
meas tran vc3 avg v(xdut.xcore.s3op) from=36n to=40n
let headroom1 = vc1-vcb
let headroom2 = vc2-vcb
let headroom3 = vc3-vcb
let pdc_mw = pdc_w*1000
let i_stage1_ma = i1*1000
let i_stage2_ma = i2*1000
let i_stage3_ma = i3*1000
echo "pdc_mw = $&pdc_mw"
echo "i_stage1_ma = $&i_stage1_ma"
echo "i_stage2_ma = $&i_stage2_ma"
echo "i_stage3_ma = $&i_stage3_ma"
echo "vce_replica_v = $&vce_rep"
echo "vce_output_ce_v = $&vce_out"
echo "vce_replica_cb_v = $&vce_repcb"
echo "vcb_v = $&vcb"
echo "ib3_node_v = $&vib3"
echo "cb_headroom_stage1_v = $&headroom1"
echo "cb_headroom_stage2_v = $&headroom2"
echo "cb_headroom_stage3_v = $&headroom3"
echo "helper1_vce_v = $&helper1_vce"
echo "helper2_vce_v = $&helper2_vce"
echo "helper3_vce_v = $&helper3_vce"
echo "helper_vce_max_v = $&helper_vce_max"
.endc
.end

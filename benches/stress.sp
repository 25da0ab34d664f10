* mudflat_pa stress at full swing: 0 dBm at 140 GHz for 1.5 ns, code 8
.include cells/pa_core.sp
.include cells/pa_top.sp

xdut rfin rfoutp rfoutn vcc 0 iref t3 t2 t1 t0 vcc pa_top

* supply and reference, from the DC operating point
vsup vcc 0 {vdd}
iref vcc iref 100u
rref vcc iref 1meg
vt3 t3d 0 {vdd}
rt3 t3d t3 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* 0 dBm available at 140 GHz from 0.5 ns on, behind 50 ohm
venv env 0 pwl(0 0 0.5n 0 0.8n {sqrt(8*50*1e-3)} 2n {sqrt(8*50*1e-3)})
bsrc src 0 v=v(env)*sin(2*3.14159265358979*140e9*time)
rsrc src rfin 50
rlp rfoutp 0 50
rln rfoutn 0 50

* Trapezoidal integration, because gear damps the tanks at this step and reads the swing low.
.options method=trap reltol=1e-4 trtol=20
.control
set num_threads=1
save xdut.inn xdut.inp xdut.xcore.b2n xdut.xcore.b2p xdut.xcore.b3n xdut.xcore.b3p
+ xdut.xcore.c1n xdut.xcore.c1p xdut.xcore.c2n xdut.xcore.c2p xdut.xcore.s3on xdut.xcore.s3op xdut.xcore.s3in xdut.xcore.s3ip xdut.xcore.s3en xdut.xcore.s3ep
+ xdut.xcore.vcb xdut.xcore.xstage1.cbbn xdut.xcore.xstage1.cbbp xdut.xcore.xstage1.midn xdut.xcore.xstage1.midp xdut.xcore.xstage1.xcbn1.t
+ xdut.xcore.xstage1.xcbp1.t xdut.xcore.xstage1.xcen1.t xdut.xcore.xstage1.xcep1.t xdut.xcore.s2bn xdut.xcore.s2bp xdut.xcore.xstage2.midn
+ xdut.xcore.xstage2.midp xdut.xcore.xstage2.xcbn1.t xdut.xcore.xstage2.xcbp1.t xdut.xcore.xstage2.xcen1.t xdut.xcore.xstage2.xcep1.t xdut.xcore.s3bn
+ xdut.xcore.s3bp xdut.xcore.xstage3.midn xdut.xcore.xstage3.midp xdut.xcore.xstage1.tail xdut.xcore.xstage2.tail
+ vcc xdut.xcore.xstage1.bias xdut.xcore.xstage2.bias xdut.xcore.bias3

tran 0.7p 2n 0 0.7p
let vcecb1p = v(xdut.xcore.c1p)-v(xdut.xcore.xstage1.midp)
let vcece1p = v(xdut.xcore.xstage1.midp)-v(xdut.xcore.xstage1.tail)
let vcbcb1p = v(xdut.xcore.c1p)-v(xdut.xcore.xstage1.cbbp)
let vebcb1p = v(xdut.xcore.xstage1.midp)-v(xdut.xcore.xstage1.cbbp)
let vebce1p = v(xdut.xcore.xstage1.tail)-v(xdut.inp)
let vcecb1n = v(xdut.xcore.c1n)-v(xdut.xcore.xstage1.midn)
let vcece1n = v(xdut.xcore.xstage1.midn)-v(xdut.xcore.xstage1.tail)
let vcbcb1n = v(xdut.xcore.c1n)-v(xdut.xcore.xstage1.cbbn)
let vebcb1n = v(xdut.xcore.xstage1.midn)-v(xdut.xcore.xstage1.cbbn)
let vebce1n = v(xdut.xcore.xstage1.tail)-v(xdut.inn)
let vcecb2p = v(xdut.xcore.c2p)-v(xdut.xcore.xstage2.midp)
let vcece2p = v(xdut.xcore.xstage2.midp)-v(xdut.xcore.xstage2.tail)
let vcbcb2p = v(xdut.xcore.c2p)-v(xdut.xcore.s2bp)
let vebcb2p = v(xdut.xcore.xstage2.midp)-v(xdut.xcore.s2bp)
let vebce2p = v(xdut.xcore.xstage2.tail)-v(xdut.xcore.b2p)
let vcecb2n = v(xdut.xcore.c2n)-v(xdut.xcore.xstage2.midn)
let vcece2n = v(xdut.xcore.xstage2.midn)-v(xdut.xcore.xstage2.tail)
let vcbcb2n = v(xdut.xcore.c2n)-v(xdut.xcore.s2bn)
let vebcb2n = v(xdut.xcore.xstage2.midn)-v(xdut.xcore.s2bn)
let vebce2n = v(xdut.xcore.xstage2.tail)-v(xdut.xcore.b2n)
let vcecb3p = v(xdut.xcore.s3op)-v(xdut.xcore.xstage3.midp)
let vcece3p = v(xdut.xcore.xstage3.midp)-v(xdut.xcore.s3ep)
let vcbcb3p = v(xdut.xcore.s3op)-v(xdut.xcore.s3bp)
let vebcb3p = v(xdut.xcore.xstage3.midp)-v(xdut.xcore.s3bp)
let vebce3p = v(xdut.xcore.s3ep)-v(xdut.xcore.s3ip)
let vcecb3n = v(xdut.xcore.s3on)-v(xdut.xcore.xstage3.midn)
let vcece3n = v(xdut.xcore.xstage3.midn)-v(xdut.xcore.s3en)
let vcbcb3n = v(xdut.xcore.s3on)-v(xdut.xcore.s3bn)
let vebcb3n = v(xdut.xcore.xstage3.midn)-v(xdut.xcore.s3bn)
let vebce3n = v(xdut.xcore.s3en)-v(xdut.xcore.s3in)
meas tran mcb_0 max vcecb1p from=1.2n to=2n
meas tran mcb_1 max vcecb1n from=1.2n to=2n
meas tran mcb_2 max vcecb2p from=1.2n to=2n
meas tran mcb_3 max vcecb2n from=1.2n to=2n
meas tran mcb_4 max vcecb3p from=1.2n to=2n
meas tran mcb_5 max vcecb3n from=1.2n to=2n
let vce_cb_max = mcb_0
if mcb_1 > vce_cb_max
  let vce_cb_max = mcb_1
end
if mcb_2 > vce_cb_max
  let vce_cb_max = mcb_2
end
if mcb_3 > vce_cb_max
  let vce_cb_max = mcb_3
end
if mcb_4 > vce_cb_max
  let vce_cb_max = mcb_4
end
if mcb_5 > vce_cb_max
  let vce_cb_max = mcb_5
end
meas tran mce_0 max vcece1p from=1.2n to=2n
meas tran mce_1 max vcece1n from=1.2n to=2n
meas tran mce_2 max vcece2p from=1.2n to=2n
meas tran mce_3 max vcece2n from=1.2n to=2n
meas tran mce_4 max vcece3p from=1.2n to=2n
meas tran mce_5 max vcece3n from=1.2n to=2n
let vce_ce_max = mce_0
if mce_1 > vce_ce_max
  let vce_ce_max = mce_1
end
if mce_2 > vce_ce_max
  let vce_ce_max = mce_2
end
if mce_3 > vce_ce_max
  let vce_ce_max = mce_3
end
if mce_4 > vce_ce_max
  let vce_ce_max = mce_4
end
if mce_5 > vce_ce_max
  let vce_ce_max = mce_5
end
meas tran mvcb_0 max vcbcb1p from=1.2n to=2n
meas tran mvcb_1 max vcbcb1n from=1.2n to=2n
meas tran mvcb_2 max vcbcb2p from=1.2n to=2n
meas tran mvcb_3 max vcbcb2n from=1.2n to=2n
meas tran mvcb_4 max vcbcb3p from=1.2n to=2n
meas tran mvcb_5 max vcbcb3n from=1.2n to=2n
let vcb_max = mvcb_0
if mvcb_1 > vcb_max
  let vcb_max = mvcb_1
end
if mvcb_2 > vcb_max
  let vcb_max = mvcb_2
end
if mvcb_3 > vcb_max
  let vcb_max = mvcb_3
end
if mvcb_4 > vcb_max
  let vcb_max = mvcb_4
end
if mvcb_5 > vcb_max
  let vcb_max = mvcb_5
end
meas tran mvbe_0 max vebcb1p from=1.2n to=2n
meas tran mvbe_1 max vebce1p from=1.2n to=2n
meas tran mvbe_2 max vebcb1n from=1.2n to=2n
meas tran mvbe_3 max vebce1n from=1.2n to=2n
meas tran mvbe_4 max vebcb2p from=1.2n to=2n
meas tran mvbe_5 max vebce2p from=1.2n to=2n
meas tran mvbe_6 max vebcb2n from=1.2n to=2n
meas tran mvbe_7 max vebce2n from=1.2n to=2n
meas tran mvbe_8 max vebcb3p from=1.2n to=2n
meas tran mvbe_9 max vebce3p from=1.2n to=2n
meas tran mvbe_10 max vebcb3n from=1.2n to=2n
meas tran mvbe_11 max vebce3n from=1.2n to=2n
let vbe_rev_max = mvbe_0
if mvbe_1 > vbe_rev_max
  let vbe_rev_max = mvbe_1
end
if mvbe_2 > vbe_rev_max
  let vbe_rev_max = mvbe_2
end
if mvbe_3 > vbe_rev_max
  let vbe_rev_max = mvbe_3
end
if mvbe_4 > vbe_rev_max
  let vbe_rev_max = mvbe_4
end
if mvbe_5 > vbe_rev_max
  let vbe_rev_max = mvbe_5
end
if mvbe_6 > vbe_rev_max
  let vbe_rev_max = mvbe_6
end
if mvbe_7 > vbe_rev_max
  let vbe_rev_max = mvbe_7
end
if mvbe_8 > vbe_rev_max
  let vbe_rev_max = mvbe_8
end
if mvbe_9 > vbe_rev_max
  let vbe_rev_max = mvbe_9
end
if mvbe_10 > vbe_rev_max
  let vbe_rev_max = mvbe_10
end
if mvbe_11 > vbe_rev_max
  let vbe_rev_max = mvbe_11
end
meas tran mtj_0 max v(xdut.xcore.xstage1.xcep1.t) from=1.2n to=2n
meas tran mtj_1 max v(xdut.xcore.xstage1.xcbp1.t) from=1.2n to=2n
meas tran mtj_2 max v(xdut.xcore.xstage1.xcen1.t) from=1.2n to=2n
meas tran mtj_3 max v(xdut.xcore.xstage1.xcbn1.t) from=1.2n to=2n
meas tran mtj_4 max v(xdut.xcore.xstage2.xcep1.t) from=1.2n to=2n
meas tran mtj_5 max v(xdut.xcore.xstage2.xcbp1.t) from=1.2n to=2n
meas tran mtj_6 max v(xdut.xcore.xstage2.xcen1.t) from=1.2n to=2n
meas tran mtj_7 max v(xdut.xcore.xstage2.xcbn1.t) from=1.2n to=2n
let tj_rise_max = mtj_0
if mtj_1 > tj_rise_max
  let tj_rise_max = mtj_1
end
if mtj_2 > tj_rise_max
  let tj_rise_max = mtj_2
end
if mtj_3 > tj_rise_max
  let tj_rise_max = mtj_3
end
if mtj_4 > tj_rise_max
  let tj_rise_max = mtj_4
end
if mtj_5 > tj_rise_max
  let tj_rise_max = mtj_5
end
if mtj_6 > tj_rise_max
  let tj_rise_max = mtj_6
end
if mtj_7 > tj_rise_max
  let tj_rise_max = mtj_7
end
meas tran vcb_idle avg v(xdut.xcore.vcb) from=0.2n to=0.5n
meas tran vcb_drive avg v(xdut.xcore.vcb) from=1.6n to=2n
let vcb_shift = abs(vcb_drive-vcb_idle)*1000

* beta helpers, collector on the supply
let vcehelp1 = v(vcc)-v(xdut.xcore.xstage1.bias)
let vcehelp2 = v(vcc)-v(xdut.xcore.xstage2.bias)
let vcehelp3 = v(vcc)-v(xdut.xcore.bias3)
meas tran helper1_vce max vcehelp1 from=1.2n to=2n
meas tran helper2_vce max vcehelp2 from=1.2n to=2n
meas tran helper3_vce max vcehelp3 from=1.2n to=2n
let helper_vce_max = helper1_vce
if helper2_vce > helper_vce_max
  let helper_vce_max = helper2_vce
end
if helper3_vce > helper_vce_max
  let helper_vce_max = helper3_vce
end
echo "helper1_vce_v = $&helper1_vce"
echo "helper2_vce_v = $&helper2_vce"
echo "helper3_vce_v = $&helper3_vce"
echo "helper_vce_max_v = $&helper_vce_max"
echo "vce_cb_max_v = $&vce_cb_max"
echo "vce_ce_max_v = $&vce_ce_max"
echo "vcb_max_v = $&vcb_max"
echo "vbe_rev_max_v = $&vbe_rev_max"
echo "tj_rise_max_k = $&tj_rise_max"
echo "vcb_shift_mv = $&vcb_shift"
.endc
.end

* mudflat_pa stress at full swing held until it settles: 0 dBm at 140 GHz for 30 ns, code 8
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

* 0 dBm available from 0.5 ns on, behind 50 ohm, as in the stress bench
venv env 0 pwl(0 0 0.5n 0 0.8n {sqrt(8*50*1e-3)} 30.8n {sqrt(8*50*1e-3)})
bsrc src 0 v=v(env)*sin(2*3.14159265358979*140e9*time)
rsrc src rfin 50
rlp rfoutp 0 50
rln rfoutn 0 50

.options method=trap reltol=1e-4 trtol=20
.control
set num_threads=1
save xdut.xcore.c1p xdut.xcore.c2p xdut.xcore.s3op xdut.xcore.xstage1.midp xdut.xcore.xstage2.midp
+ xdut.xcore.xstage3.midp xdut.xcore.s3ep xdut.xcore.vcb xdut.xcore.xstage2.xcep1.t xdut.xcore.xstage2.xcbp1.t
tran 0.7p 30.8n 0 0.7p
let vce_cb1 = v(xdut.xcore.c1p)-v(xdut.xcore.xstage1.midp)
let vce_cb2 = v(xdut.xcore.c2p)-v(xdut.xcore.xstage2.midp)
let vce_cb3 = v(xdut.xcore.s3op)-v(xdut.xcore.xstage3.midp)
let vce_ce1 = v(xdut.xcore.xstage1.midp)
let vce_ce2 = v(xdut.xcore.xstage2.midp)
let vce_ce3 = v(xdut.xcore.xstage3.midp)-v(xdut.xcore.s3ep)
let tj_ce2 = v(xdut.xcore.xstage2.xcep1.t)
let tj_cb2 = v(xdut.xcore.xstage2.xcbp1.t)

* peaks of the p side of each stage in 2 ns windows, so the settling shows
let start = 0.8e-9
while start < 30.7e-9
  let stop = start + 2e-9
  meas tran cb1 max vce_cb1 from=$&start to=$&stop
  meas tran cb2 max vce_cb2 from=$&start to=$&stop
  meas tran cb3 max vce_cb3 from=$&start to=$&stop
  meas tran ce1 max vce_ce1 from=$&start to=$&stop
  meas tran ce2 max vce_ce2 from=$&start to=$&stop
  meas tran ce3 max vce_ce3 from=$&start to=$&stop
  meas tran vcbw avg v(xdut.xcore.vcb) from=$&start to=$&stop
  meas tran tce2 avg tj_ce2 from=$&start to=$&stop
  meas tran tcb2 avg tj_cb2 from=$&start to=$&stop
  let ending = stop*1e9
  echo "window_ns $&ending cb $&cb1 $&cb2 $&cb3 ce $&ce1 $&ce2 $&ce3 vcb $&vcbw tj2 $&tce2 $&tcb2"
  let start = stop
end
.endc
.end

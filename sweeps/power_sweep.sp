* mudflat_pa 140 GHz power sweep from small signal to past saturation, code 8 (make power-sweep)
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

* 140 GHz source behind 50 ohm
* env is the open-circuit amplitude, stepped up without a restart. Each level is held 4 ns and
* the sweep's post reads the settled values from an exponential fit over the hold.
.param tw=0.5n ts=3n th=4n tr=0.1n
.param a0=1m a1=2m a2=3m a3=4m a4=5m a5=6m a6=7m a7=8m a8=9m a9=10m a10=11m
.param b1={tw+ts} b2={b1+tr+th} b3={b2+tr+th} b4={b3+tr+th} b5={b4+tr+th} b6={b5+tr+th}
.param b7={b6+tr+th} b8={b7+tr+th} b9={b8+tr+th} b10={b9+tr+th} b11={b10+tr+th}
venv env 0 pwl(0 0 {tw} 0 {tw+tr} {a0} {b1} {a0}
+ {b1+tr} {a1} {b2} {a1} {b2+tr} {a2} {b3} {a2} {b3+tr} {a3} {b4} {a3} {b4+tr} {a4} {b5} {a4}
+ {b5+tr} {a5} {b6} {a5} {b6+tr} {a6} {b7} {a6} {b7+tr} {a7} {b8} {a7} {b8+tr} {a8} {b9} {a8}
+ {b9+tr} {a9} {b10} {a9} {b10+tr} {a10} {b11} {a10})
bsrc srcb 0 v=v(env)*sin(2*3.14159265358979*140e9*time)
vac src srcb dc 0 ac 1
rsrc src rfin 50

* load, 50 ohm from each output to ground
rlp rfoutp 0 50
rln rfoutn 0 50

* the power bench's integration
.options method=trap reltol=1e-4 trtol=20
.control
set num_threads=1
set filetype=binary

* levels from the small-signal gain, as uncompressed output powers in dBm
op
ac lin 1 140G 140G
let gain_db = db(v(rfoutp)-v(rfoutn)) + 10*log10(2)
echo "ac_gain_db = $&gain_db"
let level = 0
foreach aim -25 0 3 5 6.5 8 9.5 11 13 15 17
  let target = $aim
  let amplitude = sqrt(8*50*1e-3*10^((target-gain_db)/10))
  set name = "a$&level"
  alterparam $name = $&amplitude
  let level = level + 1
end
reset

* thermal nodes of every unit, as in the power bench
save env rfoutp rfoutn vcc vsup#branch
foreach stage 1 2 3
  foreach unit cep cen cbp cbn
    let n = 1
    while n <= 24
      set index = "$&n"
      save xdut.xcore.xstage{$stage}.x{$unit}{$index}.t
      let n = n + 1
    end
  end
  let n = 0
  while n < 400
    set index = "$&n"
    save xdut.xcore.xstage{$stage}.x{$index}.t
    let n = n + 1
  end
end

* nodes of the three stages
* The post maps every unit's terminals to these nodes through the netlist and names any that
* is missing.
save xdut.inp xdut.inn
save xdut.xcore.c1p xdut.xcore.c1n xdut.xcore.b2p xdut.xcore.b2n xdut.xcore.s2bp xdut.xcore.s2bn
save xdut.xcore.c2p xdut.xcore.c2n xdut.xcore.s3ip xdut.xcore.s3in xdut.xcore.s3op xdut.xcore.s3on
save xdut.xcore.s3bp xdut.xcore.s3bn xdut.xcore.vcb
foreach stage 1 2 3
  save xdut.xcore.xstage{$stage}.midp xdut.xcore.xstage{$stage}.midn
  save xdut.xcore.xstage{$stage}.cbbp xdut.xcore.xstage{$stage}.cbbn
end

* unit currents
* As with the thermal nodes, every name is asked for. A name that does not exist leaves an
* empty vector, which remzerovec drops before the write.
foreach stage 1 2 3
  foreach unit cep cen cbp cbn
    let n = 1
    while n <= 24
      set index = "$&n"
      save @q.xdut.xcore.xstage{$stage}.x{$unit}{$index}.qnpn13g2[ic]
      let n = n + 1
    end
  end
end
let n = 0
while n < 400
  set index = "$&n"
  save @q.xdut.xcore.xstage3.x{$index}.qnpn13g2[ic]
  let n = n + 1
end

tran 0.7p 44.5n 0 0.7p
let vout = v(rfoutp)-v(rfoutn)
let ivcc = -i(vsup)
let vsup = v(vcc)
unlet vsup#branch rfoutp rfoutn vcc
remzerovec
write power_sweep.raw
rusage
.endc
.end

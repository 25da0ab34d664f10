* mudflat_pa 140 GHz power sweep: a small-signal level and one driven level set from the corner's gain, code 8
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
* env is the open-circuit amplitude. The small-signal level leaves the bias where it is. The
* driven level is held for about half a junction's thermal time constant, and the post reads the
* settled values from an exponential fit over the hold.
.param tw=0.5n t1=3n th=6.5n tr=0.1n
.param a1=1m a2=10m
.param tb={tw+t1}
venv env 0 pwl(0 0 {tw} 0 {tw+tr} {a1} {tb} {a1} {tb+tr} {a2} {tb+th} {a2})
bsrc srcb 0 v=v(env)*sin(2*3.14159265358979*140e9*time)
vac src srcb dc 0 ac 1
rsrc src rfin 50

* load, 50 ohm from each output to ground
rlp rfoutp 0 50
rln rfoutn 0 50

* Trapezoidal integration, because gear damps the tanks at this step: at ss_hot gear read the
* small-signal level 1.5 dB low at reltol 1e-4, trap reads it 0.2 dB low and takes fewer steps.
.options method=trap reltol=1e-4 trtol=20
.control
set num_threads=1
set filetype=binary

* levels from the small-signal gain
* The small-signal level gives -21 dBm out, 26 dB under 5 dBm. The driven level aims at 6.5 dBm
* uncompressed, so it lands just above 5 dBm while the gain change there stays under 1.5 dB.
op
ac lin 1 140G 140G
let gain_db = db(v(rfoutp)-v(rfoutn)) + 10*log10(2)
let a1 = sqrt(8*50*1e-3*10^((-21-gain_db)/10))
let a2 = sqrt(8*50*1e-3*10^((6.5-gain_db)/10))
echo "ac_gain_db = $&gain_db"
alterparam a1 = $&a1
alterparam a2 = $&a2
reset

* thermal nodes of every unit
* The extracted stage 3 numbers its units (x0, x1 and so on) instead of naming them, so every
* name that a stage can hold is asked for, and ngspice drops those that do not exist. The post
* takes the units' roles from the netlist and fails if one of them is missing.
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

tran 0.7p 10n 0 0.7p
let vout = v(rfoutp)-v(rfoutn)
let ivcc = -i(vsup)
let vsup = v(vcc)
unlet vsup#branch rfoutp rfoutn vcc
write power.raw
.endc
.end

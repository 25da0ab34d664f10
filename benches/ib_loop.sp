pa_bias regulated mirrors and stage 3's base drive: loop gain with the stages as loads
.param code=8
.param vsup={vdd}
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* Supplies
vcc vcc 0 {vsup}
iref vcc iref 100u
riref vcc iref 1meg

* Trim code
vt3 t3drive 0 {bit3*vsup}
vt2 t2drive 0 {bit2*vsup}
vt1 t1drive 0 {bit1*vsup}
vt0 t0drive 0 {bit0*vsup}
rt3 t3drive t3 1k
rt2 t2drive t2 1k
rt1 t1drive t1 1k
rt0 t0drive t0 1k

xbias vcc 0 iref t3 t2 t1 t0 ib1 ib2 ib3 bias3 vcb pa_bias

* Loads
* Each output drives its own stage, whose reference array, helper and base feeds are the
* mirror's load. The collectors sit at VCC, as through the networks' feeds.
xstage1 b1p b1n c1p c1n vcc vcb ib1 0 pa_cascode4
xstage2 b2p b2n c2p c2n vcc vcb ib2 0 pa_cascode7
xstage3 b3p b3n c3p c3n vcc vcb ib3 bias3 vcc 0 pa_stage3
vc1p vcc c1p 0
vc1n vcc c1n 0
vc2p vcc c2p 0
vc2n vcc c2n 0
vc3p vcc c3p 0
vc3n vcc c3n 0

* Loop-break injection
* Each loop is cut at a 164 ohm segment between its amplifier's output and the PMOS gates
* that it drives, so that both of the amplifier's inputs stay inside the loop. ivN across it is a
* series voltage source and iiN into its gate side a shunt current, and the two together give
* Middlebrook's loop gain T = (Tv Ti - 1) / (Tv + Ti + 2) whatever the impedances on either
* side. xrcal is the same rppd with a known current, so the segment's value is read at
* the corner.
iv1 xbias.gate1 xbias.pgate1 dc 0 ac 0
ii1 0 xbias.pgate1 dc 0 ac 0
iv2 xbias.gate2 xbias.pgate2 dc 0 ac 0
ii2 0 xbias.pgate2 dc 0 ac 0
iv3 xbias.gate3 xbias.pgate3 dc 0 ac 0
ii3 0 xbias.pgate3 dc 0 ac 0
ivd xbias.gated xbias.pgated dc 0 ac 0
iid 0 xbias.pgated dc 0 ac 0
xrcal cal 0 0 rppd w=2u l=1u
ical 0 cal 1m

.options method=gear reltol=1e-4
.control
set num_threads=1
set loop_error = 0

* Operating point, held to a settled transient
tran 1n 4u
let ib3_tran = v(ib3)
meas tran ib3_late find v(ib3) at=4u
meas tran ib3_early find v(ib3) at=3.5u
set ib3_late = "$&ib3_late"
if abs(ib3_late - ib3_early) > 1m
  set loop_error = 1
end
op
if abs(v(ib3) - $ib3_late) > 2m
  set loop_error = 1
end
let rbreak = v(cal)/1m

* Loop gain of each loop
* Loop 4 is stage 3's base drive.
foreach loop 1 2 3 4
  if $loop = 4
    set near = xbias.gated
    set far = xbias.pgated
    set injection = d
  else
    set near = xbias.gate$loop
    set far = xbias.pgate$loop
    set injection = $loop
  end
  alter iv$injection acmag = 1u
  ac dec 40 1k 10g
  let tv = -v($near)/v($far)
  set tvplot = $curplot
  alter iv$injection acmag = 0
  alter ii$injection acmag = 1u
  ac dec 40 1k 10g
  alter ii$injection acmag = 0
  let ishunt = (v($far) - v($near))/op1.rbreak
  let ti = ishunt/(1u - ishunt)
  let loop_gain = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  let phase_low = 999
  let phase_cross = -999
  meas ac phase_low find loop_phase at=1k
  meas ac crossing when loop_db=0 fall=1
  meas ac phase_cross find loop_phase when loop_db=0 fall=1
  let pm = 180 + phase_cross
  if abs(phase_low) > 10
    set loop_error = 1
  end
  if pm < 0
    set loop_error = 1
  end
  set pm_$loop = "$&pm"
  set fc_$loop = "$&crossing"
end

* Figures
* A loop gain that could not be trusted prints no phase margin, so the rows fail.
if $loop_error = 0
  echo "ib1_pm_deg = $pm_1"
  echo "ib2_pm_deg = $pm_2"
  echo "ib3_pm_deg = $pm_3"
  echo "bias3_pm_deg = $pm_4"
  echo "ib1_crossover_hz = $fc_1"
  echo "ib2_crossover_hz = $fc_2"
  echo "ib3_crossover_hz = $fc_3"
  echo "bias3_crossover_hz = $fc_4"
else
  echo "error: no trusted loop gain (operating point off the transient, no 0 dB crossing or inverted sign)"
end
.endc
.end

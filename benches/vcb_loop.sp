pa_bias VCB regulator: load shift, loop gain, load steps and start-up
.param code=8
.param vsup={vdd} load_dc=0
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
.csparam vdd_run={vdd}

* Supplies
* Every source ramps from 2 % in 100 ns because the HBT self-heating stalls at exactly zero
* current. The operating points take the dc values.
vcc vcc 0 dc {vsup} pwl(0 {0.02*vsup} 100n {vsup})
vaux aux 0 dc {vsup} pwl(0 {0.02*vsup} 100n {vsup})
iref aux iref dc 100u pwl(0 2u 100n 100u)
riref aux iref 1meg

* Trim code
vt3 t3drive 0 dc {bit3*vsup} pwl(0 0 100n {bit3*vsup})
vt2 t2drive 0 dc {bit2*vsup} pwl(0 0 100n {bit2*vsup})
vt1 t1drive 0 dc {bit1*vsup} pwl(0 0 100n {bit1*vsup})
vt0 t0drive 0 dc {bit0*vsup} pwl(0 0 100n {bit0*vsup})
rt3 t3drive t3 1k
rt2 t2drive t2 1k
rt1 t1drive t1 1k
rt0 t0drive t0 1k

xbias vcc 0 iref t3 t2 t1 t0 ib1 ib2 ib3 bias3 vcb pa_bias

* Reference arrays
* Self-heating is off in these stand-ins. With it on, the operating point for the loop
* gain does not converge at ff_cold.
xqarray1 ib1 base1 0 0 npn13G2 Nx=1 selft=0
xrbase1 y1 base1 0 rppd w=0.5u l=57u
xqhelp1 aux ib1 y1 0 npn13G2v Nx=1 le=2.5u selft=0
xrpull1 y1 0 0 rppd w=1u l=37u

xqarray2 ib2 base2 0 0 npn13G2 Nx=1 selft=0
xrbase2 y2 base2 0 rppd w=0.5u l=57u
xqhelp2 aux ib2 y2 0 npn13G2v Nx=1 le=2.5u selft=0
xrpull2 y2 0 0 rppd w=1u l=37u

xqarray3a ib3 base3 0 0 npn13G2 Nx=1 selft=0
xqarray3b ib3 base3 0 0 npn13G2 Nx=1 selft=0
xrbase3 bias3 base3 0 rppd w=1u l=57u
xrpull3 bias3 0 0 rppd w=1u l=37u

* VCB load
* Positive load current is sourced by the block. istep carries the steps of the transient
* and is zero at the operating point.
xcdec1 vcb 0 cap_cmim w=40u l=40u
xcdec2 vcb 0 cap_cmim w=40u l=40u
xcdec3 vcb 0 cap_cmim w=40u l=40u
iload vcb 0 dc {load_dc}
istep vcb 0 pwl(0 0 4u 0 4.0001u 0.5m 6u 0.5m 6.0001u -0.5m 8u -0.5m 8.0001u 0.5m 10u 0.5m)

* Loop-break injection
* A current across the 164 ohm segment at the top of the sense string is a series voltage
* source there. The sense string is over 8 kohm against a VCB impedance of under
* 100 ohm, so T = -v(vcb)/v(sense) is the loop gain.
iinject vcb xbias.sense dc 0 ac 1u

* VBE of a common-base unit at 1.5 mA
iunit aux unit dc 1.5m pwl(0 30u 100n 1.5m)
xqunit unit unit 0 0 npn13G2 Nx=1

.control
set num_threads=1
option reltol=1e-4 method=gear
set vdd_run = "$&vdd_run"
set vcb_none = none shift_source_mv = none shift_sink_mv = none settle_ns = none
set step_peak_mv = none start_ns = none vdd_shift_mv = none

* Start-up and load steps
tran 1n 10u uic
meas tran vcb_none find v(vcb) at=3.99u
meas tran vcb_source find v(vcb) at=5.99u
meas tran vcb_sink find v(vcb) at=7.99u
meas tran vcb_back find v(vcb) at=9.99u
let start_error = abs(v(vcb) - vcb_none) - 0.01*vcb_none
meas tran start_last when start_error=0 cross=last from=0 to=3.99u
let sink_error = abs(v(vcb) - vcb_sink) - 3m
meas tran sink_last when sink_error=0 cross=last from=6u to=7.99u
let back_error = abs(v(vcb) - vcb_back) - 3m
meas tran back_last when back_error=0 cross=last from=8u to=9.99u
let sink_step = abs(v(vcb) - vcb_sink)
let back_step = abs(v(vcb) - vcb_back)
meas tran sink_peak max sink_step from=6u to=7.99u
meas tran back_peak max back_step from=8u to=9.99u
let step_peak_mv = 1e3*(sink_peak + back_peak + abs(sink_peak - back_peak))/2
let start_ns = 1e9*(start_last - 100n)
let settle_sink = sink_last - 6u
let settle_back = back_last - 8u
let settle_ns = 1e9*(settle_sink + settle_back + abs(settle_sink - settle_back))/2
let shift_source_mv = 1e3*abs(vcb_none - vcb_source)
let shift_sink_mv = 1e3*abs(vcb_sink - vcb_none)
set vcb_none = "$&vcb_none" vcb_source = "$&vcb_source" vcb_sink = "$&vcb_sink"
set start_ns = "$&start_ns" settle_ns = "$&settle_ns" step_peak_mv = "$&step_peak_mv"
set shift_source_mv = "$&shift_source_mv" shift_sink_mv = "$&shift_sink_mv"

* Loop gain at each load
* Each operating point is held to the settled transient, since a failed one would pass
* silently into the loop gain. Every check starts from a failing value, so a measure
* that does not run cannot pass.
set pm_least = 360
set loop_error = 0
foreach load 0 0.5m -0.5m
  alterparam load_dc=$load
  reset
  op
  let op_step = 1
  if $load = 0
    let op_step = abs(v(vcb) - $vcb_none)
  end
  if $load = 0.5m
    let op_step = abs(v(vcb) - $vcb_source)
  end
  if $load = -0.5m
    let op_step = abs(v(vcb) - $vcb_sink)
  end
  if op_step > 1m
    set loop_error = 1
  end
  ac dec 50 1k 10g
  let phase_low = 999
  let pm = -999
  let loop_gain = -v(vcb)/v(xbias.sense)
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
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
  if pm < $pm_least
    set pm_least = "$&pm"
  end
end

* VCB against supply, no load
alterparam load_dc=0
alterparam vsup=2.3
reset
op
let vcb_low = v(vcb)
set vcb_low = "$&vcb_low"
alterparam vsup=2.7
reset
op
let vdd_shift_mv = 1e3*abs(v(vcb) - $vcb_low)
set vdd_shift_mv = "$&vdd_shift_mv"

* CE collector voltage, VCB minus the unit's VBE, over temperature
alterparam vsup=$vdd_run
reset
option temp=-40
op
let ce_cold = v(vcb) - v(unit)
set ce_cold = "$&ce_cold"
option temp=27
op
let ce_room = v(vcb) - v(unit)
set ce_room = "$&ce_room"
option temp=105
op
let ce_hot = v(vcb) - v(unit)
let ce_high = ($ce_cold + $ce_room + abs($ce_cold - $ce_room))/2
let ce_high = (ce_high + ce_hot + abs(ce_high - ce_hot))/2
let ce_low = ($ce_cold + $ce_room - abs($ce_cold - $ce_room))/2
let ce_low = (ce_low + ce_hot - abs(ce_low - ce_hot))/2
let ce_spread_mv = 1e3*(ce_high - ce_low)

* Figures
* A loop gain that could not be trusted prints no phase margin, so the row fails.
echo "vcb_v = $vcb_none"
echo "vcb_shift_source_mv = $shift_source_mv"
echo "vcb_shift_sink_mv = $shift_sink_mv"
echo "vcb_settle_ns = $settle_ns"
echo "vcb_step_peak_mv = $step_peak_mv"
echo "vcb_start_ns = $start_ns"
echo "vcb_vdd_shift_mv = $vdd_shift_mv"
echo "ce_collector_spread_mv = $&ce_spread_mv"
if $loop_error = 0
  echo "vcb_pm_deg = $pm_least"
else
  echo "error: no trusted loop gain (operating point off the transient, no 0 dB crossing or inverted sign)"
end
.endc
.end

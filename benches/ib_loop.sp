pa_bias regulated mirrors: loop gain with the stages' bias networks as loads
.param code=8
.param vsup={vdd}
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* Supplies
* Every source ramps from 2 % in 100 ns because the HBT self-heating stalls at exactly zero
* current. The operating point takes the dc values.
vcc vcc 0 dc {vsup} pwl(0 {0.02*vsup} 100n {vsup})
iref vcc iref dc 100u pwl(0 2u 100n 100u)
riref vcc iref 1meg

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

* Loads
* Stand-ins for the stages' bias networks, without self-heating, because with it the
* operating point for the loop gain does not converge at ff_cold (vcb_loop.sp does the same).
* Stages 1 and 2 get one reference unit with its helper. Stage 3 gets a copy of the whole DC
* network of pa_stage3: reference array, both halves, replica and every feed segment, so its
* feed lengths must follow the cell's.
xqarray1 ib1 base1 0 0 npn13G2 Nx=1 selft=0
xrbase1 y1 base1 0 rppd w=0.5u l=57u
xqhelp1 vcc ib1 y1 0 npn13G2v Nx=1 le=2.5u selft=0
xrpull1 y1 0 0 rppd w=1u l=37u

xqarray2 ib2 base2 0 0 npn13G2 Nx=1 selft=0
xrbase2 y2 base2 0 rppd w=0.5u l=57u
xqhelp2 vcc ib2 y2 0 npn13G2v Nx=1 le=2.5u selft=0
xrpull2 y2 0 0 rppd w=1u l=37u

xstage3 vcc vcb ib3 bias3 0 stage3_load

.subckt stage3_load vcc vcb ib bias gnd
* reference array
xqref1 refc refb gnd gnd npn13G2 Nx=1 selft=0
xqref2 refc refb gnd gnd npn13G2 Nx=1 selft=0
xqrefcb1 ib ib refc gnd npn13G2 Nx=1 selft=0
xqrefcb2 ib ib refc gnd npn13G2 Nx=1 selft=0
xrref1 bias ref1 gnd rppd w=1u l=5u
xrref2 ref1 ref2 gnd rppd w=1u l=5u
xrref3 ref2 ref3 gnd rppd w=1u l=5u
xrref4 ref3 ref4 gnd rppd w=1u l=5u
xrref5 ref4 ref5 gnd rppd w=1u l=5u
xrref6 ref5 ref6 gnd rppd w=1u l=5u
xrref7 ref6 ref7 gnd rppd w=1u l=5u
xrref8 ref7 ref8 gnd rppd w=1u l=5u
xrref9 ref8 ref9 gnd rppd w=1u l=5u
xrref10 ref9 ref10 gnd rppd w=1u l=5u
xrref11 ref10 ref11 gnd rppd w=1u l=5u
xrref12 ref11 refb gnd rppd w=1u l=5u
xrpull bias gnd gnd rppd w=0.5u l=12u
xcbias bias gnd cap_cmim w=20u l=20u
xcref ib gnd cap_cmim w=10u l=10u
* output halves
xcep1 midp inp gnd gnd npn13G2 Nx=1 selft=0
xcep2 midp inp gnd gnd npn13G2 Nx=1 selft=0
xcep3 midp inp gnd gnd npn13G2 Nx=1 selft=0
xcep4 midp inp gnd gnd npn13G2 Nx=1 selft=0
xcep5 midp inp gnd gnd npn13G2 Nx=1 selft=0
xcep6 midp inp gnd gnd npn13G2 Nx=1 selft=0
xcep7 midp inp gnd gnd npn13G2 Nx=1 selft=0
xcep8 midp inp gnd gnd npn13G2 Nx=1 selft=0
xcep9 midp inp gnd gnd npn13G2 Nx=1 selft=0
xcep10 midp inp gnd gnd npn13G2 Nx=1 selft=0
xcep11 midp inp gnd gnd npn13G2 Nx=1 selft=0
xcep12 midp inp gnd gnd npn13G2 Nx=1 selft=0
xcbp1 vcc vcb midp gnd npn13G2 Nx=1 selft=0
xcbp2 vcc vcb midp gnd npn13G2 Nx=1 selft=0
xcbp3 vcc vcb midp gnd npn13G2 Nx=1 selft=0
xcbp4 vcc vcb midp gnd npn13G2 Nx=1 selft=0
xcbp5 vcc vcb midp gnd npn13G2 Nx=1 selft=0
xcbp6 vcc vcb midp gnd npn13G2 Nx=1 selft=0
xcbp7 vcc vcb midp gnd npn13G2 Nx=1 selft=0
xcbp8 vcc vcb midp gnd npn13G2 Nx=1 selft=0
xcbp9 vcc vcb midp gnd npn13G2 Nx=1 selft=0
xcbp10 vcc vcb midp gnd npn13G2 Nx=1 selft=0
xcbp11 vcc vcb midp gnd npn13G2 Nx=1 selft=0
xcbp12 vcc vcb midp gnd npn13G2 Nx=1 selft=0
xrfp1 bias fp1 gnd rppd w=1u l=5u
xrfp2 fp1 inp gnd rppd w=1u l=5u
xcen1 midn inn gnd gnd npn13G2 Nx=1 selft=0
xcen2 midn inn gnd gnd npn13G2 Nx=1 selft=0
xcen3 midn inn gnd gnd npn13G2 Nx=1 selft=0
xcen4 midn inn gnd gnd npn13G2 Nx=1 selft=0
xcen5 midn inn gnd gnd npn13G2 Nx=1 selft=0
xcen6 midn inn gnd gnd npn13G2 Nx=1 selft=0
xcen7 midn inn gnd gnd npn13G2 Nx=1 selft=0
xcen8 midn inn gnd gnd npn13G2 Nx=1 selft=0
xcen9 midn inn gnd gnd npn13G2 Nx=1 selft=0
xcen10 midn inn gnd gnd npn13G2 Nx=1 selft=0
xcen11 midn inn gnd gnd npn13G2 Nx=1 selft=0
xcen12 midn inn gnd gnd npn13G2 Nx=1 selft=0
xcbn1 vcc vcb midn gnd npn13G2 Nx=1 selft=0
xcbn2 vcc vcb midn gnd npn13G2 Nx=1 selft=0
xcbn3 vcc vcb midn gnd npn13G2 Nx=1 selft=0
xcbn4 vcc vcb midn gnd npn13G2 Nx=1 selft=0
xcbn5 vcc vcb midn gnd npn13G2 Nx=1 selft=0
xcbn6 vcc vcb midn gnd npn13G2 Nx=1 selft=0
xcbn7 vcc vcb midn gnd npn13G2 Nx=1 selft=0
xcbn8 vcc vcb midn gnd npn13G2 Nx=1 selft=0
xcbn9 vcc vcb midn gnd npn13G2 Nx=1 selft=0
xcbn10 vcc vcb midn gnd npn13G2 Nx=1 selft=0
xcbn11 vcc vcb midn gnd npn13G2 Nx=1 selft=0
xcbn12 vcc vcb midn gnd npn13G2 Nx=1 selft=0
xrfn1 bias fn1 gnd rppd w=1u l=5u
xrfn2 fn1 inn gnd rppd w=1u l=5u
* replica
xrce1 rmid rb gnd gnd npn13G2 Nx=1 selft=0
xrce2 rmid rb gnd gnd npn13G2 Nx=1 selft=0
xrce3 rmid rb gnd gnd npn13G2 Nx=1 selft=0
xrce4 rmid rb gnd gnd npn13G2 Nx=1 selft=0
xrce5 rmid rb gnd gnd npn13G2 Nx=1 selft=0
xrce6 rmid rb gnd gnd npn13G2 Nx=1 selft=0
xrce7 rmid rb gnd gnd npn13G2 Nx=1 selft=0
xrce8 rmid rb gnd gnd npn13G2 Nx=1 selft=0
xrce9 rmid rb gnd gnd npn13G2 Nx=1 selft=0
xrce10 rmid rb gnd gnd npn13G2 Nx=1 selft=0
xrce11 rmid rb gnd gnd npn13G2 Nx=1 selft=0
xrce12 rmid rb gnd gnd npn13G2 Nx=1 selft=0
xrce13 rmid rb gnd gnd npn13G2 Nx=1 selft=0
xrce14 rmid rb gnd gnd npn13G2 Nx=1 selft=0
xrce15 rmid rb gnd gnd npn13G2 Nx=1 selft=0
xrce16 rmid rb gnd gnd npn13G2 Nx=1 selft=0
xrcb1 vcc vcb rmid gnd npn13G2 Nx=1 selft=0
xrcb2 vcc vcb rmid gnd npn13G2 Nx=1 selft=0
xrcb3 vcc vcb rmid gnd npn13G2 Nx=1 selft=0
xrcb4 vcc vcb rmid gnd npn13G2 Nx=1 selft=0
xrcb5 vcc vcb rmid gnd npn13G2 Nx=1 selft=0
xrcb6 vcc vcb rmid gnd npn13G2 Nx=1 selft=0
xrcb7 vcc vcb rmid gnd npn13G2 Nx=1 selft=0
xrcb8 vcc vcb rmid gnd npn13G2 Nx=1 selft=0
xrcb9 vcc vcb rmid gnd npn13G2 Nx=1 selft=0
xrcb10 vcc vcb rmid gnd npn13G2 Nx=1 selft=0
xrcb11 vcc vcb rmid gnd npn13G2 Nx=1 selft=0
xrcb12 vcc vcb rmid gnd npn13G2 Nx=1 selft=0
xrcb13 vcc vcb rmid gnd npn13G2 Nx=1 selft=0
xrcb14 vcc vcb rmid gnd npn13G2 Nx=1 selft=0
xrcb15 vcc vcb rmid gnd npn13G2 Nx=1 selft=0
xrcb16 vcc vcb rmid gnd npn13G2 Nx=1 selft=0
xrrepa1 bias repa1 gnd rppd w=1u l=5u
xrrepa2 repa1 repa2 gnd rppd w=1u l=5u
xrrepa3 repa2 rb gnd rppd w=1u l=5u
xrrepb1 bias repb1 gnd rppd w=1u l=5u
xrrepb2 repb1 repb2 gnd rppd w=1u l=5u
xrrepb3 repb2 rb gnd rppd w=1u l=5u
.ends stage3_load

* VCB decoupling of the three stages
xcdec1 vcb 0 cap_cmim w=40u l=40u
xcdec2 vcb 0 cap_cmim w=40u l=40u
xcdec3 vcb 0 cap_cmim w=40u l=40u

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
xrcal cal 0 0 rppd w=2u l=1u
ical 0 cal 1m

.options method=gear reltol=1e-4
.control
set num_threads=1
set loop_error = 0

* Operating point, held to a settled transient
* At ff_cold a plain operating point fails and ngspice's fallback, a transient from rest at
* the sources' time-zero values, lands with the supply at 2 %. The ramps are therefore
* flattened at their final values, and a failed operating point falls back to 3 us from rest.
tran 1n 4u uic
meas tran ib3_late find v(ib3) at=4u
meas tran ib3_early find v(ib3) at=3.5u
meas tran vcc_end find v(vcc) at=4u
meas tran t3_end find v(t3drive) at=4u
meas tran t2_end find v(t2drive) at=4u
meas tran t1_end find v(t1drive) at=4u
meas tran t0_end find v(t0drive) at=4u
set ib3_late = "$&ib3_late"
if abs(ib3_late - ib3_early) > 1m
  set loop_error = 1
end
alter @vcc[pwl] = [ 0 $&vcc_end 1 $&vcc_end ]
alter @iref[pwl] = [ 0 100u 1 100u ]
alter @vt3[pwl] = [ 0 $&t3_end 1 $&t3_end ]
alter @vt2[pwl] = [ 0 $&t2_end 1 $&t2_end ]
alter @vt1[pwl] = [ 0 $&t1_end 1 $&t1_end ]
alter @vt0[pwl] = [ 0 $&t0_end 1 $&t0_end ]
optran 1 1 1 2n 3u 0
op
if abs(v(ib3) - $ib3_late) > 2m
  set loop_error = 1
end
let rbreak = v(cal)/1m

* Loop gain of each loop
foreach loop 1 2 3
  set near = xbias.gate$loop
  set far = xbias.pgate$loop
  set injection = $loop
  alter iv$injection acmag = 1u
  ac dec 40 10 10g
  let tv = -v($near)/v($far)
  set tvplot = $curplot
  alter iv$injection acmag = 0
  alter ii$injection acmag = 1u
  ac dec 40 10 10g
  alter ii$injection acmag = 0
  let ishunt = (v($far) - v($near))/op1.rbreak
  let ti = ishunt/(1u - ishunt)
  let loop_gain = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  let phase_low = 999
  let phase_cross = -999
  meas ac phase_low find loop_phase at=10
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
  echo "ib1_crossover_hz = $fc_1"
  echo "ib2_crossover_hz = $fc_2"
  echo "ib3_crossover_hz = $fc_3"
else
  echo "error: no trusted loop gain (operating point off the transient, no 0 dB crossing or inverted sign)"
end
.endc
.end

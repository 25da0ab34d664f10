pa_bias DC currents, trim steps, output compliance and IB3 drift
.param code=8
.param vsup={vdd} sweep=0
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
.csparam code_run={code} vdd_run={vdd}

* Supplies
* The reference and the array helpers run from their own source, so i(vcc) is the block's.
* Every source starts from 2 % because the HBT self-heating stalls at exactly zero current.
vcc vcc 0 pwl(0 {0.02*vsup} 1u {vsup})
vaux aux 0 pwl(0 {0.02*vsup} 1u {vsup})
iref aux iref pwl(0 1u 1u 100u)
riref aux iref 1meg

* Trim code
vt3 t3drive 0 pwl(0 0 1u {bit3*vsup})
vt2 t2drive 0 pwl(0 0 1u {bit2*vsup})
vt1 t1drive 0 pwl(0 0 1u {bit1*vsup})
vt0 t0drive 0 pwl(0 0 1u {bit0*vsup})
rt3 t3drive t3 1k
rt2 t2drive t2 1k
rt1 t1drive t1 1k
rt0 t0drive t0 1k

xbias vcc 0 iref t3 t2 t1 t0 ib1 ib2 ib3 bias3 vcb pa_bias
xrpullb3 bias3 0 0 rppd w=0.5u l=12u


* Reference arrays
* A stage's reference array with its beta helper. Stage 3's own helper in the block drives
* only its pull-down here, and array 3 keeps a helper of its own on the bench supply. The base resistors give about 80 mV at
* typical. During the compliance sweep each array is cut off the output and kept at its
* own current by ikeep.
vmeter1 ib1 link1 0
rlink1 link1 x1 {sweep > 0.5 ? 1e12 : 1m}
ikeep1 0 x1 pwl(0 {sweep*1.5m/50} 1u {sweep*1.5m})
xqarray1 x1 base1 0 0 npn13G2 Nx=1
xrbase1 y1 base1 0 rppd w=0.5u l=57u
xqhelp1 aux x1 y1 0 npn13G2v Nx=1 le=2.5u
xrpull1 y1 0 0 rppd w=1u l=37u

vmeter2 ib2 link2 0
rlink2 link2 x2 {sweep > 0.5 ? 1e12 : 1m}
ikeep2 0 x2 pwl(0 {sweep*1.43m/50} 1u {sweep*1.43m})
xqarray2 x2 base2 0 0 npn13G2 Nx=1
xrbase2 y2 base2 0 rppd w=0.5u l=57u
xqhelp2 aux x2 y2 0 npn13G2v Nx=1 le=2.5u
xrpull2 y2 0 0 rppd w=1u l=37u

vmeter3 ib3 link3 0
rlink3 link3 x3 {sweep > 0.5 ? 1e12 : 1m}
ikeep3 0 x3 pwl(0 {sweep*3m/50} 1u {sweep*3m})
xqarray3a x3 base3 0 0 npn13G2 Nx=1
xqarray3b x3 base3 0 0 npn13G2 Nx=1
xrbase3 y3 base3 0 rppd w=1u l=57u
xqhelp3 aux x3 y3 0 npn13G2v Nx=1 le=2.5u
xrpull3 y3 0 0 rppd w=1u l=37u

* Compliance steps
* 1.8 V, then 1.5, 1.6, 1.7, 1.9, 2.0 and 2.05 V, each held for 0.5 us and read at its end
vforce1 force1 0 pwl(0 0 1u 1.8 4u 1.8 4.02u 1.5 4.5u 1.5 4.52u 1.6 5u 1.6 5.02u 1.7 5.5u 1.7
+ 5.52u 1.9 6u 1.9 6.02u 2.0 6.5u 2.0 6.52u 2.05 7u 2.05)
vforce2 force2 0 pwl(0 0 1u 1.8 4u 1.8 4.02u 1.5 4.5u 1.5 4.52u 1.6 5u 1.6 5.02u 1.7 5.5u 1.7
+ 5.52u 1.9 6u 1.9 6.02u 2.0 6.5u 2.0 6.52u 2.05 7u 2.05)
vforce3 force3 0 pwl(0 0 1u 1.8 4u 1.8 4.02u 1.5 4.5u 1.5 4.52u 1.6 5u 1.6 5.02u 1.7 5.5u 1.7
+ 5.52u 1.9 6u 1.9 6.02u 2.0 6.5u 2.0 6.52u 2.05 7u 2.05)
rforce1 force1 ib1 {sweep > 0.5 ? 1m : 1e12}
rforce2 force2 ib2 {sweep > 0.5 ? 1m : 1e12}
rforce3 force3 ib3 {sweep > 0.5 ? 1m : 1e12}

* VCB load
xcdec1 vcb 0 cap_cmim w=40u l=40u
xcdec2 vcb 0 cap_cmim w=40u l=40u
xcdec3 vcb 0 cap_cmim w=40u l=40u
iload vcb 0 0

.control
set num_threads=1
option reltol=1e-4 method=gear

* Figures move between runs as strings, since each run has its own plot and a reset
* renews the .csparam vectors.
set code_run = "$&code_run" vdd_run = "$&vdd_run"
set moved = 1 comp1 = none comp2 = none comp3 = none dac_error = none
set vdd_drift = none temp_drift = none

* Operating point at the run's code
tran 2n 4u uic
meas tran ib1_run find i(vmeter1) at=4u
meas tran ib2_run find i(vmeter2) at=4u
meas tran ib3_run find i(vmeter3) at=4u
meas tran ib3_early find i(vmeter3) at=3u
meas tran vcb_run find v(vcb) at=4u
meas tran vcb_early find v(vcb) at=3u
meas tran icc_run find i(vcc) at=4u
meas tran node3_run find v(x3) at=4u
let moved = 1
let moved = abs(ib3_run/ib3_early - 1) + abs(vcb_run - vcb_early)
set moved = "$&moved"
let idd_ma = 1e3*(-icc_run - ib1_run - ib2_run - ib3_run)
set ib1_run = "$&ib1_run" ib2_run = "$&ib2_run" ib3_run = "$&ib3_run"
set vcb_run = "$&vcb_run" idd_ma = "$&idd_ma" node3_run = "$&node3_run"

* Compliance at the run's code
* Start from the operating point at the 2 % supplies. From uic the beta helper of the
* stage 3 array stalls at 0.2 ns at ss_hot, as cold HBTs near zero current do.
alterparam sweep=1
reset
tran 2n 7u
foreach n 1 2 3
  let iref18 = 0
  meas tran iref18 find i(vforce$n) at=3.99u
  let comp = 0
  foreach at 4.49u 4.99u 5.49u 5.99u 6.49u 6.99u
    let istep = 0
    meas tran istep find i(vforce$n) at=$at
    let change = 100*abs(istep/iref18 - 1)
    let comp = (comp + change + abs(comp - change))/2
  end
  set comp$n = "$&comp"
end

* Code 8
alterparam sweep=0
alterparam code=8
reset
tran 2n 4u uic
meas tran ib1_mid find i(vmeter1) at=4u
meas tran ib2_mid find i(vmeter2) at=4u
meas tran ib3_mid find i(vmeter3) at=4u
let ideal = (30 + $code_run)/38
let dac1 = abs($ib1_run/ib1_mid/ideal - 1)
let dac2 = abs($ib2_run/ib2_mid/ideal - 1)
let dac3 = abs($ib3_run/ib3_mid/ideal - 1)
let dac12 = (dac1 + dac2 + abs(dac1 - dac2))/2
let dac_error = 50*(dac12 + dac3 + abs(dac12 - dac3))
set dac_error = "$&dac_error"

* IB3 against supply
alterparam code=$code_run
alterparam vsup=2.3
reset
tran 2n 4u uic
meas tran ib3_low find i(vmeter3) at=4u
set ib3_low = "$&ib3_low"
alterparam vsup=2.7
reset
tran 2n 4u uic
meas tran ib3_high find i(vmeter3) at=4u
let vdd_drift = 100*abs(ib3_high - $ib3_low)/$ib3_run
set vdd_drift = "$&vdd_drift"

* IB3 against temperature, at the corner's supply
alterparam vsup=$vdd_run
reset
option temp=27
tran 2n 4u uic
meas tran ib3_room find i(vmeter3) at=4u
set ib3_room = "$&ib3_room"
option temp=-40
tran 2n 4u uic
meas tran ib3_cold find i(vmeter3) at=4u
set ib3_cold = "$&ib3_cold"
option temp=105
tran 2n 4u uic
meas tran ib3_hot find i(vmeter3) at=4u
let cold = abs($ib3_cold/$ib3_room - 1)
let hot = abs(ib3_hot/$ib3_room - 1)
let temp_drift = 50*(cold + hot + abs(cold - hot))
set temp_drift = "$&temp_drift"

* Figures
* A run that had not settled prints no figures, so its rows fail. A figure whose run
* failed prints as none.
if $moved < 1e-4
  let ib1_ma = 1e3*$ib1_run
  let ib2_ma = 1e3*$ib2_run
  let ib3_ma = 1e3*$ib3_run
  echo "ib1_ma = $&ib1_ma"
  echo "ib2_ma = $&ib2_ma"
  echo "ib3_ma = $&ib3_ma"
  echo "vcb_v = $vcb_run"
  echo "idd_ma = $idd_ma"
  echo "ib3_node_v = $node3_run"
  echo "dac_error_pct = $dac_error"
  echo "ib1_compliance_pct = $comp1"
  echo "ib2_compliance_pct = $comp2"
  echo "ib3_compliance_pct = $comp3"
  echo "ib3_vdd_drift_pct = $vdd_drift"
  echo "ib3_temp_drift_pct = $temp_drift"
else
  echo "error: the operating point moved by $moved between 3 and 4 us"
end
.endc
.end

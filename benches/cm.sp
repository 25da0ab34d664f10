* mudflat_pa core four-port, 1 to 300 GHz, for the differential and common-mode stability factors
.include cells/pa_core.sp

.param lsup=0 lgnd=0

xdut inp inn outp outn vcc vss iref t3 t2 t1 t0 vcc pa_core

* supply and ground pins with their wiring
vsup vsrc 0 {vdd}
lsupply vsrc vcc {lsup}
lground vss 0 {lgnd}

* reference and code pins
iref vcc iref 100u
rref vcc iref 1meg
vt3 t3d 0 {vdd*floor(code/8)}
vt2 t2d 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1d 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0d 0 {vdd*(code-2*floor(code/2))}
rt3 t3d t3 1k
rt2 t2d t2 1k
rt1 t1d t1 1k
rt0 t0d t0 1k

* input DC blocks, as at the balun outputs
xblockp portp inp cap_cmim w=19u l=19u
xblockn portn inn cap_cmim w=19u l=19u

* ports, 50 ohm each
v1 portp 0 dc 0 ac 1 portnum 1 z0 50
v2 portn 0 dc 0 ac 0 portnum 2 z0 50
v3 outp 0 dc 0 ac 0 portnum 3 z0 50
v4 outn 0 dc 0 ac 0 portnum 4 z0 50

.control
set num_threads=1
op
sp lin 300 1G 300G
wrdata cm.dat S_1_1 S_2_1 S_3_1 S_4_1 S_1_2 S_2_2 S_3_2 S_4_2 S_1_3 S_2_3 S_3_3 S_4_3 S_1_4 S_2_4 S_3_4 S_4_4
.endc
.end

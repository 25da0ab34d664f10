* mudflat_pa ground pin: S-parameters with the ground pin on the bench ground, then behind 1 uH
.include cells/pa_core.sp
.include cells/pa_top.sp

xdut rfin rfoutp rfoutn vcc vss iref t3 t2 t1 t0 vcc pa_top

* ground pin, first tied, then lifted
lground vss 0 0

* supply, reference and code pins
vsup vcc 0 {vdd}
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

* ports, 50 ohm each
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfoutp 0 dc 0 ac 0 portnum 2 z0 50
v3 rfoutn 0 dc 0 ac 0 portnum 3 z0 50

.control
set num_threads=1
op
sp lin 300 1G 300G
wrdata sp.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
alter lground 1u
sp lin 300 1G 300G
wrdata sp_lifted.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
.endc
.end

* three parallel RLC tanks kicked as the modes bench kicks an interface, for the modes post
.param first=0.5n spacing=1.5n

.subckt kick p n drive params: at=1n sign=-1 amp=0.3m
vshape drive 0 pwl(0 0 {at} 0 {at+0.5p} 1 {at+2p} 1 {at+2.5p} -1 {at+4p} -1 {at+4.5p} 0)
gp 0 p drive 0 {amp}
gn 0 n drive 0 {sign*amp}
.ends kick

* 140 GHz, Q = 20
l1 p1 n1 100p
c1 p1 n1 12.9223f
r1 p1 n1 1759.3
* 60 GHz, Q = 5
l2 p2 n2 200p
c2 p2 n2 35.1832f
r2 p2 n2 377.0
* 100 GHz, no loss
l3 p3 n3 100p
c3 p3 n3 25.3303f

* DC reference for every node
rg1p p1 0 1e9
rg1n n1 0 1e9
rg2p p2 0 1e9
rg2n n2 0 1e9
rg3p p3 0 1e9
rg3n n3 0 1e9

xk1 p1 n1 drive1 kick at={first} sign=-1
xk2 p2 n2 drive2 kick at={first+spacing} sign=-1
xk3 p3 n3 drive3 kick at={first+2*spacing} sign=-1

.options method=trap reltol=1e-4
.control
set num_threads=1
set filetype=binary
tran 0.25p 5n 0 0.25p
let response1 = v(p1)-v(n1)
let response2 = v(p2)-v(n2)
let response3 = v(p3)-v(n3)
write modes.raw response1 response2 response3 drive1 drive2 drive3
.endc
.end

* lumped inductor, Q = 10 at 140 GHz, with a spiral's DC resistance
.subckt ind_q10 a b params: l=20p rdc={l*8e9}
* The loss sits in a branch across a fifth of the inductance, so the series resistance is only
* the winding's rdc (2.7 ohm for 338 pH) while Q = 10 and the inductance equal l at 140 GHz.
.param w0={2*3.14159265*140e9}
.param lshunt={l/5-2*rdc/w0}
.param rshunt={w0*lshunt}

* series part and DC resistance
l1 a n1 {l-lshunt/2}
r1 n1 n2 {rdc}

* lossy part
l2 n2 b {lshunt}
r2 n2 b {rshunt}
.ends ind_q10

* centre-tapped lumped inductor, Q = 10 at 140 GHz in differential drive, with a spiral's DC resistance
.subckt ind_ct_q10 a b ct params: l=100p k=0.6 rdc={l*8e9}
* l is a half's inductance in differential drive, where the halves aid. In common mode they
* oppose, so a half keeps only 1 - k of its coupled part and the lossy part below.
.param w0={2*3.14159265*140e9}
.param lshunt={l/5-2*rdc/w0}
.param rshunt={w0*lshunt}
.param lcoupled={(l-lshunt/2)/(1+k)}

* half from a to the centre tap
l1a a n1a {lcoupled}
r1a n1a n2a {rdc}
l2a n2a ct {lshunt}
r2a n2a ct {rshunt}

* half from b to the centre tap
l1b b n1b {lcoupled}
r1b n1b n2b {rdc}
l2b n2b ct {lshunt}
r2b n2b ct {rshunt}

* Both halves are written towards the centre tap, so they aid in differential drive only with
* a negative coefficient.
kab l1a l1b {-k}
.ends ind_ct_q10

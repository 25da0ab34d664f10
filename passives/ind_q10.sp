* lumped inductor, Q = 10 at 140 GHz
.subckt ind_q10 a b params: l=20p
l1 a mid {l}
r1 mid b {2*3.14159265*140e9*l/10}
.ends ind_q10

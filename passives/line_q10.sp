* lumped line section, two T cells, Q = 10 at 140 GHz
* Phase velocity of a thin-oxide microstrip on the top metals is taken as 1.5e8 m/s (eps_eff 4).
.subckt line_q10 a b vss params: z0=50 len=50u
.param lt={z0*len/1.5e8}
.param ct={len/(z0*1.5e8)}
.param rt={2*3.14159265*140e9*lt/10}

l1 a n1 {lt/4}
r1 n1 n2 {rt/4}
c1 n2 vss {ct/2}
l2 n2 n3 {lt/2}
r2 n3 n4 {rt/2}
c2 n4 vss {ct/2}
l3 n4 n5 {lt/4}
r3 n5 b {rt/4}
.ends line_q10

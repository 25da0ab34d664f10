* series RLC from RFIN to RFOUTP, RFOUTN open, for the sp post
.param rval=10
.param lval={110/(2*3.141592653589793*40e9)}
.param cval={1/((2*3.141592653589793*140e9)**2*lval)}

V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 outp 0 dc 0 ac 1 portnum 2 z0 50
V3 outn 0 dc 0 ac 1 portnum 3 z0 50
R1 in a {rval}
L1 a b {lval}
C1 b outp {cval}

.control
set num_threads=1
sp lin 2991 1G 300G
wrdata sp.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
.endc
.end

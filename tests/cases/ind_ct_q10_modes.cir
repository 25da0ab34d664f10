* ind_ct_q10 halves in differential and in common drive, 156 pH and k = 0.6, centre tap grounded
.include ind_ct_q10.sp
xdiff a b 0 ind_ct_q10 l=156p k=0.6
xcommon c d 0 ind_ct_q10 l=156p k=0.6
ia 0 a dc 0 ac 1
ib 0 b dc 0 ac 1 180
ic 0 c dc 0 ac 1
id 0 d dc 0 ac 1
.control
set num_threads=1
ac lin 3 70G 210G
let r_differential = real(v(a))
let x_differential = imag(v(a))
let r_common = real(v(c))
let x_common = imag(v(c))
print r_differential
print x_differential
print r_common
print x_common
.endc
.end

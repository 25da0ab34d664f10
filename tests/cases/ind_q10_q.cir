* ind_q10 impedance at DC and over the band, 338 pH and 2 pH
.include ind_q10.sp
xlarge a 0 ind_q10 l=338p
xsmall b 0 ind_q10 l=2p
ia 0 a dc 10m ac 1
ib 0 b dc 10m ac 1
.control
op
let rdc_large = v(a)/10m
let rdc_small = v(b)/10m
print rdc_large rdc_small
ac lin 3 70G 210G
let q_large = real(imag(v(a))/real(v(a)))
let q_small = real(imag(v(b))/real(v(b)))
let l_large = real(imag(v(a))/(2*pi*frequency))
let l_small = real(imag(v(b))/(2*pi*frequency))
print q_large
print q_small
print l_large
print l_small
.endc
.end

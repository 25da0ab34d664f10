* behavioural 140 GHz power sweep for the raw reader and the power post
* Thirteen input levels 3 dB apart (-36 to 0 dBm available) after a 2 ns start at zero.
* The output follows a Rapp curve (p = 2) with 20 dB of small-signal gain and 12 dBm saturation.
.param gainv={sqrt(50)}
.param asat={sqrt(200*10**(1.2)*1e-3)}

Venv e 0 pwl(
+ 0 0  2n 0  2.1n 0.0100237  6.3n 0.0100237
+ 6.4n 0.0141589  10.6n 0.0141589  10.7n 0.02  14.9n 0.02
+ 15.0n 0.0282508  19.2n 0.0282508  19.3n 0.0399052  23.5n 0.0399052
+ 23.6n 0.0563677  27.8n 0.0563677  27.9n 0.0796214  32.1n 0.0796214
+ 32.2n 0.112468  36.4n 0.112468  36.5n 0.158866  40.7n 0.158866
+ 40.8n 0.224404  45.0n 0.224404  45.1n 0.316979  49.3n 0.316979
+ 49.4n 0.447744  53.6n 0.447744  53.7n 0.632456  57.9n 0.632456 )
Bout outp outn v={gainv}*v(e)/(1+({gainv}*v(e)/{asat})**4)**0.25*sin(2*3.141592653589793*140e9*time)
Rout outn 0 1
Rload outp outn 100
Vcc s 0 2.5
Bsupply s 0 i=0.1+0.05*v(e)

.control
set num_threads=1
tran 0.3p 57.9n 0 0.3p
let env = v(e)
let vout = v(outp) - v(outn)
let ivcc = -i(vcc)
let vsup = v(s)
let tj1 = 20 + 10*v(e)
let tj2 = 30 + 0*v(e)
set filetype=binary
write power.raw env vout ivcc vsup tj1 tj2
write novout.raw env ivcc vsup tj1 tj2
tran 1p 20p
set filetype=ascii
write ascii.raw v(e) v(s)
ac lin 3 139G 141G
set filetype=binary
write ac.raw v(outp)
.endc
.end

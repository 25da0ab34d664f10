* pa_stage3 alone: idle current of the output pair and the replica against the reference current
xdut inp inn outp outn vcc vcb ib bias irep 0 cbbp cbbn cbdp cbdn 0 0 pa_stage3

* beta helper as in pa_bias: IB sets the reference array's base bias through it
xhelp vcc ib bias 0 npn13G2v Nx=1 le=2.5u

* supply and reference from the operating point
vsup vcc 0 {vdd}
vvcb vcb 0 1.75
iib vcc ib 3m
rib vcc ib 1meg

* collectors from the supply through ammeters; CB bases straight to their decoupling
vop vcc outp 0
von vcc outn 0
virep vcc irep 0
rbp cbbp cbdp 1
rbn cbbn cbdn 1

.options method=gear reltol=1e-4
.control
set num_threads=1
save vop#branch von#branch virep#branch
tran 10p 12n
meas tran iop avg i(vop) from=10n to=12n
meas tran ion avg i(von) from=10n to=12n
meas tran irep avg i(virep) from=10n to=12n
let iout_ma = (iop+ion)*1000
let irep_ma = irep*1000
let mirror = (iop+ion)/3m
let replica = irep/(iop+ion)
echo "iout_ma = $&iout_ma"
echo "irep_ma = $&irep_ma"
echo "mirror_ratio = $&mirror"
echo "replica_ratio = $&replica"
.endc
.end

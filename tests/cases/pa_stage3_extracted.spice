* pa_stage3 stand-in in the form of an extracted netlist, with the cell's ports
.subckt pa_stage3 inp inn outp outn vcc vcb ib bias irep vss cbbp cbbn cbdp cbdn ep en
X0 cbdp vcb vss rppd l=0.5u w=4u b=0
X1 bias vss cap_cmim l=20u w=20u
C0 inp vss 1.5e-15
C1 inn vss 2.5e-15
.ends pa_stage3

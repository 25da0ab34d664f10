* made-up hierarchy for the datasheet's passive area sum
.subckt pa_top a b gnd
xleft a mid gnd half w=4u
xright mid b gnd half
xshunt a gnd ind_q10 l=10p
.ends pa_top

.subckt half in out gnd params: w=2u
xc in gnd cap_cmim w=10u l=10u
xr in out gnd rppd w={w} l=5u
xq out in gnd gnd npn13G2 Nx=1
lpri in x1 100p
lsec out x2 100p
ltert out x3 200p
k1 lpri lsec 0.9
k2 lsec ltert 0.9
xline out gnd gnd line_q10 z0=50 len=20u
.ends half

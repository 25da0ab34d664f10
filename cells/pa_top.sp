* mudflat_pa top level: input balun around the core
.subckt pa_top rfin rfoutp rfoutn vcc vss iref t3 t2 t1 t0 irep
xbalun rfin inp inn vss balun_in lp=45p ls=27.5p k=0.95 cblock=19u  $ fitted to the tuned input match: 49 pH shunt a half, 550 fF block
xcore inp inn rfoutp rfoutn vcc vss iref t3 t2 t1 t0 irep pa_core
.ends pa_top

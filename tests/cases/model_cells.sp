* written by hand for tests/test_model_bench.py: the cell tree that the noise rows of model_whole.log walk
.subckt pa_top rfin rfoutp rfoutn vcc vss iref t3 t2 t1 t0 irep
xbalun rfin inp inn vss balun_in
xcore inp inn rfoutp rfoutn vcc vss iref t3 t2 t1 t0 irep pa_core
.ends pa_top
.subckt pa_core inp inn outp outn vcc vss iref t3 t2 t1 t0 irep
xstage1 inp inn c1p c1n vcc vcb ib1 vss pa_cascode4
xismn1 c1p c1n b2p b2n vcc vss ismn1
.ends pa_core
.subckt pa_cascode4 inp inn outp outn vcc vcb ib vss
xcep1 midp inp vss vss npn13G2 Nx=1
xrfp bias inp vss rppd w=0.5u l=13.5u
.ends pa_cascode4
.subckt ismn1 inp inn outp outn vcc vss
xlcp inp vccf ind_q10 l=156p
.ends ismn1

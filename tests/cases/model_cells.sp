* written by hand for tests/test_model_bench.py: the cell tree that the noise rows of model_whole.log walk
.subckt pa_top rfin rfoutp rfoutn vcc gnd iref t3 t2 t1 t0 irep
xbalun rfin inp inn gnd balun_in
xcore inp inn rfoutp rfoutn vcc gnd iref t3 t2 t1 t0 irep pa_core
.ends pa_top
.subckt pa_core inp inn outp outn vcc gnd iref t3 t2 t1 t0 irep
xstage1 inp inn c1p c1n vcc vcb ib1 gnd pa_cascode4
xismn1 c1p c1n b2p b2n vcc gnd ismn1
.ends pa_core
.subckt pa_cascode4 inp inn outp outn vcc vcb ib gnd
xcep1 midp inp gnd gnd npn13G2 Nx=1
xrfp bias inp gnd rppd w=0.5u l=13.5u
.ends pa_cascode4
.subckt ismn1 inp inn outp outn vcc gnd
xlcp inp vccf ind_q10 l=156p
.ends ismn1

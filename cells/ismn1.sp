* Interstage network 1: stage 1 collectors to stage 2 bases
* Element values from scripts/tune_chain.py, attempt 6 (runs/tuning/attempt_6.txt).
.subckt ismn1 inp inn outp outn vcc vss

* collector feed
xlc inp inn vccf ind_ct_q10 l=156p k=0.6  $ tunes out the stage 1 output capacitance; a third of it is left in common mode
xrlp inp vccf vss rppd w=1u l=2.54u  $ about 723 ohm across the feed, lowers the tank's Q
xrln inn vccf vss rppd w=1u l=2.54u

* series match and DC blocks
xlsp inp midp ind_q10 l=105p  $ series resonance with the next stage's input capacitance
xlsn inn midn ind_q10 l=105p
xcsp midp outp cap_cmim w=27.6u l=27.6u  $ DC block, also sets the low-frequency roll-off
xcsn midn outn cap_cmim w=27.6u l=27.6u

* damped supply decoupling
xcf vccf vss cap_cmim w=50u l=50u  $ 3.75 pF, AC ground for both feeds
xrdamp vccf damp vss rppd w=10u l=0.5u  $ about 20 ohm, damps the decoupling against the supply wiring
xcdamp damp vss cap_cmim w=75u l=75u  $ 8.4 pF damping capacitor
xrsup vcc vccf vss rppd w=10u l=0.5u  $ about 20 ohm: takes stage 1's CB peak VCE down to 3.23 V at ff_cold and 2.7 V, and leaves 0.14 V of CB headroom at ss_cold

* estimated wire loads
xwmp midp vss cparasitic c=3f
xwmn midn vss cparasitic c=3f
xwfp vccf vss cparasitic c=10f
.ends ismn1

* Interstage network 2: stage 2 collectors to stage 3 bases
* Element values from scripts/tune_chain.py, attempt 6 (runs/tuning/attempt_6.txt).
.subckt ismn2 inp inn outp outn vcc vss

* collector feed
xlc inp inn vccf ind_ct_q10 l=587p k=0.6  $ mostly a choke; a third of it is left in common mode
xrlp inp vccf vss rppd w=1u l=3.55u  $ about 982 ohm across the feed, lowers the tank's Q
xrln inn vccf vss rppd w=1u l=3.55u

* series match and DC blocks
xlsp inp midp ind_q10 l=34.4p  $ series resonance with the next stage's input capacitance
xlsn inn midn ind_q10 l=34.4p
xcsp midp outp cap_cmim w=24.1u l=24.1u  $ DC block, also sets the low-frequency roll-off
xcsn midn outn cap_cmim w=24.1u l=24.1u

* damped supply decoupling
xcf vccf vss cap_cmim w=50u l=50u  $ 3.75 pF, AC ground for both feeds
xrdamp vccf damp vss rppd w=10u l=0.5u  $ about 20 ohm, damps the decoupling against the supply wiring
xcdamp damp vss cap_cmim w=75u l=75u  $ 8.4 pF damping capacitor
xrsup vcc vccf vss rppd w=40u l=0.5u  $ about 5 ohm, isolates the stage's feed on the shared supply and keeps 0.2 V of CB headroom at ss_cold

* estimated wire loads
xwmp midp vss cparasitic c=3f
xwmn midn vss cparasitic c=3f
xwfp vccf vss cparasitic c=10f
.ends ismn2

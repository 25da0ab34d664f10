* Output network: stage 3 collectors to the 100 ohm differential load
* Element values from scripts/tune_chain.py, attempt 6 (runs/tuning/attempt_6.txt).
.subckt omn inp inn outp outn vcc vss

* collector feed
xlc inp inn vccf ind_ct_q10 l=20.4p k=0.6  $ tunes out the stage 3 collector capacitance, sets the 40 ohm load line
xrlp inp vccf vss rppd w=1u l=2.56u  $ about 728 ohm across the feed, lowers the tank's Q
xrln inn vccf vss rppd w=1u l=2.56u

* series match and DC blocks
xlsp inp midp ind_q10 l=26.1p  $ series arm of the match
xlsn inn midn ind_q10 l=26.1p
xcsp midp padp cap_cmim w=8.41u l=8.41u  $ 107 fF DC block, part of the match
xcsn midn padn cap_cmim w=8.41u l=8.41u
xtlp padp outp vss line_q10 z0=50 len=20u  $ route to the pad
xtln padn outn vss line_q10 z0=50 len=20u

* common-mode termination
* A differential load leaves the output common mode to the integrator, and with ground wiring
* an unterminated common mode turns the core's common-mode K below 1, so the output carries its
* own. The halves aid in differential drive, where 600 pH across 50 ohm costs little.
xlcm outp outn cmo ind_ct_q10 l=600p k=0.6
xrcm cmo vss vss rppd w=8u l=0.5u  $ about 25 ohm, matches the common mode of two 50 ohm loads

* own damped feed of the output stage
* The stage-3 common-mode current must return here and not through the supply wiring, where it
* reaches the feeds of stages 1 and 2 and closes a loop near 30 to 40 GHz.
xcf1 vccf vss cap_cmim w=75u l=75u  $ 34 pF in four squares, 0.14 ohm at 33 GHz
xcf2 vccf vss cap_cmim w=75u l=75u
xcf3 vccf vss cap_cmim w=75u l=75u
xcf4 vccf vss cap_cmim w=75u l=75u
xrdamp vccf damp vss rppd w=40u l=0.5u  $ about 5 ohm, damps the feed capacitance against the supply wiring
xcdamp damp vss cap_cmim w=75u l=75u  $ 8.4 pF damping capacitor
xrsup vcc vccf vss rppd w=55u l=0.5u  $ about 3.6 ohm, 130 mV at 36 mA

* estimated wire loads
xwip inp vss cparasitic c=3f  $ junction of the stage-3 wire, feed and series arm
xwin inn vss cparasitic c=3f
xwmp midp vss cparasitic c=3f
xwmn midn vss cparasitic c=3f
xwfp vccf vss cparasitic c=10f
.ends omn

* Output network: stage 3 collectors to the 100 ohm differential load
.subckt omn inp inn outp outn vcc gnd

* collector feeds
xlcp inp vccf ind_q10 l=20.4p  $ tunes out the stage 3 collector capacitance, sets the 40 ohm load line
xrlp inp vccf gnd rppd w=1u l=2.56u  $ about 702 ohm across the feed, lowers the tank's Q
xlcn inn vccf ind_q10 l=20.4p
xrln inn vccf gnd rppd w=1u l=2.56u

* series match and DC blocks
xlsp inp midp ind_q10 l=26.1p  $ series arm of the 50 to 40 ohm step
xlsn inn midn ind_q10 l=26.1p
xcsp midp padp cap_cmim w=8.41u l=8.41u  $ 716 fF DC block
xcsn midn padn cap_cmim w=8.41u l=8.41u
xtlp padp outp gnd line_q10 z0=50 len=20u  $ route to the pad
xtln padn outn gnd line_q10 z0=50 len=20u

* damped supply decoupling
xcf vccf gnd cap_cmim w=60u l=60u  $ 5.4 pF, AC ground for the 36 mA feed
xrdamp vccf damp gnd rppd w=10u l=0.5u  $ about 15 ohm damping resistor
xcdamp damp gnd cap_cmim w=75u l=75u  $ 8.4 pF damping capacitor
xrsup vcc vccf gnd rppd w=80u l=0.5u  $ about 2 ohm, 70 mV at 36 mA

* estimated wire loads
xwmp midp gnd cparasitic c=3f
xwmn midn gnd cparasitic c=3f
xwfp vccf gnd cparasitic c=10f
.ends omn

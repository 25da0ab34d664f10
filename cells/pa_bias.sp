* pa_bias: trimmed bias currents and common-base voltage for mudflat_pa
.subckt pa_bias VCC VSS IREF T3 T2 T1 T0 IB1 IB2 IB3 BIAS3 VCB

* Reference diode
* One unit is a 2u x 4u NMOS finger at IREF/38. Every NMOS mirror device in the block is
* built from this finger, so a device's current is set by its finger count.
xmref IREF IREF VSS VSS sg13_hv_nmos w=76u l=4u ng=38 as=15.04p ad=14.44p ps=95.04u pd=90.44u $ 38 units, 100 uA

* Trim bits
* A leg's gate is switched between IREF and ground, so the legs of every output share
* one drain node and the switches carry no current.
xminvp0 bitn0 T0 VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic only
xminvn0 bitn0 T0 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic only
xmpass0 bitg0 T0 IREF VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate charge only
xmclear0 bitg0 bitn0 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate charge only
xminvp1 bitn1 T1 VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic only
xminvn1 bitn1 T1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic only
xmpass1 bitg1 T1 IREF VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate charge only
xmclear1 bitg1 bitn1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate charge only
xminvp2 bitn2 T2 VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic only
xminvn2 bitn2 T2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic only
xmpass2 bitg2 T2 IREF VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate charge only
xmclear2 bitg2 bitn2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate charge only
xminvp3 bitn3 T3 VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic only
xminvn3 bitn3 T3 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic only
xmpass3 bitg3 T3 IREF VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate charge only
xmclear3 bitg3 bitn3 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate charge only

* PMOS bias
xmpfeed pbias IREF VSS VSS sg13_hv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 4 units, 10.5 uA
xmpdiode pbias pbias VCC VCC sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ PMOS bias unit, 10.5 uA per 5u finger

* PMOS cascode bias
* The resistor drop (about 0.35 V) is what the folded amplifiers' top devices get.
xmcfeed pcasc IREF VSS VSS sg13_hv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 4 units, 10.5 uA
xmcdiode pcasc pcasc pcasc_top VCC sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ density of the cascodes
xrcasc VCC pcasc_top VSS rppd w=1u l=125u $ 33 kohm

* NMOS cascode bias
* Two stacked diodes at the densities of a unit and of a cascode, so the legs sit at the
* reference diode's drain voltage.
xmnfeed ncasc pbias VCC VCC sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one PMOS bias unit
xmnupper ncasc ncasc ncasc_mid VSS sg13_hv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ density of the cascodes
xmnlower ncasc_mid ncasc_mid VSS VSS sg13_hv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 4 units

* Output stages
* Each output has its own copy of the trim legs, which sink the master current
* IREF x (30 + code) / 38 out of a replica PMOS. A folded-cascode amplifier holds the
* replica's drain at the output voltage, so the output device copies the replica at equal
* Vds even with 0.25 V of headroom, where it is near the triode region. The 10 kohm from
* the replica drain to the output sets the loop's second pole. The start device pulls the
* gate down through the tail only while both amplifier inputs are low.
* Every replica and output finger has the same source resistance, 85 mV at its share of the
* current. It limits what an output can push while its gate is held low. Without it the
* operating-point search at ff_cold drives the stage reference arrays hot enough to fail.

* output 1
xmfix1 sum1 IREF VSS VSS sg13_hv_nmos w=60u l=4u ng=30 as=12p ad=11.4p ps=76u pd=71.4u $ 30 units
xmbit0_1 sum1 bitg0 VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 unit
xmbit1_1 sum1 bitg1 VSS VSS sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 units
xmbit2_1 sum1 bitg2 VSS VSS sg13_hv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 4 units
xmbit3_1 sum1 bitg3 VSS VSS sg13_hv_nmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 8 units
xmcasc1 drain1 ncasc sum1 VSS sg13_hv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ up to 118 uA, low Vgs for headroom
xmrep1 drain1 pgate1 srep1 VCC sg13_hv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u $ 10 fingers of 5u, 100 uA at code 8
xmout1 IB1 pgate1 sout1 VCC sg13_hv_pmos w=750u l=0.5u ng=150 as=144p ad=142.5p ps=817.6u pd=807u $ 150 fingers, 15 x replica
xrdegrep1 VCC srep1 VSS rppd w=1u l=3u $ 0.84 kohm, 85 mV at 100 uA
xrdegout1 VCC sout1 VSS rppd w=15u l=3u $ 15 x the replica's width, bounds the current with the gate low
xriso1 drain1 IB1 VSS rppd w=1u l=38u $ 10 kohm
xrbreak1 gate1 pgate1 VSS rppd w=2u l=1u $ 164 ohm, loop-gain injection point
xmstart1 gate1 IREF tail1 VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, off once the tail rises
xmtail1 tail1 IREF VSS VSS sg13_hv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 4 units, 10.5 uA
xmina1 folda1 drain1 tail1 VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ weak inversion, high gm
xminb1 foldb1 IB1 tail1 VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ weak inversion, high gm
xmtopa1 folda1 pbias VCC VCC sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one PMOS bias unit
xmtopb1 foldb1 pbias VCC VCC sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one PMOS bias unit
xmcasa1 mirror1 pcasc folda1 VCC sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ density of the cascode bias diode
xmcasb1 gate1 pcasc foldb1 VCC sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ density of the cascode bias diode
xmmira1 mirror1 mirror1 VSS VSS sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 units, 5.3 uA
xmmirb1 gate1 mirror1 VSS VSS sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 units, 5.3 uA
xcwire1 IB1 VSS cparasitic c=5f $ route to the stage

* output 2
xmfix2 sum2 IREF VSS VSS sg13_hv_nmos w=60u l=4u ng=30 as=12p ad=11.4p ps=76u pd=71.4u $ 30 units
xmbit0_2 sum2 bitg0 VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 unit
xmbit1_2 sum2 bitg1 VSS VSS sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 units
xmbit2_2 sum2 bitg2 VSS VSS sg13_hv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 4 units
xmbit3_2 sum2 bitg3 VSS VSS sg13_hv_nmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 8 units
xmcasc2 drain2 ncasc sum2 VSS sg13_hv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ up to 118 uA, low Vgs for headroom
xmrep2 drain2 pgate2 srep2 VCC sg13_hv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u $ 10 fingers of 5u, 100 uA at code 8
xmout2 IB2 pgate2 sout2 VCC sg13_hv_pmos w=715u l=0.5u ng=143 as=136.6p ad=136.6p ps=774.6u pd=774.6u $ 143 fingers, 14.3 x replica
xrdegrep2 VCC srep2 VSS rppd w=1u l=3u $ 0.84 kohm, 85 mV at 100 uA
xrdegout2 VCC sout2 VSS rppd w=14.3u l=3u $ 14.3 x the replica's width, bounds the current with the gate low
xriso2 drain2 IB2 VSS rppd w=1u l=38u $ 10 kohm
xrbreak2 gate2 pgate2 VSS rppd w=2u l=1u $ 164 ohm, loop-gain injection point
xmstart2 gate2 IREF tail2 VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, off once the tail rises
xmtail2 tail2 IREF VSS VSS sg13_hv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 4 units, 10.5 uA
xmina2 folda2 drain2 tail2 VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ weak inversion, high gm
xminb2 foldb2 IB2 tail2 VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ weak inversion, high gm
xmtopa2 folda2 pbias VCC VCC sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one PMOS bias unit
xmtopb2 foldb2 pbias VCC VCC sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one PMOS bias unit
xmcasa2 mirror2 pcasc folda2 VCC sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ density of the cascode bias diode
xmcasb2 gate2 pcasc foldb2 VCC sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ density of the cascode bias diode
xmmira2 mirror2 mirror2 VSS VSS sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 units, 5.3 uA
xmmirb2 gate2 mirror2 VSS VSS sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 units, 5.3 uA
xcwire2 IB2 VSS cparasitic c=5f $ route to the stage

* output 3
xmfix3 sum3 IREF VSS VSS sg13_hv_nmos w=60u l=4u ng=30 as=12p ad=11.4p ps=76u pd=71.4u $ 30 units
xmbit0_3 sum3 bitg0 VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 unit
xmbit1_3 sum3 bitg1 VSS VSS sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 units
xmbit2_3 sum3 bitg2 VSS VSS sg13_hv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 4 units
xmbit3_3 sum3 bitg3 VSS VSS sg13_hv_nmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 8 units
xmcasc3 drain3 ncasc sum3 VSS sg13_hv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ up to 118 uA, low Vgs for headroom
xmrep3 drain3 pgate3 srep3 VCC sg13_hv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u $ 10 fingers of 5u, 100 uA at code 8
xmout3 IB3 pgate3 sout3 VCC sg13_hv_pmos w=1500u l=0.5u ng=300 as=286.5p ad=285p ps=1625u pd=1614u $ 300 fingers, 30 x replica
xrdegrep3 VCC srep3 VSS rppd w=1u l=3u $ 0.84 kohm, 85 mV at 100 uA
xrdegout3 VCC sout3 VSS rppd w=30u l=3u $ 30 x the replica's width, bounds the current with the gate low
xriso3 drain3 IB3 VSS rppd w=1u l=38u $ 10 kohm
xrbreak3 gate3 pgate3 VSS rppd w=2u l=1u $ 164 ohm, loop-gain injection point
xmstart3 gate3 IREF tail3 VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, off once the tail rises
xmtail3 tail3 IREF VSS VSS sg13_hv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 4 units, 10.5 uA
xmina3 folda3 drain3 tail3 VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ weak inversion, high gm
xminb3 foldb3 IB3 tail3 VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ weak inversion, high gm
xmtopa3 folda3 pbias VCC VCC sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one PMOS bias unit
xmtopb3 foldb3 pbias VCC VCC sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one PMOS bias unit
xmcasa3 mirror3 pcasc folda3 VCC sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ density of the cascode bias diode
xmcasb3 gate3 pcasc foldb3 VCC sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ density of the cascode bias diode
xmmira3 mirror3 mirror3 VSS VSS sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 units, 5.3 uA
xmmirb3 gate3 mirror3 VSS VSS sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 units, 5.3 uA
xcwire3 IB3 VSS cparasitic c=5f $ route to the stage

* stage 3 base drive
* Stage 3's beta helper sits here and drives the array's bias node through its own port.
xqhelp3 VCC IB3 BIAS3 VSS npn13G2v Nx=1 le=2.5u $ beta helper, emitter on stage 3's bias node. High-voltage HBT, because it sits near 1.8 V of VCE at 2.7 V with its base on a high-impedance node
xcwirebias3 BIAS3 VSS cparasitic c=5f $ route to the stage

* VCB reference
* VCB = VBE(1.5 mA) + 100 uA x Rset. The amplifier holds the bottom of Rset at the
* VBE of qref, and the sink below Rset is a plain 38-unit copy of IREF.
xmqfeed vbe_ref pbias VCC VCC sg13_hv_pmos w=715u l=1u ng=143 as=136.6p ad=136.6p ps=774.6u pd=774.6u $ 143 PMOS bias units, 1.5 mA
xqref vbe_ref vbe_ref VSS VSS npn13G2 Nx=1
xrbreak VCB sense VSS rppd w=2u l=1u $ 164 ohm, loop-gain injection point

* VCB setting: about 26 mV per um of l
xrset sense level VSS rppd w=1u l=31.5u $ Rset, 8.2 kohm

xmshift level IREF VSS VSS sg13_hv_nmos w=76u l=4u ng=38 as=15.04p ad=14.44p ps=95.04u pd=90.44u $ 38 units, 100 uA

* VCB amplifier
xmatail atail pbias VCC VCC sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ two PMOS bias units, 21 uA
xmaina amirror vbe_ref atail atail sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ own well, input near 0.9 V
xmainb agate level atail atail sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ own well, input near 0.9 V
xmamira amirror amirror VSS VSS sg13_hv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 4 units, 10.5 uA
xmamirb agate amirror VSS VSS sg13_hv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 4 units, 10.5 uA
xccomp agate VSS cap_cmim w=26u l=26u $ 1.0 pF, sets the crossover near 10 MHz

* VCB output
* A PMOS follower sinks and a fixed PMOS source pulls up. An NPN follower would need
* its base above VCC at 2.3 V.
xmpullup VCB pbias VCC VCC sg13_hv_pmos w=620u l=1u ng=124 as=119.3p ad=117.8p ps=677.7u pd=667.1u $ 124 PMOS bias units, 1.3 mA
xmpulldown VSS agate VCB VCB sg13_hv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u $ 0.7 to 1.7 mA at 0.8 to 1.2 V Vsg
xcwirevcb VCB VSS cparasitic c=8f $ route to the three stages
.ends pa_bias

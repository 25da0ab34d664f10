* Behavioural pa_bias with known answers for the testbench measurements

* Defaults, overridden by .param lines later in the deck
.param stub_slope1=0 stub_slope2=0 stub_slope3=0
.param stub_weight1=1 stub_weight2=1 stub_weight3=1
.param stub_tc=0 stub_cold=0 stub_tau=1n stub_c1=100p
.param stub_gain1=1000 stub_gain2=300 stub_gain3=100 stub_loop_sign=1

.subckt pa_bias VCC GND IREF T3 T2 T1 T0 IB1 IB2 IB3 BIAS3 VCB

* Reference sink and code
vref IREF GND 0.9
bcode code GND v = 8*u(v(T3)-v(VCC)/2) + 4*u(v(T2)-v(VCC)/2) + 2*u(v(T1)-v(VCC)/2) + u(v(T0)-v(VCC)/2)

* Slow start for IB3, with time constant stub_tau
eslow slow_in GND VCC GND 1
rslow slow_in slow {stub_tau/1p}
cslow slow GND 1p

* Outputs
* IBn = scale x IREF x (30 + weight x code)/38 x (1 + slope x (V - 1.8)), and IB3 also
* moves by stub_tc per K, with stub_cold more below 27 C.
bib1 VCC IB1 i = 15*i(vref)*(30 + {stub_weight1}*v(code))/38*(1 + {stub_slope1}*(v(IB1) - 1.8))
bib2 VCC IB2 i = 14.3*i(vref)*(30 + {stub_weight2}*v(code))/38*(1 + {stub_slope2}*(v(IB2) - 1.8))
bib3 VCC IB3 i = 30*i(vref)*(30 + {stub_weight3}*v(code))/38*(1 + {stub_slope3}*(v(IB3) - 1.8))
+ *(1 + {stub_tc}*(temper - 27)*(1 + {stub_cold}*u(27 - temper)))*v(slow)/v(VCC)

* Stage 3 helper, a follower one VBE below IB3
ehelp3 help3 GND IB3 GND 1
vhelp3 help3 BIAS3 0.85

* Loops for the loop-gain bench
* Each output's amplifier and PMOS gates are a loop cut at a 164 ohm segment from gateN to
* pgateN: gain -stub_gainN with a pole at 10 kHz, then 10 kohm into 10 pF on the gate side.
rbreak1 gate1 pgate1 164
gpole1 0 pole1 pgate1 GND 1m
rpole1 pole1 GND 1k
cpole1 pole1 GND 15.915n
eamp1 drive1 GND pole1 GND {-stub_loop_sign*stub_gain1}
rout1 drive1 gate1 10k
cgate1 pgate1 GND 10p
rgate1 pgate1 GND 10meg
rbreak2 gate2 pgate2 164
gpole2 0 pole2 pgate2 GND 1m
rpole2 pole2 GND 1k
cpole2 pole2 GND 15.915n
eamp2 drive2 GND pole2 GND {-stub_loop_sign*stub_gain2}
rout2 drive2 gate2 10k
cgate2 pgate2 GND 10p
rgate2 pgate2 GND 10meg
rbreak3 gate3 pgate3 164
gpole3 0 pole3 pgate3 GND 1m
rpole3 pole3 GND 1k
cpole3 pole3 GND 15.915n
eamp3 drive3 GND pole3 GND {-stub_loop_sign*stub_gain3}
rout3 drive3 gate3 10k
cgate3 pgate3 GND 10p
rgate3 pgate3 GND 10meg

* Own supply current, 1 mA per volt
rsupply VCC GND 1k

* VCB regulator
* Loop gain 100 x 1/(1 + s 10k stub_c1) x 1/(1 + s 1k C_load). The output sits at
* 1.7364 V with no load, and the bias point moves with VCC.
ebias bias GND VCC GND 0.73456
rout VCB bias 1k
gout GND VCB ctrl GND 10m
rbreak VCB sense 164
rset sense level 8200
isink level GND 100u
vzero ref GND 0.9
gint ctrl GND level ref 1m
rint ctrl GND 10k
cint ctrl GND {stub_c1}
.ends pa_bias

pa_bias
=======

pa_bias biases the three cascode stages of mudflat_pa. It sinks the 100 uA reference on
IREF, sources a trimmed current into the reference array of each stage (IB1 to IB3), drives
stage 3's base-bias node (BIAS3) from a beta helper on the IB3 node, and drives VCB, the
common-base node that all three stages share. The block is one
hand-written netlist of kit devices, ``cells/pa_bias.sp``. It holds no ideal source,
switch or amplifier.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Port
     - Function
   * - VCC, GND
     - Supply, 2.3 to 2.7 V, -40 to 105 C
   * - IREF
     - 100 uA reference current, sunk by the block. The pin sits at about 0.93 V.
   * - T3 to T0
     - Static trim code, code = 8 T3 + 4 T2 + 2 T1 + T0. Logic 1 is VCC. The pins are
       gate inputs only.
   * - IB1, IB2, IB3
     - Currents sourced into the stage reference arrays, 1.5, 1.43 and 3.0 mA at code 8,
       each scaled by (30 + code) / 38
   * - BIAS3
     - Stage 3's base-bias node, the emitter of its beta helper, 0.9 to 1.25 V over the corners
   * - VCB
     - Common-base bias, 1.75 V at typical. It sources and sinks 0.5 mA.

Reference and trim
------------------

Every NMOS mirror device in the block is built from one unit finger, 2 um wide and 4 um
long, which carries IREF/38 (2.63 uA). The reference diode has 38 units, so it carries
IREF. Each output has its own copy of the trim legs: a fixed leg of 30 units and legs of
1, 2, 4 and 8 units. A leg is switched at its gate, which a pass device connects to IREF
when its bit is 1 and a pull-down device grounds when it is 0. The switches carry no
current and add no drop, and all legs of one output share a single drain node. An NMOS
cascode holds that node near the reference diode's own drain voltage, since its gate
comes from two stacked diodes at the densities of a unit and of a cascode. Each copy
therefore sinks IREF x (30 + code) / 38, which is 100 uA at code 8 and steps by 2.6 %.

We chose three copies of the legs over one master current and a PMOS mirror because
each output needs its reference current delivered into a replica device of its own, as
the next section explains. The gate lines of the four bits are shared by the three
copies.

Output currents
---------------

The outputs feed nodes at about two VBE plus 80 mV, up to 2.05 V at the slow cold corner
with a 2.3 V supply, so an output may have only 0.25 V to work with. A plain hv PMOS
mirror cannot hold 1 % there. We simulated one at ss_cold carrying 3 mA. Against its
current at 0.5 V, a 1.6 mm x 0.45 um device lost 4.4 % at 0.25 V and even a 6.4 mm x 1 um
device lost 0.9 %.

Each output is therefore a regulated mirror. A replica PMOS of 10 fingers carries the
output's copy of the trim current. The output device has the same finger (5 um x 0.5 um)
and the same gate, with 150, 143 or 300 fingers, so it carries 15, 14.3 or 30 times the
replica current. A folded-cascode amplifier drives the common gate so that the replica's
drain sits at the output voltage. Both devices then see the same Vds, and the ratio holds
whether they are saturated or near the triode region.

Every finger of the replica and of the output device has the same source resistance, so the
degeneration leaves the ratio alone. The replica's source resistor is one rppd of
1 um x 3 um (0.84 kohm), and each output's is one rppd of the same length and 15, 14.3 or
30 times the width (the kit's width offset makes it 1 % higher than a true 1/15). They drop
85 mV at code 8 and 100 mV at code 15 at tt, and up to 110 mV at ss_cold, which leaves the
output device about 0.14 V there with its node at 2.05 V. The resistors bound the current
that an output can push while its gate is held low, which the operating-point search of the
whole amplifier needs (design notes, "No operating point at ff_cold").

The amplifier has an NMOS input pair because its inputs sit between 1.5 and 2.05 V. Its top
devices get the 0.35 V drop of the PMOS cascode bias resistor, and its output swings from
about 0.2 V to within about 0.45 V of VCC. That covers the gate voltages we see, from 1.3 V
(ss_cold, output at 2.05 V) to 2.0 V (ff_hot, output at 1.5 V). With the source resistors
the gate sat at 1.14 V at ss_cold and code 15 in the whole amplifier (IB3 node at 1.98 V).

The replica drain is a high-impedance node, so a 10 kohm resistor from it to the output
sets the loop's second pole. Its error current is the amplifier's offset over 10 kohm,
about 0.1 % of the replica current and nearly constant. In a transient run with a 200 uA
step pushed into the IB3 array node, IB3 came back within 0.1 % in 5 to 17 ns at the
five corners, with under 0.1 % of overshoot.
A weak start device pulls the gate down through the amplifier's tail while both inputs
are low. Without it the loop can rest with both the output and the replica off, and at
ss_cold a power-up sat there for over 2 us. In normal operation the tail sits at most
0.43 V below the device's gate, which keeps it well under threshold.

Stage 3 base drive
------------------

Stages 1 and 2 have their beta helpers inside the stage cell. Stage 3's helper (``xqhelp3``)
sits in pa_bias instead, with its base on the IB3 node and its emitter on BIAS3, which is
stage 3's bias node. Stage 3's base feeds are what ballast the 10 % area spread of its HBT
units (section Stage 3 replica and trim), and their drop stacks under the IB3 output: the IB3
node sits one helper VBE above the bias node, which is one reference VBE plus the feed's drop
above ground. At ss_hot and 2.3 V, where beta is near 190, feeds of 6.5 um segments dropped
0.37 V and put the IB3 node at 2.03 V (dc bench, ss_hot), just inside the 2.05 V that the
output's compliance is held to. The 5 um segments now used drop about 0.29 V there, scaled
from that run. With the
helper in pa_bias, a driver with more headroom can take its place without a change to the drawn
stage. One such driver, a PMOS under an amplifier that held IB3 at VCB, is described in the
design notes. It let the feeds drop 1 V, but its operating points failed under mismatch.

VCB regulator
-------------

VCB is set by one resistor, Rset (``xrset``), as

    VCB = VBE(qref at 1.5 mA) + 100 uA x (Rset + 164 ohm)

qref is an npn13G2 unit biased at 1.5 mA, like a common-base device, so the CE devices'
collector voltage (VCB less the CB device's VBE) stays close to 100 uA x 8.4 kohm over
temperature. Rset is 8.2 kohm (rppd, 1 um x 31.5 um). Each um of length moves VCB by about
26 mV. The 164 ohm segment above it is the injection point of the loop-gain testbench.

The 100 uA is drawn from VCB through the string by a 38-unit NMOS copy of IREF, and a
PMOS-input amplifier holds the bottom of the string at the VBE of qref. We put the
resistor drop on the feedback side for two reasons. The current that sets it then comes
from an NMOS whose drain sits at a fixed VBE, so VCB does not follow the supply. The
amplifier also works at a common mode of about 0.9 V, where a PMOS pair fits at 2.3 V.

The output stage is a fixed 1.3 mA PMOS pull-up and a PMOS follower that sinks the
rest. An NPN follower would need its base above VCC at 2.3 V. The follower carries
0.7 mA when the block sources 0.5 mA and 1.7 mA when it sinks 0.5 mA. Its output pole
against the stages' 7.2 pF sits far above the crossover, which a 1.0 pF capacitor at the
amplifier output sets at 8 to 13 MHz. The phase margin is 72 to 76 degrees.

The regulator starts from IREF alone. With VCB at ground the bottom of the string is low,
the amplifier turns the follower off and the pull-up charges VCB.

Bias
----

A 4-unit NMOS leg feeds the PMOS bias diode (one 5 um x 1 um finger at 10.5 uA), and every
PMOS current source is a whole number of these fingers. A second 4-unit leg feeds the
PMOS cascode bias, a diode on a 33 kohm resistor from VCC. A PMOS finger feeds the NMOS
cascode bias. The block draws 3.2 to 3.4 mA of its own from VCC, of which 1.5 mA is qref
and 1.3 mA the VCB pull-up.

Device sizes
------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Devices
     - Size
     - Reason
   * - xmref
     - 38 NMOS units (2 um x 4 um)
     - carries IREF, long for matching
   * - xmfix, xmbit0 to xmbit3
     - 30, 1, 2, 4 and 8 units per output
     - trim weights, (30 + code) / 38
   * - xmcasc1 to 3
     - 80 um x 0.5 um, 16 fingers
     - up to 118 uA at low Vgs for headroom
   * - xmrep1 to 3
     - 10 fingers of 5 um x 0.5 um
     - 100 uA at code 8
   * - xmout1, 2, 3
     - 150, 143, 300 fingers
     - 15, 14.3 and 30 times the replica
   * - xrdegrep1 to 3, xrdegout1 to 3
     - rppd 3 um long, 1 um wide for a replica, 15, 14.3 or 30 um wide for an output
     - equal source resistance per finger, bounds the current with the gate low
   * - xriso1 to 3
     - rppd 1 um x 38 um, 10 kohm
     - second pole of the output loop
   * - xmina, xminb
     - 10 um x 1 um, 2 fingers
     - weak inversion at 5.3 uA for gain
   * - xmqfeed
     - 143 PMOS bias fingers
     - 1.5 mA into qref
   * - xrset
     - rppd 1 um x 31.5 um, 8.2 kohm
     - sets VCB
   * - xmshift
     - 38 NMOS units
     - 100 uA through Rset
   * - xmpullup
     - 124 PMOS bias fingers
     - 1.3 mA, leaves 0.7 mA in the follower at 0.5 mA sourced
   * - xmpulldown
     - 200 um x 0.5 um, own well
     - 0.7 to 1.7 mA at 0.8 to 1.2 V Vsg
   * - xccomp
     - cap_cmim 26 um x 26 um, 1.0 pF
     - dominant pole of the VCB loop
   * - xqhelp3
     - one npn13G2v, 0.12 um x 2.5 um emitter
     - stage 3's beta helper, emitter on BIAS3
   * - xrbreak1 to 3
     - rppd 2 um x 1 um, 164 ohm
     - loop-gain injection points between each amplifier's output and its PMOS gates

Each device carries a short note on its size in the netlist. Matched devices of
different size are separate instances. The long nets carry kit ``cparasitic`` loads of
5 fF (IB1 to IB3) and 8 fF (VCB).

Testbenches
-----------

``bias_dc.sp`` and ``vcb_loop.sp`` load each output with a stage reference array: one
npn13G2 unit for IB1 and IB2 and two for IB3, with an npn13G2v beta-helper follower, an rppd base
resistor of about 80 mV drop at typical and a 100 uA pull-down. In ``vcb_loop.sp`` the IB3
array is fed from BIAS3. In ``bias_dc.sp`` it keeps a helper of its own, and BIAS3 drives a
6 kohm pull-down, so that the compliance sweep can cut the array off. VCB carries three 2.4 pF cap_cmim and a DC
load. IREF comes from a current source with 1 Mohm across it, from a source at VCC. The
trim pins are driven through 1 kohm from the parameter ``code``. Every source ramps from
2 % of its value, since the HBT self-heating stalls a simulation at exactly zero current.

``benches/bias_dc.sp`` takes its values from settled transients and fails if IB3 or VCB
still moves by 1e-4 between 3 and 4 us. It prints the following.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - ib1_ma, ib2_ma, ib3_ma, vcb_v
     - output currents and VCB at the run's code
   * - idd_ma
     - current into VCC less IB1 to IB3
   * - ib3_node_v
     - voltage of the IB3 array node
   * - dac_error_pct
     - worst of the three outputs of abs(I(code) / I(8) / ((30 + code) / 38) - 1)
   * - ib1_compliance_pct to ib3_compliance_pct
     - largest change from the current at 1.8 V, with the array cut off and the output
       forced to 1.5, 1.6, 1.7, 1.9, 2.0 and 2.05 V in turn, each held for 0.5 us
   * - ib3_vdd_drift_pct
     - abs(IB3(2.7 V) - IB3(2.3 V)) over IB3 at the run's supply
   * - ib3_temp_drift_pct
     - largest change of IB3 at -40 and 105 C from 27 C, at the run's supply

``benches/vcb_loop.sp`` runs one transient: a 100 ns supply ramp, then no load until
4 us, 0.5 mA sourced from 4 us, 0.5 mA sunk from 6 us and 0.5 mA sourced again from 8 us,
all with 100 ps edges. It then runs an operating point and an AC analysis at each load,
and checks that each operating point agrees with the transient within 1 mV.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - vcb_v
     - VCB with no load
   * - vcb_shift_source_mv, vcb_shift_sink_mv
     - change of VCB from no load to 0.5 mA sourced and to 0.5 mA sunk
   * - vcb_pm_deg
     - least phase margin over the three loads
   * - vcb_settle_ns
     - longer of the two settling times to within 3 mV, after the source-to-sink step
       and after the step back
   * - vcb_step_peak_mv
     - largest excursion after either step
   * - vcb_start_ns
     - time from the end of the ramp until VCB stays within 1 % of its final value
   * - vcb_vdd_shift_mv
     - change of VCB between 2.3 and 2.7 V, no load
   * - ce_collector_spread_mv
     - spread of VCB less the VBE of an npn13G2 unit at 1.5 mA, over -40, 27 and 105 C

The loop gain is measured by Middlebrook's voltage injection. An AC current across the
164 ohm segment at the top of the sense string is a series voltage source there. The
string presents over 8 kohm and VCB under 100 ohm, so -v(vcb)/v(sense) is the loop gain.
We checked it on a copy of the cell with the loop cut at the amplifier's input gate.
At all five corners the least phase margin agreed within half a degree, and the
injection read lower.

The reference arrays in ``vcb_loop.sp`` run without self-heating, because with it the
operating points for the loop gain do not converge at ff_cold. The arrays do not touch
VCB.

``benches/ib_loop.sp`` shows the stability of the three regulated mirrors. Each loop is cut
at a 164 ohm segment between its amplifier's output and the PMOS gates that it drives, so
both amplifier inputs stay inside the loop. (Cut at an amplifier input, the loop read -180
degrees at low frequency, because the path through the output device and the IB node is a
positive inner loop that the cut leaves closed.) Two AC runs per loop, a series voltage
injected across the segment and a current injected into its gate side, give Middlebrook's T
= (Tv Ti - 1) / (Tv + Ti + 2), whatever the impedances on either side. An identical rppd
with a known current gives the segment's value at the corner. The loads are stand-ins
without self-heating: one reference unit with its helper for IB1 and IB2, and for IB3 a copy
of stage 3's whole DC network (reference array, both output halves, the replica and every
feed segment), whose feed lengths must follow the cell's. The operating point is checked
against a 4 us transient. ngspice's fallback for an operating point that does not converge,
a transient from rest, would run with the sources at their 2 % time-zero values, so the
ramps are flattened at their final values before the operating point.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - ib1_pm_deg, ib2_pm_deg, ib3_pm_deg
     - phase margin of each regulated mirror's loop
   * - ib1_crossover_hz, ib2_crossover_hz, ib3_crossover_hz
     - the matching 0 dB frequencies

A loop whose gain at 10 Hz is not within 10 degrees of zero phase, or that has no 0 dB
crossing, prints an error and no margin, so its row fails.

``tests/test_benches.py`` runs the three testbenches on a behavioural stand-in with known
answers (``tests/cases/pa_bias_stub.sp``) and checks the currents, trim error, compliance,
drifts, phase margins, crossovers, settling time and the failures on an unsettled run, a
missing injection node or an inverted loop.

The shifts print in mV and stay below 1 mV, so a sign-off configuration lists
vcb_shift_source_mv and vcb_shift_sink_mv under the bench's ``as_printed``.

Stage 3 replica and trim
------------------------

The output stage's current is trimmed once, at 27 C and 2.5 V, from the replica slice in
stage 3. The slice is 16 CE units over 16 CB units on VCB, fed from stage 3's bias node like
the output halves. Each half's feed is two 1 um x 5 um rppd segments for 12 units, the
replica's is two parallel strings of three for 16 units, and the reference array's is twelve
in series for two units, so every feed scales exactly by current. IREP, the CB collectors'
current, is 2/3 of the output stage's, 24 mA at 36 mA. The tester reads IREP at every code,
and ``mudflat_pa/trim.py`` picks the code whose reading is nearest 24 mA.

The procedure refuses a part that it cannot trim. Its nearest reading must lie within half
the local step of the target, so a part whose readings stay above or below the target
(a replica at a third of its current, for example) is rejected instead of being shipped at
code 0 or 15. Every ratio of adjacent readings must match the DAC's (31 + code) / (30 + code)
within what the DAC's own leg mismatch allows, 4.5 sigma of 1.42 % x sqrt(n) / (30 + code) for
the n unit legs that switch, plus 0.15 % for the reading. That is 0.36 % from code 0 to 1 and
0.82 % from 7 to 8. The derivation is a comment in the module. In the 20 tt samples of the
runs below (33 parts at the five corners) the largest departure was 0.55 of its tolerance.

The trim holds the output stage at 36 mA +/- 8 % only if the replica tracks the output stage.
The trim bench (``signoff sim``, schematic, commit 597ec78, 2026-12-21) ran 20 mismatch samples
at tt and two at each outer corner, each with its nominal part. The tester trims at 27 C and
2.5 V on the corner's process, and the idle current is then read at the corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - IREP / Iq, mean
     - IREP / Iq, sigma
     - Iq after trim
     - Codes
     - Iq, nominal part
   * - tt
     - 20
     - 0.6683
     - 1.55 %
     - 35.05 to 38.06 mA
     - 5 to 10
     - 36.31 mA
   * - ss_hot
     - 2
     - 0.6667
     - (2 samples)
     - 35.39 to 36.23 mA
     - 6 and 8
     - 36.24 mA
   * - ss_cold
     - 2
     - 0.6679
     - (2 samples)
     - 35.76 to 35.98 mA
     - 6 and 8
     - 36.22 mA
   * - ff_cold
     - 2
     - 0.6698
     - (2 samples)
     - 35.67 to 35.86 mA
     - 6 and 8
     - 36.05 mA
   * - ff_hot
     - 2
     - 0.6691
     - (2 samples)
     - 35.95 to 36.38 mA
     - 6 and 8
     - 36.53 mA

The nominal ratio is 2/3 (0.6667). Two samples give no useful sigma, and the corner samples
draw the same seeds as tt samples 1 and 2, so they show drift on two dies rather than spread.
Every sample lies inside 33.12 to 38.88 mA. The highest, tt sample 11 at 38.06 mA, has its
replica 4.4 % low (IREP / Iq 0.6374), 2.8 sigma.

The tracking itself is measured by a sweep outside the sign-off, ``sweeps/tracking.toml``,
which ``python3 sweeps/tracking.py`` runs and writes up in ``runs/tracking.txt``. It simulates
the core at code 8 with the kit's mismatch, 20 fixed-seed samples a corner, and reads IREP and
the output stage's current from a settled idle transient (about 8 CPU-seconds a sample). On the
schematic of commit a62fb95 (2026-12-21) it gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - IREP / Iq, mean
     - IREP / Iq, sigma
     - Tracking at three sigma
     - Budget total
   * - tt
     - 0.6660
     - 1.65 %
     - 5.0 %
     - 7.4 %
   * - ss_hot
     - 0.6658
     - 1.33 %
     - 4.0 %
     - 6.4 %
   * - ss_cold
     - 0.6657
     - 1.70 %
     - 5.1 %
     - 7.5 %
   * - ff_cold
     - 0.6665
     - 2.17 %
     - 6.5 %
     - 8.9 %
   * - ff_hot
     - 0.6669
     - 1.73 %
     - 5.2 %
     - 7.6 %

The budget total adds, in shares of 36 mA, the tracking at three sigma, 1.7 % of quantisation
(half the DAC's local step, 1 / (2 (30 + code)), 1.67 % at code 0 and 1.11 % at 15) and 0.7 % of
drift over supply and temperature (the nominal part after trim at each corner against tt,
-0.72 % at ff_cold to +0.60 % at ff_hot, from the trim bench above). The mean ratios stay
within 0.2 % of each other, so the drift row holds for the samples too. Twenty samples fix a
sigma to about 16 % of itself, and the sweep's 1.65 % at tt agrees with the trim bench's 1.55 %.

The budget closes against 8 % at every corner but ff_cold, where beta is near 1900 and the
feeds ballast least. The 1.6 % that the budget needs at the worst outer corner is not met. An
emitter ballast reached 1.3 to 1.4 % at every corner but made the common mode unstable
(design notes, section Replica tracking under mismatch, attempt 4). The two trim-bench samples
at each corner do not test this tail.

The untrimmed spread is larger than planned: the 20 tt samples give iq_untrimmed_ma a sigma of
4.3 % of its mean (stretch row iq_untrimmed_spread, 2.67 %), from the two-unit reference
array. The chosen codes (5 to 10 at tt) stay well inside the DAC's range.

Results
-------

All figures are from schematic simulations in ngspice with the kit's models, run with
``signoff sim`` at the five corners of the specification and at codes 0, 8 and 15. The bias_dc
and vcb_loop tables below were run before stage 3's helper moved into the block (port BIAS3)
and before the injection segments xrbreak1 to 3 went in. Since then both benches were rerun
at tt only (codes 0, 8 and 15), where every row holds and the figures agree with the tt column
within 0.035 % of DAC error and 0.2 degrees of VCB margin. The
corners are tt (2.5 V, 27 C), ss_hot (2.3 V, 105 C), ss_cold (2.3 V, -40 C), ff_cold
(2.7 V, -40 C) and ff_hot (2.7 V, 105 C), with resistors, capacitors and HBTs at typ, wcs
and bcs to match. Where a row gives one value per corner, it is the worst over the three
codes. The sign-off itself runs ``bias_dc`` at codes 0 and 15 only, where the compliance and
DAC rows ask for it, and reads the two drift rows there too, so the code-8 figures below come
from the design runs alone.

Currents and VCB at code 8, from ``bias_dc``:

.. list-table::
   :header-rows: 1

   * - Corner
     - ib1_ma
     - ib2_ma
     - ib3_ma
     - ib3_node_v
     - vcb_v
     - idd_ma
   * - tt
     - 1.525
     - 1.454
     - 3.050
     - 1.753
     - 1.751
     - 3.31
   * - ss_hot
     - 1.521
     - 1.450
     - 3.042
     - 1.815
     - 1.806
     - 3.27
   * - ss_cold
     - 1.520
     - 1.449
     - 3.039
     - 1.886
     - 1.890
     - 3.26
   * - ff_cold
     - 1.529
     - 1.458
     - 3.058
     - 1.776
     - 1.694
     - 3.34
   * - ff_hot
     - 1.531
     - 1.459
     - 3.062
     - 1.577
     - 1.603
     - 3.34

The currents read 1.6 % above nominal because the 1 Mohm across the reference source
adds about 1.6 uA to IREF. With it removed, one run of ``bias_dc`` at tt and code 8 gave
1.502, 1.431 and 3.003 mA.

Limits and worst values, codes 0, 8 and 15:

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - worst of ib1/2/3_compliance_pct (bias_dc)
     - 1
     - 0.017
     - 0.055
     - 0.031
     - 0.015
     - 0.013
   * - dac_error_pct (bias_dc)
     - 1
     - 0.057
     - 0.047
     - 0.037
     - 0.067
     - 0.090
   * - ib3_vdd_drift_pct (bias_dc)
     - aim 1
     - 0.457
     - 0.455
     - 0.458
     - 0.460
     - 0.463
   * - ib3_temp_drift_pct (bias_dc)
     - aim 1
     - 0.058
     - 0.055
     - 0.054
     - 0.071
     - 0.076
   * - vcb_shift_source_mv (vcb_loop)
     - 30
     - 0.59
     - 0.75
     - 0.49
     - 0.48
     - 0.76
   * - vcb_shift_sink_mv (vcb_loop)
     - 30
     - 0.52
     - 0.67
     - 0.42
     - 0.42
     - 0.71
   * - vcb_pm_deg (vcb_loop)
     - 45 min
     - 74.0
     - 75.9
     - 74.7
     - 72.2
     - 73.5
   * - vcb_vdd_shift_mv (vcb_loop)
     - 20
     - 4.2
     - 4.8
     - 4.7
     - 3.7
     - 3.8
   * - vcb_start_ns (vcb_loop)
     -
     - 286
     - 311
     - 322
     - 267
     - 267
   * - vcb_settle_ns (vcb_loop)
     -
     - 52
     - 77
     - 54
     - 37
     - 54
   * - vcb_step_peak_mv (vcb_loop)
     -
     - 211
     - 226
     - 183
     - 191
     - 238
   * - ce_collector_spread_mv (vcb_loop)
     -
     - 19.7
     - 21.8
     - 21.8
     - 17.7
     - 17.7

Every limit holds at every corner and code. The ss_hot and ff_hot columns were simulated
before the outputs had their source resistors, and the other three columns with them. Most
of the IB3 supply drift is the reference source's 1 Mohm, 0.4 V over 1 Mohm against 100 uA.
Without it, the same run at tt gave 0.05 % for supply and 0.03 % for temperature.

Loop gain of the regulated mirrors (ib_loop, codes 0 and 15, the smaller margin of the two
with its code, schematic with stand-in loads, 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Corner
     - ib1_pm_deg
     - ib2_pm_deg
     - ib3_pm_deg
     - crossovers
   * - tt
     - 57.5 (15)
     - 56.5 (15)
     - 70.6 (15)
     - 17 to 35 MHz
   * - ss_hot
     - 62.1 (0)
     - 61.0 (0)
     - 75.0 (0)
     - 2.1 to 25 MHz
   * - ss_cold
     - 56.2 (0)
     - 55.0 (0)
     - 70.5 (0)
     - 11 to 38 MHz
   * - ff_cold
     - 56.1 (15)
     - 55.2 (15)
     - 69.2 (15)
     - 21 to 42 MHz
   * - ff_hot
     - 62.2 (15)
     - 61.3 (15)
     - 73.6 (15)
     - 13 to 27 MHz

Every margin is above the 45 degrees that rows ib1_pm to ib3_pm hold. The lowest IB3
crossover, 2.1 MHz at ss_hot and code 15, is where the IB3 node sits at 2.01 V and the output
device is close to its compliance edge, so its loop gain is low and its margin high (87.6
degrees).

Open points
-----------

The step response is clean, with one overshoot and no ringing, but a 1 mA step in 100 ps
moves VCB by up to 240 mV for a few nanoseconds before the loop catches it, because the
stages' 7.2 pF carries the step alone until then. We have not simulated slower load
changes.

The mismatch runs of the trim bench (section Stage 3 replica and trim) cover IB3 and the
trim steps through IREP, but not IB1 and IB2. There is no layout, and no figure includes
wiring beyond the ``cparasitic`` estimates.

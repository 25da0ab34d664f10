Stability
=========

mudflat_pa has three pseudo-differential cascode stages and no tail current source, so every
stage amplifies the common mode about as much as the differential signal. The two halves of a
stage meet only at shared nodes: the collector feed of each network, the VCB line, the bias
block and the one VCC pin that all three stages return to. The base of each common-base device
reaches its decoupling capacitor through a small gm-boost inductor (6 pH in stage 1, 3.4 pH in
stage 2, 2 pH in stage 3). It raises the gain at 140 GHz but gives the device ports a negative
resistance over part of the band. A stage that oscillates on its own, or a loop that closes
through the shared supply, is therefore the main stability risk.

We check it with two testbenches. The cm bench gives Rollett K and abs(Delta) of the core as a
differential and as a common-mode two-port. The modes bench kicks the terminated amplifier at
every interface between stages and measures how fast the ringing dies away. Both take a supply
inductance, so that the wiring to the VCC pad can be included.

Stability factors of the core
-----------------------------

``benches/cm.sp`` runs an S-parameter sweep from 1 to 300 GHz on pa_core with four 50 ohm ports:
port 1 at INP, port 2 at INN, port 3 at OUTP and port 4 at OUTN. The stage 1 bases carry their
DC bias from inside the core, so ports 1 and 2 are coupled through the same DC block as the
balun outputs (cap_cmim, 19 um x 19 um). The output network has its own DC blocks. The trim pins
are driven from the ``code`` parameter as in the sp bench. The figures (kdd_min, deltadd_max,
kcm_min and deltacm_max) are defined in the Measurements document, section Common-mode
stability. The specification asks for kcm_min above 1 and deltacm_max below 1 at codes 0 and 15
at every corner.

K is a property of the two-port seen from outside, so it has a blind spot. Three cascodes in
series make S12 of the whole amplifier tiny (below -95 dB over the whole sweep at every corner),
and K is then large whatever happens between the stages. For example, if the input reflection of
stage 2 times the output reflection of the first interstage network exceeds 1 at a frequency
where their phases add to zero, the amplifier oscillates. The S-parameter analysis is linearised
about the DC point and still returns finite, well-behaved numbers. The natural-mode bench below
covers that case.

Natural modes
-------------

Why a transient
~~~~~~~~~~~~~~~

The obvious tool is a pole-zero analysis of the transfer from a current injected at an interface
to the voltage there, failing on any pole in the right half plane. We tried the ``pz`` analysis
of ngspice 45 on the terminated amplifier at ff_cold. It returned 1442 poles, of which 1079 had
a positive real part, some as large as 5.9e11. The list was identical for injection at the stage
1 collectors and at the stage 3 bases, so the analysis is repeatable. But the kick test of the
same circuit decays at every interface, so those poles are numerical artefacts of the
determinant search on a circuit of this size, and pole-zero analysis is not used.

Kick test
~~~~~~~~~

``benches/modes.sp`` runs one transient of pa_top terminated as in use, with 50 ohm on RFIN (so
the source is seen through the balun) and 50 ohm from each output to ground. The simulation
starts from the operating point, and 0.2 ns later one kick reaches all six interfaces at once.
At each interface it is injected into the p net only, so it holds a differential and a
common-mode part, and the difference and the mean of the two nets are read as two responses.

======== ================================ ============ ==========
Response Interface                        Nets         Kick
======== ================================ ============ ==========
1, 2     input (stage 1 bases)            inp, inn     +0.3 mA
3, 4     stage 1 collectors               c1p, c1n     -0.25 mA
5, 6     stage 2 bases                    b2p, b2n     +0.2 mA
7, 8     stage 2 collectors               c2p, c2n     -0.3 mA
9, 10    stage 3 bases                    b3p, b3n     +0.25 mA
11, 12   stage 3 collectors               c3p, c3n     -0.2 mA
======== ================================ ============ ==========

The odd responses are differential (p less n), the even ones common mode (the mean of p and n).

A natural mode belongs to the whole circuit. Once the kick has excited it from any interface,
it rings in the tail of every response in which it can be seen, so a kick at every interface at
once shows at least what kicks in turn would show, unless two kicks cancel one mode exactly.
The kicks differ in strength and sign from one interface to the next to avoid that. The earlier
bench kicked each interface in turn, twelve kicks 1.5 ns apart, and took about nine times as long.

The kick is a doublet of two 2 ps lobes of opposite sign, so it leaves no net charge behind.
A single lobe of 1 mA shifts the stage 2 bases by about 5 mV, which relaxes over nanoseconds and
moves the bias far enough to make the ring-down nonlinear.

The transient uses trapezoidal integration with a largest step of 0.25 ps. Gear integration adds
numerical damping and would make a weak mode look better damped. On the lossless tank of the
tests it reads a decay of 5.0 dB/ns with Gear and 0.05 dB/ns with the trapezoidal rule. A run
of 1.5 ns takes about one minute of CPU with the extracted stage 3.

The bench writes ``modes.raw`` (an ngspice binary raw file) with the vectors ``response1`` to
``response12`` and ``drive``, the normalised shape of the kick. The measurement also reads
records with one drive for each response (``drive1`` to ``driveN``, kicks in turn), which the
tests use.
``python3 -m mudflat_pa.post modes`` reads it with ``mudflat_pa.modes``.

Ring-down measurement
~~~~~~~~~~~~~~~~~~~~~

The ring-down of a response is read over 1.2 ns, starting 5 ps after the end of its doublet. The
response is resampled every 0.25 ps and cut into 25 ps windows. A least-squares line is taken
out of every window, so that a slow drift of the bias counts neither as ringing nor as its
frequency, and the RMS of what is left is the envelope.

The least damped mode is what remains in the tail. The decay rate is therefore the slope of a
straight line fitted to the envelope in dB, from the first window 20 dB below the peak to the
last window above the floor. The floor is 120 dB below the peak but never below 1 nV, which is
well above the simulator's own noise (a few tens of picovolts at most in these runs). When the
tail spans six windows or more, its later half is also fitted on its own and the slower of the
two rates is kept, so that a weak growing mode under a large decaying one is not averaged away.
With one kick at every interface, a response often holds a fast mode excited next to it and the
slow mode of the whole chain far below it. The 120 dB range reaches the slow mode's tail, where
80 dB ended the fit at the knee between the two (Design notes, section Failures met).

The deeper floor lets slow content through, though. A bias drift, or the ring of 500 pH of
supply wiring against the on-chip decoupling near 0.8 GHz, leaves curvature in each window
that reads as a slow decay near 35 GHz. So the response is also smoothed with a cubic
Savitzky-Golay filter over 150 ps, which keeps what is slower than about 8 GHz, and where the
curvature of that slow part comes within 3 dB of any fitted window (from 300 ps after the start
on, because before that the smoother also holds a little of the fast ringing), the response is
read again with the slow part taken out. Otherwise the plain reading stands, because after a
fast, strongly damped mode the smoother leaves a small slow pulse of its own.

Three cases are handled differently:

- An envelope that falls neither 20 dB nor to the floor (a steady or growing oscillation) is
  fitted over the second half of the span. One that drops 20 dB only in its last windows is
  fitted over the last three.
- A tail of fewer than three windows above the floor is a fast decay. Its rate is the mean
  slope from the peak to the first window below the floor.
- A peak below 0.1 uV RMS means that the kick did not reach the node, and is an error.

The ringing frequency comes from the zero crossings in the fitted windows, counting whole half
periods between the first and the last crossing of each window. With the decay alpha in nepers a
second and the ringing frequency f, the damping ratio is alpha / sqrt(alpha^2 + (2 pi f)^2). It
is 1 for a decay without ringing, 0 for a steady oscillation and negative for a growing one. A
mode of quality factor Q has a damping ratio of about 1 / (2 Q).

========================== ===== ==========================================================
Figure                     Unit  Definition
========================== ===== ==========================================================
damping_min                      least damping ratio over the responses
damping_worst_kick               number of the response that gave damping_min
damping_worst_ghz          GHz   ringing frequency of that response
decay_min_db_per_ns        dB/ns least decay rate over the responses
decay_worst_kick                 number of the response that gave decay_min_db_per_ns
kick_N_damping                   damping ratio of response N
kick_N_decay_db_per_ns     dB/ns decay rate of response N
kick_N_ghz                 GHz   ringing frequency of response N, 0 when it does not ring
========================== ===== ==========================================================

On a tie the lower response number is given. The post exits with an error, and the run counts as
failed, for a missing vector, a NaN, a drive with no pulse or with more than one, a kick that
falls inside the ring-down of another, a record that ends before a ring-down does, and a
response that is too small to measure.

The window length sets what the bench resolves. A mode that rings below about 40 GHz spends less
than a period in a window and is partly taken out with the line, so its damping is read only
roughly. A self-oscillation at any frequency still fails, because it grows to a large steady
swing that no window removes (the 38 GHz supply oscillation below is an example). The stability
factors of the cm bench cover the range down to 1 GHz.

The measurement is tested on damped sines of known decay from 60 to 250 GHz, on steady and
growing sines, on a weak growing sine under a large decaying one, on a drift and on a 1 GHz
ring under a mode (decaying and growing), on pairs of kicks in both orders and on three RLC
tanks simulated in ngspice with the bench's own kick (140 GHz with Q = 20, 60 GHz with Q = 5,
and a lossless one).

Limit
~~~~~

We propose a damping_min of at least 0.025, that is, no natural mode with a Q above 20, at codes
0 and 15 at every corner. The networks are built from inductors with a Q of 10 at 140 GHz, and a
resonance made of them has a Q of 10 at most before any loading. In a mode with a Q of 20 the
transistors cancel half of that loss, so their negative resistance would have to double before
the amplifier oscillates. This factor of 2 leaves room for the parasitics of the layout and the
spread of the transistor models. At 140 GHz the limit corresponds to a decay of 191 dB/ns.
decay_min_db_per_ns is printed to show the time scale and has no limit of its own.

Results
-------

The figures below come from schematic simulations with ``signoff sim``, one bench at one corner
at a time, with the stand-in bias block made of ideal sources. The stand-in ignores T3 to T0, so
codes 0 and 15 gave identical figures at every corner, and one row stands for both. The supply
inductance is 0. These runs used the earlier modes bench with twelve kicks in turn, so a kick
number there is its kick: odd numbers differential and even ones common mode, at the input (1,
2), the stage 1 collectors (3, 4), the stage 2 bases (5, 6) and collectors (7, 8), and the stage
3 bases (9, 10) and collectors (11, 12), the same numbering as the responses now.

======== ======= =========== ======= =========== =========== ========== ======= ============
Corner   kdd_min deltadd_max kcm_min deltacm_max damping_min worst kick ringing decay_min
                                                                                (dB/ns, kick)
======== ======= =========== ======= =========== =========== ========== ======= ============
tt       673     0.957       678     0.949       0.081       2          171 GHz 390 (10)
ss_hot   5834    0.939       5875    0.929       0.131       2          122 GHz 355 (7)
ss_cold  1283    0.958       1291    0.947       0.095       2          161 GHz 366 (7)
ff_hot   317     0.959       319     0.953       0.069       2          177 GHz 391 (10)
ff_cold  37.4    0.967       37.7    0.961       0.058       4          183 GHz 352 (9)
======== ======= =========== ======= =========== =========== ========== ======= ============

Every corner meets the locked rows and the proposed limit. K is least between 156 GHz (ss_hot)
and 181 GHz (ff_cold), near the upper edge of the band, and the least damped modes ring at 120
to 185 GHz at the input and the stage 1 collectors. The largest abs(Delta) is at the low end of
the sweep, where the DC blocks make both port reflections approach 1, and it does not point to a
mode. Note that the core has more gain out of band than in band (47 dB differential near 31 GHz
at ff_cold, against 34 dB at 136 GHz), which is where the supply loop below closes.

Supply wiring
-------------

All three stages return their collector feeds to the one VCC pin, and on the chip the wiring to
the pad adds inductance in series. About 20 pH is already 18 ohm at 140 GHz, and the common-mode
currents of both halves add in it. Both benches take the parameters ``lsup`` (an inductance
between the supply source and VCC) and ``lgnd`` (one between the macro's VSS pin and the bench
ground), both 0 by default. The ports, the source and the supply all return to the bench
ground, so the ground wiring carries every current that leaves the macro. The table below was
made before the ground ports were renamed, when ``lgnd`` was shorted inside every cell (design
notes, section Common mode and the ground pin), and shows the supply wiring alone.

At ff_cold and code 15 (schematic, stand-in bias), the differential figures do not move (kdd_min
stays 37.4), but the common mode fails from 4 pH on:

======= ======= =========== =========== ========== ======= =============
lsup    kcm_min deltacm_max damping_min worst kick ringing decay_min
                                                           (dB/ns, kick)
======= ======= =========== =========== ========== ======= =============
0       37.7    0.961       0.058       4          183 GHz 352 (9)
2 pH    3.18    0.961
3 pH    1.22    0.961
4 pH    0.214   0.961
5 pH    -0.329  0.961       0.063       1          177 GHz 238 (2)
10 pH   -1.06   0.962       0.025       10         38 GHz  52.3 (10)
15 pH   -1.11   2.63        0.0013      12         35 GHz  2.45 (12)
20 pH   -1.09   1.84        -0.0048     8          36 GHz  -9.56 (8)
50 pH   -1.01   1.25        -0.043      6          39 GHz  -92.5 (6)
100 pH  -1.25   1.31        -0.028      2          37 GHz  -55.8 (2)
200 pH  -1.54   1.32        -0.076      6          39 GHz  -163 (6)
500 pH  -1.22   1.32        -0.024      2          47 GHz  -61.0 (2)
======= ======= =========== =========== ========== ======= =============

The largest supply inductance that passes both benches is 3 pH. The natural-mode figure alone
passes up to 10 pH, where a common-mode mode near 38 GHz reads 0.025, just at the proposed limit
(and below 40 GHz, where the bench reads damping only roughly). At 15 pH that mode is barely
damped, and from 20 pH on the amplifier oscillates in common mode near 38 GHz, with a swing of
about 0.1 V RMS at the stage 3 collectors. At tt (code 15), 20 pH gives a kcm_min of 0.50, but
the amplifier does not oscillate there, and the least damping is 0.070 (kick 6, 44 GHz).

The loop closes through the feed of the output network. With lsup at 20 pH and only that feed
moved to a clean supply, kcm_min is back at 37.6. Moving only the ISMN1 feed, the ISMN2 feed or
the bias block instead leaves it at -1.94, -0.94 and -16.0. The last value shows that a bias
block whose VCB does not follow VCC makes the loop worse (the stand-in sets VCB to 0.7 VCC),
so the result must be repeated with the real pa_bias. The damped decoupling of each network is
not enough at 30 to 40 GHz, where the common-mode gain is highest. The wiring from a pad to the
stages is likely to be well above 3 pH, so the design needs a change here, for example a
separate supply pad for the output stage, more damping on its feed, or less gain below the
band.

Ground wiring
-------------

Once the ground port was a real pin, 3 pH of ground wiring alone took the core's common-mode K
to -0.95 at ff_cold, code 15, because the chain amplified common mode as much as differential
signals (design notes, section Common mode and the ground pin). The networks now keep the
common-mode gain low, and the modes bench's kicks return to the macro's ground, which has a
pad's 20 fF to the bench ground. The rows hold both benches with 500 pH of supply and 20 pH of
ground wiring, and the cm bench with 100 pH of ground wiring too. The figures below are the
least over codes 0 and 15 (CI rehearsal of commit 9864bda, schematic with the extracted stage
3):

======== ================== =================== ===================
Corner   kcm_min, 20 pH     kcm_min, 100 pH     damping_min, 20 pH
======== ================== =================== ===================
tt       1.405              1.191               0.0281
ss_hot   1.417              1.190               0.0448
ss_cold  1.397              1.184               0.0335
ff_cold  1.138              1.082               0.0392
ff_hot   1.411              1.179               0.0422
======== ================== =================== ===================

All with 500 pH of supply wiring. deltacm_max stays at or below 0.32 with 20 pH, and kdd_min
at or above 24.8. Of the modes that the bench reads against the macro's own ground, the least
damped with wiring is a common mode at stage 2's input near 45 GHz at tt, code 15. A mode in
which the macro moves against the board ground on that wiring rings down with less damping.
The ground bench moves S21 by up to 0.38 dB with 1 uH at the pin (row ground_pin_acts), and by
8e-11 dB with the planted fault that names pa_top's ground gnd.

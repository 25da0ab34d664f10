Design notes
============

These notes keep what the design sweeps showed and every design failure met so far, with its
cause and fix. All figures are schematic simulations in ngspice 45 with the kit's models. The
sweep tables are under ``runs/sweeps`` and are remade by ``make sweeps``.

Unit current
------------

One npn13G2 unit (Nx = 1) was swept in ``sweeps/unit_ft.sp`` at VCE = 0.9 V, the CE device's
bias in the cascode. fT is read from h21 at 20 GHz and the junction rise from the model's
thermal node.

========= ================ ================= ==============
Corner    fT at 1.45 mA    peak fT           rise at 1.45 mA
========= ================ ================= ==============
tt        325 GHz          343 GHz, 2.4 mA   14.8 K
ss_hot    236 GHz          245 GHz, 2.2 mA   14.8 K
ss_cold   308 GHz (1.3 mA) 324 GHz, 2.6 mA   13.4 K
ff_hot    337 GHz (1.4 mA) 362 GHz, 2.5 mA   14.5 K
========= ================ ================= ==============

At 1.5 mA a unit we keep 95 % of the peak fT at tt and 96 % at ss_hot, while the unit stays
well below the card's 3 mA limit at the peak of full swing. The thermal resistance read from
the sweep is about 11.4 kK/W, so a CB unit at 1.5 mA and 1.85 V (2.7 V supply) rises about
32 K. The unit current of every stage is therefore 1.5 mA.

Load line and VCB
-----------------

One cascode slice (CE unit under CB unit) was swept in ``sweeps/cascode_ivce.sp`` at ss_cold
for VCB from 1.55 to 1.85 V, at the idle base current (2.6 uA, 1.5 mA) and at twice that
(the peak of full swing). The collector voltage at which IC falls to 95 % of its value at
2.3 V is 0.9 V at VCB = 1.75 V for both currents, and the CE's own VCE is then 0.75 to 0.79 V.
A 40 ohm load a half at 18 mA swings the collector by about 0.72 V peak, down to 1.58 V at a
2.3 V supply, which leaves 0.68 V to the knee. We keep VCB at 1.75 V. Lower values push the
CE towards its internal knee at the peak current (0.55 V at VCB = 1.55 V).

Failures met
------------

``.if`` blocks are not kept by the sign-off netlister
  pa_cascode first set its unit count with ``.if (n >= k)`` blocks around the extra units.
  The sign-off tool sorts device lines out of such blocks, so stage 1 was simulated with seven
  units a half (its input match moved and S21 at tt read 28.8 dB instead of 25.2 dB). The
  stage cell now holds two explicit subcircuits, pa_cascode4 and pa_cascode7.

Reference arrays hotter than the output devices
  The first reference array had its collector on the IB node, at about 1.8 V. Its units
  dissipated twice the power of the output CE units (0.85 V), ran about 16 K hotter and so
  needed less VBE for the same current. Stage 3 idled at 30.6 mA instead of 36 mA (dc bench,
  tt, stand-in bias). Each reference array now has its own CB units, as the replica does.

Cascode reference locked up
  With the reference CB bases on VCB, the IB node can settle below VCB. The reference CB then
  saturates, the beta helper turns off and stage 3 idled at 62.9 mA (dc bench, tt). The
  reference CB units are now diode-connected (base on the IB node), so the loop has one
  operating point. The reference CE's VCE is then 0.90 V against 0.85 V for the output CE units.

Gain at ss_hot
  The first tuned chain gives 25.2 dB at 140 GHz at tt but 14.2 dB at ss_hot and 32.4 dB at
  ff_cold (sp bench, stand-in bias). At ss_hot beta falls to 193 and fT at 1.5 mA to 236 GHz,
  and the gm-boosted stages lose more than the 7 dB that the plan allowed. At ff_cold the
  response peaks more than 3 dB above its 140 GHz value, so there is no 3-dB band around
  140 GHz. Both stand open in signoff/pending.

Transient tolerance at small signal
  The first power sweeps ran with reltol = 1e-3 to save time. The -40 dBm level drives the
  stage 1 bases with about 3 mV, close to the Newton tolerance on nodes that sit near 1 V,
  and the small-signal gain read 19.5 dB against 25.3 dB with reltol = 1e-4 (2 ns at -40 dBm,
  tt, stand-in bias, gear, 0.7 ps steps). S21 at 140 GHz is 25.2 dB. The power and stress
  benches now use reltol = 1e-4. With trtol = 20 the step stays at the 0.7 ps limit (ten points
  a period), which the fundamental's resampling needs, and the run takes about 20 s of CPU
  for each nanosecond at full drive.

Tuning the chain
----------------

The network values in the cells come from ``scripts/tune_chain.py``. It simulates the three
stages once a corner with the transistor bias block at code 8, and again at code 15 at ff_cold
and ff_hot for the stability rows. In that deck each stage has its gm-boost inductors replaced
by chokes and its CB bases brought out to a port, so one run serves every boost value. Each
port pair is driven differentially and then in common mode through 50 ohm, which gives the
balun's two-port and a three-port for every stage (input, output, CB base). The output stage
is simulated with the wiring that pa_core adds around the drawn block (the port wires with
their shunt resistors, the emitter and CB-base buses), so its three-port is the one the
amplifier sees. Its lumped boost inductors are cut and each port sits across the cut, with the
block's own decoupling behind it. The lumped networks and the boost inductors (with their
decoupling for stages 1 and 2) are then cascaded as ABCD matrices in Python, with the impedance
of the inductor model and the corner's cap_cmim and rppd values.
A differential evolution (scipy, seed 1, iteration count in each table) minimises the worst
corner's shortfall from S21 >= 17.5 dB, edges at 123 and 157 GHz, no peak more than 3 dB
above the 140 GHz gain anywhere from 1 to 300 GHz and K > 1.5. From attempt 5 on it also
holds the core's common-mode K and the gain below 80 GHz (10 dB under the 140 GHz gain in attempt
5, 3 dB in attempt 6) at the code 15 corners.
``python3 scripts/tune_chain.py N`` writes ``runs/tuning/attempt_N.txt``, ``--apply`` writes
the attempt's values into the cells, and ``runs/tuning/attempt_N.sp.txt`` keeps what the
benches read on the whole amplifier. ``--apply`` leaves the output stage's collector feed in
omn and its lumped boost in pa_core as they are, because both are drawn with the output stage,
and ``--codes 0,8,15`` makes the search judge the trim ends as well as code 8. ``--cells``
reads the values that the cells hold and
tabulates them without a search (``runs/tuning/cells.txt``), and ``--corners`` limits a run to
some corners. The characterisation takes about 20 CPU seconds a corner at tt and 30 at ss_hot
and ff_cold. With ``--stage3`` and an extracted netlist the output stage is the drawn one. A
signoff sim run of any bench that uses the layout writes that netlist to
``netlists/pa_stage3.spice`` in its output folder, and the tuner keeps the drawn stage's
characterisation apart from the schematic one (``--cells`` then writes
``runs/tuning/cells_extracted.txt``). It takes about 27 CPU seconds a corner.

With the first circuit's values the tuner reads within 0.1 dB of the sp bench at every corner
(26.33 against 26.35 dB at tt, 35.63 against 35.68 dB at ff_cold) and K within 3 %. Its
reverse transmission drifts from the whole amplifier's above about 160 GHz once stage 3 has
more than 3 pH of boost (attempt 5 at ff_cold, code 15: core K 5.1 against -4.7 at 167 GHz),
so stability is always judged by the cm bench.

On the cells with the drawn stage's wiring in pa_core, ``--cells --corners tt,ss_hot,ff_cold``
and the sp bench (signoff sim, schematic, ``runs/tuning/cells.sp.txt``) read at code 8 on
2026-12-21:

========= ============== ============== ============ ==================== ====================
Corner    S21, tuner     S21, sp bench  Difference   Band, tuner          Band, sp bench
========= ============== ============== ============ ==================== ====================
tt        27.93 dB       28.52 dB       -0.59 dB     134.1 to 162.8 GHz   133.0 to 161.3 GHz
ss_hot    17.44 dB       17.35 dB       +0.09 dB     111.0 to 149.6 GHz   109.6 to 147.7 GHz
ff_cold   34.97 dB       35.58 dB       -0.61 dB     none                 none
========= ============== ============== ============ ==================== ====================

The least K at ff_cold is 65 in the tuner and 61 on the bench. Two checks at tt that the
script does not make show that the gap does not come from the stage three-ports. With each
network's differential S-parameters from ngspice in place of its lumped model, the cascade
reads 28.29 dB, although each network alone is within 0.04 dB and 1 degree of ngspice at
140 GHz. With the collector feeds' DC drop also in the deck (the supply resistors and the
feed inductors' own resistance, where the deck has ideal chokes from VCC), it reads 28.48 dB,
0.04 dB from the bench. The lumped networks therefore account for about 0.36 dB and the
deck's collector voltage, 0.1 to 0.2 V higher than in the amplifier, for about 0.2 dB.

Attempts 1 to 3 were made with an earlier script of the same kind, on the lossy inductor
model, and are kept as they were recorded:

=========== ================================================ ======== ======== ========= ==========
Attempt     Objective                                        tt       ss_hot   ff_cold   Result
=========== ================================================ ======== ======== ========= ==========
1           worst corner of min(band gain - 18.5 dB, band    26.0     14.2     35.0      in the
            gain - (peak - 2.5 dB)), and a 3-dB band of                                  first
            117 to 163 GHz at tt                                                         circuit
2           worst corner of the rows themselves: S21 at 140  27.2     15.8     36.7      not used
            GHz - 17.5 dB, band covering 125 to 155 GHz                                  (band at
            with 0.5 dB to spare, peak below 38 dB                                       ss_hot
                                                                                         fails)
3           as attempt 2, with the gm-boost inductors 1.5    27.0     15.6     36.6      not used
            times larger (36 pH x unit)                                                  (no gain)
ceiling     S21 at 140 GHz at ss_hot alone                   37.1     23.0     44.8      analysis
=========== ================================================ ======== ======== ========= ==========

Attempts 4 to 6 were made with ``scripts/tune_chain.py`` on the inductor model with a spiral's
DC resistance. Each changes the circuit. Attempt 4 frees the split of boost between the
stages and adds the stage-3 port wires. Attempt 5 adds damping resistors across the boost
inductors of stages 1 and 2 and across every feed. Attempt 6 offers fixed MIM capacitance
across every feed and holds stage 3's boost at 3 pH. The table gives S21 at 140 GHz in dB and
the 3-dB band in GHz at code 8, as the tuner predicted (T) and as the sp bench measured on
the whole amplifier (B, schematic, signoff sim on 2026-12-21), and the least common-mode K at
ff_cold, code 15 (cm bench, no supply wiring).

======= ==== =================== =================== =================== =================== =================== ========
Attempt      tt                  ss_hot              ss_cold             ff_cold             ff_hot              K cm
======= ==== =================== =================== =================== =================== =================== ========
4       T    29.70, 111 to 164   17.40, 96 to 145    27.12, 103 to 155   39.19, 136 to 182   30.67, 123 to 175   -7.35
4       B    29.73, 111 to 164   17.21, 95 to 144    27.05, 103 to 154   39.29, 135 to 182   30.83, 123 to 174   -5.18
5       T    31.75, 119 to 154   17.51, 102 to 140   28.74, 111 to 147   41.08, 140 to 167   32.21, 129 to 163   4.40
5       B    32.15, 120 to 153   17.34, none         28.82, 111 to 146   41.63, 140 to 166   32.87, 130 to 162   -3.43
6       T    30.68, 118 to 155   16.98, 100 to 141   27.90, 109 to 147   39.90, 138 to 168   31.12, 127 to 164   54.7
6       B    31.08, 118 to 154   16.84, none         27.99, 109 to 146   40.44, 138 to 166   31.75, 128 to 163   19.2
======= ==== =================== =================== =================== =================== =================== ========

"None" means the centre lies more than 3 dB below the peak (at ss_hot the peak is near 123 GHz).
Attempt 6 is in the cells. Three changes came after it: the output stage's own damped feed
(section "Common-mode loop through the supply wiring"), a 25 ohm resistor in the balun's centre
tap and 3 fF of estimated wire load where the stage-3 wire meets the output network (section
"Natural modes at ff_cold"). As committed the sp bench reads (schematic, signoff sim,
2026-12-21):

========= ========================= ========================= ===================
Corner    S21 at 140 GHz, code 8    3-dB band, code 8         least K, codes 0, 15
========= ========================= ========================= ===================
tt        30.81 dB                  115.5 to 153.6 GHz        812
ss_hot    16.46 dB (17.27 at 15)    none                      4365
ss_cold   27.64 dB                  107.1 to 145.9 GHz        1065
ff_cold   40.34 dB                  136.5 to 166.4 GHz        102
ff_hot    31.65 dB                  125.5 to 162.5 GHz        674
========= ========================= ========================= ===================

The greatest abs(Delta) is 0.853 at every corner and code. In attempt 6 the search found no
use for the fixed tank capacitance, because the smallest cap_cmim (75 fF) across a feed
resonates at 140 GHz with 17 pH, far below the 156 and 587 pH feeds that the match of stages
1 and 2 wants, so it returned attempt 5's values.

Attempt 7 was tuned against the extracted stage 3 (``--stage3``, the netlist of signoff sim of
the sp bench at tt, 2026-12-21). It has attempt 6's objective and keeps the circuit in the
cells. It starts from the cells' values, holds the boost damping of stages 1 and 2 as drawn,
adds no tank, and searches the feeds, series arms, DC blocks and feed resistors of the three
networks and the boost inductors, with stage 3's lumped part between 0.1 and 0.8 pH. Seed 1
and 60 iterations (10980 evaluations, 12 CPU-minutes) brought the worst-corner cost from 12.7
for the cells to 7.1. On the cells the tuner with the drawn stage reads within 0.7 dB of the
sp bench at code 8 (14.66 against 14.34 dB at ss_hot, 28.13 against 28.81 dB at ff_hot), with
the ss_hot peak at 118 GHz in both. The sp bench read (extracted stage 3, signoff sim,
2026-12-21, S21 at 140 GHz at codes 0, 8 and 15 in dB, the band at code 8 in GHz):

========= ===================== ===================== ================= =================
Corner    S21, cells            S21, attempt 7        Band, cells       Band, attempt 7
========= ===================== ===================== ================= =================
tt        26.33, 28.33, 29.50   26.90, 28.95, 30.16   109.2 to 153.3    114.4 to 154.7
ss_hot    12.42, 14.34, 15.26   13.10, 15.08, 16.04   none              none
ss_cold   24.17, 25.71, 26.55   25.01, 26.62, 27.52   105.0 to 145.4    108.6 to 147.1
ff_cold   35.39, 37.13, 38.19   35.55, 37.31, 38.38   130.0 to 167.3    none
ff_hot    26.52, 28.81, 30.15   26.78, 29.10, 30.48   112.6 to 162.6    120.0 to 163.7
========= ===================== ===================== ================= =================

The stability and stress rows on the same circuits (extracted stage 3, signoff sim,
2026-12-21) were:

============================================ ======================= =======================
Row                                          Cells                   Attempt 7
============================================ ======================= =======================
least K, sp bench, codes 0 and 15            47.3 (ff_cold, 15)      13.0 (ff_cold, 15)
greatest abs(Delta), sp bench                0.853                   0.853
least common-mode K, cm bench                11.3 (ff_cold, 15)      4.23 (ff_cold, 15)
the same with the supply wiring              1.82 (ff_cold, 15)      2.55 (ff_cold, 15)
least damping, modes bench                   0.0359 (ss_cold, 0)     0.0381 (ss_cold, 0)
peak CB VCE, stress bench, ff_cold, 2.7 V    3.30 V (stage 2)        3.52 V (stage 2)
peak CE VCE, stress bench, ff_cold, 2.7 V    1.31 V (stage 3)        1.32 V (stage 3)
============================================ ======================= =======================

Attempt 7 lifts the worst corner by 0.7 dB at every code, but it is not in the cells, because
stage 2's CB peak VCE at ff_cold goes past the 3.5 V limit. The search took stage 2's boost
from 3.17 to 6.04 pH and its feed from 587 to 494 pH, and its objective sees no large-signal
swing. It also gives up the band at ff_cold, where the gain at 140 GHz ends up more than 3 dB
below the peak (near 160 GHz in the tuner). Even so, ss_hot stays 1.9 dB short at code 8 and
3.9 dB short at code 0, and it still has no band. The search judges code 8 alone, while the gain at ss_hot falls
by 2 dB from code 8 to code 0. A further attempt needs a bound on stage 2's boost (or the
stress row in the objective) and codes 0 and 15 among the judged corners.

The cells now hold down the chain's common-mode gain with centre-tapped collector feeds,
common-mode tails on stages 1 and 2, CB decoupling across the halves and common-mode
terminations at the core's input and output. The tuner models them this way:

* The tails and stage 1's input termination are inside the stage cells, so the stage decks
  already contain them.
* A centre-tapped feed (ind_ct_q10) is ind_q10 of its l in differential drive. In common mode
  each half keeps 1 - k of the coupled inductance and the whole lossy part, in series with
  twice the feed node's impedance.
* The CB decoupling of stages 1 and 2 is twice the capacitor across the halves, in parallel
  with 50 ohm to VCB, in differential drive. In common mode it is the 50 ohm alone. VCB is
  taken as AC ground.
* The output termination is a 600 pH shunt a half in differential drive (in the chain and in
  the differential core). In common mode it is the common-mode half plus twice its 25 ohm.

The feeds' k, the decoupling and the termination are read from the cells, and ``--apply``
writes a feed's l and keeps its k. The tables also give the common-mode K with 500 pH of supply
wiring and the common-mode gain at 30, 60 and 140 GHz. The tuner puts that wiring behind each
network's own supply resistor, and it has no ground wiring.

``--cells --corners tt,ff_cold`` with the extracted stage 3 (the netlist that the bench run
wrote) and the sp and cm benches (signoff sim, extracted stage 3) read at code 8 on 2026-12-22:

============================================ ======================= =======================
Figure                                       tt, tuner and bench     ff_cold, tuner and bench
============================================ ======================= =======================
S21 at 140 GHz, dB                           27.98, 28.42            36.62, 37.17
3-dB band, GHz                               112.8 to 154.5,         130.5 to 168.6,
                                             113.2 to 153.2          132.2 to 167.3
least K                                      420, 397                61.9, 54.8
least K of the core, differential            302, 287                34.4, 30.1
least K of the core, common mode             2383, 2016              519, 469
the same with 500 pH of supply wiring        2385, 2202              519, 504
greatest abs(Delta), common mode             0.430, 0.433            0.417, 0.423
common-mode gain at 30, 60, 140 GHz, dB      -18.8, -12.4, -13.2,    -15.8, -9.2, -7.9,
                                             -19.2, -13.0, -14.4     -16.3, -9.6, -9.1
============================================ ======================= =======================

At ff_cold, code 15 the common-mode K is 464 in the tuner and 424 on the bench (465 and 455
with the supply wiring). The other corners were not run. The tuner reads S21 about 0.5 dB low,
as before the change, the common-mode gain 0.4 to 0.6 dB high at 30 and 60 GHz and 1.1 to 1.2
dB high at 140 GHz, and the common-mode K 10 to 18 % high. With the schematic stage 3 (same
date, ``--cells`` and signoff sim ``--schematic``) S21 is 27.74 against 28.35 dB at tt and
34.64 against 35.24 dB at ff_cold, and the common-mode K 7696 against 6774 and 1717 against
1620. The wiring rows are out of the tuner's reach. With 100 pH of ground wiring beside the 500
pH of supply wiring, the cm bench reads a common-mode K of 1.19 at tt and 1.10 at ff_cold (code
8, extracted stage 3), while the supply wiring alone moves it by less than 10 %. These rows are
therefore judged on the cm bench alone. The tuner's tables are ``runs/tuning/cells.txt`` and
``cells_extracted.txt``, and the bench figures are beside them in ``cells.sp.txt`` and
``cells_extracted.sp.txt``. ``cells_extracted.txt`` now reads the committed cells with the
corrected rppd below, and its bench figures are still those of the table above.

The tuner's rppd and smallest MIM
  Through attempt 7 the tuner sized and read every rppd with 35 ohm um / w for one end only, so
  the boost damping of stages 1 and 2 is drawn at 268 and 28 ohm where the search asked for 236
  and 23 ohm (13 % and 21 % above), and the networks' feed resistors sit 3 to 4 % above what
  the tables say. The kit's rppd (resistors_mod.lib with cornerRES.lib) is the sheet resistance
  over a width 12 nm wider than drawn, plus 35 ohm um / w at each end. The sheet follows the
  corner (234, 260 and 286 ohm at bcs, typ and wcs) and rises by 170 ppm/K, while the ends keep
  35 ohm um at every corner and fall by about 0.095 %/K. The tuner now sizes and reads every
  rppd that way and takes each resistor to its corner's sheet and temperature. A test holds the
  formula within 0.3 % of the kit's rppd in ngspice for five sizes at typ and 27 C, wcs and
  105 C, and bcs and -40 C. The tuner also took a 7 um square (75 fF) as the smallest fixed
  tank capacitor, which is cap_rfcmim's range. The smallest cap_cmim is a 1.145 um square of
  about 2 fF (the kit's DRC asks for 1.14 um sides and 1.3 um2), and the search now starts
  there. On the committed cells the corrected tuner reads 28.07 dB at tt, 14.65 dB at ss_hot
  and 36.69 dB at ff_cold (code 8, extracted stage 3, ``runs/tuning/cells_extracted.txt``),
  0.09 and 0.07 dB above what it read at tt and ff_cold with one end.

The driver
  At the power bench's driven level at ss_hot, stage 2's unit current swung from 0.45 to
  2.48 mA about its 1.47 mA (section Compression at ss_hot), near the class-A limit, and the
  output stage needs more drive still once it runs in class AB with 27 to 34 mA of peak current
  a half. Attempts 8 to 10 give stage 2 10 units a half instead of 7 at the same current
  density, 10/7 of the class-A current a half, or 3.1 dB more output capability into the same
  load. Its base feeds are xrref / 10, its wire loads grow with the units, and its boost
  inductor starts at 22 pH x unit. The dc bench at tt (signoff sim, code 8,
  extracted stage 3, 2026-12-22) reads 27.78 mA in stage 2 (1.39 mA a unit) and 275.97 mW of
  DC power, against 254.9 mW in the CI rehearsal of commit 9864bda, which leaves 24 mW of the
  300 mW limit for the output stage. With the old networks the driver would cost the rows
  that the cells meet (the tuner puts ff_cold's upper edge at 152.8 GHz), so it goes in only
  with a retune, and neither is in the cells (below).

  A short copy of the power bench's deck at ss_hot (code 8, 2.5 ns at the bench's driven level
  aimed at 6.5 dBm, read over the last 0.5 ns, extracted stage 3, ngspice on the netlists that
  signoff sim wrote, 2026-12-22, deck not kept) shows what the driver gives with the output
  stage as it is. With 7 units and the old networks a stage 2 CE unit swings from 0.51 to
  2.33 mA about 1.40 mA at 3.03 dBm out, 3.7 dB under the class-A limit, where the current
  reaches zero. With 10 units and attempt 9's networks it swings from 0.62 to 2.25 mA about
  1.43 mA at 3.22 dBm out, 4.9 dB under it. The retuned second network loads the driver at a
  lower impedance, so each unit carries almost as much swing as before and the driver gains
  1.2 dB of margin, not the 3.1 dB of its extra units, while its collectors swing less (its CB
  peak VCE falls, see below). Whether that is 3 dB more than the output stage needs depends
  on the class-AB output stage's own drive. The level is not thermally settled.

Attempts 8 to 10 were tuned on the cells with the 10-unit driver and the tuner's corrected
rppd, against the extracted stage 3 (the netlist that signoff sim of the sp bench wrote at tt,
2026-12-22). Each changes the circuit as well as the values:

* Attempt 8 retunes the feeds, series arms, DC blocks and feed resistors of the three networks,
  the boost and its damping in stages 1 and 2, and stage 3's lumped boost (0.1 to 0.8 pH).
  Stage 2's boost stays at 26 pH x unit or less, because attempt 7 took it to 42 pH x unit and
  its CB peak VCE past 3.5 V.
* Attempt 9 also offers fixed cap_cmim across the feeds of stages 1 and 2, from the smallest
  square up.
* Attempt 10 starts from attempt 9 and lets stage 1 carry up to 16 pH of boost (128 pH x unit),
  twice what it has, while stage 2's stays bounded.

The output stage's collector feed (feed and resistors in omn) is held as the cells have it,
because it is sized with the output stage. The search judges code 8 at every corner, code 0 at
tt, ss_hot and ss_cold, code 15 at ff_cold and ff_hot, and the stability of the chain and of
the core in both modes at code 15 at ff_cold and ff_hot, where the core's differential K now
counts too. On top of the worst corner's shortfall it charges ten times the miss of every row
that the committed cells meet (S21 and a 32 GHz band at tt, ss_cold, ff_cold and ff_hot, the
lower edge at tt, ss_cold and ff_hot, and the upper edge at ff_cold and ff_hot). Seed 1,
population 10 a parameter and 50 iterations took 7650 to 8670 evaluations, about 13
CPU-minutes an attempt. Without the charge, attempt 8's search reached 15.53 dB at ss_hot in
the tuner, but the core's differential K at ff_cold fell to -4.6 and ff_cold lost its band.

The table gives S21 at 140 GHz in dB and the band in GHz at code 8, as the tuner predicted (T)
and as the sp bench measured (B, extracted stage 3, signoff sim, 2026-12-22). The cells are
the committed ones with the 7-unit driver (CI rehearsal of commit 9864bda).

======= ==== =================== =================== =================== =================== ===================
Attempt      tt                  ss_hot              ss_cold             ff_cold             ff_hot
======= ==== =================== =================== =================== =================== ===================
cells   B    28.42, 113 to 153   14.23, none         25.76, 109 to 146   37.17, 132 to 167   28.90, 117 to 162
8       T    25.24, 111 to 159   12.74, 99 to 141    23.41, 108 to 151   33.69, 137 to 174   25.44, 114 to 169
8       B    25.71, 112 to 158   12.60, none         23.67, 108 to 149   34.18, 139 to 172   26.02, 116 to 167
9       T    26.89, 114 to 158   14.10, 103 to 141   24.86, 110 to 150   35.48, 136 to 171   27.21, 118 to 167
9       B    27.16, 114 to 156   13.80, none         24.89, 110 to 149   35.84, 137 to 169   27.65, 119 to 165
10      T    27.00, 116 to 155   13.79, 103 to 140   24.84, 112 to 148   35.66, 134 to 169   27.21, 120 to 164
10      B    27.24, 116 to 154   13.42, none         24.83, 111 to 147   35.99, 135 to 167   27.63, 120 to 163
======= ==== =================== =================== =================== =================== ===================

The other figures of the same runs (S21 at ss_hot at codes 0 and 15, least K over codes 0 and
15 on the sp bench, the stress bench at ff_cold and 2.7 V):

======= ============= ========= =================================================
Attempt ss_hot, 0/15  least K   peak CB VCE at ff_cold (stages 1, 2, 3)
======= ============= ========= =================================================
cells   12.26, 15.17  47.2      3.30 V (stage 2)
8       10.56, 13.61  21.8      3.22, 2.46, 3.27 V
9       11.75, 14.81  23.6      2.41, 2.41, 3.33 V
10      11.48, 14.35  21.0      2.62, 2.51, 3.29 V
======= ============= ========= =================================================

The driver settles stage 2's stress: its CB peak at ff_cold falls from 3.30 V (3.52 V in
attempt 7) to 2.41 to 2.51 V, because ten units carry the same swing at a lower impedance.
What none of the three does is lift ss_hot. Every search spent its freedom on the band there
(the tuner opens a band from 99 to 141 GHz in attempt 8) and on the fast corners' lower edge,
and the bench, which reads the upper edge at ss_hot 1 to 2 GHz lower than the tuner, finds the
centre just more than 3 dB under the peak at 121 GHz. In every attempt the larger driver's input
loads stage 1 harder, and S21 at ss_hot ends 0.4 to 1.6 dB below the cells'.

Attempt 9 is the best of the three. It keeps every row that the cells meet on the sp, cm,
modes and stress benches, and its band at tt reaches 156.3 GHz (155.9 to 156.6 at codes 0 and
15), so f3db_high and f3db_high_trim_ends would be met at tt. It costs 0.43 dB at ss_hot,
where S21 misses either way. The fixed tank is a 2.37 um cap_cmim square (about 8.8 fF)
across each half of stage 1's feed. The cm bench (extracted stage 3, signoff sim, 2026-12-22,
codes 0 and 15) reads:

======== =========== ================= ================ =============== ===============
Corner   least Kcm   Kcm, 20 pH gnd    Kcm, 100 pH gnd  least Kdd,      greatest
         no wiring   500 pH supply     500 pH supply    20 pH gnd       abs(Delta) cm
======== =========== ================= ================ =============== ===============
tt       2050        1.229             1.138            180             0.450
ss_hot   9449        1.232             1.137            1490            0.450
ss_cold  2946        1.216             1.130            289             0.475
ff_cold  531         1.231             1.129            11.8            0.443
ff_hot   1499        1.244             1.147            129             0.430
======== =========== ================= ================ =============== ===============

against 1.138 and 1.082 as the least common-mode K with 20 and 100 pH of ground wiring in the CI
rehearsal of commit 9864bda (both at ff_cold, code 15). The modes bench at ff_cold (same date)
reads a least damping of 0.0378 without wiring and 0.0377 with 20 pH of ground and 500 pH of
supply wiring (code 0 both), against 0.0409 and 0.0392 in that rehearsal.

With stage 3's lumped boost left at 0.23 pH (the search put 0.18 pH, and that inductor is
drawn with the output stage), the sp bench at every corner reads within 0.03 dB and 0.1 GHz of
attempt 9's run (13.81 dB at ss_hot, 156.25 GHz at tt), the cm bench at ff_cold reads a common-mode K of 1.128 with 100 pH and 1.231 with 20 pH of ground
wiring, the modes bench at tt, where the rehearsal's least damping with wiring lay (0.0281),
reads 0.0404 without and 0.0418 with the wiring, and the dc bench reads 275.97 mW at tt and
0.15 and 0.19 V of CB headroom for stages 1 and 2 at ss_cold (signoff sim, extracted stage 3,
2026-12-22, the second part of ``runs/tuning/attempt_9.sp.txt``).

Attempt 9 is not in the cells all the same, because the planted fault that ties stage 2's CB
bases straight to VCB is no longer caught. With the fault the model bench reads a
model_gain_error of 0.377, 0.356, 0.446, 0.250 and 0.281 dB at tt, ss_hot, ss_cold, ff_cold
and ff_hot, all within the 0.5 dB that should fail (0.0003 dB without it at tt and ss_cold;
model bench, signoff sim, 2026-12-22), where the committed cells are recorded at 0.537 dB at
tt and 0.629 dB at ss_cold. Stage 2's boost is 2.2 pH against 3.17 pH, and the fault, which takes the
boost and the CB decoupling out together, moves the whole amplifier less. Stage 2's boost
can't simply grow, because that is what took its CB peak VCE past 3.5 V in attempt 7. The next
attempt needs the fault's own effect among its checks, or a fault that a smaller boost still
shows. The power, trim and bias benches were not run on attempt 9.

Two searches give the tuner's bound after attempt 10, both over attempt 10's space from its
values, at code 8, with the stability rows held (seed 1, population 10 a parameter, 50
iterations, ``attempt_bound_s21.txt`` and ``attempt_bound_band.txt`` under runs/tuning):

* With S21 of 17 dB and the band's rows held at tt, ss_cold, ff_cold and ff_hot, the best S21 at
  ss_hot is 12.72 dB, with no band there. Even then the band at ss_cold ends at 154.1 GHz, so
  the held rows are not all met (tt 108.9 to 162.2, ss_cold 105.4 to 154.1, ff_cold 124.5 to
  180.4 and ff_hot 111.4 to 172.0 GHz).
* With S21 at ss_hot held at 17 dB (17.06 dB), the best band leaves no band at ss_hot (peak
  at 122 GHz) nor at ff_cold (peak at 154 GHz, 45.7 dB), and ends at 149.0 GHz at tt and
  142.4 GHz at ss_cold, while ff_hot's starts at 126.1 GHz. The least K of the core in
  differential drive falls to 1.79 at ff_cold, code 15.

Both are the tuner's and were not run on the benches. The tuner reads S21 at ss_hot 0.3 to
0.4 dB above the sp bench and the upper edges 1 to 2 GHz high.

What limits the rows
  S21 at ss_hot is best at 17.21 dB (attempt 4), and 16.46 dB as committed, both with the
  schematic stage 3. With the extracted stage it was 14.34 dB with the 7-unit driver and 15.08 dB in
  attempt 7, and 13.80 dB with the 10-unit driver and attempt 9's networks, which are not in
  the cells. Attempt 4 is
  potentially unstable at ff_cold (cm bench, code 15: common-mode K -5.18 and differential K
  -7.77 near 187 GHz), because the boost that lifts ss_hot is far stronger at the fast
  corners. The tuner's stage three-ports show why. Without boost, one stage reaches 10.4 dB
  of maximum available gain at 140 GHz at ss_hot, and 27.3 dB of maximum stable gain at
  ff_cold, where it is already potentially unstable. Damping the boost of stages 1 and 2
  (drawn as 268 and 28 ohm, which the tuner then read as 236 and 23 ohm) and holding stage 3
  at 3 pH make every corner stable and cost 0.4 to 0.5 dB at ss_hot, and the wire load and the damped feed another 0.4 dB. The band is limited by how far the response's centre moves. The peak sits
  near 123 GHz at ss_hot and near 157 GHz at ff_cold, a ratio of 1.28, while the tanks move
  only about 5 % each way with the kit's capacitances. The rest comes from the devices (fT at
  1.5 mA from 236 to about 460 GHz) and from the boost's peaking. No set of values in the
  search spaces above met every corner (the least worst-corner cost was 2.8, against 0 for a
  chain that meets every row). Not yet tried is the bias for stages 1 and 2 that rises with
  temperature. The recorded 1.0 and 1.2 dB at ss_hot for 26 % and 50 % more current would
  lift S21 there past 17 dB, but they do not widen the band, so the band rows need a circuit
  whose tuning rests less on the devices than these networks do.

The tuner's deck fell behind the cells
  Once pa_bias gained BIAS3 and the output stage brought its CB-base, decoupling and emitter
  nodes out to pa_core, the tuner still wrote the old port lists and looked for boost inductors
  inside pa_stage3, so it stopped at stage 3. The deck now connects every cell by port name
  against its .subckt line and takes the bias and the output stage's wiring from pa_core, and
  a missing or extra port stops it with the cell's port list. The deck had also kept the
  damping resistors of stages 1 and 2 across the chokes, so a table that gives them would
  have counted them twice. They now leave the deck with the boost inductors, and the cascade
  adds them. At tt the resistors in the deck alone give 27.94 dB and in the cascade alone
  27.93 dB.

Inductor loss was also its DC resistance
  The first inductor model put its whole Q = 10 loss in a series resistor, so stage 2's
  338 pH feed had 29.7 ohm of DC resistance and dropped 0.30 V at 10 mA. At ss_cold and 2.3 V
  its collectors sat at 1.90 V against a VCB of 1.89 V. The model now has the winding's own
  resistance in series (8 ohm a nH, 2.7 ohm for 338 pH) and the rest of the loss in a resistor
  across a fifth of the inductance, so Q and inductance are exactly 10 and l at 140 GHz and Q
  stays between 10 and 12 from 70 to 210 GHz (tests/test_ind_q10.py runs the check in
  ngspice). With the first circuit's networks the dc bench's deck at ss_cold, with three more
  measurements, then read collectors at 2.217, 2.166 and 2.197 V for stages 1 to 3 against
  VCB 1.890 V. As committed (stage 2 feed 587 pH, stage 1 feed resistor 10 ohm) the same run
  reads 2.131, 2.146 and 2.155 V, so stages 1 and 2 keep 0.24 and 0.26 V.

A low-frequency peak once the inductors lost their false loss
  The series loss resistor had given every inductor a Q of 1.4 at 20 GHz, which hid the
  low-frequency resonances of the feeds and DC blocks. With the new model the first
  circuit's S21 peaked at 41 dB near 21 GHz (ff_hot), so the sp bench found no 3-dB band at
  any corner, and the common-mode K at ff_cold, code 15 fell to 0.33 at 26 GHz (sp and cm
  benches, schematic). The tuner therefore reads the peak over the whole 1 to 300 GHz sweep,
  as the sp bench does, and from attempt 5 on also the gain below 80 GHz.

Stage 3 boost above 3 pH at ff_cold
  Attempt 5 put 4.9 pH on stage 3's CB bases. The cm bench at ff_cold, code 15 then read a
  common-mode K of -3.43 and a differential K of -4.83 near 167 GHz, with abs(S22) above 1 at
  the core's output. With the same networks and 3 pH the figures are 7.96 and 12.5, and with
  2 pH 13.2 and 23.6. The drawn stage's CB-base bus alone adds about 3 pH, so the lumped
  boost inductor of stage 3 must go to zero once the bus is drawn, and any longer bus needs
  damping across it.

No operating point at ff_cold
  With the transistor bias block in place, the DC operating point of the whole amplifier did
  not converge at ff_cold (-40 C, 2.7 V) at codes 0, 8 and 15, nor in 7 of 20 mismatch samples
  of the trim bench at tt. Every bench that starts from the operating point (sp, cm, power,
  stress, modes and the trim bench's idle runs) therefore gave no figure there. The circuit
  has one DC solution. A 500 ns power-up from 2 % of the supply settles at IB3 node 1.817 V and
  82.8 mA, and .nodeset values taken from it give the operating point in under a second. What
  failed was ngspice's search.

  Gmin stepping starts with 1 mS from every node to ground. That holds the gates of the IB
  output devices near ground while the amplifiers that drive them can source only about
  10 uA, and each output was a bare PMOS from VCC with nothing to bound its current. The
  outputs then push the stage reference arrays far past their knee (a stage 3 reference rises
  128 K at 24 mA and 427 K at 48 mA), and the search breaks with a NaN temperature when the
  gates come back. The stage 3 reference is the part that matters. In op runs of the sp deck
  at ff_cold, turning off the self-heating of its four units made codes 4, 6 and 8 converge,
  and 25 ohm in series with IB3 alone made codes 4, 6, 7, 8, 9, 10 and 13 converge. Changes
  elsewhere only moved the failures from code to code. A 400 ohm feed to the VCB reference
  HBT, which the transient op names as the failing device, left 6 of 13 codes failing, and an
  earlier limiter built from followers lost the operating point at ss_hot and ss_cold.

  The fix is a source resistor on every finger of the replica and output devices of the three
  IB outputs, 0.84 kohm for the 10-finger replica and one rppd of 15, 14.3 or 30 times its
  width for the outputs (85 mV at code 8). The first cut of the fix had 15, 14.3 or 30 copies
  in parallel, and the runs below were made with it, except the sp, cm, stress and trim runs
  at ff_cold and the dc and bias_dc runs at tt, which were repeated with the single resistors. Equal degeneration per finger keeps the mirror ratio, and it
  takes up to 0.11 V of the 0.25 V headroom at ss_cold. It bounds what an output can push
  while its gate is low, whatever state its loop is in. With gate3 held at ground at ff_cold
  (bias block and the three stages, no networks), IB3 falls from 17.3 to 13.7 mA and the rise
  of the stage 3 reference from 153 K to 97 K. The resistor also gives each IB node a source
  resistance during the search. We have not traced the search step by step, so the case for
  the fix rests on these runs:

  - op of the sp deck at ff_cold, all 16 codes, converges at the same point as the power-up
    (code 8: IB3 node 1.8173 V, 82.75 mA), and at codes 0, 8 and 15 at the other corners
  - sp bench at all five corners, codes 0, 8 and 15
  - trim bench at ff_cold and at tt, the nominal run and 20 mismatch samples each, every
    idle run converged (iq_ma 33.6 to 39.7 mA at ff_cold and 34.0 to 40.2 mA at tt, one
    sample above 38.88 mA at each corner, which is the trim's own miss)
  - bias_dc and vcb_loop at tt, ss_cold and ff_cold, every row met, with compliance within
    0.002 % of the earlier figures and VCB start-up about 10 ns faster

Bias start-up is slow
  Started from a supply ramp, the VCB generator takes 260 to 330 ns to settle (vcb_loop bench),
  so a 40 ns idle transient from a ramp read every stage current as zero. The dc, power, stress
  and trim benches start from the DC operating point instead, with the junctions at their
  self-heated temperature, and the start-up itself is held by the row vcb_start.

Common-mode loop through the supply wiring
  With inductance in series with VCC, the common-mode currents of the output stage return
  through the shared feed and reach stages 1 and 2. With the first networks the cm bench's
  kcm_min fell below 1 from 4 pH at ff_cold, and from 20 pH the amplifier oscillated near
  38 GHz (cm and modes benches, stand-in bias). With attempt 6's networks 20 pH gave -1.99 at
  ff_cold and -18.3 at tt (code 15), with the loop between 12 and 34 GHz. The output stage now
  has its own damped feed in omn: 34 pF of cap_cmim on its feed node, damped by 4 ohm and
  8.4 pF, and 3 ohm to VCC, so its common-mode current returns there. Stage 1's feed resistor
  went from 5 to 10 ohm to keep the rest of the ripple out. Stage 2's stays at 5 ohm for its
  CB headroom, which also read better (10 ohm there gave 1.67 at ff_cold, code 15, and 5 ohm
  2.81). As committed, with 20 pH of supply wiring the cm bench reads (schematic, signoff sim,
  2026-12-21):

  ======== ============== ===============
  Corner   kcm_min code 0 kcm_min code 15
  ======== ============== ===============
  tt       29.6           20.1
  ss_hot   118            88.9
  ss_cold  41.1           31.0
  ff_cold  5.39           2.79
  ff_hot   19.9           11.4
  ======== ============== ===============

  and deltacm_max stays at or below 0.982. Without wiring the least kcm_min is 11.1 (ff_cold,
  code 15). At ff_cold, code 15, kcm_min is 2.77, 2.79, 3.58, 1.37 and 0.95 for 10, 20,
  100, 500 and 700 pH of supply wiring. A sweep made before the balun and wire-load changes of
  the next section, which moved these figures by less than 0.03, gave 6.99, 4.13, 3.02, 3.30,
  3.58, 2.90 and 2.30 for 2, 5, 30, 50, 150, 200 and 300 pH and 0.74 for 1 nH, and ground
  wiring acted alike (3.30, 3.60 and 3.58 for 50, 100 and 150 pH, 3.25 for 150 pH of ground
  with 20 pH of supply). The macro therefore tolerates 500 pH of supply and ground inductance
  in all, and the other corners were not swept.

Natural modes at ff_cold
  The modes bench at ff_cold with attempt 6 and the damped feed read a least damping of 0.0081
  (code 0) and 0.0091 (code 15), both from the common-mode kick at the stage-3 collectors,
  which rang near 1.1 THz. The node where the stage-3 wire meets the output network's feed and
  series arm had no capacitance, so three small inductors rang with almost none. It now carries
  3 fF of estimated wire load, which costs 0.25 dB at ss_hot. The common-mode kick at the
  input also rang near 43 GHz with 0.0237 at code 15, so the balun's centre tap now goes to
  ground through 25 ohm, which only common-mode current sees. The second run read 0.0337 at
  code 0 (stage 3 input, differential, 55.7 GHz) and 0.0393 at code 15 (stage 2 output,
  differential, 44.7 GHz), and the input kick 0.076 and 0.068 (schematic, signoff sim,
  2026-12-21, 15 CPU-minutes a run of both codes).

Stress run length
  At full drive the whole amplifier takes about 190 s of CPU for each nanosecond of transient
  with the extracted stage 3 (trap, reltol 1e-4), because the step falls to about 0.14 ps. The
  stress bench ramps 0 dBm in over 0.3 ns from 0.5 ns on and reads the peaks from 1.2 to 2 ns,
  about 6 minutes of CPU a run. Gear, which the bench used before, read the swing low, as in the
  power bench. The peaks reach their first level within a few periods, but an 8 ns run at
  ff_cold (trap, trtol 60, extracted stage 3, commit a5b1af6's circuit) shows stage 2's CB peak
  still creeping up with its junctions, from 3.32 V in the window that ends at 2 ns to 3.36 V
  at 4 ns and 3.41 V at 8 ns, while stage 2's CE junction had risen 13 to 17 K and was still
  rising. The bench's figure is therefore the peak after 1.2 ns of full drive, and the settled
  peak comes from the long stress run outside CI (make stress-long, runs/stress_long.txt),
  which holds the drive for 30 ns at ff_cold.

Power sweep refused at tt
  With the transistor bias the first CI run of the power bench printed no figures at tt, so
  gain_typical_tran had no value. The sweep started at -40 dBm, only 21.9 dB below the input
  1-dB point of -18.1 dBm, and the measurement refuses a small-signal level less than 25 dB
  below it. The gain with the transistor bias is 3 dB above the stand-in's, which moved the
  1-dB point down. The lowest level is now -45 dBm. Because it leaves the bias where it was,
  it is held 5 ns instead of 15 ns. The signoff sim run of the power bench at tt then took
  36 minutes (the 0 dBm-class levels step at about 0.2 ps and take close to a minute of CPU a
  nanosecond), so the sweep keeps four levels, with the gain interpolated linearly in input
  power between them (Measurements, section Power sweep). With the levels at -45, -19, -13 and
  -7 dBm the run at tt reads 25.7 dB of small-signal gain and 0.16 dB of gain change at 5 dBm
  output (signoff sim, schematic, 47 minutes on a shared machine).

Hold length of the power sweep
  Each level of the power bench is held 15 ns. The 25 ns hold comparison (a script of that time,
  since removed) reran the sweep with 25 ns holds and reads the gain at 5 dBm output
  after 15 and after 25 ns of every level. At ff_hot the two agree within 0.018 dB (26.962 and
  26.944 dB), and at ss_cold within 0.003 dB (22.937 and 22.940 dB), so 15 ns holds are long
  enough. The ff_hot run was made before the IB output resistors went in, the ss_cold run with
  them. The bench now reads its levels from a fit over a 6.5 ns hold instead (section Power
  bench settling), which was checked against the 15 ns records of a CI rehearsal, so the
  comparison script and its record were removed with the 15 ns hold.

Replica tracking under mismatch
  With every mismatch sample converging, the trim bench showed the replica slice tracking the
  output stage less well than the trim budget needs. Sample 1 read 40.2 mA after trim at tt
  and 40.4 mA at ff_cold, where its replica current was 12 % low against the output stage.
  The replica had 3 + 3 units against 24 in the output stage, and the kit gives every unit a
  10 % area spread. The base feeds ballast that spread far less than Ic R / (beta VT)
  suggests, for two reasons that a sensitivity sweep showed (one unit's area moved by 10 % in
  a DC run of stage 3 with pa_bias, for each corner). A unit's own emitter resistance divides
  its transconductance, and at 1.5 mA, two thirds of the card's high-injection knee, beta
  falls with current density, so even a pure current feed leaves about a third of the area
  error. Beta also runs from about 185 at ss_hot to 1900 at ff_cold, so a feed that drops
  0.25 V at ss_hot drops 20 mV at ff_cold and ballasts almost nothing there. The old feeds gave
  4.6 % of tracking (one sigma) at ff_cold from area alone.

  The replica is now 16 + 16 units, so its own spread counts as 1/16 against the output's
  1/24. Every feed is a chain of identical 1 um x 5 um rppd segments, so the feeds scale
  exactly by current, and together they are 1.15 times stronger than the old feeds. With
  6.5 um segments (1.5 times, as much as the IB3 output's headroom allows at ss_hot with the
  helper under it, IB3 node at 2.03 V in the dc bench at ss_hot) the sweep predicted 1.6 % of
  tracking at tt, 1.3 to 1.5 % at the slow corners, 2.1 % at ff_cold and 1.9 % at ff_hot,
  where beta is highest, before the DAC's quantisation. But the idle transient's operating
  point failed in both ff_cold mismatch samples, naming the helper, and with 5 um segments it
  converged in the same sample (4 um and 3 um also did). The 5 um feeds track somewhat worse
  than those predictions, and the 1.6 % that the trim budget asks for at the worst outer
  corner is not met at the fast corners (section Stage 3 replica and trim of the pa_bias
  document has the samples).

  A stronger feed needs a driver for the bias node that does not stack under the IB3 output.
  We tried a PMOS driven by a small amplifier in pa_bias that held IB3 at VCB, with a 300 ohm
  rppd from IB3 to VCB and a 3 pF Miller capacitor. With 20 um segments (about 1 V of drop at
  ss_hot) the sweep predicted 1.2 % at tt and 1.5 % at ff_cold, and 19 of 20 mismatch samples
  at tt read 34.9 to 36.8 mA after trim, with IREP / Iq spread by 1.36 % (one sigma) (trim
  bench, signoff sim, tt, schematic). With 18 um segments the loop bench gave 51 to 99 degrees
  of margin on every loop at every corner, codes 0 and 15. But the tester's operating points
  failed under mismatch: one code in one of 20 samples, then two or three codes a sample once
  the feed segments were 18 um long, and a settled transient could not stand in because its
  own operating point failed too. A 120-finger driver made it worse (the loop bench's operating
  point at ff_hot ran past 10 minutes). The PMOS drive is the next step once its operating
  point converges, and it needs no change to the drawn stage, only longer segments.

  Attempt 4 ballasted the emitters, which does not depend on beta. Every two CE units got one
  rppd segment of 8 um x 0.5 um (25 ohm, 75 mV at 3 mA): twelve from a node that both emitter
  plates share, so that only common mode flows through them, eight under the replica and one
  under the reference pair, so the three groups stayed scaled exactly by current. The feed
  segments went from 5 um to 4 um to pay for the drop at the IB3 output, and 5 kohm went into
  the helper's base (below). The tracking sweep (``sweeps/tracking.toml``, 20 samples a
  corner, code 8, schematic, 2026-12-21) gave these sigmas of IREP / Iq, with the highest IB3
  node over the samples:

  ========= ================== ================= ================
  Corner    committed circuit  attempt 4         attempt 4 IB3
  ========= ================== ================= ================
  tt        1.65 %             1.38 %            1.90 V
  ss_hot    1.33 %             1.35 %            2.03 V
  ss_cold   1.70 %             1.41 %            2.05 V
  ff_cold   2.17 %             1.30 % (18 of 20) 1.91 V
  ff_hot    1.73 %             1.39 %            1.71 V
  ========= ================== ================= ================

  The drawn stage passed DRC and LVS at the same area, and S21 moved by 0.12 dB at most (sp
  bench, extracted stage 3, code 8, five corners). But the common mode became unstable. The cm
  bench gave a least K of -16.6 at tt, -1.39 at ss_cold, -38.7 at ff_cold and -13.2 at ff_hot
  (code 8, extracted, no supply wiring), where the committed circuit has 61, 86, 12.9 and 43
  in the same run. The CB decoupling capacitors sit on the emitter plates, so the ballast's
  common-mode impedance is in series with the CB bases' AC ground. A 5 pF bypass across the
  shared ballast did not help (schematic, least K -22.5 at tt and -26.5 at ff_cold). With less
  ballast, ff_cold stays stable only up to about 20 mV (schematic, code 8, no wiring, drops at
  typical sheet resistance: least K 5.9 at 19 mV, 0.09 at 25 mV, -7.3 at 30 mV), and 19 mV
  with the 4 um feeds tracks at 2.15 % there (18 of 20 samples). Returning the CB decoupling
  to ground kept the common mode stable with the full 75 mV (least K 64 at tt and 15 at
  ff_cold, schematic), but it moved S21 by up to 0.6 dB (ff_cold) and shifted the band. With
  its own 0.88 pH return to ground, as the emitter bus had, the least K was 67 at tt and 16 at
  ff_cold, and 9.8 and 3.9 with the supply wiring, while S21 moved by -0.19 dB (ss_hot) to
  +0.89 dB (ff_cold) against the committed schematic (sp and cm benches, code 8, schematic
  stage 3). Either way the chain would need retuning and the emitter plates redrawing. That is
  the next step for the emitter ballast. The committed circuit is the one of attempt 2.

  The sweep's operating point also failed in 2 to 7 of the 20 ff_cold samples in the variants of
  attempt 4 (and in one tt sample), each time ending at stage 3's helper. The failing samples
  changed with every change to the netlist. A 5 kohm resistor in the helper's base or 50 ohm
  in its emitter rescued the failing samples of one netlist but not those of the next.

Stage 3 helper beyond BVceo
  Every stage has a beta helper, a follower with its collector on the supply, its base on the
  IB node and its emitter on the stage's bias node, so that the reference and CE base currents
  stay out of IB (xqhelp in both pa_cascode cells, xqhelp3 in pa_bias for stage 3). The IB
  node is a PMOS output, so the helper's base sees a high impedance and the open-base limit
  applies: the process's BVceo is 1.4 V at least, and the npn13G2 card allows 1.6 V. All three
  helpers were npn13G2 units and sat at 1.55 to 1.82 V at 2.7 V. In a mismatch sample at
  ff_cold stage 3's helper carried 201 uA with its base current reversed by avalanche
  (-138 nA), and every failed operating point of tracking attempt 4 ended on it.

  Two earlier remedies for stage 3 failed. A collector resistor that takes the helper below
  1.6 V at ff_cold drops about 0.6 V at ss_hot, where the helper carries about 0.5 mA with its
  base near 2 V on a 2.3 V supply, and brings it close to saturation (a 1.1 kohm one also lost
  the operating point in all 20 ff_hot samples of attempt 4). With the collector on VCB, about
  0.85 V of VCE at ff_cold, the bias_dc bench lost its operating point at ff_cold at codes 0
  and 8 (signoff sim, 2026-12-21).

  All three helpers are now the kit's high-voltage HBT, npn13G2v with Nx = 1 and a 0.12 x
  2.5 um emitter, whose card allows 2.2 V of VCE. The helpers' VCE is set by the bias node
  below them, so it does not move with the device. What moves is the helper's VBE. A
  one-device ngspice run of both cards (forced emitter current, base at 1.9 V, not kept in the
  project) gives npn13G2v 25 to 41 mV less VBE than npn13G2 at 150 uA and 500 uA, and a beta
  within 15 % of it at 0.2 to 0.4 V of collector-base voltage (235 against 258 at 500 uA,
  0.3 V, wcs, 105 C). At 0.8 V of collector-base voltage the npn13G2's base current
  reverses by avalanche at bcs and -40 C, and the npn13G2v's does not. The IB3 node therefore
  sits lower by the VBE difference, which leaves the IB3 output more headroom.

  The dc bench prints each helper's VCE and the IB3 node at idle, and the stress bench prints
  each helper's VCE under full drive at 2.7 V at every corner, where the row helper_vce holds
  the largest to 2.2 V. The figures below are from the dc bench at
  2.7 V, idle, code 8 (signoff sim, schematic with the extracted stage 3, 2026-12-22), with
  npn13G2 helpers before the change and npn13G2v after it. The IB3 node is at the corner's
  own supply.

  ======== =============== =============== =============== ==================
  Corner   helper 1 VCE    helper 2 VCE    helper 3 VCE    IB3 node
           before, after   before, after   before, after   before, after
  ======== =============== =============== =============== ==================
  tt       1.719, 1.719 V  1.727, 1.727 V  1.705, 1.705 V  1.815, 1.785 V
  ss_hot   1.590, 1.591 V  1.611, 1.611 V  1.548, 1.548 V  1.939, 1.899 V
  ss_cold  1.649, 1.649 V  1.658, 1.658 V  1.635, 1.635 V  1.950, 1.920 V
  ff_cold  1.746, 1.746 V  1.750, 1.750 V  1.742, 1.742 V  1.821, 1.795 V
  ff_hot   1.814, 1.814 V  1.821, 1.821 V  1.804, 1.804 V  1.631, 1.599 V
  ======== =============== =============== =============== ==================

  A copy of the stress bench that also saved the helpers' nodes read their peak under 0 dBm
  drive within 5 mV of these idle figures at tt, ss_cold, ff_cold and ff_hot (1.729, 1.660,
  1.753 and 1.825 V for helper 2 after the change). It gave nothing at ss_hot then (section
  Stress operating point at ss_hot), so the row first read the dc bench with five runs of its
  own at 2.7 V. Since the common-mode changes the stress bench converges at every corner, and
  the row reads it there, which saves those runs (1.612 V at ss_hot and 1.822 V at ff_hot
  under drive, signoff sim, 2026-12-22). The benches' stand-in helpers (bias_dc, vcb_loop, ib_loop and
  stage3_dc) were changed to npn13G2v with the cells, and the stage3_dc bench now starts from
  its operating point, because with that helper the ramp's first timepoint failed at tt and
  ff_cold. Every bias_dc row stays met at every
  corner at codes 0 and 15, and no compliance figure moved by more than 0.015 % (the largest
  is 0.055 % for IB1 at ss_hot, code 0, before and after).

Stress operating point at ss_hot
  On the circuit of commit c5d52f4, the stress bench's operating point fails at ss_hot and
  2.7 V with the old helpers and with the new ones alike, so vce_cb_peak and vce_ce_peak give
  no figure there (signoff sim, schematic with the extracted stage 3, 2026-12-22). ngspice
  meets a NaN junction temperature, dynamic and true gmin stepping and source stepping fail,
  and the transient start stops with too small a timestep at stage 3's helper. The dc bench has the same DC circuit and converges at the same corner and supply by
  dynamic gmin stepping. Short copies of the stress bench (0.05 ns, signoff sim, ss_hot,
  2.7 V) with gear instead of trap, or with a grounded source in place of the behavioural RF
  source, failed in the same way, and one with the self-heating of stage 3's helper switched
  off (selft = 0) converged by dynamic gmin stepping. The search therefore breaks on that
  helper's thermal node, as it did in the tracking samples (section Replica tracking under
  mismatch), and passes or fails with small changes to the netlist. The helper dissipates
  about 1 mW, so the cell keeps its self-heating. On the circuit with the common-mode changes
  of section Common mode and the ground pin the same bench converges at ss_hot (vce_cb_peak
  2.425 V, vce_ce_peak 1.208 V, signoff sim, 2026-12-22), but the start still rests on the
  search, and a start that does not (a .nodeset from a converged run, or a ramp) would make it
  safe.

Loop gain read across an inner loop
  The first cut of the loop bench broke each regulated mirror at its amplifier's replica-side
  input. The loop gain then read -180 degrees at 1 kHz, although the mirrors are stable: the
  path from the output device through the IB node back to the other input is a positive inner
  loop, which that cut leaves closed. The bench now cuts between each amplifier's output and
  the PMOS gates, where both paths run through the cut.

Loop bench operating point at ff_cold
  At ff_cold the loop bench's operating point failed with the stages themselves as loads, and
  with stand-ins without self-heating it still failed with the PMOS base drive in place.
  ngspice then falls back to a transient from rest with every source at its time-zero value,
  which for the ramped sources is 2 %, and the AC analysis ran about a dead circuit (VCB at
  0 V). The bench now flattens every ramp at its final value after the settling transient,
  and checks the operating point against it.

Tester operating point under mismatch
  In a 20-sample trim run at tt with the PMOS base drive, sample 17's operating point at code
  14 did not converge, and the whole sample gave no figure. A code whose operating point fails
  is now read from a settled 30 ns transient, which must agree within 0.02 % over its last
  4 ns, and only the errors of that one failed operating point are let through in the
  tester's log. The transient starts from an operating point of its own, so it helps only
  where that one converges. With the PMOS drive it often did not, and the sample still fails.

Compliance run stalled at ss_hot
  After the IB source resistors went in, the bias_dc bench's compliance transient stopped at
  0.2 ns at ss_hot with a too-small timestep in the bench's stage 3 beta helper. The run started
  with uic from 2 % supplies, where the cold HBTs carry almost no current and their
  self-heating stalls the step control. The compliance transient now starts from the operating
  point at those supplies, and every bias_dc row is met again at all five corners (signoff sim).
  The block's own start-up is still held by vcb_start, whose transient starts from a ramp.

Power sweep at ff_cold
  At ff_cold the whole amplifier has 35.8 dB of gain at 140 GHz, so the -45 dBm level would
  need an OP1dB above 14.8 dBm to sit 25 dB below the input 1-dB point. The power bench
  therefore gives no figures there, and its run took more than 70 minutes of CPU (signoff sim,
  stopped). The bench's limit is 75 minutes, which the run at tt (47 minutes on a shared
  machine) stays inside. The cure is in the design, not the bench: the 20 dB of gain spread
  between ss_hot and ff_cold (Tuning the chain) has to come down.

Power sweep at ss_hot and ss_cold
  The CI rehearsal of the four-level sweep gave figures at tt and ff_hot only. At ss_hot the
  -45 dBm level read 10.96 dB of gain against 15.1 dB of S21, so no later level fell 1 dB below
  it and the sweep was refused. The stage 1 signal is then well under a millivolt, close to
  the Newton tolerance of nodes near 2 V at reltol = 1e-4, which is the failure already met
  at -40 dBm with reltol = 1e-3. At ss_cold the supply current still moved by 0.207 % over the
  last window of the -7 dBm level, against 0.2 % allowed. The small-signal level needs a
  tighter tolerance or a larger signal at the low-gain corners, and the top level a longer
  hold at ss_cold. Both stand open with gain_change_5dbm.

Tuning against the extracted stage
  The chain was tuned with the schematic stage 3, and the drawn stage's parasitic capacitance
  moves the whole response down. With the extracted stage the peak of S21 sits at 118 GHz
  instead of 134 GHz at ss_hot and at 137 GHz instead of 150 GHz at tt, and S21 at 140 GHz is
  14.34 dB against 17.35 dB at ss_hot and 28.33 dB against 28.52 dB at tt (sp bench, signoff
  sim, code 8, the circuit of commit a5b1af6, 2026-12-21). The tuner characterised the
  schematic stage, so its search could not see this. It now takes the extracted netlist
  (``--stage3``), and attempt 7 was tuned that way (above).

Layout
------

The output stage pa_stage3 is the one drawn block. ``layout/draw_stage3.py`` places the kit's
npn13G2 cell from sg13g2_pr.gds (6.7 x 7.11 um, Nx = 1) and the kit's rppd and cap_cmim
PCells, and draws the wiring as plain boxes. ``make gds`` writes build/gds/pa_stage3.gds and
``make layout-plot`` renders doc/pa_stage3_layout.png from it. The script also prints the
lengths and inductances of the wiring that capacitance-only extraction leaves out.

.. image:: pa_stage3_layout.png

Each half of the output array is six columns of four rows: CE, CB, CB and CE from the bottom.
The two CB rows are mirror images, so their bases meet in one band in the middle of the half,
and the CB-base bus spans six columns (33.5 um between the outer taps) instead of twelve.
Every CE collector reaches the CB emitter lines through its own Metal2 strap. The CB outputs
sit between the CE and CB rows on Metal1 and Metal3 and are collected by a TopMetal1 bar on
the inner edge of the half, which runs up to the top edge as the output port. The two input
lines are collected by a TopMetal1 bar on the outer edge, which is the input port. The n half
is the p half mirrored about the centre line.

The CB decoupling capacitor of each half (cap_cmim, 36 x 25 um, the same 1.35 pF as the
30 x 30 um one it replaces) is drawn over its half. Its Metal5 bottom plate is also the
emitter plate: the two emitter lines of the half are fed from it at their middle. Its top
plate is the decoupling node (cbdp, cbdn), and the CB-base band is labelled under its middle
(cbbp, cbbn). The boost inductor sits between those two ports in pa_core, so these two ports
lie inside the block and have no wire of their own.

The current density of the wiring is not checked yet. At the output bar each output line
carries 9 mA on 0.7 um of Metal1 and 1.1 um of Metal3, and each collector strap 1.5 mA on
1.4 um of Metal2.

The replica and reference units sit in a row of their own under the middle of the array,
each unit a CE under a CB as in the array: a dummy, one reference slice, the sixteen replica
slices, the second reference slice and a dummy, symmetric about the centre line. Each
replica collector reaches the IREP line through its own via array. The feed strings, the
bias pull-down and the IB and bias capacitors are under the row. Every feed segment has room
to grow to 20 um. Two substrate-tie strips on Metal1 carry the ground.

The level above adds the printed inductances at 0.5 pH/um. A bus fed at one point counts
each segment by the square of the share of the current that it carries, so a bus fed at its
middle and tapped evenly comes to about a twelfth of its end-to-end inductance
(mudflat_pa/wiring.py). Where two rows share a port wire, each branch carries half the
current. These are the figures that the script printed for the drawn geometry:

====================== =========== ======== ========================================
Wire or bus            Length, um  L, pH    Where pa_core adds it
====================== =========== ======== ========================================
input wire             25.2        3.16     xw3ip, xw3in (7.01 pH with the lines)
input lines            38.6        3.85
output wire            19.4        6.18     xw3op, xw3on (10.01 pH with the lines)
output lines           38.6        3.83
CB-base bus            33.5        1.77     xw3bp, xw3bn; boost inductor 2 - 1.77 pH
emitter bus            33.5        0.88     xw3ep, xw3en, from each emitter plate to ground
====================== =========== ======== ========================================

The wire lengths are per half. The input wire is two branches of 12.6 um, the output wire a
trunk of 10.0 um and 9.4 um more to the lower output line. The emitter plate's own inductance
is not counted, because it is 37 um wide.

The block is 134.0 x 72.2 um (9675 um2), set by the width of the replica row. It passes the
kit's DRC deck with no violation and matches its schematic (113 devices and 16 ports), both
from ``signoff run signoff/pa_stage3.toml`` on 2026-12-21, which also runs the stage's own DC
bench (mirror_ratio, 11.97 at tt on the extracted netlist) and the planted layout fault. With
one replica collector via left out, lvs finds the open collector.

The extraction (``signoff extract``, capacitance only) puts these loads on the RF nets of each
half, against the estimated wire loads that the schematic carried before:

=========== =============== ==============
Net         Extracted, fF   Estimate, fF
=========== =============== ==============
inp, inn    32.7            12
outp, outn  27.0            18
midp, midn  44.7            18
cbbp, cbbn  44.1            12
=========== =============== ==============

The larger loads detune the networks, the output's most. With 33 fF more on each output of
the schematic, S21 at 140 GHz falls by about 8 dB, and with the same on each input by about
1 dB (sp bench, tt, code 8, schematic with the drawn wiring inductance).

On the whole amplifier at tt (sp bench, 2026-12-21), S21 at 140 GHz is 23.6 dB at code 8 with
the extracted stage (21.6 and 24.8 dB at codes 0 and 15), against 29.7 dB with the schematic
and the same wiring inductance in pa_core, and 26.5 dB on the first whole circuit without it
(README, Results). The extracted response peaks at 108 GHz (27.6 dB), the schematic one with
the wiring at 160 GHz (33.2 dB), so neither has a 3-dB band around 140 GHz. Least K over codes
0, 8 and 15 is 169 and the greatest abs(Delta) 0.84. At code 8 the extracted stage gives
11.8 dB at ss_hot and 33.3 dB at ff_cold, where the least K is 4.3. These figures predate the
tuned chain of attempt 6. With it, stage 3's boost had to come back to 2 pH in all (below).

Signal lines on Metal4 under the plate
  The first drawing doubled every line of the array on Metal3 and Metal4. Metal4 lies 0.5 um
  under the emitter plate, so the outputs carried 61 fF and the inputs 52 fF, and S21 at
  140 GHz fell to 16.5 dB (sp bench, tt, code 8, extracted). The inputs and outputs now stay
  on Metal1 and Metal3, the output's Metal3 stops short of the collector straps that cross it,
  and only the CB-base band keeps Metal4. S21 rose to 22.7 dB. With the output lines' Metal1
  narrowed to 0.7 um and the CB emitter lines between the units to 0.3 um, the outputs carry
  27 fF and S21 is 23.6 dB.

Port labels on the wrong half
  The first port labels of the input and output bars took the mirrored position, so inp sat on
  the n half. lvs found the devices wired differently and named the swapped nets.

Bias shorted to ground through a plate
  The Metal5 landing of the bias capacitor's top-plate connection overlapped the capacitor's
  own bottom plate, and lvs reported bias and gnd shorted (the substrate's net). The landing
  now sits beside the plate.

Stage 3 boost with the drawn bus
  With the chain of attempt 6 (3 pH of stage-3 boost, tuned on the schematic) and the
  extracted stage, whose CB-base bus carries 44 fF against the 12 fF estimated, the least K at
  ff_cold fell to -12.6 at code 8 (sp bench, signoff sim, 2026-12-21). With 1.77 pH of drawn
  bus and 0.6 pH of lumped inductor it was still -0.57. With the lumped inductor at 0.23 pH
  (2 pH in all, the first circuit's value) the least K is 11.8 and 5.2 at codes 0 and 15 at
  ff_cold and the least common-mode K 6.2 and 2.1, while S21 at ss_hot falls only by about
  0.3 dB against 3 pH. We keep 2 pH.

Ring of the lumped wires near 1 THz
  In the CI rehearsal of commit 908094c, modes_damping fell to 0.0093 (ss_cold, code 15) and
  missed its limit at every corner but ff_cold at code 15. The worst kicks were at stage 3's
  ports, ringing at 205 to 230 GHz in common mode at the input and at 430 to 860 GHz at the
  output. Each printed wire of stage 3 is one lumped inductor (7 pH in, 10 pH out) between two
  small capacitances, the extracted port on one side and 3 fF of wire load on the other, which
  rings where a drawn line, whose capacitance is spread along it, does not. A shunt resistor of
  about 50 ohm across each wire damps it: the modes bench then reads 0.038 at tt and 0.039 at
  ss_cold, both at code 0 (signoff sim, extracted stage 3). It costs 1.2 dB of S21 at tt and
  0.9 dB at ss_hot, because at 140 GHz the resistor takes a little of the wire's current.

Stage 3's CB bases in the stress bench
  The stress bench read the common-base base of stage 3 at xstage3.cbbp, an inner node of the
  schematic. In the extracted netlist it is a port of the stage, so the node is s3bp in
  pa_core, and vce_cb_peak and vce_ce_peak gave no value at any corner in the CI rehearsal.
  The bench now reads s3bp and s3bn.

Tester operating point at ff_cold
  In the CI rehearsal the tester's operating point at code 0 failed on the nominal part at
  ff_cold and on sample 2 there, and at code 7 on sample 18 at tt, with gmin and source stepping
  failing and a singular matrix in stage 3's feed nets. The fallback transient started from the
  same failing operating point. A longer iteration limit, a smaller gmin, tighter tolerances and
  1e12 ohm shunts (rshunt) all left code 0 at ff_cold failing. The fallback now starts from 5 %
  of the supply with uic, ramps it over 50 ns, and reads IREP between 580 and 600 ns, because
  VCB takes up to 330 ns to start. Code 0 at ff_cold then reads 19.105 mA, within 0.01 % of the
  window before.

Stage 1's CB peak VCE at ff_cold
  With the inductor model's lower DC resistance, stage 1's collectors sit higher, and the
  stress bench read 3.54 V of peak VCE on stage 1's CB devices at ff_cold and 2.7 V, just after
  the 0 dBm drive turns on (signoff sim, extracted stage 3, commit be93187), above the 3.5 V
  limit. Stage 1's supply resistor in ismn1 went from about 10 to about 15 ohm. The bench then
  reads 3.23 V on stage 1 and 3.37 V at most over the stages at ff_cold, and the dc bench 0.14 V
  of CB headroom for stage 1 at ss_cold (0.24 V before). About 20 ohm read 3.33 V with only
  0.08 V of headroom.

Stage 2's CB bases in the stress bench
  Once pa_cascode7 brought its CB bases out as ports for the model fault, the stress bench's
  probes of xstage2.cbbp and xstage2.cbbn named nodes that no longer exist, and vce_cb_peak and
  vce_ce_peak gave no value at any corner in the CI rehearsal of commit dde1109. The bench now
  reads the nets s2bp and s2bn of pa_core, as it reads s3bp and s3bn for stage 3.

Thermal nodes of the output units in the extracted netlist
  The extracted netlist renumbers devices that are parallel units (only a unique device keeps
  its name), so the dc, stress and power benches' probes of xstage3.xcbp1.t and the like found
  no vector. The power bench now judges its thermal settling on stage 2's units, which run at
  the same current density and nearly the same VCE, the stress bench prints the largest rise of
  stages 1 and 2, and the dc bench no longer prints junction rises. The settled rise of stage 3
  and the replica comes from the junction run (make junction), which uses the schematic stage.

Trim bench time
  The idle transients of the trim bench now run 10 ns instead of 30 ns. They start from the
  operating point, which already holds the junctions at their DC temperatures, and the check
  that the last two 2 ns windows agree within 0.2 % is unchanged. The nominal part at tt then
  takes 53 s instead of about 75 s (signoff sim, extracted stage 3, 2026-12-21). At ff_cold the
  nominal part takes 509 s, because the tester's operating point fails at two codes (0 and 3),
  each failure costing about 2.5 minutes of gmin and source stepping before the settled
  transient reads it in about 75 s. A DC sweep of one pin from a code that converged reads a
  failed code in a few seconds (code 0 from code 1 and code 3 from code 2 at ff_cold, 8 s and
  4 s), so the bench now reads failed codes that way and keeps the transient for a code with no
  converged neighbour. A sweep that walked every code in turn, with the pins driven from one
  swept source, took about 4 s a point and stopped before its last code, and sweeps from code 8
  for every code took 86 s at tt against 35 s for the operating points, so the tester still
  tries its operating points first. The failed attempts still cost about 2.5 minutes each.

  Those 2.5 minutes were not the stepping. With gmin and source stepping both switched off a
  failing code still took 144 s, and with ngspice's transient operating point (optran) switched
  off by a zero step it took 16 s (code 0 at ff_cold, nominal part, tester deck alone). The
  transient fallback ran to "timestep too small" on every failed code. The tester now switches
  it off, since a failed code is read by the sweep anyway. The nominal part at ff_cold then
  took 113 s instead of 509 s, with the same readings and iq_ma = 35.9916 mA as before, and the
  two mismatch samples there 80 s and 151 s (signoff sim, extracted stage 3, code 8,
  2026-12-21).

  A part that trims to code 8 now reads its trimmed idle current from the code-8 run that it
  already made for the untrimmed figure, which saves one idle transient (4 to 10 s) a part.
  Starting each code's operating point from the last one's solution does not help. An ``op``
  after ``alter`` of the code pins took 436 iterations against 438 for the first, and a DC
  sweep of one source that drives all four pins took about 790 a code, against about 550 for
  each fresh operating point with gmin stepping (tester deck at tt, nominal part, 2026-12-22).

Power bench step control
  The power bench's steps are not set by its 0.7 ps largest step. A 3.6 ns cut of its deck at
  tt (1.2 ns of the small level, 2.2 ns of the driven level aimed at 6.5 dBm, extracted stage 3
  from the CI rehearsal of commit 1a14312, decks made by hand and not kept) took 7631 steps and
  1714 rejected ones in 124 s of CPU with trtol = 20, and the same with itl4 = 40. With
  trtol = 200 it took 5163 steps in 77 s, but read the driven level's gain 0.35 dB low and its
  phase 24 degrees off over the last 0.5 ns, so the bench keeps trtol = 20.

Modes bench over the CPU budget
  In the CI rehearsal of commit 908094c the modes bench took 12.5 minutes a run, 125 of the
  sign-off's CPU-minutes for its ten runs. Its twelve kicks came 1.5 ns apart, so each run was
  18.5 ns long at 0.25 ps steps. A 3.5 ns cut of the run at tt took 14044 steps and about
  100 s of CPU with the extracted stage 3 and with its schematic alike, so the cost was the
  record's length and not the extraction. One kick now reaches all six interfaces at once, and
  the run is 1.5 ns long, about one minute of CPU (signoff sim at tt, ff_cold and ss_hot,
  2026-12-21).

A knee in a mixed tail
  With one kick everywhere, the differential response at the stage 3 collectors holds its own
  fast mode near 165 GHz about 70 dB above the chain's slow mode near 40 GHz. With the floor
  80 dB under the peak, the fit ended at the knee between the two and read a damping of -0.006
  at tt, code 0, a growing mode that no other response showed. Two slow modes beat there at
  about 13 GHz and ripple the tail by about 8 dB from one window to the next, so a short fit
  near the knee is unreliable: the same record read 0.033 to 0.048 with floors of 90 to
  120 dB. The floor is now 120 dB under the peak. The least damping then reads 0.045 at tt and
  0.040 at ff_cold (code 0) and 0.048 at ss_hot (code 15), near 39 GHz at the stage 2 collectors
  or the stage 3 ports, against 0.038 and 0.043 from the twelve kicks at tt and ff_cold
  (signoff sim, extracted stage 3, the circuit of commit be93187 for the twelve kicks). A
  quadratic taken out of each window instead of a line would have removed the drift that the
  deeper floor lets through, but it read the 40 GHz mode at 52 to 57 GHz and less damped, so
  the line stays.

Corner crossings
----------------

The five corners move the transistors, resistors and capacitors together. ``make crossings``
runs each block's shortest benches (sp, cm and dc for the amplifier, bias_dc, vcb_loop and
ib_loop for pa_bias) once at four crossings that the specification's ranges allow: slow and
cold at 2.7 V (ss_cold_hi), fast and hot at 2.3 V (ff_hot_lo), slow HBTs with fast resistors
and capacitors at 2.3 V and 105 C (hbt_slow_rc_fast), and fast HBTs with slow resistors and
capacitors at 2.7 V and -40 C (hbt_fast_rc_slow). The run is recorded in
``runs/crossings.txt`` (extracted stage 3, the circuit of this release, codes 0, 8 and 15 as
the rows ask).

- ss_cold_hi and ff_hot_lo hold every row that the five corners hold. S21 at 140 GHz is 26.2
  and 29.2 dB (code 8), and the band ends at 147.2 GHz at ss_cold_hi, as at ss_cold.
- hbt_slow_rc_fast is the gain floor. S21 is 12.38 dB at code 8 (10.62 dB at code 0), below
  ss_hot's 14.23 dB, and there is no 3-dB band around 140 GHz, because fast capacitors raise
  the tanks less than slow HBTs lower the gain. Every bias row holds there.
- hbt_fast_rc_slow has 40.3 dB of S21 at code 8 and the band starts at 137.5 GHz, as at
  ff_cold, with K above 20. With npn13G2 helpers the operating points of the dc and vcb_loop
  benches failed there (gmin and source stepping fail, and the transient start names stage
  3's beta helper), so pdc and the VCB rows gave no figure. With the npn13G2v helpers
  (section Stage 3 helper beyond BVceo) the dc, vcb_loop, bias_dc, cm and ib_loop benches
  meet every row there, the cm bench with 20 and 100 pH of ground wiring included (least
  common-mode K 1.05 at code 15 with 20 pH). The sp bench's operating point now fails at
  code 0 instead, where gmin stepping, source stepping and the transient start all stop at
  stage 3's helper (xqhelp3), so the trim-end rows give no figure there.

The record is that of ``make crossings`` on commit 51bec57 (extracted stage 3, 2026-12-22).

The gain and band misses stand in signoff/pending. A row of the project's own
configuration cannot reach the passives-against-transistors crossings without a new corner,
which every row would run, so they are not kept as rows.

Power sweep and its integration
-------------------------------

Power sweep read low with gear integration
  The power bench's small-signal level read 0.9 dB under S21 at tt and 1.5 dB under it at
  ss_hot, which the earlier note put down to a little damping by gear. Short runs at ss_hot
  (schematic stage 3, code 8, -36.1 dBm in, 3 ns, gain read over the last 1 ns) show that it is
  the truncation error of gear at the steps that trtol = 20 allows. AC analysis gives 15.14 dB.

  ================================ ===== ======== =========================
  Integration                      Steps Gain, dB Gain at -7.1 dBm in, dB
  ================================ ===== ======== =========================
  gear, reltol 1e-4                7644  13.59    12.27
  gear, reltol 1e-4, trtol 200     7644  13.59    12.27
  gear, reltol 1e-5                15644 14.93    12.75
  gear, reltol 1e-6                31891 15.10
  trap, reltol 1e-4                5594  14.89    12.65
  trap, reltol 1e-5                11450 15.09    12.79
  ================================ ===== ======== =========================

  The same reltol with a ten times larger trtol gives the same steps and the same gain, so
  the Newton tolerance is not what limits. Halving the largest step to 0.35 ps with gear moved
  the full run's small-signal gain by only 0.13 dB, because the steps are set by the error
  estimate. The power bench now integrates with trap at reltol 1e-4. On that circuit it read
  the small-signal gain 0.2 dB low, the gain change between its levels within about 0.06 dB
  of the reltol 1e-5 run, and it takes about a quarter fewer steps than gear. The stress bench
  now uses trap too.

Power sweep levels from the corner's gain
  The fixed -45 dBm small-signal level sat at the simulator's resolution at ss_hot and too
  close to compression at ff_cold, and the three larger levels held 15 ns each cost 36 to
  more than 70 minutes of CPU a corner. The bench now reads the 140 GHz gain from an AC
  analysis at the operating point and sets two levels from it, -21 dBm out and a driven level
  (Measurements, section Power sweep). The -7 dBm level whose supply current had not settled
  at ss_cold is no longer run. The driven level first aimed at 6.5 dBm out before compression
  and landed at 4.9 dBm at ss_cold, so that corner had no figure. Aimed at 7.5 dBm, with the
  faster VCB loop of the next note, it landed at 5.40 dBm at ss_cold, 6.06 dBm at tt,
  7.15 dBm at ff_cold and 6.52 dBm at ff_hot (power bench, signoff sim, code 8, extracted
  stage 3, 2026-12-21), and a level farther above 5 dBm read a larger change through the
  interpolation, 0.88 dB at tt against 0.66 dB with the lower aim. With the first VCB loop
  back, the CI rehearsal of commit 1a14312 read stage 2's junctions at tt still moving by
  0.055 K between the last two windows of the 7.5 dBm level (limit 0.05 K), so tt lost its
  figures and gain_typical_tran its value. The bench aims at 6.5 dBm again, as in the CI
  rehearsal of commit 908094c, where tt, ff_cold and ff_hot were met.

Slow settling under drive
  Under drive stage 2's CB units are the slowest thing to settle, and they set the power
  bench's hold. When the drive steps up, each CB unit hands about 0.1 mW to its load as RF
  power and dissipates that much less, less the rise of its DC power. At ss_cold and the
  6.5 dBm aim its power drops by 64 uW (1.735 to 1.671 mW), and the junction cools towards a
  rise about 0.7 K lower with the unit's own thermal time constant. In ngspice that is not
  the 4.9 ns that the card's rth and cth give (11.35 kK/W and 0.43 pJ/K). A lone Nx = 1 unit
  whose VCE steps from 1.2 to 1.4 V at constant base current (hbt_typ, 27 C) settles with
  11.3 kK/W and 9.3 ns, and a fit of a stage 2 CB unit's temperature to its own power in the
  amplifier at ss_cold gives 11.35 kK/W and 11.5 ns. The 11 ns that the bench showed is
  mostly the unit's own thermal response, not a slow loop in the bias.

  We first suspected VCB. Its loop crosses over at 8 to 13 MHz and dips by 1.4 mV under
  drive, but a loop three to five times faster (a 0.29 pF capacitor in series with about
  16 kohm at the amplifier output and a 2 um x 1 um mirror) left stage 2's unit current and
  the cooling of its CB units where they were, and it cost the stress bench's operating point
  at ss_hot and 2.7 V in the CI rehearsal of commit 822c6b7, so it was taken out again.

  Short runs at ss_cold then separated the rest (the power bench's deck with 1.2 ns of the
  small level and 10 ns of the driven level at the 6.5 dBm aim, code 8, trtol = 100, nodes and
  device power saved, extracted stage 3, decks made by hand from the bench and not kept). The
  table gives the change of stage 2's collector current from 0.1 to 9.1 ns into the drive, and
  the change of the hottest junction between the last two 2 ns windows that a 7.6 ns hold
  would see.

  ================================================== ================ ===============
  At ss_cold, code 8, 6.5 dBm aim                    Current change   Junction change
  ================================================== ================ ===============
  as drawn                                           -0.90 %          -0.092 K
  VCB from an ideal source at its operating point    -0.89 %          -0.094 K
  no self-heating in stages 1 and 3                  -0.84 %          -0.087 K
  no self-heating in stage 2's CE, CB or both        -0.89 to -1.02 %
  DC block of ismn1 doubled (2.3 pF)                 -0.62 %          -0.083 K
  stage 2's feed and reference resistors halved      -0.53 %          -0.085 K
  stage 2's feed and reference resistors quartered   -0.20 %          -0.078 K
  ================================================== ================ ===============

  Stage 2's bias node stayed within 0.02 mV and the drop across IB2's output degeneration
  within 0.003 mV, so the regulated IB2 mirror and the beta helper do not take part. The
  current drift needs no self-heating at all. It comes from the base feed. Under drive the CE
  units' DC base current rises by 1.5 % over 9 ns while their base DC voltage falls by
  0.7 mV, and the base node settles through the 4.4 kohm feed (wcs) against the 1.14 pF DC
  block of ismn1, about 5 ns. With the feed and reference quartered the drift is 0.2 % and the
  CB unit's power stays within 2 uW from 2 ns into the drive, yet the junction still moves by
  0.078 K, because the 64 uW step remains. The quartered feed also loads the bases at
  140 GHz. S21 at 140 GHz read 14.27 dB at ss_hot against 14.34 dB, 28.29 dB at tt against
  28.33 dB and 25.67, 37.11 and 28.79 dB at ss_cold, ff_cold and ff_hot against 25.71, 37.13
  and 28.81 dB (sp bench, signoff sim, code 8, extracted stage 3, 2026-12-21). A DC block of a
  quarter (0.29 pF, with 3.4 pH more in the series arm for its extra 3 ohm) keeps the feed but
  read 14.24 dB at ss_hot and 28.26 dB at tt. Shortening ismn1's series arm to 100 pH won
  back only 0.03 dB at ss_hot. Neither change was kept, because both lower the gain at
  ss_hot, whose S21 already misses 17 dB.

  The power bench was run with the driven level aimed at 7 dBm and the 15 ns hold (signoff
  sim, code 8, extracted stage 3, 2026-12-21), and shorter holds were read by cutting the
  runs short. As drawn, tt met the junction check only at the full 15 ns (gain change at
  5 dBm 0.85 dB, 693 s of CPU) and ss_cold moved by 0.067 K at 5.10 dBm out. The quartered
  feed met it at tt from 11 ns on (0.83 dB) and left ss_cold moving by 0.051 K at 5.11 dBm
  out (limit 0.05 K). The quarter DC block left ss_cold moving by 0.062 K. With the
  quartered feed the rise follows an exponential of 12.4 ns at tt and 13.4 ns at
  ss_cold towards a rise 0.58 and 0.91 K lower. Seven CPU-minutes a corner allow a hold of
  3 to 7 ns, and the 0.05 K floor then needs that step under about 0.4 K. The step is the RF
  power that a class-A stage delivers, so it shrinks only if the stage's DC power rises with
  the drive by about as much (some 4 % more current in stage 2 at full drive), which the
  present bias does not do. The supply current also moves by more than 0.2 % for the first
  6.6 ns of drive at ss_cold, most of it outside stage 2.

Compression at ss_hot
  With the first inductor model the driven level at ss_hot pushed the CB devices of stages 1
  and 2 towards saturation (collectors at 2.04 and 1.90 V against a VCB of 1.80 V). With the
  tuned chain and the extracted stage 3 it gave 3.4 dBm out at -8.8 dBm in, 1.9 dB below the
  small-signal gain. Short runs of the power bench's deck at ss_hot (code 8, 2.5 ns of each
  level, nodes saved, trtol = 20, first VCB loop, decks not kept) show where the compression
  sits, as the change of each
  node's differential 140 GHz amplitude from the small-signal level to the level aimed at
  6.5 dBm (3.25 dBm out, -7.84 dBm in):

  ======================================= ==========
  Block                                   Change, dB
  ======================================= ==========
  stage 1, input to collectors            -0.55
  ismn1                                   +0.24
  stage 2, bases to collectors            -0.85
  ismn2 and the stage 3 input wire        +0.60
  stage 3 CE, bases to CE collectors      -0.74
  stage 3 CB, CE collectors to outputs    -0.76
  output network                          +0.02
  ======================================= ==========

  At that level stage 2's unit current swings from 0.45 to 2.48 mA, past the 2.2 mA of peak fT
  at ss_hot. Stage 3's collectors swing from 1.62 to 2.69 V against a CB base of 1.80 V, and
  its CE collectors from 0.77 to 1.12 V while their bases reach 0.98 V, so both devices of the
  output cascode are forward biased at the base-collector junction at the peaks. The output
  saturates near 5 dBm. Raising the drive by 2 and 4 dB gives 4.03 and 4.51 dBm out, so no
  level at ss_hot reaches 5 dBm with less than 1 dB of compression. The bench's driven level
  at the 7.5 dBm aim gives 3.49 dBm out at -6.84 dBm in, 2.81 dB below the small-signal level
  (power bench, signoff sim, 2026-12-21). VCB moves the compression between stages rather than
  removing it. With VCB at 1.69, 1.75, 1.80, 1.92 and 2.03 V the change at the 6.5 dBm level
  reads 2.11, 2.11, 2.16, 2.42 and 2.91 dB (trtol = 100, which reads every gain lower),
  because a higher VCB saturates stage 1's CB (-1.21 dB at 2.03 V) and helps stage 3's CE by
  only 0.06 dB.

  At ss_cold the same kind of run (level aimed at 7.5 dBm, 5.54 dBm out) puts 1.06 dB of
  compression at the output. Stage 3 takes 1.14 dB of it (0.77 dB in the CB), stage 2 0.60 dB
  and stage 1 0.11 dB, while the networks give back 0.79 dB. Stage 3's collectors swing from
  1.47 to 2.81 V against a CB base of 1.89 V there. VCB 0.1 V lower took only 0.03 dB off. The
  bench's driven level at ss_cold (5.40 dBm out) is 1.20 dB below the small-signal level, so
  the gain change at 5 dBm reads near 1.1 dB once the level settles. The output stage at 2.3 V
  therefore needs more output power, either more current or a larger voltage swing before its
  cascode saturates, and that is a change to stage 3 and its bias. At tt the bench reads an
  OP1dB of 5.43 dBm, so the output stage has little to spare there either.

Transient gain at these steps
  The same short runs show how far the transient reads below the AC gain at ss_hot (14.34 dB
  at code 8). With trap at reltol 1e-4 and trtol = 20, the steps are 0.51 ps on the
  small-signal level and 0.39 ps on the driven one, and the small-signal level reads
  13.14 dB. With trtol = 100 the steps reach the 0.7 ps limit, the run takes half the CPU,
  and the level reads 12.05 dB, while the change to the driven level grows from 2.04 to
  2.16 dB. The error follows the square of the step, as the frequency warping of the
  trapezoidal rule does, and it is largest at ss_hot, where the response falls steeply above
  its 123 GHz peak. The bench therefore keeps trtol = 20. The KLU solver took the same
  steps and a third less CPU, but the operating point failed at ss_cold, so the bench keeps
  the default solver.

Power bench CPU
  A run of the power bench that held 19.6 ns (0.2 ns at rest, 4.4 ns of small signal, which
  the 0.3 ns ring-up of the networks and the two windows need, and 15 ns of drive) took
  679 s of CPU at tt, 952 s at ss_hot, 873 s at ss_cold, 1056 s at ff_cold and 871 s at
  ff_hot (signoff sim, user time, 2026-12-21), against 12 to 18 minutes before. The bench
  now rests 0.5 ns and holds the small signal 5 ns again (20.5 ns in all), as in the CI
  rehearsal of commit 908094c. Each nanosecond costs 35 to 54 s,
  because the steps are set by trap's error estimate, not by the 0.7 ps limit. Seven minutes
  a corner would need the drive held only 3 to 7 ns or the steps doubled, and neither is
  open. The junction check needs the 15 ns at tt already, because a CB unit's own thermal
  time constant is near 11 ns (section Slow settling under drive), and the larger steps cost
  1.1 dB of small-signal gain at ss_hot.

Output stage compression
------------------------

The output stage compresses at 140 GHz before either device of its cascode runs out of
headroom, and the levers that give it headroom move its 1-dB point little. What moves it is a
base bias stiff enough that the average current can rise with drive, which the replica's
tracking forbids with the base feed as it is, and the drawn stage's own capacitance, which
takes about 2.3 dB of the 1-dB point at ss_hot, most of it through an output network that was
matched to the schematic stage. The committed circuit is unchanged by these runs.

Swing and headroom in the chain
  Short copies of the power bench (0.5 ns at rest, 2 ns of small signal, 3 ns at the level
  aimed at 6.5 dBm, code 8, extracted stage 3, each stage's nodes saved, the gain read over the
  last nanosecond of each level, decks made by hand from the bench and not kept, 2026-12-22)
  give each block's change in gain from the small-signal level to the driven one. "Pad shunt"
  is the output network with the load line of the next note.

  ============================ ============= ============= ============= =============
  Block                        tt, as        tt, pad       ss_hot, as    ss_hot, pad
                               committed     shunt         committed     shunt
  ============================ ============= ============= ============= =============
  balun and stage 1            -0.19 dB      -0.24 dB      -0.54 dB      -0.55 dB
  ismn1                        +0.23 dB      +0.29 dB      +0.31 dB      +0.27 dB
  stage 2                      -0.56 dB      -0.68 dB      -1.01 dB      -0.93 dB
  ismn2 and the input wire     +0.40 dB      +0.41 dB      +0.66 dB      +0.52 dB
  stage 3                      -0.78 dB      -0.76 dB      -1.64 dB      -1.40 dB
  output network               +0.00 dB      -0.05 dB      +0.01 dB      -0.03 dB
  whole amplifier              -0.90 dB      -1.03 dB      -2.21 dB      -2.12 dB
  output at the driven level   5.27 dBm      5.50 dBm      2.94 dBm      3.47 dBm
  ============================ ============= ============= ============= =============

  The swings at the driven level, against the headroom that each stage has:

  ========================== ============================ ============================
  Node, p side               tt, pad shunt                ss_hot, pad shunt
  ========================== ============================ ============================
  stage 1 collector          2.035 to 2.476 V             1.551 to 2.556 V
  stage 1 CB base            1.737 to 1.763 V             1.755 to 1.832 V
  stage 2 collector          2.032 to 2.682 V             1.698 to 2.611 V
  stage 2 CB base            1.738 to 1.759 V             1.773 to 1.815 V
  stage 3 collector          1.876 to 2.814 V             1.794 to 2.506 V
  stage 3 CB base            1.728 to 1.771 V             1.764 to 1.817 V
  stage 3 CE collector       0.744 to 0.975 V             0.792 to 1.090 V
  stage 3 CE base            0.811 to 0.972 V             0.728 to 0.968 V
  ========================== ============================ ============================

  As committed, stage 3's collectors swing from 1.677 to 3.031 V at tt and from 1.643 to
  2.675 V at ss_hot, so they reach their CB base at both corners. With the pad shunt they stop
  0.15 V and 0.03 V above it, yet stage 3 compresses as much at tt and only 0.24 dB less at
  ss_hot. At ss_hot stage 1's CB is forward biased by 0.28 V at the trough and stage 2's by
  0.08 V, and the driver takes as much of the compression as the output stage.

Output stage alone at ss_hot
  To separate the output stage from its driver, a scratch deck drove ismn2 from a differential
  current source (40 fF and 2 kohm standing in for stage 2's output), with pa_bias, the
  extracted stage 3, its wires and the output network (levels of 1.2 ns, the fundamental read
  over the last 0.5 ns of each, ss_hot, 2026-12-22, not kept). The 1-dB point is the output at
  which the gain from the drive current to the load has fallen by 1 dB. A level of 1.2 ns lets
  the base feed settle only in part, so these figures compare the variants with each other
  rather than give the settled OP1dB.

  ================================================================== =========
  Variant                                                            OP1dB
  ================================================================== =========
  as committed (1.04 dB down at 3.03 dBm)                            3.0 dBm
  no supply resistor (xrsup)                                         3.1 dBm
  no supply resistor, VCB 0.1 V lower                                3.1 dBm
  no supply resistor, base feed a quarter                            3.3 dBm
  the same with 16 pH or 26 pH of feed inductance instead of 20.4 pH 3.6, 3.1 dBm
  no supply resistor, base feed a twentieth                          4.1 dBm
  no supply resistor, 18 units a half, networks as they are          1.7 dBm
  pad shunt (next note)                                              3.3 dBm
  pad shunt, stage 3's own CB base 0.1 V higher                      3.2 dBm
  pad shunt, no supply resistor                                      3.6 dBm
  pad shunt, no supply resistor, base feed a half                    3.7 dBm
  pad shunt, no supply resistor, base feed a quarter                 4.1 dBm
  pad shunt, no supply resistor, base feed a twentieth               4.8 dBm
  ================================================================== =========

  Lowering VCB gives the CB room and raising stage 3's own CB base gives the CE room, and
  neither moves the 1-dB point, so neither junction's headroom is what limits. The average
  current of the stage stays at 36 mA up to the 1-dB point with the committed feed (36.1 mA at
  0.7 dB down, pad shunt), and rises to 38.4 mA near that point with a twentieth of it. At the
  peak of the swing a unit carries about 2.4 mA, past the 2.2 mA of its peak fT at ss_hot, and
  with the average current pinned the peak can't grow. At 140 GHz a unit's current gain is near fT / f,
  about 1.7 at ss_hot, so the fall of fT at the peak compresses the stage as directly as the
  clipping of a class-A stage would. The 18-unit variant detuned both networks (its input and
  output capacitance are half as large again), so it says nothing yet about a lower density.

Load line twice the plan
  The plan puts about 40 ohm a half on the collectors. An AC run of the output network with its
  wires (ss_hot, 2026-12-22) gives 72 ohm a half in parallel with the collector capacitance, and
  2.65 dB of loss from the collectors to the load. The feed inductor resonates the collector
  capacitance with 20.4 pH, whose Q of 10 puts about 180 ohm across each collector, and the
  series arm can only raise the 50 ohm load, because a series element followed by a shunt one
  never transforms a resistance down. So the stage swung its full 0.5 V at 7 mA of its 18 mA,
  and the feed's loss took nearly half the power. A 25 fF cap_cmim from each pad to ground with
  a 30 pH series arm (26.1 pH before) makes the match a low-pass step down: 36 ohm a half and
  1.90 dB of loss at ss_hot. S21 at 140 GHz goes from 14.23 to 14.40 dB at ss_hot and from 28.42
  to 27.06 dB at tt, and the 3-dB band at tt widens from 113.2 to 153.2 GHz to 102.5 to
  157.9 GHz (sp bench, signoff sim, code 8, extracted stage 3, 2026-12-22), because the
  feed's tank is loaded harder. At ss_hot the response now peaks low enough that the band
  reads 86.4 to 141.8 GHz.

  The power bench with the pad shunt (signoff sim, code 8, extracted stage 3, 2026-12-22) gives
  these figures:

  ========= =========== ============== ============== ================ =============
  Corner    small-signal driven level     driven level   gain change at   CPU of the run
            gain        in             out            5 dBm
  ========= =========== ============== ============== ================ =============
  tt        27.25 dB    -20.56 dBm     5.53 dBm       0.98 dB          12.6 min
  ss_hot    13.63 dB    -7.90 dBm      3.53 dBm       none reached
  ss_cold   24.88 dB    -18.75 dBm     5.19 dBm       0.88 dB
  ========= =========== ============== ============== ================ =============

  At tt the bench gives an OP1dB of 5.06 dBm, against 0.89 dB at 5 dBm and 5.43 dBm of OP1dB for
  the committed circuit (pending list and section Compression at ss_hot). At ss_hot and ss_cold
  the run gave no figure of its own, because stage 2's junctions still moved by 0.118 K and
  0.061 K between the last two windows (limit 0.05 K). Their figures were read from the same
  waveforms with that check left out, in a scratch script, so they are indications only. At
  ss_hot the driven level is 2.20 dB below the small-signal level, where the committed circuit
  gave 3.49 dBm out at 2.81 dB down with a 7.5 dBm aim. At ss_cold the committed circuit gave
  5.10 dBm out at 0.97 dB down with a 7 dBm aim. At tt the lower gain makes stages 1 and 2 work harder for the
  same output, so the gain change at 5 dBm rises by 0.09 dB.

  The pad shunt was not kept. It costs the band at ff_cold, where the response now peaks at
  39.0 dB at 161 GHz against 35.27 dB at 140 GHz, so the 3-dB band around 140 GHz that reached
  132.2 to 167.2 GHz is gone (sp bench, signoff sim, ff_cold, code 8, extracted stage 3,
  2026-12-22; least K over codes 0 and 15 at ff_cold and tt 49.7, greatest abs(Delta) 0.770).
  By itself it also leaves the 1-dB point well short of 6 dBm at every corner. The lower load
  line belongs with the output stage that can use it, one whose average current rises with
  drive, and it has to be tuned with the chain.

Replica tracking with a stiff feed
  The base feed is also the ballast that makes the replica track the output stage (section
  Replica tracking under mismatch). With every feed segment at 1 um instead of 5 um, about a
  quarter of the resistance, the tracking sweep gives 2.67 % (one sigma of IREP / Iq) at tt
  against 1.65 % in the recorded sweep of the committed feed, and the mean ratio moves from
  0.666 to 0.678
  (signoff sim of sweeps/tracking.toml, tt, 20 samples, schematic stage 3, 2026-12-22). The
  trim budget allows 1.6 %. A feed that lets the average current rise is therefore open only
  with the ballast moved to the emitters. An emitter ballast of the same strength at tt weighs
  the same against the average current as the base feed does, but it does not grow as beta
  falls, and at ss_hot, where beta is near 190, the base feed drops 0.29 V against the 75 mV of
  the emitter ballast of tracking attempt 4. The next step is that ballast with the CB
  decoupling returned to ground, and more units at a lower density with networks tuned for
  them.

Emitter ballast with a quarter feed
  With the feed segments at 1 um, one 8 um x 0.5 um rppd (25 ohm) for every two CE units from
  a node that both emitter plates share (twelve in all, 75 mV at 36 mA), eight under the replica
  and one under the reference pair, as in tracking attempt 4, the tracking sweep gives 1.55 % at
  tt and 1.46 % at ff_cold (signoff sim of sweeps/tracking.toml, 20 samples a corner, every
  sample converged, schematic stage 3, 2026-12-22), against 1.65 % and 2.17 % in the recorded
  sweep of the committed circuit. The ballast then tracks within the budget at those two
  corners. In the scratch deck of the output stage alone, with the schematic stage 3 on both
  sides, the 1-dB point at ss_hot moves only from 5.27 to 5.43 dBm, because the shared emitter
  ballast holds the average current as the feed did (36.3 mA at 0.8 dB down). The CB
  decoupling still sat on the emitter plates in these runs, which made the common mode unstable
  in attempt 4, so the circuit was not kept.

Schematic and extracted output stage
  The same scratch deck gives the output stage an OP1dB of 5.27 dBm at ss_hot with the
  schematic stage 3 and 3.0 dBm with the extracted one (feed, VCB and networks as committed).
  A feed inductance of 12 or 14 pH instead of 20.4 pH, which would tune out more of the
  extracted collector capacitance, gives 2.3 and 2.5 dBm, so the loss is not the output tank's
  tuning by the feed alone. The extracted loads put on the schematic stage one pair at a time
  (same deck, 2026-12-22) show where the 2.3 dB go:

  ============================================================= =========
  Schematic stage 3 with                                        OP1dB
  ============================================================= =========
  nothing added                                                 5.27 dBm
  33 fF on each input and 44 fF on each CB-base bus             5.46 dBm
  45 fF on each CE collector                                    4.72 dBm
  27 fF on each output                                          3.18 dBm
  27 fF on each output and 45 fF on each CE collector           2.66 dBm
  ============================================================= =========

  The output's capacitance costs most of it. The output network was tuned with the schematic
  stage, so with the drawn stage the collectors see a load that is no longer real at 140 GHz,
  and the stage reaches its peak current for less power in the load. A few output networks
  retuned for the extracted stage in the same deck (feed inductance, series arm and pad shunt
  together, committed feed and VCB) gave these 1-dB points at ss_hot. Their S21 and band were
  not run.

  ============================================================ =========
  Feed, series arm, pad shunt to ground                        OP1dB
  ============================================================ =========
  20.4 pH, 26.1 pH, none (committed)                           3.0 dBm
  17 pH, 20 pH, none                                           2.8 dBm
  20.4 pH, 30 pH, 25 fF                                        3.3 dBm
  16 pH, 30 pH, 35 fF                                          3.7 dBm
  16 pH, 30 pH, 25 fF                                          3.8 dBm
  12 pH, 38 pH, 25 fF                                          3.9 dBm
  14 pH, 38 pH, 15 fF                                          3.5 dBm
  14 pH, 34 pH, 25 fF                                          4.0 dBm
  ============================================================ =========

  Retuning wins back about 1 dB of the 2.3 dB. The rest has to come from less capacitance on
  the drawn output lines and from the bias, and the retuned network has to hold the band at
  every corner, which the pad shunt alone did not do at ff_cold.

Behavioural model
-----------------

The model bench (measurements document, section Behavioural model) fits every block to its own
simulations, and the cascade of the fitted blocks gives S21 at 140 GHz within 0.001 dB of the
whole amplifier's AC at every corner (model bench, signoff sim, code 8, extracted stage 3,
2026-12-21):

========== =============== ================ ============ ========= ======== ======
Corner     transistors, dB  model, dB        error, dB    OP1dB     Psat     NF, dB
========== =============== ================ ============ ========= ======== ======
tt         28.33           28.33            0.0001       8.69      11.23    6.52
ss_hot     14.34           14.34            0.0007       3.90      7.03     10.23
ss_cold    25.71           25.71            0.0002       7.09      9.10     6.49
ff_cold    37.13           37.13            0.0006       9.77      13.18    4.14
ff_hot     28.81           28.81            0.0005       9.96      12.88    6.59
========== =============== ================ ============ ========= ======== ======

OP1dB and Psat (dBm) are the model's, from quasi-static curves at the idle bias. Against the
settled whole amplifier (``make model-check``, ``runs/model_check.txt``, tt, code 8), the model
gives 6.19 dBm at the power bench's driven level (-21.83 dBm in) where the transistors give
5.36 dBm, and a gain change at 5 dBm out of 0.18 dB against 0.82 dB. The model therefore
compresses too little near 5 dBm. The transistors reach 5.4 to 5.6 dBm within 0.3 ns of the
driven level's start, so the gap is not the bias settling under drive. A scratch run of the
whole amplifier under stage 3's ramp at tt (not kept) read 0.68 dB of compression at that
input, stage 3 inside it 0.24 dB at its 0.08 V input against 0.22 dB in its own block, and
stage 2 inside it about 0.2 dB against 0.08 dB. Most of the missing compression therefore lies
ahead of stage 3, in stages that the blocks drive from 50 ohm rather than from the chain, and
it is still open.
NF is the estimate from ``.noise`` of the whole amplifier. Each stage's operating point in its
block deck agrees with the whole amplifier's within 0.04 % in current and VCB at every corner.

Noise contributors
  At tt the transistors give 90.8 % of the output noise power at 140 GHz, the networks' loss
  resistors 7.7 % (the balun's 6.1 % of it, because they sit ahead of all gain), the rppd
  resistors 1.5 %, the series resistors of cap_cmim 0.03 % and the bias block's MOS nothing
  that counts. The kit's rppd (r3_cmc, compiled by OpenVAF) gives thermal noise rows for its
  body and its ends in ngspice's ``.noise``, so it is not noiseless. Over the corners the rppd
  share is 1.3 to 1.9 % and the loss resistors' 5.4 to 11.4 %, the largest at ff_cold, where
  the transistors are quietest.

Temperature runs at the corner's temperature
  The first runs read a gain slope of -2e-16 dB/K for every stage. The deck set the second
  temperature with ``option temp`` and then called ``reset``, which puts the deck's own
  ``.temp`` back, so every run was at the corner's temperature (the log's "Doing analysis at
  TEMP" lines show it). The option now follows the reset, and the slopes read -0.020 to
  -0.026 dB/K a stage.

Noise rows counted twice
  With a summary count, ngspice's ``.noise`` prints a row for each device and a row for each
  of its mechanisms, and the device's row already sums its mechanisms. Adding every row gave
  the transistors 113 % of the output noise at tt. The bench now adds the device rows only and
  refuses a table whose rows miss the total by more than 1 %.

Small-signal gain of a rising ramp
  The first ramp rose 35 dB in 56 periods and read stage 3's interface voltage ratio 2.0 dB
  under the AC ratio at tt, and stage 2's 0.5 dB over it. An envelope that grows as exp(s t)
  samples the block's response at s off the frequency axis, which to first order takes the
  rate times the group delay off the gain (0.9 dB for stage 3's 10 ps), and the trapezoidal
  steps read the tanks low as well (section Transient gain at these steps). Pairing the output
  with the input one group delay earlier leaves 1.1 dB at stage 3, so the bench scales the
  curve to the AC ratio over its first windows. The model uses only the shape of the
  compression, so the scaling moves no figure, and a ramp more than 3 dB off is an error.

Negative group delay of stage 2
  At ff_cold the bench refused stage 2, whose interface voltage ratio has a group delay of
  -6.6 ps (and -1.0 ps at ff_hot). The ratio is that of two node voltages, the input one
  loaded by the tuned stage input, not a transmission, so a negative slope is possible there.
  The bench now takes delays of either sign up to 20 periods and pairs the output with the
  later input.

Stage 2 expands before it compresses at ff_cold
  Driven up to 12 dBm, stage 2 at ff_cold gained 2.0 dB over its small-signal ratio near
  -22 dBV at its input and ended 1.3 dB under it, which the Rapp fit read as 0.67 dB of
  compression, short of the 1 dB it needs. Stage 2 is now driven to 18 dBm at every corner.

Single-ended drive of the ramps
  The first ramps of stages 2 and 3 drove one half through 50 ohm and returned the other half
  to ground through 50 ohm. Half of that drive is common mode, the driven half carries nearly
  all of the swing, and the stage compresses at about half the differential input. Stage 3's
  block read 2.3 dB of compression at 0.08 V in, where the same stage inside the whole
  amplifier, under the same ramp, read 0.24 dB, and the model's OP1dB at tt came out at
  2.3 dBm. The sources now drive the two halves in antiphase, and the model's OP1dB at tt is
  8.69 dBm.

Singular matrix during gmin stepping
  At ss_hot the whole amplifier's operating point passes through a singular matrix at a node
  inside the extracted stage 3 while gmin is stepped, and then converges. The bench first took
  the warning for a failure, and now stops on errors only, as the trim bench does.

Model fault's build in the fault copy
  In the CI rehearsal of commit 583c088 the fault stage2_gm_boost_bypass failed as no catch,
  because its build (make gds) stopped with an error in signoff's copy of the project, while
  the replica fault's same build passed and the same patch and build passed in a clone by hand.
  The cause was not found. The patch touches pa_core only, so the entry now has no build and
  runs on the drawn stage already built. The CI rehearsals of commits 6a88ac9 and e5d4f45 then
  caught both faults.

Stage 2's boost bypassed
  The planted model fault ties stage 2's CB bases straight to VCB in pa_core, while the model's
  stage 2 block keeps them behind their boost inductors. The whole amplifier's S21 at 140 GHz
  then falls from 28.33 to 27.79 dB at tt, and the model misses it by 0.537 dB at tt,
  0.473 dB at ss_hot, 0.629 dB at ss_cold, 0.360 dB at ff_cold and 0.399 dB at ff_hot (model
  bench on a patched copy, signoff sim, code 8, extracted stage 3, 2026-12-21). So
  model_gain_error catches the fault at tt and ss_cold only, and by 0.04 dB at tt. Stage 2's
  boost inductor is 3.17 pH (22 pH x unit, the least of the three stages), so taking it away
  moves the gain by only about half a decibel. The limit and the boost stay as they are.

Model bench CPU
  A run of the model bench takes 67 s of CPU at tt, 66 s at ss_hot, 84 s at ss_cold, 134 s
  at ff_cold and 112 s at ff_hot (signoff sim, user time, two ngspice processes at once,
  2026-12-21), 7.7 CPU-minutes over the corners. The fault's reruns of the same bench on a
  patched copy took 91, 87, 99, 150 and 120 s in the same order, 9.1 CPU-minutes, on a more
  loaded machine. The three ramps take two thirds of it, the largest being stage 2's with stage 3 as
  its load. The ramps were cut from 76 to 58 periods, which took ff_cold from 165 s to 156 s
  before the antiphase drive.

Common mode and the ground pin
------------------------------

Every cell used to call its ground port gnd, which ngspice takes as its global ground, so an
inductor at the macro's ground pin was shorted inside every subcircuit (1 uH there left S21 at
tt at 28.329 dB). The ports are now called vss, and the sp, cm, modes and ground benches put
their ground wiring between the macro's vss pin and the bench ground that the ports, the
source and the supply return to. The ground bench shows that the pin acts: with 1 uH in series
with it, S21 moves by up to 0.38 dB over 1 to 300 GHz at tt (0.11 dB at 140 GHz), where the
old netlist moved by 8e-11 dB (the planted fault ground_port_global).

With the pin acting, the first circuit failed at once. The cm bench at ff_cold, code 15
(schematic with the extracted stage 3, signoff sim, 2026-12-22) read a common-mode K of 11.3
without wiring, -0.95 with 3 pH of ground wiring, -0.92 with 20 pH and -0.91 with 100 pH, and
-0.91 at tt with 3 or 20 pH. The core's common-mode gain was as large as its differential gain:
38.5 dB at 30 GHz, 30.1 dB at 60 GHz and 35.9 dB at 140 GHz at ff_cold, 42.3 dB at its peak
near 34 GHz. Nothing in a pseudo-differential stage tells the two modes apart, so every node
that a stage shares between its halves has to.

What we tried, each on the cm bench at tt, ss_hot and ff_cold, code 15, with 500 pH of supply
wiring (same runs):

1. Centre-tapped collector feeds (ind_ct_q10, k = 0.6). A half keeps its inductance in
   differential drive and about a third of it in common mode, so the differential figures did
   not move at all. The common-mode gain at ff_cold fell to 16 to 18 dB, but 20 pH of ground
   still gave K of -0.97 at ff_cold, -0.93 at tt and -0.82 at ss_hot.
2. Common-mode tails on all three stages (the emitters of both halves on one node, 100, 60
   and 30 pH to ground). The common-mode gain fell to -23, -12 and -7 dB at 30, 60 and
   140 GHz, but without any wiring K became -47 at ff_cold and -199 at tt. Stage 3's tail
   lifts its emitters in common mode, and the boosted CB units then show a negative resistance
   at the output (common-mode reflection 1.51 at 140 GHz at tt). With 10 ohm across the tail
   it stayed negative, so stage 3 has no tail.
3. Tails on stages 1 and 2 only, and the CB decoupling of stages 1 and 2 across the halves
   instead of to ground, which leaves the CB bases without their boost in common mode. The
   common-mode gain stayed below -8 dB everywhere at tt, yet 20 pH of ground wiring gave K of
   0.02 at tt (62 GHz) and -0.66 at ff_cold (71 GHz). Both common-mode ports were then almost
   lossless reflections (0.97 at the input, 1.0 at the output, through the DC blocks), and
   with those even a small gain through the shared ground gives K below 1.
4. Common-mode terminations at the core's input and output: a centre-tapped shunt whose
   centre tap goes to ground through 25 ohm (through 2 pF at the input, which carries the
   stage 1 bias). K with 20 pH of ground wiring went to 1.2 or more at every corner and both
   codes, and to 1.09 or more with 100 pH. Taking any one part out again failed: without the tails K was
   -0.90 at ff_cold, with the CB decoupling to ground -0.29, and with uncoupled feeds -0.79.

The input termination cost the natural modes. Its differential shunt (200 pH a half) meets
the balun near 38 GHz, and the modes bench read a least damping of 0.023 at tt, code 15, where
the circuit before had 0.042 (modes bench, schematic, 2026-12-22). A 20 ohm resistor in series
with each half brought it back to 0.043, and kept K at 1.14 at ff_cold with 20 pH of ground.
40 ohm let K fall to 0.99 there, so the resistors are 20 ohm.

The output termination's inductance was chosen for the band. 300 pH a half narrowed the band
at tt from 44.1 to 38.1 GHz, and 600 pH to 39.8 GHz, with K still 1.21 at ff_cold with 20 pH.
At 1 nH K fell to 0.25 there.

What the common mode gained, at ff_cold, code 15, without wiring (cm bench, schematic with the
extracted stage 3; before: signoff sim of commit c5d52f4, after: CI rehearsal of commit
9864bda):

========== ============ ============ ============= ==============================
           30 GHz       60 GHz       140 GHz       peak
========== ============ ============ ============= ==============================
before     38.5 dB      30.1 dB      35.9 dB       42.3 dB at 34 GHz
after      -16.0 dB     -9.2 dB      -8.6 dB       -4.6 dB at 168 GHz
========== ============ ============ ============= ==============================

With the wiring the least common-mode K is 1.14 with 20 pH and 1.08 with 100 pH of ground
wiring (ff_cold, code 15), and 1.40 or more elsewhere with 20 pH.

What it cost the differential rows, code 8, extracted stage 3 (before: CI rehearsal of commit
6a88ac9, after: CI rehearsal of commit 9864bda):

======== ================= ================= ===================== =====================
Corner   S21 before        S21 after         band before           band after
======== ================= ================= ===================== =====================
tt       28.33 dB          28.42 dB          109.2 to 153.3 GHz    113.2 to 153.2 GHz
ss_hot   14.34 dB          14.23 dB          none                  none
ss_cold  25.71 dB          25.76 dB          105.0 to 145.4 GHz    109.0 to 145.5 GHz
ff_cold  37.13 dB          37.17 dB          130.0 to 167.3 GHz    132.2 to 167.2 GHz
ff_hot   28.81 dB          28.90 dB          112.6 to 162.6 GHz    116.7 to 162.4 GHz
======== ================= ================= ===================== =====================

The input termination's differential shunt raises the lower edge by 2 to 4 GHz, so the band is
4 to 5 GHz narrower, and ss_hot loses 0.11 dB. A larger secondary in the balun (ls of 35 pH
instead of 27.5 pH) brings the lower edge back to 127.4 GHz at ff_cold, 2.6 GHz below where it
was, for 0.5 to 0.7 dB of S21 (sp bench at tt, ss_cold and ff_cold, signoff sim, 2026-12-22),
which is left to the band's own tuning. The gain change at the power bench's driven level moved
from 0.82 to 0.89 dB at tt, from 0.48 to 0.39 dB at ff_cold and stayed 0.64 dB at ff_hot (same
rehearsals).

Natural modes with supply wiring
  With 500 pH of supply wiring the modes bench first read damping ratios of 0.001 to 0.003
  near 35 GHz at ff_cold, on the circuit before these changes too (0.0096 there). The ring was
  the supply wiring against the on-chip decoupling near 0.8 GHz, which the 1.2 ns ring-down
  can't resolve and whose curvature in each 25 ps window read as a slow 35 GHz decay. The
  measurement now reads a response again with its slow part taken out (a cubic Savitzky-Golay
  smoother over 150 ps) wherever that part explains the tail (Stability, section Ring-down
  measurement). An AC analysis of the bench at ff_cold, code 15, with 500 pH (before the 20 ohm
  resistors above) showed resonances at 33 to 35 GHz with a Q of 9 to 16 and none sharper.

Floating macro in the modes bench
  With both supply and ground wiring the macro is held to the bench ground only through the two
  inductances and the 50 ohm ports, a mode far faster than the step. The trapezoidal rule
  turned it into a steady ring near 1.2 THz at the 0.25 ps step (half the step moved it away),
  which the bench read as a mode with a damping of 0.001, and through the balun's single-ended
  primary it also showed in the differential input response as rings of 0.009 to 0.02 at 200
  to 370 GHz, where an AC analysis of the same bench showed no resonance. Two runs (ss_cold and
  ss_hot, code 15) stopped at the start with too small a timestep. The kicks now return to the
  macro's own ground, the common-mode responses are read against it, and the ground pin has a
  pad's 20 fF to the bench ground, which makes the mode a well damped one near 250 GHz. Every
  run with 500 pH of supply and 20 or 100 pH of ground wiring then converged, with a least
  damping of 0.028 at tt, code 15, in a common mode at stage 2's input near 45 GHz (modes
  bench, signoff sim, 2026-12-22). The cm bench keeps its wiring without the pad capacitance,
  which would only lower the ground's impedance above 100 GHz.

Power bench CPU and the matrix's fill-in
  The first CI rehearsal with the common-mode changes took 247 CPU-minutes, 99 of them in the
  power bench, whose run at ss_cold took 31 minutes against 15 before. It took as many time
  points as before, but each cost about twice as much. ngspice's sparse solver orders the
  matrix by threshold pivoting on the values it meets first, and the ordering it found for
  the new netlist left 36630 non-zeroes of fill-in at ss_cold against 7428 for the earlier
  circuit (rusage of a 0.05 ns run of the power bench, signoff sim, 2026-12-22). Taking any
  one of the input termination, the output termination, the tails or the CB decoupling across
  the halves out brought it back near 6000, so it is the solver's ordering and not a part.
  Writing the tails after the CB units in the cells, an order that means the same circuit,
  gives 3595 to 11413 non-zeroes over the five corners (5569 to 13578 for the earlier
  circuit). The relative pivot threshold (pivrel 1e-2 or 1e-4) moved the fill-in up at some
  corners and down at others, and KLU lost the operating point, so neither is used.

  The modes bench shows the same ordering cost. Its fill-in is 19554 non-zeroes at ff_cold
  (code 15) against 6121 at tt, and a time point costs 12.2 ms against 8.5 ms (rusage of a
  0.02 ns cut of the deck, 2026-12-22). The KLU solver took half the CPU there (46 to 53 s a
  run at ff_cold against 88 to 122 s, and 37 to 42 s at ss_hot against 63 to 119 s) and read
  the same damping to four digits, but its operating point failed at tt (code 0), at ss_cold
  and at ff_hot, where gmin stepping, source stepping and the transient start all stop at
  stage 3's beta helper (xqhelp3, npn13G2v), so the benches keep the default solver (signoff
  sim of the modes bench with ``.options klu``, every corner, 2026-12-22).

Power bench settling
--------------------

The power bench now judges the junctions of every CE and CB unit of the three stages, the
extracted output stage's included, and it reads each level's settled values from an
exponential fit over the level instead of holding the drive until the last two windows agree
(Measurements, section Power sweep). The driven level is held 6.5 ns instead of 15 ns.

======== ========= ======================== ===============================================
Corner   CPU, s    Gain change at 5 dBm out Settled
======== ========= ======================== ===============================================
tt       279       0.891 dB                 yes, stage 3's CB units 3.6 K from settled
ss_hot   358       none                     no, stage 1's CB units 8.2 K from settled
ss_cold  332       none                     no, stage 3's CB units 5.06 K from settled, and
                                            the output (4.73 dBm) short of 5 dBm
ff_cold  339       0.394 dB                 yes, stage 3's CB units 2.6 K from settled
ff_hot   285       0.614 dB                 yes, stage 3's CB units 3.5 K from settled
======== ========= ======================== ===============================================

The figures come from signoff sim of the power bench, one corner a core, code 8, extracted
stage 3, 2026-12-22, with the circuit of commit b768988, and the CPU is the user time of each
run. The five runs took 26.6 CPU-minutes, against 73.9 for the 19.6 ns runs of section Power
bench CPU. gain_change_5dbm keeps its figures at tt, ff_cold and ff_hot, and ss_hot and
ss_cold still have none.

Units of the extracted stage 3
  The extracted netlist names its units x0, x1 and so on, and the numbers change whenever the
  layout does, so no list in the deck can name them. The deck's control script asks for the
  thermal node of every name that a stage can hold, and ngspice keeps the ones that exist. The
  post then finds the CE and CB units of each stage in the run folder's netlist by the way they
  are connected, and it fails if the raw file lacks any of them. The circuit of commit b768988
  gives it 16 units in stage 1, 28 in stage 2 and 48 in stage 3.

  Stage 3's CB units are the farthest from settled at every corner that settles, because they
  hand the most RF power to the load. At tt the driven level (5.34 dBm out) cools them from a
  rise of 25.8 K to 24.8 K over its 6.4 ns, towards 21.2 K with a time constant of 22 ns, while
  stage 2's CB units go from 23.7 to 23.4 K towards 22.9 K and the CE units of every stage move
  by less than 0.15 K. At ff_cold and ff_hot stage 3's CB units still have 2.6 and 3.5 K to go
  at the end of the level, with 15 and 18 ns (power bench, signoff sim, code 8, extracted
  stage 3, 2026-12-22). Stage 2's units, on which the bench judged before, have at most 0.5 K
  to go at these corners.

Power bench settled by a fit
  A unit's junction follows its own thermal response, 9 ns alone and 13 to 45 ns in the
  amplifier, so the 15 ns hold was about one time constant and cost 11 to 18 CPU-minutes a run.
  The output power settles mostly with the bias network's 1 to 3 ns and then follows the
  junctions by a few hundredths of a dB, so a fit over a shorter level reads it well. Cut at
  6.5 ns of drive, the records of the CI rehearsal of commit cb6b574 (stage 2's junctions only)
  read the gain change at 5 dBm out within 0.02 dB of their full 15 ns:

  ======== =================== =============== ================
  Corner   last window, 15 ns  fit over 15 ns  fit over 6.5 ns
  ======== =================== =============== ================
  tt       0.89 dB             0.891 dB        0.891 dB
  ff_cold  0.39 dB             0.393 dB        0.394 dB
  ff_hot   0.64 dB             0.632 dB        0.613 dB
  ======== =================== =============== ================

  The fit reads ff_hot lowest, because the output still falls by 0.03 dB after 6.5 ns there
  with a time constant longer than the fit can resolve. A second, slow term with the time
  constant of the junction farthest from settled was tried for the output and the supply
  current. On so short a record it traded off against the fast term, and at ff_hot it read the
  output's slow part rising by 0.05 dB where the full 15 ns showed it falling, so each record
  gets one exponential.

  The small-signal level holds 3 ns, since the output is flat within 0.002 dB from 0.5 ns after
  its step. A level at -25 dBm out instead of -21 dBm read 37.61 dB at ff_cold against 37.53 dB
  (AC analysis 37.17 dB), a difference that no compression explains 26 dB below 5 dBm, so the
  transient's small-signal reading moves with the level by about 0.1 dB at reltol 1e-4 and the
  bench keeps -21 dBm.

Power bench at ss_hot
  At ss_hot the driven level (3.0 dBm out, 2.3 dB below the small-signal gain) does not settle
  in the bench's sense. At the end of the level every stage's CB units still cool by 0.08 to
  0.11 K/ns and the supply current falls by 0.08 %/ns, both close to a ramp, so the fit reads
  stage 1's CB units 8.2 K from settled with a time constant near 90 ns, beyond the 5 K limit,
  and the corner has no figure (power bench, signoff sim, ss_hot, code 8, extracted stage 3,
  2026-12-22). This is not the units' own thermal response. In the CI rehearsal of commit
  cb6b574, which held the same level 15 ns, the supply current still fell from 100.22 to
  99.77 mA over the last 10 ns. Which part of the bias drifts this slowly under drive at ss_hot
  was not found. Even settled, the level lies short of a figure that meets the row, since the
  output saturates near 5 dBm there (section Compression at ss_hot).

Transistor power sweep at tt and ss_hot
  ``make power-sweep`` steps eleven levels from -25 dBm out up to 17 dBm aimed uncompressed, 4 ns
  each, at tt and ss_hot, and records them in ``runs/power_sweep_tt.txt`` and
  ``runs/power_sweep_ss_hot.txt`` (code 8, extracted stage 3, commit a516b5f, 2026-12-22). The
  two corners took 62.8 CPU-minutes, 34 minutes on two cores.

  ========================================= ================== ==================
  Figure                                    tt                 ss_hot
  ========================================= ================== ==================
  small-signal gain                         28.18 dB           12.85 dB
  OP1dB                                     5.55 dBm           1.71 dBm
  Psat, the largest level's output          9.29 dBm           4.58 dBm
  PAE at OP1dB                              1.41 %             0.60 %
  peak PAE, at the output given             3.16 % at 9.29 dBm 0.95 % at 4.21 dBm
  AM-PM at OP1dB, from the first driven one -0.2 degrees       -0.9 degrees
  largest AM-PM, from the first driven one  -4.7 degrees       -22.3 degrees
  gain change at 5 dBm out                  0.81 dB            none, 4.58 dBm at most
  ========================================= ================== ==================

  At tt the output still rises by 0.31 dB over the last 2 dB of drive, so Psat lies a little
  above 9.29 dBm. At ss_hot it rises by 0.07 dB and is saturated. With levels 1.2 dB apart
  around 5 dBm the sweep reads the gain change at tt 0.08 dB below the bench's two levels, which
  interpolate over 27 dB. Eight of the eleven levels meet the bench's settling limits at tt and
  two at ss_hot, where the bias drifts as in the bench (section Power bench at ss_hot), so the
  others are read from their last 0.25 ns. The small-signal level's phase reads 11 degrees
  from the first driven level's at tt while the gain has moved by 0.1 dB, and the bench's level
  at -21 dBm out reads 5.5 degrees from its driven level. The offset follows the small-signal
  level's longer steps, as the trapezoidal rule's phase error does (section Transient gain at
  these steps), so the AM-PM is counted from the first driven level.

Which stage compresses first
  The sweep reads each stage's own 140 GHz gain, from its CE bases to its CB collectors, and
  its swing against its headroom. Counted from the first driven level, which shares the
  others' step size, the output stage compresses first at both corners.

  ===================================== ======= ======= ======= ===========================
  Level, output                         Stage 1 Stage 2 Stage 3 Least CB VCB, stages 1 to 3
  ===================================== ======= ======= ======= ===========================
  tt, 4.17 dBm                          -0.08   -0.21   -0.47   0.33, 0.34, -0.01 V
  tt, 5.34 dBm (near OP1dB)             -0.12   -0.33   -0.78   0.30, 0.30, -0.10 V
  tt, 7.18 dBm                          -0.21   -0.72   -1.92   0.23, 0.19, -0.28 V
  ss_hot, 0.97 dBm                      -0.15   -0.25   -0.39   -0.13, 0.00, -0.07 V
  ss_hot, 2.26 dBm (near OP1dB)         -0.34   -0.53   -0.87   -0.21, -0.07, -0.14 V
  ss_hot, 3.97 dBm                      -1.34   -1.57   -2.35   -0.42, -0.21, -0.24 V
  ===================================== ======= ======= ======= ===========================

  The gain changes are in dB (make power-sweep, code 8, extracted stage 3, commit a516b5f). At
  tt stage 3's CB collectors reach their CB base from 4.2 dBm out, while stages 1 and 2 keep
  0.3 V there and reach it only near 9 dBm. Stage 3's CE units swing from 0.48 to 2.55 mA about
  their 1.5 mA at OP1dB, against 0.88 to 1.92 mA in stage 2. At ss_hot stage 3 still loses the
  most gain up to OP1dB, but stage 1's CB is the first to be forward biased at the collector
  trough (from -1.5 dBm out), because its collectors idle only 0.22 V above its CB base there
  (0.33 V in stages 2 and 3). Past OP1dB stage 1 collapses fastest at ss_hot (-7.3 dB at the
  last level against -3.1 and -3.4 dB), and the output saturates near 4.6 dBm with the first
  stage as the limit. Both stage 3's swing and stage 1's headroom at ss_hot have to grow before
  the row can be met there.

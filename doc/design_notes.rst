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

The networks were tuned on the half circuit in Python: each stage's two-port came from an
ngspice .sp run of one pseudo-differential half at 1.5 mA a unit at each corner, and the
lumped networks (inductors with Q = 10 at 140 GHz, capacitors scaled with the corner's cap
section) were cascaded as ABCD matrices. A differential evolution search (fixed seed) set the
element values, which were then moved into the cells and checked on the whole amplifier with
the sp bench.

=========== ================================================ ======== ======== ========= ==========
Attempt     Objective                                        tt       ss_hot   ff_cold   Result
=========== ================================================ ======== ======== ========= ==========
1           worst corner of min(band gain - 18.5 dB, band    26.0     14.2     35.0      in the
            gain - (peak - 2.5 dB)), and a 3-dB band of                                  cells
            117 to 163 GHz at tt
2           worst corner of the rows themselves: S21 at 140  27.2     15.8     36.7      not used
            GHz - 17.5 dB, band covering 125 to 155 GHz                                  (band at
            with 0.5 dB to spare, peak below 38 dB                                       ss_hot
                                                                                         fails)
3           as attempt 2, with the gm-boost inductors 1.5    27.0     15.6     36.6      not used
            times larger (36 pH x unit)                                                  (no gain)
ceiling     S21 at 140 GHz at ss_hot alone                   37.1     23.0     44.8      analysis
=========== ================================================ ======== ======== ========= ==========

Figures are the half-circuit model's S21 at 140 GHz in dB (band gain is the least gain from
125 to 155 GHz). The ceiling shows that the stages have enough gain at ss_hot only with a
narrow match, which costs the band at every corner and puts 45 to 54 dB at ff_cold. The
18 dB spread between ss_hot and ff_cold is the real problem, and a bias for stages 1 and 2
that rises with temperature is the next step.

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
  through the shared feed and reach stages 1 and 2. The cm bench's kcm_min falls below 1 from
  4 pH at ff_cold, and from 20 pH the amplifier oscillates near 38 GHz, where the core has more
  common-mode gain than in band (cm and modes benches, stand-in bias). The damped decoupling of
  each network is not enough there. The output stage needs its own supply pad or more damping on
  its feed, and until then the supply wiring must stay below 3 pH.

Stress run length
  At full drive the whole amplifier takes about 20 s of CPU for each nanosecond of transient, so
  the stress bench drives 0 dBm for 4 ns only. The peak voltages settle within a few periods, but
  the junctions do not (thermal time constant near 5 ns), so tj_rise_max_k reads the rise after
  4 ns of drive and is low. The settled rise under drive is still to be measured in a longer run
  outside CI.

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
  Each level of the power bench is held 15 ns. The 25 ns hold comparison (scripts/hold_check.py,
  recorded under runs) reruns the sweep with 25 ns holds and reads the gain at 5 dBm output
  after 15 and after 25 ns of every level. At ff_hot the two agree within 0.018 dB (26.962 and
  26.944 dB), and at ss_cold within 0.003 dB (22.937 and 22.940 dB), so 15 ns holds are long
  enough. The ff_hot run was made before the IB output resistors went in, the ss_cold run with
  them.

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

Measurements
============

Each bench of mudflat_pa leaves its raw results in its run folder (``$SIGNOFF_DIR``), and
``python3 -m mudflat_pa.post BENCH`` turns them into figures, one ``name = number`` line each.
The numeric work is in ``mudflat_pa.sparams`` and ``mudflat_pa.power``, and the tests call the
same functions that the benches use. A figure that can't be decided is an error. The script then
prints one line on stderr, prints no figures and exits non-zero. A missing file, a missing
column or vector, a NaN and an unparsed line are all treated this way.

S-parameters
------------

The sp bench writes ``sp.dat`` with ngspice's ``wrdata`` after a linear sweep from 1 to 300 GHz.
Port 1 is RFIN, ports 2 and 3 are RFOUTP and RFOUTN, all 50 ohm. ``wrdata`` writes three columns
for every vector (frequency, real, imaginary). The nine vectors come in the order S_1_1,
S_2_1, S_3_1, S_1_2 and so on, with the first index running fastest.

The three-port is turned into a two-port from the single-ended input to the differential
output with scikit-rf's ``se2gmm``. The differential port is referred to 100 ohm and the
common mode to 25 ohm, which is the same as 50 ohm from each output to ground. Note that
``se2gmm`` on an odd number of ports pairs the first two ports and leaves the last one
single-ended. We therefore move RFIN behind the output pair before the conversion. The differential
wave is (b_P - b_N) / sqrt(2), so an ideal balun gives Sds21 = 1 and swapping RFOUTP and RFOUTN
flips its sign. K is scikit-rf's Rollett factor and Delta is the determinant of the two-port's
S matrix.

=============== ==== =====================================================================
Figure          Unit Definition
=============== ==== =====================================================================
s21_db          dB   20 log10 abs(Sds21) at 140 GHz, interpolated in dB between sweep points
s11_db          dB   20 log10 abs(S11) at 140 GHz, interpolated in the same way
bw3db_ghz       GHz  f3db_high_ghz minus f3db_low_ghz, or 0 when there is no band
f3db_low_ghz    GHz  lower edge of the band around 140 GHz, or 140 when there is no band
f3db_high_ghz   GHz  upper edge of the band around 140 GHz, or 140 when there is no band
k_min                least Rollett K of the two-port from 1 to 300 GHz
delta_max            greatest abs(Delta) of the two-port from 1 to 300 GHz
=============== ==== =====================================================================

The band is the contiguous range around 140 GHz in which abs(Sds21) is within 3.0 dB of its
peak over the whole sweep. We walk out from 140 GHz in both directions and stop at the first
sweep point that falls below the peak minus 3 dB. The edge is interpolated linearly in dB
between that point and the one inside. For example, a response with a 20 dB peak that dips
to 15 dB at 132 GHz has a band from 133.6 to 176 GHz, although it is above 17 dB again from
114 to 130.4 GHz. If 140 GHz itself is more
than 3 dB below the peak, the bench prints a width of 0 and both edges at 140 GHz, which fails
the bandwidth rows. A response that stays within 3 dB up to an end of the sweep has no edge
there and is an error. The sweep must cover 1 to 300 GHz, and points outside that range are
not used for K and Delta.

Common-mode stability
---------------------

The cm bench writes ``cm.dat`` in the same format for the four-port of the three stages and
their networks, with 16 vectors from S_1_1 to S_4_4. Ports 1 and 2 are the positive and
negative inputs and ports 3 and 4 the positive and negative outputs, 50 ohm each. This is
the pairing that ``se2gmm`` expects, and the four-port is converted as it stands. The
differential two-port is referred to 100 ohm and the common-mode two-port to 25 ohm, and the
mode-conversion terms are not used.

================ ==== ===========================================================
Figure           Unit Definition
================ ==== ===========================================================
kdd_min               least Rollett K of the differential two-port, 1 to 300 GHz
deltadd_max           greatest abs(Delta) of the differential two-port
kcm_min               least Rollett K of the common-mode two-port, 1 to 300 GHz
deltacm_max           greatest abs(Delta) of the common-mode two-port
cm_gain_30ghz_db dB   magnitude of the common-mode S21 at 30 GHz, likewise at 60 and 140 GHz
cm_gain_max_db   dB   largest common-mode S21 from 1 to 300 GHz
cm_gain_max_ghz  GHz  where it lies
================ ==== ===========================================================

Ground pin
----------

The ground bench runs the sp bench's three-port twice in one deck: with the macro's VSS pin on
the bench ground (``sp.dat``), and then with 1 uH between the two (``sp_lifted.dat``, after
``alter``). Both files have the sp bench's format, and each is read as the sp bench reads its
own. A cell that named its ground port gnd would tie the whole circuit to ngspice's global
ground, and the two sweeps would then be equal.

================ ==== ==============================================================
Figure           Unit Definition
================ ==== ==============================================================
s21_tied_db      dB   S21 at 140 GHz with the pin tied
s21_lifted_db    dB   S21 at 140 GHz with 1 uH at the pin
s21_shift_db     dB   lifted less tied, at 140 GHz
s21_shift_max_db dB   largest magnitude of that difference from 1 to 300 GHz
================ ==== ==============================================================

The post fails when either file is missing or garbled, or when the two sweeps are at other
frequencies.

Power sweep
-----------

The power bench drives RFIN from a 140 GHz source behind 50 ohm and steps its amplitude up
through a set of levels without restarting. It writes ``power.raw`` as an ngspice binary raw
file (``set filetype=binary``) holding one real transient plot. The reader refuses an ASCII
file, a complex plot and a file shorter than its header promises. ngspice writes a vector of
voltage type as ``v(name)`` and one of current type as ``i(name)``, and both are found under
their bare names.

=========== ==== ==============================================================
Vector      Unit Meaning
=========== ==== ==============================================================
time        s    simulation time, not uniformly stepped
env         V    open-circuit amplitude of the source, piecewise constant
vout        V    v(RFOUTP) - v(RFOUTN) across the 100 ohm differential load
ivcc        A    supply current drawn, positive
vsup        V    supply voltage
PATH.t      K    temperature rise of a unit's thermal node, one for every unit
=========== ==== ==============================================================

The units whose junctions are judged are the CE and CB units of every cascode stage, and the
post finds them in the deck and cells that signoff writes into the run folder (``run.sp`` and
``cells.spice``), so it reads the extracted stage 3 as well as the schematic. A CB unit has its
collector on the third or fourth port of its subcircuit (the outputs) and its emitter on the
collector of a CE unit, whose base is on the first or second port (the inputs). Reference,
replica, helper and dummy units are not judged. The extracted stage 3 numbers its units (x0,
x1 and so on) instead of naming them, so the deck asks for every name that a stage can hold
(x0 to x399, and xcep1 to xcbn24 as the schematic names them), and ngspice drops the names that
do not exist. A unit of the netlist whose thermal node is not in the raw file is an error that
names it. Without the netlist, as in the tests, every vector named ``tj*`` or ``*.t`` is a
junction.

Levels are the plateaus of env that last at least 0.5 ns, and the zero plateau of the bias
start-up is not a level. The levels must step up. Over each level, from 0.5 ns after its step
(the networks ring up within 0.3 ns) to its end, every junction rise, the supply current and
the output power are taken as means over windows of 0.25 ns, 35 periods, and at least 8 windows
are needed. Each record is fitted by least squares to a settled value plus one exponential,
whose time constant is searched from 0.1 to 100 ns, and the remaining change is the settled
value less the fitted value at the end of the level. A
level counts as settled when every record meets the limits below. A record that moves by less
than its residual limit over the level is settled as it stands. An unsettled level is an error
that names the level, the record and the figure that failed.

================= ========= ================
Record            Residual  Remaining change
================= ========= ================
every unit's rise 0.02 K    5 K
supply current    0.1 %     1 %
output power, dBm 0.01 dB   0.1 dB
================= ========= ================

The supply current is taken relative to its mean over the level. Under drive the CB units
cool, because they hand part of their power to the load as RF power, and they follow their own
thermal response of 9 to 45 ns (Design notes, sections Slow settling under drive and Power
bench settled by a fit). The output power and the supply current settle mostly with the bias
network's electrical response of 1 to 3 ns, and then follow the junctions by a few hundredths
of a dB and a few tenths of a percent. A record that ramps fits the longest time constant,
100 ns, so a junction that still drifts by more than 0.05 K/ns at the end of the level reads
more than 5 K from settled and is refused, as is a record that grows or rings, which one
exponential can't follow within the residual limit.

The output power of a level is its settled value, and the DC power is vsup x ivcc with the
supply current's settled value. The fundamental of each window comes from vout resampled onto
a uniform grid of 64 points a period with a cubic spline. A linear resampling would lose about
0.1 dB at 20 samples a period. Each window must hold at least 10 simulator points a period on
average. The available input power is env^2 / (8 x 50 ohm) and the output power
abs(V1)^2 / (2 x 100 ohm). The phase of the last window is read against the source's
sin(2 pi f t) for the AM-PM of the sweep below.

========================== ==== =================================================================
Figure                     Unit Definition
========================== ==== =================================================================
gain_ss_db                 dB   transducer gain Pout / Pavs of the lowest level
gain_change_5dbm_db        dB   abs(G at 5 dBm output minus gain_ss_db), G interpolated as below
op1db_dbm                  dBm  output power where the gain is 1 dB below gain_ss_db, where reached
psat_dbm                   dBm  largest Pout of all levels, where the 1-dB point is reached
pae_op1db_pct              %    (Pout - Pavs) / PDC x 100 at the 1-dB point
level_k_pin_dbm            dBm  available input power of level k, counted from 1 at the lowest
level_k_pout_dbm           dBm  settled output power of level k
level_k_gain_db            dB   gain of level k
level_k_pout_remaining_db  dB   settled output power less the fitted value at the end of level k
level_k_tj_remaining_k     K    the same for the junction with the largest remaining change
========================== ==== =================================================================

The bench runs two levels, because every nanosecond at full drive costs 27 to 54 s of CPU.
Its control script first finds the small-signal gain G at 140 GHz with an AC analysis at
the operating point. The small-signal level is then set for -21 dBm out (input -21 dBm - G),
26 dB below 5 dBm, and the driven level for 6.5 dBm out before compression (input
6.5 dBm - G). The small-signal level stays clear of the simulator's tolerance at every corner,
because the signals inside the chain are the same whatever the gain, and it is the lower
bracket of 5 dBm output. The transient reads the gain up to 1.2 dB below the AC analysis at the slow corners, so
the driven level can land under 5 dBm there, and then the corner has no figure. The
small-signal level holds 3 ns and the driven level 6.5 ns.

Between two levels the gain in dB is taken as linear in the available input power in watts,
and so is the DC power. This is exact for third-order compression, where the gain falls in
proportion to the drive, so a level in the linear region and one in early compression bracket
5 dBm output correctly. Interpolating in dBm instead overstates the gain change there. For
example, levels that give -17 and 9.5 dBm output, the upper one 1.5 dB compressed, read
1.25 dB at 5 dBm in dBm, against 0.41 dB for third-order compression. Where the gain curve
bends faster, as between a compressed and a saturated level, the straight line lies above the
curve and the 1-dB point reads low.

The gain at 5 dBm output lies between the first level that reaches 5 dBm and the level before
it, and the input that gives 5 dBm there is found by bisection. A sweep in which no level
reaches 5 dBm output, or whose lowest level already does, is an error. Where some level is at
least 1 dB below gain_ss_db, the 1-dB point lies between the first such level and the level
before it, and OP1dB, Psat and the PAE are printed. A sweep that compresses less prints none of
the three. The lowest level's input must be at least 25 dB below the input 1-dB point for
gain_ss_db to count as a small-signal gain, and where the sweep does not reach the 1-dB point,
25 dB below the highest level's input, which then bounds the 1-dB point from below.

The frequency, the load, the windows and the limits are named once at the top of
``mudflat_pa.power``.

The transistor sweep (``make power-sweep``, outside CI) runs the same measurement over eleven
levels at tt and ss_hot, code 8, with the extracted stage 3, one corner a core. Its levels aim
at -25, 0, 3, 5, 6.5, 8, 9.5, 11, 13, 15 and 17 dBm of uncompressed output, from the corner's
AC gain, and the driven ones are held 4 ns each. The small-signal level sits at -25 dBm out so
that it lies 25 dB below the input 1-dB point at ss_hot too. A level that does not settle is
kept in the table, read from its last 0.25 ns and marked with the reason, and the figures are
read from every level. Besides the figures of the table above the sweep gives the peak PAE and
the output where it peaks, and the AM-PM, the phase of each level's output unwrapped along the
sweep and interpolated to the input 1-dB point. The AM-PM is given from the small-signal level
and from the first driven level. The small-signal level takes longer steps, and the phase
error of the trapezoidal rule grows with the step, so only the second is free of that offset.

For every stage it reads, over the last 1 ns of each level and over both halves, the stage's
own 140 GHz gain from the CE bases to the CB collectors and how much it has fallen since the
small-signal level and since the first driven level, and these swings against the headroom:

=============== ==================================================================
Column          Meaning
=============== ==================================================================
vc              CB collector, lowest and highest
vmid            CE collector (the CB emitter), lowest and highest
cb_vcb_min      least collector-base voltage of the CB unit, below 0 V forward biased
cb_vbe          CB base less CE collector, lowest and highest (the CB unit's VBE)
ce_vbc_max      largest base-collector voltage of the CE unit
ice, icb        collector current of one CE and one CB unit, lowest and highest
=============== ==================================================================

The units and their nodes come from the netlist as for the junctions, so the table names the
extracted stage 3's nodes as ngspice does. The sweep writes ``runs/power_sweep_tt.txt`` and
``runs/power_sweep_ss_hot.txt``, each naming its command, commit and date.

Trim procedure
--------------

The production tester runs the part at 27 C and 2.5 V, reads IREP for every trim code from 0
to 15 and logs one ``code reading_mA`` pair a line. Comments start with ``#``.

::

    # IREP at 27 C, 2.5 V
    0 READING_0
    1 READING_1
    ...
    15 READING_15

``python3 -m mudflat_pa.trim LOGFILE [--ratio 1.5]`` prints ``code = N``, the code whose
reading is nearest 36 mA divided by the replica ratio: 24 mA at the nominal ratio of 1.5, since
the replica carries 2/3 of the output stage's current. Two codes
within 1e-9 mA of the same distance are a tie, and the lower code is taken. The procedure
exits non-zero with a ``TrimError`` for any of these:

- a line that is not a code and a number,
- a code outside 0 to 15, a missing code or a repeated code,
- a reading that is NaN or inf, zero or negative, or above 4 times the target,
- a reading that does not rise with code.

The last one is there because the DAC's current rises with code at every step. A step down
points to a bad contact on the tester.

Behavioural model
-----------------

The model bench (``benches/model.py``, a command bench) simulates each block of the amplifier on
its own at the corner, fits ``mudflat_pa.model`` to those simulations, and then compares the
fitted model with the whole amplifier. Nothing is fitted to the whole amplifier. Each block is a
two-port between two interfaces, and every interface except RFIN is a differential voltage and
current at 100 ohm reference:

====== =========================== =========================== ==============================================
Block  Input interface             Output interface            Contents
====== =========================== =========================== ==============================================
balun  RFIN, 50 ohm single-ended   stage 1 bases               balun_in with pa_top's values
stage1 stage 1 bases               stage 2 bases               pa_cascode4 and ismn1
stage2 stage 2 bases               b3p/b3n, before the wires   pa_cascode7 and ismn2
stage3 b3p/b3n                     RFOUTP/RFOUTN, 100 ohm      stage 3 wiring, pa_stage3 (extracted) and omn
====== =========================== =========================== ==============================================

The block decks instantiate the stage cells themselves and never pa_core or pa_top, so a wiring
slip in pa_core stays out of the blocks. Stage 2's CB bases go to nets of their own, as in
pa_core. Stage 3's printed wires, buses and boost inductors are the lines of pa_core that
instantiate no block, because they come from the layout script's printout, and the bench
refuses them if a net among them reaches only one device. Every deck has its own pa_bias. The
bias outputs that no block in the deck uses (IB1 to IB3 and BIAS3) are held by voltage sources
at the voltages of the whole amplifier's operating point, so each regulated mirror runs as it
does in the amplifier. The bench compares each stage's collector current (the two feed
inductors of its network) and VCB with the whole amplifier's and stops at a difference above
1 %.

Every corner runs these simulations:

- The whole amplifier (pa_top from the sign-off netlist) at code 8: the operating point, AC at
  140 GHz and ``.noise`` with a row for every device. The source EMF drives RFIN through 50 ohm
  and each output sees 50 ohm, so S21 = sqrt(2) x (V(RFOUTP) - V(RFOUTN)) per volt of EMF.
- Each block's two-port from 100 to 180 GHz in 5 GHz steps at code 8, then at codes 0 and 15,
  then at code 8 and a second temperature 20 K toward 27 C (47 C at tt, 85 C at the hot
  corners, -20 C at the cold ones). Ports on biased nodes reach them through 1 nF testbench DC
  blocks. The stages' four-ports become differential two-ports as in the S-parameters section.
- One transient for each stage at 140 GHz, with the stage driven through its real source
  network and loaded by the next stage:

====== ================================================= =================================================
Stage  Driven from                                       Loaded by
====== ================================================= =================================================
stage1 50 ohm EMF, the balun                             stage 2 with ismn2, 50 ohm from each output
stage2 antiphase halves, 50 ohm each, DC blocks, ismn1   the stage 3 block into 100 ohm
stage3 antiphase halves, 50 ohm each, DC blocks, ismn2   omn into 100 ohm (part of the block)
====== ================================================= =================================================

The drive rises linearly for 14 periods to its lower level and then steadily in dB for
44 periods to its upper level (-25 to 5 dBm available for stage 1, -18 to 18 dBm for stage 2
and -20 to 10 dBm for stage 3), 0.41 ns in all. The differential sources drive the two halves
in antiphase, so the drive has no common mode. Integration is trapezoidal with a 0.7 ps
limit, as in the power bench. Over so short a run the bias nodes and the junction temperatures
stay at their idle values, so the AM-AM and AM-PM curves are quasi-static (the model-check
target below compares the model with the settled amplifier).

The fundamental at the block's input and output interfaces is read over windows of two whole
periods, one window a period, with the same cubic resampling as the power bench and the phase
referred to sin(2 pi f t). A rising envelope leaks about 0.5 % of its image into each reading,
equally at the input and the output. The envelope keeps rising while it passes through the
block, so the output window at time t is paired with the input interpolated at t minus the
group delay, which an AC run in the same deck gives from the interface voltage ratio at 139,
140 and 141 GHz. Even so the ramp and the trapezoidal steps read the small-signal ratio up to
about 1.1 dB away from the AC ratio, so the output is scaled to the AC ratio over the first
four windows after the turn-on. The model uses only the shape of the compression, so this
scaling moves no figure of the model. A ramp that reads more than 3 dB away is an error.

The fits are those of ``mudflat_pa.model``: ``fit_rapp`` on the output against the input
amplitude, ``fit_saleh`` on the phase change against the input amplitude, and
``fit_gain_offsets`` on the magnitude of S21 at 140 GHz of the four runs of code and temperature. The bench
writes ``model.json`` into its run folder, reads it back and prints:

============================ ==== ==================================================================
Figure                       Unit Definition
============================ ==== ==================================================================
gain_error_db                dB   abs(model_gain_db - transistor_gain_db), row model_gain_error
model_gain_db                dB   S21 of the cascaded blocks at 140 GHz, code 8
transistor_gain_db           dB   S21 of the whole amplifier by AC at 140 GHz, code 8
op1db_dbm, psat_dbm          dBm  the model's output 1-dB point and its largest output
nf_db                        dB   10 log10(1 + vn^2 / (4 k 290 K x 50 ohm)), vn the input-referred noise
noise_GROUP_pct              %    share of the output noise power of hbt, rppd, network_loss, cap_series, mos
STAGE_current_error_pct      %    the stage's current in its block deck against the whole amplifier
STAGE_vcb_error_pct          %    VCB in the stage's block deck against the whole amplifier
STAGE_rapp_*, STAGE_saleh_*       the fitted curves (gain, vsat_v, smoothness; alpha, beta)
STAGE_gain_db_per_k          dB/K the gain's slope against temperature
STAGE_gain_code_c1_db, c2_db dB   the gain's terms in (code - 8) and (code - 8)^2
STAGE_delay_ps               ps   group delay of the interface voltage ratio at 140 GHz
STAGE_voltage_gain_*_db      dB   that ratio by AC, and as the ramp read it before the scaling
============================ ==== ==================================================================

The source and load resistors of the noise run are noiseless (``noisy=0``), so the output noise
is the amplifier's own and the noise figure follows from the input-referred noise directly. A
device's row in ``.noise`` sums its mechanisms' rows, so the bench adds the device rows only,
each to the group of the kit cell that holds it, and refuses a table whose device rows miss the
total by more than 1 %. It also stops if the rppd resistors or the networks' loss resistors give
no noise at all. The noise figure is an estimate from ``.noise`` of the whole amplifier and is
not part of the model's fit.

Model sweeps and check
~~~~~~~~~~~~~~~~~~~~~~

``make model-sweeps`` runs the model bench at tt and records in ``runs/model_sweeps.txt`` the
model's AM-AM and AM-PM from 110 to 170 GHz in 10 GHz steps and the EVM of a 16-QAM signal
(10 GBd, 0.35 root-raised cosine) against output power. ``make model-check`` runs the model and
power benches at tt and records in ``runs/model_check.txt`` the model's output at the power
bench's levels and its gain change at 5 dBm out against the settled transistors'. Both record a
failure too.

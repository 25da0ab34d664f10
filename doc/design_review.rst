Design review
=============

The plan was reviewed before circuit work by reviewers who saw only the requirements and the
plan, and a second reading of the plan and the requirements followed. Each finding is kept
here with the case that fails, its severity, what we changed and what covers it now. Where the
covering test is not built yet, the row says so, and the item stands in signoff/pending.

First review
------------

== ======== ======================================== ============================================ ============================================
#  Severity Failing case                             Fix                                          Covered by
== ======== ======================================== ============================================ ============================================
1  high     Every npn13G2 instance has a 10 % area   Ballast from the rppd base feeds (Ic R /     trim bench, 20 samples at tt
            spread and VBIC scales its emitter       (beta VT) = 3 at tt), feeds scaled by unit   (row iq_trimmed_mismatch), printing
            resistance with it, so a 2-unit replica  count from one segment. Output stage of 24   irep_ratio for each sample
            against 16 output units tracks at 7.5 %. CE units, replica of three.
2  medium   The untrimmed spread runs off a          DAC master current IREF x (30 + code) / 38.  trim bench, chosen code and iq_untrimmed_ma
            -12.5 / +10.9 % DAC range.               Two-unit reference array with ballast.       for every sample (row iq_untrimmed_spread)
3  high     A replica with its collector at VCC      Cascode replica slice on stage 3's VCB,      dc bench (vce_replica_v against
            runs at 2.5 V, heats 40 K more and       IREP from the CB collectors. The reference   vce_output_ce_v) and trim bench
            reads 1.6 to 2.7 times high.             arrays are cascoded too (design notes).      (irep_ratio)
4  high     At 2.25 mA a unit the CE sits near its   1.5 mA a unit, VCB 1.75 V, 40 ohm a half,    sweeps/cascode_ivce.sp at ss_cold;
            knee at ss_cold and the CB reaches       set from the sweeps in the design notes.     power bench at ss_cold
            quasi-saturation at 0.5 V of swing.                                                   (row gain_change_5dbm)
5  high     All kit capacitances move together at    Stage 1 tuned near 162 GHz, stage 2 near     sp bench at every corner (rows bw3db,
            the corners while the inductor models    120 GHz, output near 140 GHz, typical band   f3db_low, f3db_high)
            don't, so every tank moves about 5 %.    105 to 174 GHz.
6  medium   ss_hot costs more than 5 dB.             1.5 mA a unit. Still open: the first chain   sp bench at ss_hot (row s21), open in
                                                     loses 11 dB at ss_hot.                       signoff/pending
7  medium   A 10-period settling test passes with    Each level held 15 ns, read only when the    power bench (mudflat_pa.power checks
            1.4 dB of thermal drift still to come.   supply current and the hottest junction      every level); the 25 ns hold comparison
                                                     settle within 0.2 % over 2 ns windows.       is recorded in the design notes
8  medium   At ff_hot stage 3 sat at the             1.5 mA a unit and a VCB generator that       stress bench at 2.7 V at every corner
            high-injection knee, junctions reached   sources and sinks 0.5 mA within 30 mV.       (tj_rise_max_k, vcb_shift_mv)
            150 C and avalanche reversed the CB
            base current.
9  medium   A planted short of stage 2's gm-boost    The model fault is a top-level wiring slip   the fault entry stage2_gm_boost_bypass,
            inductor moves block benches and the     that the block benches don't see.            model bench (row model_gain_error): 0.537
            whole amplifier alike.                                                                dB at tt and 0.629 dB at ss_cold against
                                                                                                  0.5 dB, on a patched copy
10 medium   A common-mode loop reaches neither port  K and abs(Delta) of the common-mode          cm bench at every corner, codes 0 and 15
            of the single-ended to differential      two-port too, 1 to 300 GHz.                  (rows kcm_min, deltacm_max)
            two-port.
== ======== ======================================== ============================================ ============================================

Second reading
--------------

== ======== ======================================== ============================================ ============================================
#  Severity Failing case                             Fix                                          Covered by
== ======== ======================================== ============================================ ============================================
1  high     Drift, quantisation and three-sigma      The bias block holds the drift of IB3 to     trim bench with 20 samples at tt (row
            tracking add up to 12.3 % against the    0.46 % over supply and 0.06 % over           iq_trimmed_mismatch) and 2 samples at each
            8 % limit, and no run combines mismatch  temperature (bias_dc bench), far inside the  outer corner (row iq_trimmed_mismatch_corners)
            with the corner drift.                   6.5 % that the plan allowed.
2  high     K and abs(Delta) of the cascade can't    A kick test at every interstage interface,   modes bench at codes 0 and 15, every corner
            show an oscillation between stages.      differential and common mode, reading the    (row modes_damping). ngspice's pz analysis
                                                     damping of the ring-down.                    gave spurious poles on this circuit
3  medium   The VCB generator is a feedback loop     VCB loop bench with the stage decoupling     vcb_loop bench at every corner (rows vcb_pm,
            whose stability nothing checks.          and loads, sourcing and sinking 0.5 mA.      vcb_shift_source, vcb_shift_sink, vcb_start)
4  medium   Gain change and model error pass on any  The gain change is an absolute value and     tests of mudflat_pa.power. The model error
            large negative value.                    the power bench fails when the output never  is printed as the absolute difference of
                                                     reaches 5 dBm.                               the two gains (model bench, read in its
                                                                                                  source); the fault run reads 0.537 dB at tt
5  medium   The 3-dB edges are undefined for a       The band is the contiguous range around      tests of mudflat_pa.sparams
            response with two peaks.                 140 GHz within 3 dB of the sweep's peak,
                                                     and a band that misses 140 GHz reads 0.
6  medium   A shared VCC pin closes a common-mode    Damped decoupling and a series resistor on   cm bench with 20 pH of supply wiring (row
            loop through the supply wiring.          each network's feed. Not enough: the loop    kcm_min_supply_wiring), open in
                                                     closes through the output network's feed     signoff/pending
                                                     from 4 pH on, and the amplifier oscillates
                                                     near 38 GHz at ff_cold from 20 pH.
== ======== ======================================== ============================================ ============================================

Review of the first circuit and of the changed plan
---------------------------------------------------

The first whole circuit was read and simulated again by reviewers outside the project, and a
further reading of the changed plan followed. Findings 11 to 19 come from the first, 20 to 25
from the second. Where a row is still unmet, it stands in signoff/pending with its best figure.

== ======== ======================================== ============================================ ============================================
#  Severity Failing case                             Fix                                          Covered by
== ======== ======================================== ============================================ ============================================
11 high     S21 at 140 GHz spans 15.1 dB (ss_hot)    Networks from a committed tuner over the     sp bench at every corner, code 8 (rows s21,
            to 35.8 dB (ff_cold), with no 3-dB band  five corners (scripts/tune_chain.py),        bw3db, f3db_low, f3db_high) and codes 0 and
            around 140 GHz at ff_cold.               damping across the boost inductors and       15 (rows s21_trim_ends and the three band
                                                     the feeds, stage 3's boost held at 2 pH.     rows _trim_ends); attempts 4 to 6 in
                                                     S21 at ss_hot and the band stay open after   runs/tuning and the design notes, section
                                                     attempt 6 (design notes, Tuning the chain).  Tuning the chain
12 high     1 of 20 trimmed samples at tt and 4 of   A 16 + 16 unit replica slice, with every     trim bench, 20 samples at tt (row
            8 at the outer corners leave             feed built of equal segments and scaled by   iq_trimmed_mismatch) and 2 at each outer
            33.12 to 38.88 mA.                       current, and the tracking budget from the    corner (row iq_trimmed_mismatch_corners);
                                                     samples (bias document). Tracking at the     make tracking, 20 samples a corner
                                                     fast corners is still above 1.6 %.           (runs/tracking.txt); open at ff_cold in
                                                                                                  signoff/pending
13 high     The trim procedure picks code 0 or 15    mudflat_pa.trim rejects a part whose         tests/test_trim.py (target out of reach
            for a part it can't trim.                nearest reading is more than half a local    both ways, steps unlike the DAC's in both
                                                     step from the target, or whose steps are     orders, good parts at codes 0 and 15)
                                                     unlike the DAC's.
14 high     With 20 pH of supply wiring the          The output stage has its own damped feed in  cm bench with 500 pH of supply and 100 pH
            common-mode K is below 1 at ff_cold and  omn, so its common-mode current returns      of ground wiring at every corner, codes 0
            ff_hot.                                  there. The README states the wiring that     and 15 (row kcm_min_supply_wiring)
                                                     the macro tolerates.
15 medium   The regulated mirrors that drive IB1 to  A loop bench that breaks each mirror's loop  ib_loop bench at every corner, codes 0 and
            IB3 are feedback amplifiers that no      by voltage injection, with the stage's       15 (rows ib1_pm, ib2_pm and ib3_pm)
            bench checks.                            reference array as the load.
16 medium   The junction rise after 4 ns of drive    The settled rise measured outside CI and     make junction (runs/junction.txt), make
            puts the 105 C corners beyond the HBT    stated in the README. The specified 105 C    stress-long (runs/stress_long.txt) and the
            model's 125 C.                           is kept.                                     stress bench
17 medium   The whole CI used 231 CPU-minutes, so a  The power bench runs two levels set from     scripts/cpu_budget.py on the CI run's
            2-core machine would not land it.        the corner's gain. The modes bench kicks     folders; the README's budget table by
                                                     every interface at once. The stress bench    bench and corner; the CI rehearsal of
                                                     reads 1.5 ns of drive, and the settled       commit e5d4f45 took 176 CPU-minutes
                                                     peaks come from a long run outside CI. The
                                                     trim tester reads a failed code by a sweep.
18 medium   The fixed -45 dBm small-signal level is  The levels come from an AC analysis at the   power bench at every corner (row
            refused at ss_hot and ff_cold, so        operating point: -21 dBm out and 6.5 dBm     gain_change_5dbm); tests/test_power.py
            gain_change_5dbm has no figure there.    out before compression. Trapezoidal          (two levels that bracket 5 dBm)
                                                     integration, because gear read the gain up
                                                     to 1.5 dB low.
19 medium   make signoff and make test stop where    The Makefile makes a virtual environment     .ci/run on a clean clone with an empty HOME
            pip refuses the system python3.          and runs from it, with pinned versions.
20 high     The tracking is near 4 % (one sigma),    As 12: more replica units and more ballast,  as 12
            and more replica area alone can't        the feed's drop checked against the IB3
            reach 1.6 %.                             output's headroom at ss_hot.
21 high     The CPU budget did not add up.           As 17. The model is held on small-signal     as 17
                                                     gain only in CI.
22 high     The 105 C corners run their junctions    As 16. The README says which corners'        as 16
            beyond 125 C at idle.                    figures come from junctions above 125 C.
23 medium   A rejection rule built on a 2.6 % step   Each ratio of adjacent readings is held to   tests/test_trim.py
            throws out good parts.                   (31 + code) / (30 + code) within the DAC's
                                                     own mismatch.
24 high     The drawn CB-base bus of stage 3 adds    The layout script prints the bus and wire    layout/draw_stage3.py's printout; the
            about 3 pH that extraction misses.       inductances from the geometry, pa_core adds  extracted stage in every whole-amplifier
                                                     them, and the lumped boost is 2 pH less the  row; tests/test_wiring.py
                                                     drawn bus.
25 medium   The lumped inductor's loss resistor is   The inductor model has a spiral's DC         dc bench (signoff sim at ss_cold), printing
            its DC resistance, so stage 2's          resistance (8 ohm per nH) and keeps Q = 10   cb_headroom_stage1_v to _stage3_v;
            collectors sit at VCB at ss_cold.        at 140 GHz with a lossy branch.              tests/test_ind_q10.py
== ======== ======================================== ============================================ ============================================

Review of the drawn and extracted design
----------------------------------------

The committed design, with the output stage drawn and extracted and the model and datasheet
built, was read and run by a reviewer outside the project, with the ground named as a port in a
copy of the cells. Findings 26 to 39 come from that reading. The rows below are the ones that
the ground pin and the helpers' limits answer, and the ones that the work on output power and
the tuner has a test or run for so far. Findings 27 and 36 have their runs but not their fix,
so their rows stand in signoff/pending. The rest (the band's attempts beyond the tuner's
bounds, the redrawn stage, findings 32 to 35 and 38, and the model's compression, finding 28)
are still open and are not in this table yet.

== ======== ======================================== ============================================ ============================================
#  Severity Failing case                             Fix                                          Covered by
== ======== ======================================== ============================================ ============================================
26 high     Every cell named its ground port gnd,    Every cell names its ground port vss (VSS    ground bench at tt (row ground_pin_acts,
            which ngspice takes as its global        in pa_bias), and the drawn stage labels it   S21 moves by 0.38 dB with 1 uH at
            ground, so wiring at the macro's ground  alike. Centre-tapped collector feeds,         the pin) and the planted fault
            pin was shorted out. With the ground     common-mode tails on stages 1 and 2, CB      ground_port_global, caught by it; cm bench
            renamed, 3 pH of ground wiring took the  decoupling across the halves, and            with 500 pH of supply and 20 pH of ground
            common-mode K to -0.95 at ff_cold.       common-mode terminations at the core's       wiring at every corner, codes 0 and 15
                                                     input and output (design notes, Common       (rows kdd_min_wiring, deltadd_max_wiring,
                                                     mode and the ground pin).                    kcm_min_wiring, deltacm_max_wiring), with
                                                                                                  100 pH of ground wiring (row
                                                                                                  kcm_min_supply_wiring), and the modes
                                                                                                  bench with 500 pH and 20 pH (row
                                                                                                  modes_damping_wiring)
27 high     OP1dB about 5.3 dBm at tt against the    The stage that compresses first is read      power bench at every corner (row
            plan's 9 dBm, and 2.2 dB of gain change  from each stage's swing against its          gain_change_5dbm, pending at ss_hot and
            at ss_hot.                               headroom. Not fixed yet.                     ss_cold); make power-sweep at tt and
                                                                                                  ss_hot (runs/power_sweep_tt.txt and
                                                                                                  runs/power_sweep_ss_hot.txt), which prints
                                                                                                  each stage's gain change and swing; design
                                                                                                  notes, Which stage compresses first
29 medium   The tuner took 75 fF as the smallest     The tuner uses the kit's rppd formula with   test_rppd_ohm_against_the_kit_in_ngspice
            cap_cmim and counted one end of an       both ends and the drawn width's offset,      (five sizes at three corners within
            rppd's end resistance.                   and fixed tank capacitance starts at a       0.3 %); attempts 8 to 10 under
                                                     1.145 um square.                             runs/tuning
31 medium   The power bench judged settling on       The bench finds every CE and CB unit of the  power bench at every corner, which fails a
            stage 2's junctions only.                three stages in the run's netlist, the       level whose unit is missing or unsettled
                                                     extracted stage 3 included, and judges all   (design notes, Power bench settling)
                                                     of them.
36 high     At ss_hot the output stage saturates by  Not fixed yet. Headroom, VCB and the supply  design notes, Output stage compression
            itself near 5 dBm in class A.            resistor move its 1-dB point by at most      (scratch decks of the output stage alone,
                                                     0.1 dB. A stiff base feed breaks tracking,   tracking sweeps); power bench at ss_hot
                                                     and the extracted stage's capacitance        (row gain_change_5dbm, pending)
                                                     costs 2.3 dB against an output network
                                                     matched to the schematic.
37 high     A 15 ns hold is about one thermal time   Settled values come from an exponential      power bench's CPU in the README's budget
            constant, and judging stage 3 too        fit over a 6.5 ns hold. psat and pae_op1db   table; the fit checked against the 15 ns
            would push the power bench past its      come from the model bench.                   records of a CI rehearsal (design notes,
            budget.                                                                               Power bench settling)
30 medium   The beta helpers of all three stages     The three helpers are npn13G2v, whose card   stress bench at 2.7 V at every corner,
            sit at 1.73 to 1.82 V of VCE at 2.7 V,   allows 2.2 V of VCE.                         printing helper1_vce_v to helper3_vce_v
            beyond the npn13G2 card's 1.6 V, with                                                 (row helper_vce, largest 1.82 V at ff_hot);
            their bases on high-impedance nodes.                                                  the dc bench prints them at idle
39 medium   The limit quoted for open-base units     A unit whose base sits on a high-impedance   as 30, and the bias_dc bench at every
            was the typical BVceo, and two of three  node is npn13G2v; units whose base is held   corner, codes 0 and 15 (rows
            remedies for stage 3's helper had        by VCB are bounded by the stress rows. The   ib3_compliance and dac_ratio); the crossing
            failed.                                  IB3 node sits 26 to 40 mV lower with the     hbt_fast_rc_slow rerun with make crossings
                                                     new helper and keeps its compliance.         (design notes, Corner crossings)
== ======== ======================================== ============================================ ============================================

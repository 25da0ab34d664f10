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
9  medium   A planted short of stage 2's gm-boost    The model fault is a top-level wiring slip   not built yet: the model bench and the
            inductor moves block benches and the     that the block benches don't see.            fault entry stand in signoff/pending
            whole amplifier alike.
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
            large negative value.                    the power bench fails when the output never  is not built yet and stands in
                                                     reaches 5 dBm.                               signoff/pending
5  medium   The 3-dB edges are undefined for a       The band is the contiguous range around      tests of mudflat_pa.sparams
            response with two peaks.                 140 GHz within 3 dB of the sweep's peak,
                                                     and a band that misses 140 GHz reads 0.
6  medium   A shared VCC pin closes a common-mode    Damped decoupling and a series resistor on   cm bench with 20 pH of supply wiring (row
            loop through the supply wiring.          each network's feed. Not enough: the loop    kcm_min_supply_wiring), open in
                                                     closes through the output network's feed     signoff/pending
                                                     from 4 pH on, and the amplifier oscillates
                                                     near 38 GHz at ff_cold from 20 pH.
== ======== ======================================== ============================================ ============================================

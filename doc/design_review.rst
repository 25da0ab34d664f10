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
1  high     Drift, quantisation and three-sigma      Not fixed yet. The drift of IB3 with supply  trim bench at every corner; mismatch
            tracking add up to 12.3 % against the    and temperature is held to about 1 % in the  samples run at tt only. Open in
            8 % limit, and no run combines mismatch  bias design, and the trimmed mismatch rows   signoff/pending
            with the corner drift.                   at the other corners are still to be added.
2  high     K and abs(Delta) of the cascade can't    A natural-mode bench that kicks each         natural-mode bench (see stability notes),
            show an oscillation between stages.      interstage interface in differential and     or open in signoff/pending
                                                     common mode and reads the decay.
3  medium   The VCB generator is a feedback loop     Loop bench with the stage decoupling and     VCB loop bench of pa_bias (phase margin,
            whose stability nothing checks.          loads, sourcing and sinking 0.5 mA.          load step, start-up)
4  medium   Gain change and model error pass on any  Both figures are absolute values, and the    tests of mudflat_pa.power; the model
            large negative value.                    power bench fails when the output never      bench is not built yet
                                                     reaches 5 dBm.
5  medium   The 3-dB edges are undefined for a       The band is the contiguous range around      tests of mudflat_pa.sparams
            response with two peaks.                 140 GHz within 3 dB of the sweep's peak,
                                                     and a band that misses 140 GHz reads 0.
6  medium   A shared VCC pin closes a common-mode    Damped decoupling and a series resistor on   cm and natural-mode benches with supply
            loop through the supply wiring.          each network's feed.                         inductance (see stability notes)
== ======== ======================================== ============================================ ============================================

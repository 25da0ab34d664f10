# mudflat_pa

mudflat_pa is a D-band power amplifier hard macro on IHP SG13G2 for the transmit end of a
short-range dielectric-waveguide link. A lumped balun turns the 50 ohm single-ended input into
a differential pair, and three pseudo-differential npn13G2 cascode stages drive a 100 ohm
differential load. Every common-base base reaches its decoupling capacitor through a small
series inductor (inductive gm-boosting), which lifts each stage's available gain by about 5 dB
at 140 GHz. The interstage networks are stagger-tuned, and a current-mirror bias block with a
4-bit trim DAC and a cascode replica of the output stage sets the currents.

```
          balun_in        stage 1        ismn1         stage 2        ismn2        stage 3          omn
 RFIN --[ SE -> diff ]--[ CE/CB x2 ]--[ tuned     ]--[ CE/CB x2 ]--[ tuned     ]--[ CE/CB x2 ]--[ own damped ]-- RFOUTP/N
 50 ohm                  4 units        network       7 units       network       12 units       feed, 100 ohm diff
                         12 mA          Lb 8 pH        20 mA         Lb 3.2 pH     36 mA, drawn
                                                                                  replica 16 units --> IREP (24 mA)
 IREF, T[3:0] --[ pa_bias: trim DAC, regulated mirrors, VCB, stage 3 helper ]-----+
```

## Results

The figures below come from transistor simulations in ngspice 45 with the kit's models, with
the drawn output stage extracted (capacitance only) and every other block a schematic. The
table was made by `scripts/results_table.py` from `spec/values.csv` of one CI rehearsal
(`bash .ci/run` on a clean clone of commit 908094c, 2026-12-21). A row whose runs did not all
give a value is missing from that file, and its figures below are read from the run folders of
the same rehearsal. The behavioural model is not built yet.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| s21, dB (code 8) | >= 17 | 29.49 | 15.29 | 26.72 | 38.43 | 30.12 |
| s21_trim_ends, dB (codes 0 and 15) | >= 17 | 27.48 to 30.65 | 13.32 to 16.25 | 25.16 to 27.57 | 36.7 to 39.47 | 27.84 to 31.46 |
| bw3db, GHz | >= 30 | 40.96 | none | 37.93 | 35.29 | 46.19 |
| f3db_low, GHz | <= 125 | 112.2 | none | 107.5 | 131.8 | 116.1 |
| f3db_high, GHz | >= 155 | 153.1 | none | 145.4 | 167.1 | 162.3 |
| k_min (codes 0 and 15) | >= 1 | 146.5 to 221.3 | 1317 to 1918 | 269.8 to 356.1 | 5.185 to 11.8 | 86.73 to 157 |
| delta_max | <= 1 | 0.8532 | 0.8532 | 0.8532 | 0.8533 | 0.8533 |
| kcm_min | >= 1 | 55.29 to 75.1 | 230 to 302.1 | 78.82 to 101.5 | 2.143 to 6.204 | 37.82 to 54.69 |
| deltacm_max | <= 1 | 0.9709 to 0.9762 | 0.9494 to 0.9617 | 0.974 to 0.9783 | 0.9805 to 0.9824 | 0.9719 to 0.977 |
| kcm_min_supply_wiring (500 pH, 100 pH) | >= 1 | 5.506 to 7.164 | 17.27 to 24.05 | 6.203 to 7.717 | 1.58 to 2.692 | 4.425 to 6.662 |
| gain_typical_tran, dB | >= 17 | 29.23 | | | | |
| gain_change_5dbm, dB | <= 1 | 0.66 | no figure (1) | no figure (2) | 0.43 | 0.50 |
| pdc, mW | <= 300 | 256.4 | | | | |
| ib1_pm, ib2_pm, ib3_pm, degrees | >= 45 | 56.5 to 72.15 | 61.03 to 87.58 | 55.05 to 79.53 | 55.16 to 71.34 | 61.29 to 75.47 |
| vcb_pm, degrees | >= 45 | 73.98 | 75.92 | 74.69 | 72.18 | 73.57 |
| vcb_start, ns | <= 2000 | 286.2 | 276.5 | 321 | 266.9 | 257.2 |
| vcb_settle, ns (stretch) | <= 200 | 52.41 | 76.55 | 53.66 | 37.32 | 53.69 |

(1) At ss_hot the driven level gives 3.4 dBm out at -8.8 dBm in, 1.9 dB below the small-signal
gain, and stage 2's junctions still move by 0.11 K between its last two windows. (2) At ss_cold
the driven level gives 4.9 dBm out, 0.67 dB below the small-signal gain, short of 5 dBm, and the
junctions move by 0.050 K, at the limit. Both are described in the design notes (sections Slow
settling under drive and Compression at ss_hot).

After the rehearsal, a shunt resistor went across each of stage 3's lumped wires (about 50 ohm)
to damp a ring near 1 THz that the lumped wire model makes, which had taken modes_damping below
its limit at every corner but ff_cold code 15 (least 0.0093 at ss_cold). Two bugs were mended at
the same time: the stress bench read stage 3's CB bases at nodes that the extracted stage no
longer has, and the tester's fallback transient for a code whose operating point fails now
starts from a supply ramp. These were run again on commit be93187 with signoff sim, and the rows
that they move are in the next table. The shunt takes about 1.2 dB from S21 at tt and 0.9 dB at
ss_hot (sp bench, schematic networks, extracted stage 3).

| Row (rerun) | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| s21, dB (code 8) | >= 17 | 28.28 | 14.42 | 25.71 | 37.08 | 28.73 |
| bw3db, GHz | >= 30 | 44.45 | none | 40.79 | 37.66 | 50.45 |
| f3db_low, GHz | <= 125 | 109.1 | none | 104.9 | 129.8 | 112.3 |
| f3db_high, GHz | >= 155 | 153.5 | none | 145.7 | 167.5 | 162.7 |
| k_min (codes 0 and 15) | >= 1 | 346.9 to 500.1 | 2085 to 3013 | 488.2 to 639.3 | 47.91 to 70.69 | 294 to 461.3 |
| kcm_min_supply_wiring | >= 1 | 5.509 to 7.168 | 17.28 to 24.07 | 6.206 to 7.721 | 1.582 to 2.694 | 4.428 to 6.666 |
| modes_damping (codes 0 and 15) | >= 0.025 | 0.0365 to 0.0384 | 0.0436 to 0.0438 | 0.0343 to 0.0390 | 0.0380 to 0.0434 | 0.0365 to 0.0445 |
| vce_cb_peak, V (2.7 V) | <= 3.5 | 3.07 | 2.46 | 2.74 | 3.37 (1) | 3.26 |
| vce_ce_peak, V (2.7 V) | <= 1.6 | 1.28 | 1.21 | 1.30 | 1.33 (1) | 1.27 |
| iq_trimmed, mA | 33.12 to 38.88 | 36.28 | | | 35.99 | |
| iq_trimmed_mismatch, mA (20 samples) | 33.12 to 38.88 | 35.04 to 37.12 | | | | |
| iq_trimmed_mismatch_corners, mA (2 samples) | 33.12 to 38.88 | | | | 34.84 to 36.70 | |

(1) With stage 1's supply resistor at about 15 ohm (design notes, section Stage 1's CB peak VCE
at ff_cold), which came last. The other corners' stress figures are from before that change,
which only lowers stage 1's collectors. The sp, cm and modes figures above are from before it
too. With it, S21 at tt is 28.33 dB and the least common-mode K with the wiring 1.82 at ff_cold.

The trim figures are from signoff sim on be93187 with the tester's ramped fallback, at tt (20
samples) and ff_cold (nominal part and 2 samples), where the rehearsal had failed.

The VCB loop came next. It now crosses over at 30 to 67 MHz instead of 8 to 13 MHz, so VCB
comes back within about 8 ns when the common-base base currents change with drive (bias
document, section VCB regulator). The power sweep's driven level now aims at 7.5 dBm out
before compression, so that it lands above 5 dBm at ss_cold. These rows were run again with
signoff sim at code 8 (schematic networks, extracted stage 3, 2026-12-21):

| Row (rerun) | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain_typical_tran, dB | >= 17 | 28.11 | | | | |
| gain_change_5dbm, dB | <= 1 | 0.88 | no figure (1) | no figure (2) | 0.46 | 0.69 |
| vcb_pm, degrees | >= 45 | 64.4 | 73.1 | 54.2 | 59.2 | 68.4 |
| vcb_start, ns | <= 2000 | 242 | 253 | 275 | 230 | 203 |
| vcb_settle, ns (stretch) | <= 200 | 35 | 43 | 41 | 30 | 35 |

(1) The driven level gives 3.49 dBm out at -6.84 dBm in, 2.81 dB below the small-signal
gain, and stage 2's junctions move by 0.155 K between the last two windows. The output
saturates near 5 dBm there, and a short run at -3.84 dBm in gave only 4.51 dBm. (2) The driven level gives
5.40 dBm out, 1.20 dB below the small-signal gain, and stage 2's junctions move by 0.076 K
between the last two windows. The design notes trace both (sections Slow settling under
drive and Compression at ss_hot). With the new loop S21 moves by less than 0.02 dB and K by
less than 0.3 % at tt, ss_hot, ff_cold and ff_hot (sp bench with either loop), every cm row is met at every corner, and the least
common-mode K with the supply wiring is 1.82 at ff_cold as before (cm bench).

The bias block's own figures are in the bias document and the stability benches' in the
stability document, both under doc. Every row that is not met stands in `signoff/pending`
with its reason.

### CPU budget

The rehearsal took 55 minutes on 8 cores and 372 CPU-minutes (user time of `bash .ci/run`).
`scripts/cpu_budget.py` sums the run folders' times, each from its command file to its last
file, which on a loaded machine is the CPU time of that single-threaded run:

| Configuration | Bench | Runs | Minutes |
|---|---|---|---|
| mudflat_pa | bias_dc | 15 | 14.5 |
| mudflat_pa | cm | 20 | 3.9 |
| mudflat_pa | dc | 1 | 0.6 |
| mudflat_pa | ib_loop | 10 | 5.8 |
| mudflat_pa | modes | 10 | 125.4 |
| mudflat_pa | power | 5 | 75.9 |
| mudflat_pa | sp | 15 | 2.5 |
| mudflat_pa | stress | 5 | 77.4 |
| mudflat_pa | trim | 33 | 76.7 |
| mudflat_pa | vcb_loop | 5 | 3.2 |
| mudflat_pa fault replica_feed_unscaled | trim | 5 | 10.0 |
| all | | 124 | 396.0 |

That is about twice the 200 CPU-minutes that a 2-core machine can finish inside CI's limit, and
the budget is open in `signoff/pending`. The modes bench (12.5 minutes a run on the extracted
stage), the stress bench (15.5 minutes a run), the power bench and the tester's 33 runs carry it.

## Junction temperature

At 105 C the junctions run beyond the HBT model's valid range of -40 to 125 C, so every figure
at ss_hot and ff_hot comes from a model used above its range. The settled rises were measured
by `make junction` (`runs/junction.txt`: schematic stage 3, 2.7 V, code 8, 30 ns at 0 dBm in,
on the circuit of commit a649e2e, before the tuned chain and the 5 um replica feeds went in).

| Unit | ss_hot idle | ss_hot driven | ff_hot idle | ff_hot driven |
|---|---|---|---|---|
| stage 3 CB | 132.3 C | 126.6 C | 135.1 C | 129.9 C |
| stage 3 CE | 121.5 C | 120.3 C | 118.6 C | 119.5 C |
| replica CB | 135.2 C | 135.1 C | 138.0 C | 138.6 C |
| stage 1 CB | 130.5 C | 126.8 C | 133.5 C | 135.0 C |
| stage 2 CB | 126.8 C | 124.4 C | 129.8 C | 133.9 C |

The hottest junction is a replica CB unit, 13.6 K beyond 125 C at ff_hot under drive, and
every common-base unit is beyond 125 C at idle at both hot corners. The specified 105 C ambient
is kept as it is. Each level changed by less than 0.11 K over the last 2 ns of the run.

## Stress at full drive

The stress bench reads the peak collector-emitter voltages after 1.2 ns of full drive (0 dBm in
at 2.7 V), which is short of thermal settling. The long stress run (`make stress-long`,
`runs/stress_long.txt`: ff_cold, 2.7 V, code 8, extracted stage 3, the circuit of this release)
holds the drive for 30 ns. Stage 2's CB peak rises from 3.33 V in the first 2 ns to 3.419 V near
15 ns, while its CE junctions warm from 13 to 19 K above ambient, and then eases to 3.404 V at
30 ns. Stage 1's CB peaks at 3.385 V just after the drive turns on and stage 3's CB at 3.318 V.
The CE devices stay under 1.33 V. The settled peaks therefore sit about 0.1 V above the bench's
figure at ff_cold and 0.08 V under the 3.5 V limit.

## Layout

The output stage pa_stage3 is drawn by `layout/draw_stage3.py` from the kit's npn13G2 cell and
its rppd and cap_cmim PCells, and every whole-amplifier row simulates its extracted netlist
(capacitance only). It measures 134.0 x 72.2 um (9675 um2) and passes the kit's DRC and LVS in
its own configuration, `signoff/pa_stage3.toml`. The two halves mirror about the centre line,
and the replica and reference units sit in a row of their own under the middle of the array.
The script prints the inductance of the drawn wires and buses, which pa_core adds in series:
7.0 pH on each input, 10.0 pH on each output, 1.77 pH on each CB-base bus and 0.88 pH on each
emitter bus. Each wire has a 50 ohm shunt that damps the ring of its lumped model near 1 THz.
Stage 3's lumped boost inductor is 0.23 pH, so that with its bus it has 2 pH.

![pa_stage3](doc/pa_stage3_layout.png)

Everything else is still a schematic. pa_bias is drawn with stages 1 and 2 after the
specification stands, and until then it is simulated as a schematic with estimated wire loads.
The networks and passives stay lumped models outside the drawn core.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN | in | single-ended RF input, 50 ohm |
| RFOUTP, RFOUTN | out | differential RF output into 100 ohm |
| VCC | supply | 2.3 to 2.7 V |
| GND | supply | ground |
| IREF | in | 100 uA reference current, sunk by the bias block |
| T3, T2, T1, T0 | in | static trim code, logic 1 at VCC, mid-scale 8 = 1000 |
| IREP | out | collector of the replica slice (2/3 of the output stage's current, about 24 mA), tied to VCC in use and held at VCC by the tester |

The macro tolerates up to 500 pH in series with VCC and 100 pH in series with GND. The row
kcm_min_supply_wiring holds the common-mode stability factor above 1 with that wiring at every
corner, codes 0 and 15.

## Getting started

The project needs these tools on the machine: ngspice 45, the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`, Python 3.11 with pip, and `signoff`, the sign-off command that judges
every row of the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first makes a virtual environment in
`.venv` with the pinned Python packages, draws the output stage and runs the whole sign-off, the
second makes the same environment and runs the tests:

    make signoff
    make test

KLayout's Python module draws the stage. `make gds` runs `layout/draw_stage3.py` with
`$PYTHON_EXE`, which must have the `klayout` module, and `$KLAYOUT_PATH` pointing at the kit's
KLayout folder (the Makefile sets it from `$PDK_ROOT`).

`signoff sim signoff/mudflat_pa.toml BENCH --corner tt` runs one bench at one corner while
designing (with `.venv/bin` first on PATH, so that the benches' posts find the packages). These
make targets run outside the sign-off and record their results under `runs`:

| Target | What it runs |
|---|---|
| `make sweeps` | the unit and cascode sweeps, `runs/sweeps` |
| `make junction` | the settled junction temperatures at ss_hot and ff_hot, `runs/junction.txt` |
| `make tracking` | the replica's tracking of the output stage, 20 mismatch samples at each corner, `runs/tracking.txt` |
| `make stress-long` | full drive held for 30 ns at ff_cold and 2.7 V, the settled peak voltages, `runs/stress_long.txt` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, `runs/crossings.txt` |
| `make layout-plot` | the picture of the drawn stage, `doc/pa_stage3_layout.png` |

The chain's network values come from `scripts/tune_chain.py`, whose attempts are under
`runs/tuning`. With `--stage3` it characterises the output stage from its extracted netlist.

The kit ships npn13G2 as the VBIC model that is built into ngspice, so that is what every bench
simulates. The MOS and resistor models are the kit's OpenVAF-compiled files.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one block a file: balun_in, pa_cascode (stages 1 and 2), pa_stage3, pa_bias, ismn1, ismn2, omn, and the levels pa_core and pa_top |
| layout | the drawing of pa_stage3 and its plot |
| passives | lumped inductor and line models, Q = 10 at 140 GHz |
| benches | ngspice decks and the trim bench |
| mudflat_pa | measurements, the tester's trim procedure, the drawn buses' inductance |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design notes, the design review, measurement definitions |
| sweeps, runs | design sweeps, the junction and crossing runs, and their recorded tables |
| scripts | the chain tuner, the sweep runners and the CPU budget table |

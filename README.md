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
the drawn output stage extracted (capacitance only) and every other block a schematic (the
sign-off's values file names every run's netlist "schematic" for that reason). The table was
made by `scripts/results_table.py` from `spec/values.csv` of one CI rehearsal: `bash .ci/run` on
a clean clone of commit 6a88ac9 with an empty HOME, 2026-12-21, whose cells are those of this
release. It ended in SIGNOFF OPEN for mudflat_pa, with every failure on the pending list, and
SIGNOFF PASS for pa_stage3. The row model_gain_error comes from the behavioural model against
the transistors (section Behavioural model).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| gain_typical_tran | >= 17 | 28.1 |  |  |  |  | schematic |
| s21 | >= 17 | 28.33 | 14.34 | 25.71 | 37.13 | 28.81 | schematic |
| s21_typical_aim | >= 20 (stretch) | 28.33 |  |  |  |  | schematic |
| bw3db | >= 30 | 44.1 | 0 | 40.4 | 37.32 | 50.01 | schematic |
| f3db_low | <= 125 | 109.2 | 140 | 105 | 130 | 112.6 | schematic |
| f3db_high | >= 155 | 153.3 | 140 | 145.4 | 167.3 | 162.6 | schematic |
| k_min | >= 1 | 345.7 to 497.7 | 2065 to 2994 | 487.2 to 638.2 | 47.33 to 70.21 | 287.3 to 454.2 | schematic |
| delta_max | <= 1 | 0.8532 to 0.8532 | 0.8532 to 0.8532 | 0.8532 to 0.8532 | 0.8533 to 0.8533 | 0.8533 to 0.8533 | schematic |
| kcm_min | >= 1 | 55.03 to 74.83 | 228.9 to 301.1 | 78.49 to 101.2 | 11.27 to 16.44 | 37.45 to 54.34 | schematic |
| deltacm_max | <= 1 | 0.9708 to 0.9762 | 0.9494 to 0.9617 | 0.974 to 0.9783 | 0.9804 to 0.9823 | 0.9718 to 0.977 | schematic |
| iq_trimmed | >= 33.12 and <= 38.88 | 36.28 | 36.22 | 36.19 | 35.99 | 36.5 | schematic |
| iq_trimmed_mismatch | >= 33.12 and <= 38.88 | 35.04 to 37.12 (20) |  |  |  |  | schematic |
| iq_untrimmed | >= 33.12 and <= 38.88 (stretch) | 36.28 | 36.22 | 36.19 | 35.99 | 36.5 | schematic |
| iq_untrimmed_spread | <= 0.0267 (stretch) |  |  |  |  |  | schematic |
| pdc | <= 300 | 256.4 |  |  |  |  | schematic |
| vce_cb_peak | <= 3.5 | 2.91 | 2.405 | 2.728 | 3.303 | 3.127 | schematic |
| vce_ce_peak | <= 1.6 | 1.264 | 1.219 | 1.292 | 1.31 | 1.256 | schematic |
| model_gain_error | <= 0.5 | 0.0001127 | 0.0007123 | 0.0001582 | 0.0006018 | 0.0004895 | schematic |
| iq_trimmed_mismatch_corners | >= 33.12 and <= 38.88 |  | 35.56 to 36.61 | 35.23 to 37.18 | 34.84 to 36.7 | 35.67 to 36.52 | schematic |
| ib1_compliance | <= 1 | 0.01551 to 0.0196 | 0.03389 to 0.05502 | 0.0199 to 0.03082 | 0.01447 to 0.01577 | 0.01162 to 0.01375 | schematic |
| ib2_compliance | <= 1 | 0.01557 to 0.01957 | 0.03396 to 0.05499 | 0.01988 to 0.03074 | 0.01457 to 0.01579 | 0.01158 to 0.01379 | schematic |
| ib3_compliance | <= 1 | 0.01126 to 0.01676 | 0.02876 to 0.04936 | 0.01884 to 0.02873 | 0.006487 to 0.00997 | 0.009401 to 0.02258 | schematic |
| dac_ratio | <= 1 | 0.06142 to 0.09137 | 0.05093 to 0.08104 | 0.04697 to 0.07055 | 0.06883 to 0.1028 | 0.08627 to 0.1325 | schematic |
| ib3_vdd_drift | <= 1 (stretch) | 0.4513 | 0.4503 | 0.4471 | 0.4507 | 0.4749 | schematic |
| ib3_temp_drift | <= 1 (stretch) | 0.07165 | 0.06313 | 0.06313 | 0.09376 | 0.09376 | schematic |
| vcb_shift_source | <= 30 | 0.589 | 0.747 | 0.492 | 0.484 | 0.76 | schematic |
| vcb_shift_sink | <= 30 | 0.52 | 0.673 | 0.424 | 0.421 | 0.704 | schematic |
| vcb_pm | >= 45 | 73.98 | 75.92 | 74.69 | 72.18 | 73.57 | schematic |
| vcb_vdd_shift | <= 20 | 4.233 | 4.771 | 4.73 | 3.71 | 3.829 | schematic |
| vcb_start | <= 2000 | 286.2 | 276.5 | 321 | 266.9 | 257.2 | schematic |
| vcb_settle | <= 200 (stretch) | 52.41 | 76.55 | 53.66 | 37.32 | 53.69 | schematic |
| modes_damping | >= 0.025 | 0.04152 to 0.04483 | 0.0475 to 0.04755 | 0.03595 to 0.03996 | 0.04007 to 0.04159 | 0.03812 to 0.04236 | schematic |
| kcm_min_supply_wiring | >= 1 | 5.036 to 6.306 | 14.79 to 20.53 | 5.524 to 6.756 | 1.818 to 2.633 | 4.085 to 5.812 | schematic |
| s21_trim_ends | >= 17 | 26.33 to 29.5 | 12.42 to 15.26 | 24.17 to 26.55 | 35.39 to 38.19 | 26.52 to 30.15 | schematic |
| bw3db_trim_ends | >= 30 | 43.34 to 45.17 | 0 | 40 to 40.94 | 35.5 to 40.29 | 48.51 to 52.03 | schematic |
| f3db_low_trim_ends | <= 125 | 108.4 to 109.7 | 140 | 104.7 to 105.1 | 127.5 to 131.4 | 110.9 to 113.6 | schematic |
| f3db_high_trim_ends | >= 155 | 153 to 153.5 | 140 | 145.1 to 145.6 | 166.9 to 167.7 | 162.2 to 162.9 | schematic |
| ib1_pm | >= 45 | 57.5 to 59.64 | 62.07 to 67.58 | 56.16 to 61.5 | 56.11 to 58.73 | 62.16 to 64.72 | schematic |
| ib2_pm | >= 45 | 56.5 to 58.69 | 61.03 to 65.19 | 55.05 to 59.51 | 55.16 to 57.8 | 61.29 to 63.88 | schematic |
| ib3_pm | >= 45 | 70.65 to 72.15 | 74.95 to 87.58 | 70.52 to 79.53 | 69.16 to 71.34 | 73.58 to 75.47 | schematic |

Rows that a run could not give a value stay out of the values file:

- gain_change_5dbm: the power bench read 0.82 dB at tt (5.36 dBm out), 0.48 dB at ff_cold and
  0.64 dB at ff_hot in that rehearsal, but the row failed as a whole, so the values file holds
  none of them. At ss_hot and ss_cold the driven level's junctions still moved by 0.126 K and
  0.060 K between the last two windows (limit 0.05 K), and at ss_hot the output saturates near
  5 dBm, so those corners have no figure (design notes, sections Slow settling under drive and
  Compression at ss_hot).
- psat and pae_op1db (stretch, tt) come only from a sweep that compresses by 1 dB, and the
  bench's driven level at tt compresses by 0.82 dB, so they have no figure. The model gives
  11.23 dBm of Psat at tt (section Behavioural model).
- iq_untrimmed_spread (stretch) is 4.0 % of the mean over the 20 tt samples, against 2.67 %.

Every row that is not met stands in `signoff/pending` with its reason. The bias block's own
figures are in the bias document and the stability benches' in the stability document.

## CPU budget

The CI rehearsal of commit e5d4f45 took 25 minutes on 8 cores and 176 CPU-minutes in all (user
and system time of `bash .ci/run`: set-up, the drawn stage, both sign-offs with their fault
reruns, and the tests), inside the 200 CPU-minutes that a 2-core machine can finish within
CI's 120 minutes. `scripts/cpu_budget.py` sums the minutes below from each run folder's first to
last file. Up to ten single-threaded runs shared the eight cores, so the folders' minutes add up
to more than the CPU time. The longest run, the power bench at ff_hot, took 15.0 minutes. The
earlier rehearsal of commit 6a88ac9, whose figures fill the results table, took 190 CPU-minutes
while another sign-off shared the machine.

| Configuration | Bench | tt | ss_hot | ss_cold | ff_cold | ff_hot | Runs | Minutes |
|---|---|---|---|---|---|---|---|---|
| mudflat_pa | bias_dc | 2.5 | 2.4 | 2.5 | 2.6 | 2.4 | 15 | 12.5 |
| mudflat_pa | cm | 0.4 | 1.0 | 0.6 | 1.0 | 0.8 | 20 | 3.8 |
| mudflat_pa | dc | 0.5 | 0.0 | 0.0 | 0.0 | 0.0 | 1 | 0.5 |
| mudflat_pa | ib_loop | 0.9 | 0.8 | 0.8 | 1.1 | 0.8 | 10 | 4.5 |
| mudflat_pa | model | 1.1 | 1.0 | 1.1 | 1.9 | 1.6 | 5 | 6.7 |
| mudflat_pa | modes | 1.3 | 1.6 | 1.5 | 2.0 | 1.4 | 10 | 7.7 |
| mudflat_pa | power | 11.8 | 14.1 | 14.5 | 12.1 | 15.0 | 5 | 67.6 |
| mudflat_pa | sp | 0.5 | 1.1 | 0.6 | 0.8 | 0.6 | 15 | 3.6 |
| mudflat_pa | stress | 2.6 | 1.4 | 4.1 | 6.1 | 5.7 | 5 | 19.9 |
| mudflat_pa | trim | 18.4 | 3.2 | 3.0 | 5.7 | 4.9 | 33 | 35.1 |
| mudflat_pa | vcb_loop | 0.6 | 0.6 | 0.5 | 0.5 | 0.6 | 5 | 2.8 |
| mudflat_pa fault replica_feed_unscaled | trim | 1.1 | 1.0 | 1.0 | 1.3 | 1.1 | 5 | 5.5 |
| mudflat_pa fault stage2_gm_boost_bypass | model | 1.0 | 1.1 | 1.2 | 1.7 | 1.1 | 5 | 6.0 |
| pa_stage3 | stage3_dc | 0.1 | 0.1 | 0.0 | 0.1 | 0.0 | 3 | 0.2 |
| all | | 42.7 | 29.3 | 31.3 | 37.1 | 35.9 | 137 | 176.3 |

The power bench holds its driven level 15 ns, because the CB units' junctions settle with their
own thermal time constant of 9 to 12 ns in ngspice, and at full drive each nanosecond costs 35
to 54 s of CPU (design notes, sections Slow settling under drive and Power bench step control).
The trim bench reads a code whose tester operating point fails by a sweep from a converged
neighbour, with ngspice's transient operating point switched off, which took its nominal run at
ff_cold from 509 s to 113 s (design notes, section Trim bench time).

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

## Behavioural model

`mudflat_pa/model.py` is the amplifier for a link budget. It has four blocks: the input balun,
stage 1 with ismn1, stage 2 with ismn2, and stage 3 with its printed wires and omn. Each block is
a two-port against frequency with a Rapp AM-AM and a Saleh AM-PM curve at 140 GHz and a gain
offset against temperature and trim code. The blocks are cascaded as ABCD matrices between the
50 ohm source and the 100 ohm differential load, so their mismatches are kept, and in a power
sweep each block compresses at the voltage that the cascade puts on its input.

The model bench (`benches/model.py`) fits the blocks at each corner to their own simulations,
each stage driven through its real source network and loaded by the next stage, and then
simulates the whole amplifier. Nothing is fitted to the whole amplifier. The row
model_gain_error holds the model within 0.5 dB of the transistors at 140 GHz, code 8. A fitted
model is written to `model.json` in the bench's run folder and is used like this:

```python
from mudflat_pa.model import Amplifier, evm_16qam
amplifier = Amplifier.load("build/signoff/mudflat_pa/spec/model/tt/model.json")
amplifier.gain_db(140e9), amplifier.op1db_dbm(140e9), amplifier.psat_dbm(140e9)
amplifier.sweep(150e9, [-30, -20, -10])            # pout_dbm, gain_db, phase_deg
evm_16qam(amplifier, [-24.0])                      # 16-QAM, 10 GBd, 0.35 RRC
```

From the CI rehearsal of commit 583c088 (model bench, code 8, stage 3 extracted):

| Corner | Transistors, dB | Model, dB | Error, dB | OP1dB, dBm | Psat, dBm | NF, dB |
|---|---|---|---|---|---|---|
| tt | 28.33 | 28.33 | 0.0001 | 8.69 | 11.23 | 6.52 |
| ss_hot | 14.34 | 14.34 | 0.0007 | 3.90 | 7.03 | 10.23 |
| ss_cold | 25.71 | 25.71 | 0.0002 | 7.09 | 9.10 | 6.49 |
| ff_cold | 37.13 | 37.13 | 0.0006 | 9.77 | 13.18 | 4.14 |
| ff_hot | 28.81 | 28.81 | 0.0005 | 9.96 | 12.88 | 6.59 |

OP1dB and Psat are the model's own, from quasi-static curves at the idle bias, and the noise
figure is an estimate from `.noise` of the whole amplifier at 140 GHz. The model compresses too
little near 5 dBm out. Against the settled power bench at tt (`make model-check`,
`runs/model_check.txt`, commit 12f3cac, the cells of this release) it gives 6.19 dBm where the transistors give 5.36 dBm, and a gain
change at 5 dBm out of 0.18 dB against 0.82 dB, so its OP1dB reads high. That stands in
`signoff/pending`. The AM-PM curve is fitted at 140 GHz and applied across the band, so the
band-edge phase in `runs/model_sweeps.txt` is an extrapolation. The planted fault that ties
stage 2's CB bases straight to VCB in pa_core moves the whole amplifier but not the blocks, and
model_gain_error catches it at tt (0.537 dB) and ss_cold (0.629 dB).

`make model-sweeps` records the model's AM-AM and AM-PM from 110 to 170 GHz and its 16-QAM EVM
(`runs/model_sweeps.txt`, `runs/model_evm.csv`). Its run on commit e86d392 (model bench at tt,
the cells of this release) gives an EVM of 0.4 % at 0.3 dBm average output, 1.8 % at 4.0 dBm
and 3.5 % at 5.7 dBm, with the amplifier's small-signal response equalised.

## Datasheet

`doc/datasheet.rst` and its plots are generated from a CI run by `make datasheet RUN=...
LABEL=...` (`scripts/datasheet.py` and `scripts/plots.py`). Every figure there names its run and
its source.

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
| VSS | supply | ground of every block; named vss so that ngspice does not take it for its own ground |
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
| `make model-sweeps` | the model's band sweeps and 16-QAM EVM at tt, `runs/model_sweeps.txt` and `runs/model_evm.csv` |
| `make model-check` | the model against the settled power bench at tt, `runs/model_check.txt` |
| `make datasheet` | `doc/datasheet.rst` and its plots from a sign-off run |

The chain's network values come from `scripts/tune_chain.py`, whose attempts are under
`runs/tuning`. With `--stage3` it characterises the output stage from its extracted netlist.

The kit ships npn13G2 as the VBIC model that is built into ngspice, so that is what every bench
simulates. The MOS and resistor models are the kit's OpenVAF-compiled files.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one block a file: balun_in, pa_cascode (stages 1 and 2), pa_stage3, pa_bias, ismn1, ismn2, omn, and the levels pa_core and pa_top |
| layout | the drawing of pa_stage3 and its plot |
| passives | lumped inductor, centre-tapped inductor and line models, Q = 10 at 140 GHz |
| benches | ngspice decks, the trim bench and the model bench |
| mudflat_pa | measurements, the tester's trim procedure, the behavioural model, the drawn buses' inductance |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the datasheet and its plots, design notes, the design review, measurement definitions |
| sweeps, runs | design sweeps, the junction and crossing runs, and their recorded tables |
| scripts | the chain tuner, the sweep runners, the model sweeps, the datasheet and its plots, and the CPU budget table |

# mudflat_pa

mudflat_pa is a D-band power amplifier hard macro on IHP SG13G2 for the transmit end of a
short-range dielectric-waveguide link. A lumped balun turns the 50 ohm single-ended input into
a differential pair, and three pseudo-differential npn13G2 cascode stages drive a 100 ohm
differential load. Every common-base base reaches its decoupling capacitor through a small
series inductor (inductive gm-boosting), which lifts each stage's available gain by about 5 dB
at 140 GHz. The interstage networks are stagger-tuned, and a current-mirror bias block with a
4-bit trim DAC and a cascode replica of the output stage sets the currents. Nothing in a
pseudo-differential stage rejects common mode, so the networks do: centre-tapped collector
feeds, common-mode tails on stages 1 and 2, CB decoupling across the halves and common-mode
terminations at the core's input and output keep the core's common-mode gain below -4 dB
(it was as large as the differential gain), and the macro stays stable with the inductance of
a bonded supply and ground.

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
a clean clone of commit 9864bda with an empty HOME, 2026-12-22, whose cells are those of this
release. It ended in SIGNOFF OPEN for mudflat_pa, with every failure on the pending list, and
SIGNOFF PASS for pa_stage3. The row model_gain_error comes from the behavioural model against
the transistors (section Behavioural model).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| gain_typical_tran | >= 17 | 28.24 |  |  |  |  | schematic |
| s21 | >= 17 | 28.42 | 14.23 | 25.76 | 37.17 | 28.9 | schematic |
| s21_typical_aim | >= 20 (stretch) | 28.42 |  |  |  |  | schematic |
| bw3db | >= 30 | 40 | 0 | 36.51 | 35.05 | 45.64 | schematic |
| f3db_low | <= 125 | 113.2 | 140 | 109 | 132.2 | 116.7 | schematic |
| f3db_high | >= 155 | 153.2 | 140 | 145.5 | 167.2 | 162.4 | schematic |
| k_min | >= 1 | 348.6 to 507.4 | 2120 to 3097 | 495.8 to 654.9 | 47.17 to 70.98 | 288.9 to 461.6 | schematic |
| delta_max | <= 1 | 0.7603 to 0.7609 | 0.7583 to 0.7593 | 0.7607 to 0.7611 | 0.7619 to 0.7623 | 0.7607 to 0.7616 | schematic |
| kcm_min | >= 1 | 1786 to 2502 | 8894 to 1.33e+04 | 2663 to 3419 | 424 to 558.8 | 1255 to 1917 | schematic |
| deltacm_max | <= 1 | 0.4323 to 0.4337 | 0.4355 to 0.4365 | 0.4573 to 0.4591 | 0.4224 to 0.4236 | 0.4053 to 0.4053 | schematic |
| iq_trimmed | >= 33.12 and <= 38.88 | 36.29 | 36.18 | 36.18 | 36.09 | 36.53 | schematic |
| iq_trimmed_mismatch | >= 33.12 and <= 38.88 | 34.11 to 37.7 (20) |  |  |  |  | schematic |
| iq_untrimmed | >= 33.12 and <= 38.88 (stretch) | 36.29 | 36.18 | 36.18 | 36.09 | 36.53 | schematic |
| iq_untrimmed_spread | <= 0.0267 (stretch) |  |  |  |  |  | schematic |
| pdc | <= 300 | 254.9 |  |  |  |  | schematic |
| psat | >= 9 (stretch) | 11.53 |  |  |  |  | model |
| vce_cb_peak | <= 3.5 | 2.912 | 2.425 | 2.738 | 3.3 | 3.06 | schematic |
| vce_ce_peak | <= 1.6 | 1.251 | 1.208 | 1.282 | 1.304 | 1.242 | schematic |
| model_gain_error | <= 0.5 | 0.000141 | 0.0006975 | 0.0001781 | 0.0006234 | 0.000505 | schematic |
| helper_vce | <= 2.2 | 1.728 | 1.612 | 1.659 | 1.75 | 1.822 | schematic |
| iq_trimmed_mismatch_corners | >= 33.12 and <= 38.88 |  | 36.2 to 36.95 | 36.31 to 37.03 | 36.24 to 36.37 | 36.59 to 36.68 | schematic |
| ib1_compliance | <= 1 | 0.01551 to 0.0196 | 0.03389 to 0.05502 | 0.0199 to 0.03082 | 0.01447 to 0.01577 | 0.01162 to 0.01375 | schematic |
| ib2_compliance | <= 1 | 0.01557 to 0.01957 | 0.03396 to 0.05499 | 0.01988 to 0.03074 | 0.01457 to 0.01579 | 0.01158 to 0.01379 | schematic |
| ib3_compliance | <= 1 | 0.01339 to 0.01819 | 0.02859 to 0.04902 | 0.01909 to 0.02919 | 0.01352 to 0.01514 | 0.009425 to 0.01237 | schematic |
| dac_ratio | <= 1 | 0.06138 to 0.09127 | 0.05206 to 0.08109 | 0.0474 to 0.07039 | 0.06754 to 0.1014 | 0.0807 to 0.1225 | schematic |
| ib3_vdd_drift | <= 1 (stretch) | 0.4432 | 0.4434 | 0.4444 | 0.4446 | 0.4499 | schematic |
| ib3_temp_drift | <= 1 (stretch) | 0.0678 | 0.06121 | 0.06121 | 0.07808 | 0.07808 | schematic |
| vcb_shift_source | <= 30 | 0.589 | 0.747 | 0.492 | 0.484 | 0.76 | schematic |
| vcb_shift_sink | <= 30 | 0.52 | 0.673 | 0.424 | 0.421 | 0.704 | schematic |
| vcb_pm | >= 45 | 73.98 | 75.92 | 74.69 | 72.18 | 73.57 | schematic |
| vcb_vdd_shift | <= 20 | 4.233 | 4.771 | 4.73 | 3.71 | 3.829 | schematic |
| vcb_start | <= 2000 | 286.6 | 276.4 | 323.9 | 267.4 | 257.9 | schematic |
| vcb_settle | <= 200 (stretch) | 52.41 | 76.55 | 53.66 | 37.32 | 53.69 | schematic |
| modes_damping | >= 0.025 | 0.03905 to 0.04332 | 0.04414 to 0.04768 | 0.03915 to 0.04084 | 0.04088 to 0.04162 | 0.04632 to 0.0465 | schematic |
| kcm_min_supply_wiring | >= 1 | 1.191 to 1.191 | 1.19 to 1.19 | 1.184 to 1.184 | 1.082 to 1.119 | 1.179 to 1.196 | schematic |
| s21_trim_ends | >= 17 | 26.36 to 29.62 | 12.26 to 15.17 | 24.16 to 26.63 | 35.38 to 38.27 | 26.56 to 30.28 | schematic |
| bw3db_trim_ends | >= 30 | 39.32 to 40.97 | 0 | 36.1 to 37.1 | 33.52 to 37.55 | 44.46 to 47.26 | schematic |
| f3db_low_trim_ends | <= 125 | 112.5 to 113.6 | 140 | 108.7 to 109.1 | 130.1 to 133.4 | 115.5 to 117.5 | schematic |
| f3db_high_trim_ends | >= 155 | 152.9 to 153.4 | 140 | 145.2 to 145.8 | 166.9 to 167.7 | 161.9 to 162.7 | schematic |
| ib1_pm | >= 45 | 57.4 to 59.61 | 61.89 to 65.91 | 55.83 to 59.4 | 56.09 to 58.73 | 62.15 to 64.72 | schematic |
| ib2_pm | >= 45 | 56.41 to 58.66 | 60.86 to 63.77 | 54.74 to 57.63 | 55.14 to 57.79 | 61.28 to 63.89 | schematic |
| ib3_pm | >= 45 | 70.48 to 72.1 | 74.49 to 84.97 | 70.01 to 76.27 | 69.14 to 71.34 | 73.55 to 75.46 | schematic |
| ground_pin_acts | >= 0.1 | 0.3844 |  |  |  |  | schematic |
| kdd_min_wiring | >= 1 | 248.2 to 373.9 | 1653 to 2463 | 369.8 to 501.4 | 24.79 to 41.56 | 194.9 to 327.6 | schematic |
| deltadd_max_wiring | <= 1 | 0.8048 to 0.8049 | 0.7998 to 0.7999 | 0.799 to 0.7991 | 0.8093 to 0.8093 | 0.8098 to 0.8098 | schematic |
| kcm_min_wiring | >= 1 | 1.405 to 1.408 | 1.417 to 1.42 | 1.397 to 1.399 | 1.138 to 1.4 | 1.411 to 1.415 | schematic |
| deltacm_max_wiring | <= 1 | 0.2845 to 0.2886 | 0.2962 to 0.3007 | 0.3122 to 0.3159 | 0.2864 to 0.3244 | 0.2565 to 0.2611 | schematic |
| modes_damping_wiring | >= 0.025 | 0.02814 to 0.02933 | 0.04477 to 0.04768 | 0.03352 to 0.04085 | 0.03924 to 0.04088 | 0.04216 to 0.04658 | schematic |

psat comes from the behavioural model alone, and the model compresses too little (pending item
model_compression_5dbm), so it reads Psat high: the settled transistor sweep (`make power-sweep`
on commit a516b5f, `runs/power_sweep_tt.txt`, tt, code 8, extracted stage 3) gives 9.29 dBm at
its highest level, -11.42 dBm in.

Rows that a run could not give a value stay out of the values file:

- gain_change_5dbm: the power bench read 0.89 dB at tt (5.34 dBm out), 0.39 dB at ff_cold and
  0.64 dB at ff_hot in that rehearsal, but the row failed as a whole, so the values file holds
  none of them. The row fails at ss_hot: the transistor sweep there (`make power-sweep` on
  commit a516b5f, `runs/power_sweep_ss_hot.txt`, code 8, extracted stage 3) reaches 4.58 dBm
  out at most, with OP1dB at 1.71 dBm, so no drive gives 5 dBm (design notes, section
  Compression at ss_hot). At ss_cold the driven level's junctions still moved by 0.057 K between
  the last two windows (limit 0.05 K), so that corner has no figure (design notes, section Slow
  settling under drive).
- pae_op1db (stretch, tt) is missed on transistors: the settled sweep at tt (`make power-sweep`
  on commit a516b5f, `runs/power_sweep_tt.txt`, code 8, extracted stage 3) gives 1.41 % PAE at
  OP1dB, against 4 %. The model bench prints no figure for the row.
- iq_untrimmed_spread (stretch) is 4.1 % of the mean over the 20 tt samples, against 2.67 %.

Every row that is not met stands in `signoff/pending` with its reason. The bias block's own
figures are in the bias document and the stability benches' in the stability document.

## CPU budget

The CI rehearsal of commit 2705f68 took 28.7 minutes on 8 cores and 182 CPU-minutes (user and
system time of `bash .ci/run`: set-up, the drawn stage, both sign-offs with their fault reruns,
and the tests), inside the 200 CPU-minutes that a 2-core machine can finish within CI's
120 minutes. `scripts/cpu_budget.py` sums the minutes below from each run folder's first to
last file. The longest run, the trim bench's nominal part and samples aside, is the stress
bench at ff_cold at 9.7 minutes.

| Configuration | Bench | tt | ss_hot | ss_cold | ff_cold | ff_hot | Runs | Minutes |
|---|---|---|---|---|---|---|---|---|
| mudflat_pa | bias_dc | 2.0 | 2.0 | 1.8 | 1.9 | 1.9 | 10 | 9.6 |
| mudflat_pa | cm | 1.1 | 1.9 | 1.1 | 2.0 | 1.4 | 30 | 7.6 |
| mudflat_pa | dc | 0.4 | 0.0 | 0.0 | 0.0 | 0.0 | 1 | 0.4 |
| mudflat_pa | ground | 0.2 | 0.0 | 0.0 | 0.0 | 0.0 | 1 | 0.2 |
| mudflat_pa | ib_loop | 1.0 | 1.1 | 0.9 | 1.1 | 1.1 | 10 | 5.2 |
| mudflat_pa | model | 1.0 | 1.2 | 1.5 | 1.6 | 1.7 | 5 | 7.1 |
| mudflat_pa | modes | 3.6 | 5.9 | 4.0 | 9.3 | 4.3 | 20 | 27.0 |
| mudflat_pa | power | 6.0 | 7.8 | 6.9 | 7.1 | 7.2 | 5 | 35.0 |
| mudflat_pa | sp | 0.7 | 0.8 | 0.7 | 0.8 | 1.0 | 15 | 4.0 |
| mudflat_pa | stress | 3.5 | 2.0 | 4.7 | 9.7 | 5.0 | 5 | 25.0 |
| mudflat_pa | trim | 22.9 | 3.4 | 3.1 | 5.3 | 5.2 | 33 | 39.9 |
| mudflat_pa | vcb_loop | 0.5 | 0.6 | 0.5 | 0.8 | 0.8 | 5 | 3.1 |
| mudflat_pa fault ground_port_global | ground | 0.1 | 0.0 | 0.0 | 0.0 | 0.0 | 1 | 0.1 |
| mudflat_pa fault replica_feed_unscaled | trim | 0.9 | 0.9 | 0.9 | 0.9 | 1.1 | 5 | 4.7 |
| mudflat_pa fault stage2_gm_boost_bypass | model | 0.9 | 0.9 | 1.2 | 1.4 | 1.5 | 5 | 5.9 |
| pa_stage3 | stage3_dc | 0.0 | 0.1 | 0.0 | 0.1 | 0.0 | 3 | 0.2 |
| all | | 44.8 | 28.7 | 27.4 | 41.9 | 32.2 | 154 | 175.1 |

Against the rehearsal of commit cb6b574 (209 CPU-minutes), the power bench went from 65.1 to
35.0 minutes, because it now reads each level's settled values from an exponential fit over a
6.5 ns hold instead of holding 15 ns (design notes, section Power bench settling), and the
bias_dc bench from 16.5 to 9.6 minutes, because its drift rows are read at codes 0 and 15 in
the runs that the compliance rows make anyway.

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

The macro tolerates 500 pH in series with VCC and 100 pH in series with VSS. Every block
returns to VSS, and the benches put the ground wiring between that pin and the ground of the
source, the load and the supply. With 500 pH and 20 pH the core's K and abs(Delta) stay
within 1 in both modes at every corner, codes 0 and 15 (least common-mode K 1.14 at ff_cold),
and the natural modes read against the macro's own ground ring down with a damping ratio of at
least 0.028 (rows kdd_min_wiring, deltadd_max_wiring, kcm_min_wiring, deltacm_max_wiring and
modes_damping_wiring), and a mode in which the macro moves against the board ground on that
wiring rings down with less damping. With 100 pH at VSS the common-mode K stays at 1.08 or
more (row kcm_min_supply_wiring). These figures come from the CI rehearsal of commit 9864bda.
A modes run with 500 pH and 100 pH outside CI read a least damping of 0.029 against the
macro's own ground (signoff sim, 2026-12-22). The ground bench shows
that the pin acts: 1 uH in series with it moves S21 by up to 0.38 dB (row ground_pin_acts).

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
| `make power-sweep` | the settled 140 GHz transistor sweep at tt and ss_hot (OP1dB, Psat, PAE, AM-PM and each stage's swing), `runs/power_sweep_tt.txt` and `runs/power_sweep_ss_hot.txt` |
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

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
 RFIN --[ SE -> diff ]--[ CE/CB x2 ]--[ ~162 GHz ]--[ CE/CB x2 ]--[ ~120 GHz ]--[ CE/CB x2 ]--[ 40 ohm ]-- RFOUTP/N
 50 ohm                  4 units        Lb 6 pH        7 units       Lb 3.4 pH     12 units       100 ohm diff
                         12 mA                         20 mA                       36 mA, replica --> IREP
 IREF, T[3:0] --[ pa_bias: trim DAC, mirrors, VCB ]------------------------------------+
```

## Results

All figures come from schematic simulations in ngspice 45 with the kit's models, in the CI
rehearsal run of `signoff run signoff/mudflat_pa.toml` on a clean clone (2026-12-20). Nothing is
extracted from a layout yet, and the behavioural model is not built yet. Code 8 unless noted.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S21 at 140 GHz, dB | >= 17 | 26.5 | 15.2 | 24.2 | no op | 27.6 |
| 3-dB band, GHz | covers 125 to 155 | 106.6 to 173.7 | 63.3 to 152.7 | 89.0 to 164.9 | no op | 133.1 to 183.3 |
| least K, codes 0 and 15 | > 1 | 883 | 5829 | 1461 | no op | 513 |
| greatest abs(Delta) | < 1 | 0.84 | 0.84 | 0.84 | no op | 0.84 |
| common-mode K, codes 0 and 15 | > 1 | 116 | 451 | 169 | no op | 76 |
| common-mode abs(Delta) | < 1 | 0.95 | 0.93 | 0.95 | no op | 0.96 |
| output-stage current after the 27 C trim, mA | 33.12 to 38.88 | 35.5 (code 7) | 36.4 (code 8) | 36.4 (code 8) | no op | 36.7 (code 8) |
| the same, 20 mismatch samples at tt, mA | 33.12 to 38.88 | 33.3 to 39.3 in the 13 samples whose operating point converged | | | | |
| untrimmed spread, 13 samples at tt | sigma/mean <= 2.67 % (stretch) | 5.7 % | | | | |
| untrimmed output-stage current, mA | stretch | 36.5 | 36.4 | 36.4 | no op | 36.7 |
| replica ratio IREP / Iq | | 0.1250 | 0.1250 | 0.1250 | no op | 0.1252 |
| DC power at 2.5 V, mW | <= 300 | 208 | | | | |
| stage currents, mA | | 12.1, 20.0, 36.5 | | | | |
| peak VCE of the CB and CE devices at 2.7 V, 0 dBm in, V (1) | <= 3.5 and <= 1.6 | 2.82 and 1.12 | 2.36 and 1.17 | 2.66 and 1.19 | no op | 3.09 and 1.05 |
| largest junction rise at 2.7 V, 0 dBm in, K (1) | 30 at ff_hot (budget) | 31.9 | 30.2 | 30.6 | no op | 33.2 |
| 140 GHz gain from the power sweep, small signal, dB (2) | >= 17 at tt | not yet measured | | | | |

(1) From the rehearsal's stress bench with 10 ns of drive. The committed bench drives 4 ns to
keep CI short, so its junction rise reads lower.

(2) The power sweep with the transistor bias block takes more than 40 minutes of CPU at tt, and
no run of it finished in the session that wrote this table. With a stand-in bias of ideal
sources and a looser simulator tolerance, the same sweep read 22.7 dB of small-signal gain,
9.4 dBm OP1dB, 11.5 dBm Psat and 4.4 % PAE at tt (signoff sim, schematic). S21 at 140 GHz is
26.5 dB with the transistor bias.

"no op" marks a corner where the operating point of the whole amplifier does not converge yet
(see doc/design_notes.rst). Every row that is not met stands in `signoff/pending` with its
reason. The bias block's own figures are in doc/bias.rst and the stability benches' in
doc/stability.rst.


## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN | in | single-ended RF input, 50 ohm |
| RFOUTP, RFOUTN | out | differential RF output into 100 ohm |
| VCC | supply | 2.3 to 2.7 V |
| GND | supply | ground |
| IREF | in | 100 uA reference current, sunk by the bias block |
| T3, T2, T1, T0 | in | static trim code, logic 1 at VCC, mid-scale 8 = 1000 |
| IREP | out | collector of the replica slice, tied to VCC in use and held at VCC by the tester |

## Getting started

The project needs these tools on the machine: ngspice 45, the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`, Python 3.11 with pip, and `signoff`, the sign-off command that judges
every row of the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first installs the Python packages and
runs the whole sign-off, the second installs them and runs the tests:

    make signoff
    make test

`signoff sim signoff/mudflat_pa.toml BENCH --corner tt` runs one bench at one corner while
designing. `make sweeps` reruns the design sweeps recorded under `runs/sweeps`.

The kit ships npn13G2 as the VBIC model that is built into ngspice, so that is what every bench
simulates. The MOS and resistor models are the kit's OpenVAF-compiled files.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one block a file: balun_in, pa_cascode (stages 1 and 2), pa_stage3, pa_bias, ismn1, ismn2, omn, and the levels pa_core and pa_top |
| passives | lumped inductor and line models, Q = 10 at 140 GHz |
| benches | ngspice decks and the trim bench |
| mudflat_pa | measurements, the tester's trim procedure |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design notes, the design review, measurement definitions |
| sweeps, runs/sweeps | design sweeps and their recorded tables |

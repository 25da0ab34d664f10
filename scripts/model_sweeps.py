"""Model sweeps at tt, and the model against a settled whole-amplifier transient, recorded under runs/."""
import argparse
import subprocess
import sys
import traceback
from datetime import date
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mudflat_pa import model  # noqa: E402
from mudflat_pa.power import power_figures  # noqa: E402
from mudflat_pa.readers import read_raw  # noqa: E402

CORNER = "tt"
FREQUENCIES_GHZ = np.arange(110, 171, 10)
CHECK_POUT_DBM = 5.0


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "mudflat_pa"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return (result.stdout.strip() or "unknown") + (" with uncommitted changes" if dirty else "")


def simulate(benches, out):
    command = ["signoff", "sim", "signoff/mudflat_pa.toml", *benches, "--corner", CORNER, "-j", "1", "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    return ROOT / out / "spec"


def model_rows(amplifier):
    rows = ["", "# AM-AM and AM-PM: available input dBm, output dBm, gain dB, phase change deg"]
    pin = np.arange(-40.0, 1.0, 2.0)
    for frequency in FREQUENCIES_GHZ:
        sweep = amplifier.sweep(frequency * 1e9, pin)
        try:
            op1db = f"{amplifier.op1db_dbm(frequency * 1e9):.2f} dBm"
        except model.ModelError as error:
            op1db = f"none ({error})"
        rows.append(f"frequency_ghz {frequency:g}: small-signal gain {amplifier.gain_db(frequency * 1e9):.2f} dB, "
                    f"OP1dB {op1db}")
        for values in zip(sweep["pin_dbm"], sweep["pout_dbm"], sweep["gain_db"], sweep["phase_deg"]):
            rows.append("  " + " ".join(f"{value:8.2f}" for value in values))

    rows += ["", "# 16-QAM, 10 GBd, 0.35 RRC at 140 GHz: average available input dBm, average output dBm, "
                 "EVM %, EVM without the equaliser %"]
    evm = model.evm_16qam(amplifier, np.arange(-40.0, -13.0, 2.0))
    for result in evm:
        rows.append(f"  {result['pin_dbm']:8.2f} {result['pout_dbm']:8.2f} {result['evm_pct']:8.3f} "
                    f"{result['evm_unequalized_pct']:8.3f}")
    return rows, evm


def write_evm_table(evm, path, heading):
    """The EVM against output power, as the datasheet's plot reads it."""
    lines = [heading, "pin_dbm,pout_dbm,evm_pct,evm_unequalized_pct"]
    lines += [f"{r['pin_dbm']:.2f},{r['pout_dbm']:.3f},{r['evm_pct']:.3f},{r['evm_unequalized_pct']:.3f}"
              for r in evm]
    path.write_text("\n".join(lines) + "\n")


def check_rows(amplifier, power_dir):
    figures = power_figures(read_raw(power_dir / "power.raw"))
    rows = ["", "# whole amplifier (power bench, settled transient) against the model at 140 GHz, code 8",
            "# level: available input dBm, transistor output dBm, model output dBm, difference dB"]
    number = 1
    while f"level_{number}_pin_dbm" in figures:
        pin = figures[f"level_{number}_pin_dbm"]
        transistor = figures[f"level_{number}_pout_dbm"]
        predicted = float(amplifier.sweep(140e9, [pin])["pout_dbm"][0])
        rows.append(f"level {number}: {pin:8.2f} {transistor:8.2f} {predicted:8.2f} {predicted - transistor:+7.2f}")
        number += 1

    # the model's gain change at the output power of the comparison
    pin = np.arange(-50.0, 10.0, 0.01)
    sweep = amplifier.sweep(140e9, pin)
    index = int(np.argmax(sweep["pout_dbm"] >= CHECK_POUT_DBM))
    if sweep["pout_dbm"][index] < CHECK_POUT_DBM:
        model_change = "none (the model does not reach 5 dBm)"
    else:
        model_change = f"{sweep['gain_db'][0] - sweep['gain_db'][index]:.2f} dB"
    rows.append(f"gain change at {CHECK_POUT_DBM:g} dBm out: transistors "
                f"{figures.get('gain_change_5dbm_db', float('nan')):.2f} dB, model {model_change}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/model_sweeps.py")
    parser.add_argument("what", choices=["sweeps", "check"])
    what = parser.parse_args(argv).what
    out = ROOT / "runs" / f"model_{what}.txt"
    rows = [f"# written by scripts/model_sweeps.py {what}: model bench at {CORNER}, code 8, circuit of commit "
            f"{commit()}, {date.today().isoformat()}; figures from the behavioural model"
            + (" and from the power bench's transistors" if what == "check" else "")]
    status = 0
    try:
        if what == "sweeps":
            spec = simulate(["model"], "build/model_sweeps")
        else:
            spec = simulate(["model", "power"], "build/model_check")
        amplifier = model.Amplifier.load(spec / "model" / CORNER / "model.json")
        rows.append(f"# model.json of {(spec / 'model' / CORNER).relative_to(ROOT)}")
        if what == "sweeps":
            sweep_rows, evm = model_rows(amplifier)
            rows += sweep_rows
            write_evm_table(evm, ROOT / "runs" / "model_evm.csv", rows[0].replace("sweeps:", "sweeps (EVM table):"))
        else:
            rows += check_rows(amplifier, spec / "power" / CORNER)
    except Exception as error:  # every failure is recorded as well
        rows += ["", f"failed: {type(error).__name__}: {error}", traceback.format_exc()]
        status = 1
    out.write_text("\n".join(rows) + "\n")
    print(out.read_text())
    return status


if __name__ == "__main__":
    sys.exit(main())

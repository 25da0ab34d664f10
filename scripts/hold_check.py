"""Gain at 5 dBm output read after a 15 ns hold, as the power bench does, and after 25 ns."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from corner_header import header  # noqa: E402
from mudflat_pa import power, readers  # noqa: E402
from sweep import SPICEINIT  # noqa: E402

CELLS = ["passives/ind_q10.sp", "passives/line_q10.sp", "cells/balun_in.sp", "cells/pa_cascode.sp",
         "cells/pa_stage3.sp", "cells/pa_bias.sp", "cells/ismn1.sp", "cells/ismn2.sp", "cells/omn.sp"]
HOLD_NS = 25
BENCH_HOLD_NS = 15


def timing(text):
    """The start, small-signal and driven hold times of the power bench, in ns."""
    match = re.search(r"^\.param tw=([\d.]+)n t1=([\d.]+)n th=([\d.]+)n", text, re.MULTILINE)
    if not match:
        raise SystemExit("hold_check: no '.param tw= t1= th=' line in the power bench")
    return tuple(float(value) for value in match.groups())


def deck(corner, kit):
    text = (ROOT / "benches" / "power.sp").read_text()
    lead, small, hold = timing(text)
    if hold != BENCH_HOLD_NS:
        raise SystemExit(f"hold_check: the power bench holds {hold:g} ns, not {BENCH_HOLD_NS} ns")
    text = text.replace(f"th={BENCH_HOLD_NS}n", f"th={HOLD_NS}n")
    text, count = re.subn(r"tran 0\.7p [\d.]+n", f"tran 0.7p {lead + small + HOLD_NS:g}n", text)
    if count != 1:
        raise SystemExit("hold_check: no tran line found in the power bench")
    text = text.replace(".include cells/", f".include {ROOT}/cells/")
    includes = "\n".join(f".include {ROOT}/{cell}" for cell in CELLS)
    return header(corner, str(kit / "libs.tech/ngspice/models")) + "\n" + includes + "\n" + text.split("\n", 1)[1]


def gain_at_5dbm(vectors, hold):
    time, env, vout = vectors["time"], vectors["env"], vectors["vout"]
    pin, pout = [], []
    # the small-signal level is short in both runs, so it is read at its end
    for number, (start, stop, amplitude) in enumerate(power.find_levels(time, env)):
        read = stop if number == 0 else min(start + hold, stop)
        phasor = power.fundamental(time, vout, read)
        pin.append(power.dbm(power.available_power(amplitude)))
        pout.append(power.dbm(abs(phasor) ** 2 / (2 * power.LOAD_OHM)))
    gain = np.array(pout) - np.array(pin)
    reached = [number for number, out in enumerate(pout) if out >= 5]
    if not reached or reached[0] == 0:
        raise SystemExit(f"hold_check: the levels do not bracket 5 dBm ({pout})")
    # the bench's own interpolation, so the two holds are read as CI reads them
    k = reached[0]
    pavs = 1e-3 * 10 ** (np.array(pin) / 10)
    at_5dbm = power.input_for_output(pavs, gain, k, 1e-3 * 10 ** 0.5)
    return float(power.gain_between(pavs, gain, k, at_5dbm)), float(gain[0])


def main(corner, reuse=False):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    work = ROOT / "build" / "hold_check" / corner
    work.mkdir(parents=True, exist_ok=True)
    text = "* power sweep with a long hold\n" + deck(corner, kit)
    deck_file = work / "deck.sp"
    # --reuse reads a finished run again, but only of the deck that would be written now
    if not (reuse and deck_file.exists() and deck_file.read_text() == text and (work / "power.raw").exists()):
        (work / ".spiceinit").write_text(SPICEINIT.format(kit=kit))
        deck_file.write_text(text)
        (work / "power.raw").unlink(missing_ok=True)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True)
        if result.returncode != 0 or not (work / "power.raw").exists():
            raise SystemExit(f"hold_check: ngspice failed at {corner}, see {work}")
    vectors = readers.read_raw(work / "power.raw")
    short, small_short = gain_at_5dbm(vectors, BENCH_HOLD_NS * 1e-9 - 0.1e-9)
    long, small_long = gain_at_5dbm(vectors, HOLD_NS * 1e-9 - 0.1e-9)
    line = (f"{corner}: gain at 5 dBm output {short:.3f} dB after {BENCH_HOLD_NS} ns, {long:.3f} dB after "
            f"{HOLD_NS} ns, difference {abs(short - long):.3f} dB; small-signal gain {small_short:.3f} / "
            f"{small_long:.3f} dB")
    out = ROOT / "runs" / "hold_check.txt"
    header = "# written by scripts/hold_check.py, one line a corner"
    kept = [l for l in (out.read_text().splitlines() if out.exists() else [])
            if l != header and not l.startswith(corner + ":")]
    out.write_text("\n".join([header] + sorted(kept + [line])) + "\n")
    print(line)


if __name__ == "__main__":
    main(sys.argv[1], reuse="--reuse" in sys.argv[2:])

"""Post script of the sp, cm, ground, power and modes benches: python3 -m mudflat_pa.post BENCH."""

import argparse
import math
import os
import sys
from pathlib import Path

from mudflat_pa.modes import modes_figures
from mudflat_pa.power import power_figures, rf_junctions
from mudflat_pa.readers import MeasurementError, read_raw
from mudflat_pa.sparams import cm_figures, ground_figures, read_network, sp_figures

BENCHES = {
    "sp": lambda folder: sp_figures(read_network(folder / "sp.dat", 3)),
    "cm": lambda folder: cm_figures(read_network(folder / "cm.dat", 4)),
    "ground": lambda folder: ground_figures(read_network(folder / "sp.dat", 3), read_network(folder / "sp_lifted.dat", 3)),
    "power": lambda folder: power(folder),
    "modes": lambda folder: modes_figures(read_raw(folder / "modes.raw")),
}


def netlist(folder):
    """The bench's deck and its cells, as signoff wrote them into the run folder."""
    texts = []
    for name in ("run.sp", "cells.spice"):
        path = folder / name
        if not path.is_file():
            raise MeasurementError(f"{path}: file not found")
        texts.append(path.read_text())
    return "\n".join(texts)


def power(folder):
    # A raw file that holds units' thermal nodes (PATH.t) is judged on every unit that the
    # netlist has, and the test decks, which name their junctions tj*, on those.
    vectors = read_raw(folder / "power.raw")
    if any(name.endswith(".t") for name in vectors):
        return power_figures(vectors, rf_junctions(netlist(folder)))
    return power_figures(vectors)


def figures(bench, folder):
    values = BENCHES[bench](Path(folder))
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mudflat_pa.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    bench = parser.parse_args(argv).bench

    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set")
        values = figures(bench, folder)
    except (ValueError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"post {bench}: {message}", file=sys.stderr)
        return 1

    # Print every digit, because a rounded 0.9999996 would read as a K of 1.
    for name, value in values.items():
        print(f"{name} = {float(value)!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

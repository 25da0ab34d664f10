"""Datasheet plots from a sign-off run: S21 at every corner and the tt power sweep."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mudflat_pa import power, readers, sparams  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]


def s21_plot(spec_dir, out):
    fig, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        data = spec_dir / "sp" / f"{corner}_code_8" / "sp.dat"
        if not data.exists():
            raise SystemExit(f"plots: {data} is missing")
        two_port = sparams.balun_two_port(sparams.read_network(data, 3))
        axis.plot(two_port.f / 1e9, 20 * np.log10(np.abs(two_port.s[:, 1, 0])), label=corner)
    axis.axvspan(125, 155, color="0.9")
    axis.axhline(17, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlim(80, 220)
    axis.set_ylim(-10, 40)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.set_title("S21, code 8, schematic", fontsize=10)
    axis.legend(fontsize=8, ncol=2)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def power_plot(spec_dir, out):
    raw = spec_dir / "power" / "tt" / "power.raw"
    if not raw.exists():
        raise SystemExit(f"plots: {raw} is missing")
    pavs, pout_w, _ = power.measure_levels(readers.read_raw(raw))
    pin, pout = power.dbm(pavs), power.dbm(pout_w)
    fig, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(pin, pout, "o-", label="Pout")
    axis.plot(pin, np.array(pout) - np.array(pin), "s-", label="gain")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("dBm, dB")
    axis.set_title("140 GHz power sweep at tt, schematic", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    spec_dir = Path(sys.argv[1])
    s21_plot(spec_dir, ROOT / "doc" / "s21_corners.png")
    power_plot(spec_dir, ROOT / "doc" / "power_tt.png")

"""Datasheet plots from a sign-off run of mudflat_pa."""
import argparse
import csv
import io
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mudflat_pa import sparams  # noqa: E402
from mudflat_pa.readers import MeasurementError  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
EXTRACTED = "schematic, stage 3 extracted"
CENTRE_HZ = 140e9
PIN_DBM = np.arange(-40.0, 5.01, 0.5)
COMPRESSION_SHOWN_DB = 6.0


class PlotError(ValueError):
    pass


def new_axis():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    return figure, axis


def finish(figure, axis, title, label, out):
    axis.set_title(f"{title}\n{label}", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()

    # a 64-colour palette keeps each plot near 15 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(out, optimize=True)


def sp_two_ports(spec_dir, code=8):
    two_ports = {}
    for corner in CORNERS:
        data = Path(spec_dir) / "sp" / f"{corner}_code_{code}" / "sp.dat"
        if not data.exists():
            raise PlotError(f"{data} is missing")
        two_ports[corner] = sparams.balun_two_port(sparams.read_network(data, 3))
    return two_ports


def s21_plot(two_ports, label, out):
    figure, axis = new_axis()
    for corner, two_port in two_ports.items():
        axis.plot(two_port.f / 1e9, sparams.magnitude_db(two_port.s[:, 1, 0]), label=corner)
    axis.axvspan(125, 155, color="0.9")
    axis.axhline(17, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlim(80, 220)
    axis.set_ylim(-10, 40)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.legend(fontsize=8, ncol=2)
    finish(figure, axis, f"S21, sp bench, code 8, {EXTRACTED}", label, out)


def s11_plot(two_ports, label, out):
    figure, axis = new_axis()
    for corner, two_port in two_ports.items():
        axis.plot(two_port.f / 1e9, sparams.magnitude_db(two_port.s[:, 0, 0]), label=corner)
    axis.axvspan(125, 155, color="0.9")
    axis.set_xlim(80, 220)
    axis.set_ylim(-40, 0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.legend(fontsize=8, ncol=2)
    finish(figure, axis, f"S11, sp bench, code 8, {EXTRACTED}", label, out)


def rollett_k(two_port):
    """Rollett K over the sp bench's 1 to 300 GHz, as the bench's post computes it."""
    mask = sparams._sweep_mask(two_port.f)
    k = np.asarray(two_port.stability)[mask]
    if not np.all(np.isfinite(k)):
        raise PlotError("Rollett K is undefined over the sweep")
    return two_port.f[mask], k


def k_plot(two_ports, label, out):
    figure, axis = new_axis()
    for corner, two_port in two_ports.items():
        frequency, k = rollett_k(two_port)
        axis.semilogy(frequency / 1e9, k, label=corner)
    axis.axhline(1, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlim(0, 300)
    axis.set_ylim(0.5, 1e5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("Rollett K")
    axis.legend(fontsize=8, ncol=2)
    finish(figure, axis, f"K, sp bench, code 8, {EXTRACTED}", label, out)


def model_sweep(model_json, frequency=CENTRE_HZ, pin_dbm=PIN_DBM):
    """The model's power sweep at one frequency: (pout_dbm, gain_db, phase_deg)."""
    try:
        from mudflat_pa import model
    except ImportError as error:
        raise PlotError(f"the behavioural model does not load: {error}")

    path = Path(model_json)
    if not path.is_file():
        raise PlotError(f"{path} is missing; the model bench writes it")
    try:
        sweep = model.Amplifier.load(path).sweep(frequency, pin_dbm)
    except model.ModelError as error:
        raise PlotError(f"{path}: {error}")
    arrays = [np.asarray(sweep[key], dtype=float) for key in ("pout_dbm", "gain_db", "phase_deg")]
    if any(array.shape != np.shape(pin_dbm) or not np.all(np.isfinite(array)) for array in arrays):
        raise PlotError(f"{path}: the model's sweep gave a garbled result")
    return tuple(arrays)


def power_plot(model_json, label, out, shown_db=COMPRESSION_SHOWN_DB):
    pout, gain, phase = model_sweep(model_json)
    kept = gain >= gain[0] - shown_db
    figure, axis = new_axis()
    axis.plot(pout[kept], gain[kept], color="C0")
    axis.set_xlabel("output power (dBm)")
    axis.set_ylabel("gain (dB)", color="C0")
    phase_axis = axis.twinx()
    phase_axis.plot(pout[kept], phase[kept] - phase[0], color="C3")
    phase_axis.set_ylabel("phase from small signal (deg)", color="C3")
    finish(figure, axis, "Gain and phase at 140 GHz, tt, model", label, out)


def read_evm(path):
    """(pout_dbm, evm_pct) from the EVM file of make model-sweeps."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing; make model-sweeps writes it")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"pout_dbm", "evm_pct"} <= set(reader.fieldnames):
        raise PlotError(f"{path}: needs the columns pout_dbm and evm_pct")
    pout, evm = [], []
    for number, record in enumerate(reader, start=2):
        try:
            pout.append(float(record["pout_dbm"]))
            evm.append(float(record["evm_pct"]))
        except (TypeError, ValueError):
            raise PlotError(f"{path}: data line {number} is not a pair of numbers")
    pout, evm = np.array(pout), np.array(evm)
    if len(pout) < 2 or not np.all(np.isfinite(pout)) or not np.all(np.isfinite(evm)) or np.any(evm < 0):
        raise PlotError(f"{path}: fewer than two finite points, or a negative EVM")
    order = np.argsort(pout)
    return pout[order], evm[order]


def evm_plot(evm_csv, label, out):
    pout, evm = read_evm(evm_csv)
    figure, axis = new_axis()
    axis.plot(pout, evm, "o-", markersize=3)
    axis.set_xlabel("output power (dBm)")
    axis.set_ylabel("EVM (%)")
    finish(figure, axis, "EVM, 16-QAM 10 GBd, 0.35 roll-off, 140 GHz, tt, model", label, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/plots.py")
    parser.add_argument("run", help="folder of a sign-off run, build/signoff/mudflat_pa")
    parser.add_argument("--label", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--model", help="model.json of the model bench at tt, spec/model/tt of the run by default")
    parser.add_argument("--evm", required=True, help="EVM file of make model-sweeps")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    spec_dir, out = Path(arguments.run) / "spec", Path(arguments.out)
    try:
        two_ports = sp_two_ports(spec_dir)
        s21_plot(two_ports, arguments.label, out / "s21_corners.png")
        s11_plot(two_ports, arguments.label, out / "s11_corners.png")
        k_plot(two_ports, arguments.label, out / "k_corners.png")
        power_plot(arguments.model or spec_dir / "model" / "tt" / "model.json", arguments.label,
                   out / "power_tt.png")
        evm_plot(arguments.evm, arguments.label, out / "evm_tt.png")
    except (PlotError, MeasurementError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

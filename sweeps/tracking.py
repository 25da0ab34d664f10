"""Mean and sigma of IREP / Iq over the mismatch samples of sweeps/tracking.toml, at each corner.

    python3 sweeps/tracking.py            runs the five corners (20 samples each) and writes runs/tracking.txt
    python3 sweeps/tracking.py --reuse    reads the logs of an earlier run again
"""
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
SAMPLES = 20
NOMINAL = 2 / 3
NUMBER = r"(-?\d+(?:\.\d*)?(?:e[-+]?\d+)?)"


def figures(log):
    """The figures that one sample's run.log echoed, as floats; a missing or garbled one fails."""
    found = {}
    for name in ("iq_ma", "irep_ma", "irep_ratio", "ratio_drift", "ib3_node_v"):
        values = re.findall(rf"^{name} = {NUMBER}\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"{name}: expected one figure, found {len(values)}")
        found[name] = float(values[0])
    if found["iq_ma"] <= 0 or found["irep_ma"] <= 0:
        raise ValueError("a current is not positive")
    if abs(found["irep_ratio"] - found["irep_ma"] / found["iq_ma"]) > 1e-4:
        raise ValueError("irep_ratio does not match irep_ma / iq_ma")
    if abs(found["ratio_drift"]) > 1e-4 * found["irep_ratio"]:
        raise ValueError(f"the ratio still moves by {found['ratio_drift']:.3g}")
    return found


def summary(samples):
    """Mean ratio, one sigma in % of the mean, and the highest IB3 node over the samples."""
    if len(samples) < 2:
        raise ValueError("a sigma needs two samples or more")
    ratios = [sample["irep_ratio"] for sample in samples]
    mean = statistics.fmean(ratios)
    return mean, 100 * statistics.stdev(ratios) / mean, max(sample["ib3_node_v"] for sample in samples)


def corner_samples(folder, corner):
    logs = sorted((folder / "spec" / "tracking").glob(f"{corner}_sample_*/run.log"))
    if len(logs) != SAMPLES:
        raise ValueError(f"{corner}: expected {SAMPLES} sample logs, found {len(logs)}")
    return [figures(log.read_text()) for log in logs]


def main(reuse=False):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    rows = [f"# written by sweeps/tracking.py: signoff sim sweeps/tracking.toml tracking --schematic "
            f"--samples {SAMPLES}, code 8, circuit of commit {commit}",
            "# corner  mean IREP/Iq  sigma %  highest IB3 node V"]
    for corner in CORNERS:
        folder = ROOT / "build" / "tracking" / corner
        if not reuse:
            command = ["signoff", "sim", "sweeps/tracking.toml", "tracking", "--corner", corner, "--schematic",
                       "--samples", str(SAMPLES), "-j", "2", "--out", str(folder.relative_to(ROOT))]
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            if result.returncode != 0:
                raise SystemExit(f"tracking: signoff sim failed at {corner}:\n{result.stdout}{result.stderr}")
        try:
            mean, sigma, node = summary(corner_samples(folder, corner))
        except ValueError as error:
            raise SystemExit(f"tracking: {corner}: {error}") from None
        rows.append(f"{corner:8} {mean:.4f} {sigma:.2f} {node:.3f}")
    out = ROOT / "runs" / "tracking.txt"
    out.write_text("\n".join(rows) + "\n")
    print(out.read_text(), end="")


if __name__ == "__main__":
    sys.exit(main(reuse="--reuse" in sys.argv[1:]))

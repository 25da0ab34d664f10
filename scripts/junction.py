"""Run the long junction-temperature deck at the hot corners and keep its figures under runs/."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["ss_hot", "ff_hot"]
VDD = 2.7


def figures(log, corner):
    """name = value lines that the deck echoed into its run.log."""
    pairs = re.findall(r"^(\w+_(?:k|ma)) = (-?[\d.]+(?:e[-+]?\d+)?)\s*$", log, re.MULTILINE)
    if not pairs:
        raise SystemExit(f"junction: no figures in the run log at {corner}")
    return dict((name, float(value)) for name, value in pairs)


def main(reuse=False):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    rows = [f"# written by scripts/junction.py: signoff sim sweeps/junction.toml junction --schematic, "
            f"code 8, {VDD} V, 0 dBm in for 30 ns; rises in K above the corner's temperature"]
    for corner in CORNERS:
        stamp = ROOT / "build" / "junction" / corner / "commit"
        # --reuse reads the logs of an earlier make junction again
        if not reuse:
            command = ["signoff", "sim", "sweeps/junction.toml", "junction", "--corner", corner,
                       "--at", f"vdd={VDD}", "--schematic", "--out", f"build/junction/{corner}"]
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            if result.returncode != 0:
                raise SystemExit(f"junction: signoff sim failed at {corner}:\n{result.stdout}{result.stderr}")
            stamp.write_text(commit + "\n")
        if not stamp.exists():
            raise SystemExit(f"junction: no run at {corner} to read again")
        rows.append(f"# {corner}: circuit of commit {stamp.read_text().strip()}")
        logs = list((ROOT / "build" / "junction" / corner / "spec" / "junction").glob("*/run.log"))
        if len(logs) != 1:
            raise SystemExit(f"junction: expected one run log at {corner}, found {len(logs)}")
        for name, value in figures(logs[0].read_text(), corner).items():
            rows.append(f"{corner} {name} {value:.4g}")
    out = ROOT / "runs" / "junction.txt"
    out.write_text("\n".join(rows) + "\n")
    print(out.read_text())


if __name__ == "__main__":
    sys.exit(main(reuse="--reuse" in sys.argv[1:]))

"""Run the long junction-temperature deck at the hot corners and keep its figures under runs/."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["ss_hot", "ff_hot"]
VDD = 2.7


def figures(output, corner):
    """name = value pairs of the run's line in signoff sim's output."""
    lines = [line for line in output.splitlines() if line.startswith(f"junction {corner}")]
    if len(lines) != 1 or ":" not in lines[0]:
        raise SystemExit(f"junction: no figures for {corner} in the run's output")
    pairs = re.findall(r"(\w+)=(-?[\d.]+(?:e[-+]?\d+)?)", lines[0].split(":", 1)[1])
    if not pairs:
        raise SystemExit(f"junction: unparsed figures for {corner}: {lines[0]}")
    return dict((name, float(value)) for name, value in pairs)


def main():
    rows = [f"# written by scripts/junction.py: signoff sim sweeps/junction.toml junction --schematic, "
            f"code 8, {VDD} V, 0 dBm in for 30 ns; rises in K above the corner's temperature"]
    for corner in CORNERS:
        result = subprocess.run(["signoff", "sim", "sweeps/junction.toml", "junction", "--corner", corner,
                                 "--at", f"vdd={VDD}", "--schematic", "--out", f"build/junction/{corner}"],
                                cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise SystemExit(f"junction: signoff sim failed at {corner}:\n{result.stdout}{result.stderr}")
        for name, value in figures(result.stdout, corner).items():
            rows.append(f"{corner} {name} {value:.4g}")
    out = ROOT / "runs" / "junction.txt"
    out.write_text("\n".join(rows) + "\n")
    print(out.read_text())


if __name__ == "__main__":
    sys.exit(main())

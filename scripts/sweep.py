"""Run one design sweep deck at one corner and keep its table under runs/sweeps/."""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner_header import header  # noqa: E402
from knee import knees  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = """\
set num_threads=1
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""


def main(deck, corner):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    work = ROOT / "build" / "sweeps" / f"{Path(deck).stem}.{corner}"
    work.mkdir(parents=True, exist_ok=True)
    (work / "header.spice").write_text(header(corner, str(kit / "libs.tech/ngspice/models")) + "\n")
    (work / ".spiceinit").write_text(SPICEINIT.format(kit=kit))
    (work / "deck.sp").write_text((ROOT / deck).read_text())
    (work / "ivce.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True)
    rows = []
    if (work / "ivce.txt").exists():
        rows = ["ibase_ua vcb_v ic_at_2v3_ma knee_95pct_vc_v vce_ce_at_2v3_v"]
        rows += ["%.1f %.2f %.3f %.2f %.3f" % row for row in knees(work / "ivce.txt")[1]]
    started = False
    for line in result.stdout.splitlines():
        if line.split() and line.split()[0].endswith("_v") and not started:
            started = True
        if started and line.strip() and not line.startswith(("Note", "Warning", "No. of", "Using", "Doing", "Reference")):
            rows.append(line.strip())
    if result.returncode != 0 or len(rows) < 2:
        raise SystemExit(f"sweep {deck} at {corner} failed, see {work}/deck.sp")
    out = ROOT / "runs" / "sweeps" / f"{Path(deck).stem}.{corner}.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"# {deck} at {corner}, written by scripts/sweep.py\n" + "\n".join(rows) + "\n")
    print(out.read_text())


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

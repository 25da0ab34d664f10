"""Minutes of every simulation run that a sign-off left under build/signoff, by bench and corner.

A run is a folder holding run.log.cmd (a deck) or command.log.cmd (a command bench). Its time
runs from that file's modification to the newest other file in the folder. Every ngspice run is
one thread, so with no more runs than cores the time of a run is its CPU time. A run folder is
named after its corner (tt, tt_code_8, tt_sample_3, ...).
"""
import argparse
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "mudflat_pa.limits.toml"


class BudgetError(ValueError):
    pass


STARTS = ("run.log.cmd", "command.log.cmd")


def run_minutes(folder, start_file):
    start = (folder / start_file).stat().st_mtime
    written = [path.stat().st_mtime for path in folder.iterdir() if path.is_file() and path.name != start_file]
    if not written:
        raise BudgetError(f"{folder}: the run wrote nothing")
    stop = max(written)
    if stop < start:
        raise BudgetError(f"{folder}: files older than {start_file}")
    return (stop - start) / 60


def corner_names(limits=LIMITS):
    try:
        names = [corner["name"] for corner in tomllib.loads(Path(limits).read_text())["corner"]]
    except (KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise BudgetError(f"{limits}: no corner names ({error})") from None
    if not names:
        raise BudgetError(f"{limits}: no corner names")
    return names


def corner_of(folder_name, corners):
    """The longest corner name that the run folder's name is, or starts with followed by '_'."""
    matches = [name for name in corners if folder_name == name or folder_name.startswith(name + "_")]
    if not matches:
        raise BudgetError(f"run folder {folder_name}: no corner of {', '.join(corners)}")
    return max(matches, key=len)


def runs(top, corners=None):
    """(group, bench, corner, minutes) of every run below top; group is the configuration or its fault."""
    corners = corners or corner_names()
    top = Path(top)
    if not top.is_dir():
        raise BudgetError(f"{top}: no such folder")
    found = []
    starts = sorted(path for name in STARTS for path in top.rglob(f"spec/*/*/{name}"))
    for command in starts:
        folder = command.parent
        parts = folder.relative_to(top).parts
        group = parts[0] if parts[0] not in ("spec", "faults") else top.name
        if "faults" in parts:
            group += f" fault {parts[parts.index('faults') + 1]}"
        found.append((group, parts[-2], corner_of(parts[-1], corners), run_minutes(folder, command.name)))
    if not found:
        raise BudgetError(f"{top}: no simulation runs found")
    return found


def table(found, corners=None):
    corners = corners or corner_names()
    cells = defaultdict(float)
    counts = defaultdict(int)
    for group, bench, corner, minutes in found:
        cells[(group, bench, corner)] += minutes
        counts[(group, bench)] += 1
    header = ["Configuration", "Bench"] + corners + ["Runs", "Minutes"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for group, bench in sorted(counts):
        row = [cells[(group, bench, corner)] for corner in corners]
        lines.append(f"| {group} | {bench} | " + " | ".join(f"{value:.1f}" for value in row)
                     + f" | {counts[(group, bench)]} | {sum(row):.1f} |")
    totals = [sum(minutes for _, _, corner, minutes in found if corner == name) for name in corners]
    lines.append("| all | | " + " | ".join(f"{value:.1f}" for value in totals)
                 + f" | {len(found)} | {sum(minutes for *_, minutes in found):.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/cpu_budget.py")
    parser.add_argument("top", nargs="?", default="build/signoff")
    parser.add_argument("--limits", default=str(LIMITS), help="configuration whose corners name the columns")
    args = parser.parse_args(argv)
    try:
        corners = corner_names(args.limits)
        print(table(runs(args.top, corners), corners))
    except (BudgetError, OSError) as error:
        print(f"cpu_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

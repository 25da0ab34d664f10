"""Minutes of every simulation run that a sign-off left under build/signoff, as a table that sums.

A run is a folder holding run.log.cmd (a deck) or command.log.cmd (a command bench). Its time
runs from that file's modification to the newest other file in the folder. Every ngspice run is one thread, so with no more runs than cores
the time of a run is its CPU time.
"""
import argparse
import sys
from collections import defaultdict
from pathlib import Path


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


def runs(top):
    """(group, bench, minutes) of every run below top; group is the configuration or its fault."""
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
        found.append((group, parts[-2], run_minutes(folder, command.name)))
    if not found:
        raise BudgetError(f"{top}: no simulation runs found")
    return found


def table(found):
    totals = defaultdict(lambda: [0, 0.0])
    for group, bench, minutes in found:
        totals[(group, bench)][0] += 1
        totals[(group, bench)][1] += minutes
    lines = ["| Configuration | Bench | Runs | Minutes |", "|---|---|---|---|"]
    for (group, bench), (count, minutes) in sorted(totals.items()):
        lines.append(f"| {group} | {bench} | {count} | {minutes:.1f} |")
    lines.append(f"| all | | {len(found)} | {sum(minutes for _, _, minutes in found):.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/cpu_budget.py")
    parser.add_argument("top", nargs="?", default="build/signoff")
    try:
        print(table(runs(parser.parse_args(argv).top)))
    except (BudgetError, OSError) as error:
        print(f"cpu_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

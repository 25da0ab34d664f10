import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from cpu_budget import BudgetError, runs, table  # noqa: E402


def make_run(top, relative, seconds, start=1_000_000, kind="run"):
    folder = top / relative
    folder.mkdir(parents=True)
    (folder / f"{kind}.log.cmd").write_text("ngspice -b run.sp\n")
    os.utime(folder / f"{kind}.log.cmd", (start, start))
    (folder / f"{kind}.log").write_text("done\n")
    os.utime(folder / f"{kind}.log", (start + seconds, start + seconds))


def test_runs_and_faults_are_timed_and_summed(tmp_path):
    make_run(tmp_path, "mudflat_pa/spec/power/tt", 600)
    make_run(tmp_path, "mudflat_pa/spec/power/ss_hot", 720)
    make_run(tmp_path, "mudflat_pa/spec/sp/tt_code_8", 6)
    make_run(tmp_path, "mudflat_pa/faults/replica_feed/run/spec/trim/ff_hot", 90, kind="command")
    found = runs(tmp_path)
    assert sorted(found) == sorted([("mudflat_pa", "power", 10.0), ("mudflat_pa", "power", 12.0),
                                    ("mudflat_pa", "sp", 0.1), ("mudflat_pa fault replica_feed", "trim", 1.5)])
    text = table(found)
    assert "| mudflat_pa | power | 2 | 22.0 |" in text
    assert "| mudflat_pa fault replica_feed | trim | 1 | 1.5 |" in text
    assert text.splitlines()[-1] == "| all | | 4 | 23.6 |"


def test_a_run_ending_before_it_starts_fails(tmp_path):
    make_run(tmp_path, "mudflat_pa/spec/power/tt", -5)
    with pytest.raises(BudgetError, match="older"):
        runs(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(BudgetError, match="no such folder"):
        runs(tmp_path / "absent")
    with pytest.raises(BudgetError, match="no simulation runs"):
        runs(tmp_path)

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from cpu_budget import BudgetError, corner_names, corner_of, runs, table  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold"]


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
    make_run(tmp_path, "mudflat_pa/spec/trim/ss_cold_sample_2", 30, kind="command")
    found = runs(tmp_path, CORNERS + ["ff_hot"])
    assert sorted(found) == sorted([("mudflat_pa", "power", "tt", 10.0), ("mudflat_pa", "power", "ss_hot", 12.0),
                                    ("mudflat_pa", "sp", "tt", 0.1), ("mudflat_pa", "trim", "ss_cold", 0.5),
                                    ("mudflat_pa fault replica_feed", "trim", "ff_hot", 1.5)])
    text = table(found, CORNERS + ["ff_hot"])
    assert text.splitlines()[0] == "| Configuration | Bench | tt | ss_hot | ss_cold | ff_hot | Runs | Minutes |"
    assert "| mudflat_pa | power | 10.0 | 12.0 | 0.0 | 0.0 | 2 | 22.0 |" in text
    assert "| mudflat_pa fault replica_feed | trim | 0.0 | 0.0 | 0.0 | 1.5 | 1 | 1.5 |" in text
    assert text.splitlines()[-1] == "| all | | 10.1 | 12.0 | 0.5 | 1.5 | 5 | 24.1 |"


@pytest.mark.parametrize("order", [["ss", "ss_hot"], ["ss_hot", "ss"]])
def test_longest_corner_name_wins(order):
    assert corner_of("ss_hot_code_0", order) == "ss_hot"
    assert corner_of("ss_code_0", order) == "ss"


def test_folder_of_no_corner_fails(tmp_path):
    make_run(tmp_path, "mudflat_pa/spec/power/nokit_corner", 60)
    with pytest.raises(BudgetError, match="no corner"):
        runs(tmp_path, CORNERS)


def test_corner_names_come_from_the_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "ss_hot"\n')
    assert corner_names(limits) == ["tt", "ss_hot"]
    limits.write_text('kind = "models"\n')
    with pytest.raises(BudgetError, match="no corner names"):
        corner_names(limits)
    limits.write_text("[[corner]\n")
    with pytest.raises(BudgetError, match="no corner names"):
        corner_names(limits)


def test_a_run_ending_before_it_starts_fails(tmp_path):
    make_run(tmp_path, "mudflat_pa/spec/power/tt", -5)
    with pytest.raises(BudgetError, match="older"):
        runs(tmp_path, CORNERS)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(BudgetError, match="no such folder"):
        runs(tmp_path / "absent", CORNERS)
    with pytest.raises(BudgetError, match="no simulation runs"):
        runs(tmp_path, CORNERS)

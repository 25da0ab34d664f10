import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_readings_split_found_and_failed():
    log = "noise\nreading 0 19.14\nreading 1 \nreading 2 20.41\n"
    found, failed = bench.readings(log)
    assert found == [(0, 19.14), (2, 20.41)]
    assert failed == [1]


def test_garbled_reading_fails():
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.readings("reading 3 21.0 extra\n")


@pytest.mark.parametrize("code, converged, expected", [
    (0, {1, 2, 4, 8}, (1, 0)),
    (0, {8}, (8, 3)),
    (3, {2, 7}, (2, 0)),
    (3, {7, 2}, (2, 0)),
    (5, {0, 6, 15}, (None, None)),
])
def test_neighbour_differs_in_one_pin(code, converged, expected):
    assert bench.neighbour(code, converged) == expected


def test_swept_deck_runs_from_the_neighbour_to_the_code():
    text = bench.swept_deck("* header", "* top", code=0, start=8, bit=3)
    assert ".param code=8" in text
    assert "dc vt3 2.5 0 -0.125" in text
    text = bench.swept_deck("* header", "* top", code=5, start=4, bit=0)
    assert "dc vt0 0 2.5 0.125" in text


def test_swept_reading_takes_the_last_point():
    assert bench.swept_reading("swept 21 19.1247\n") == pytest.approx(19.1247)


@pytest.mark.parametrize("log, message", [
    ("swept 15 19.1\n", "stopped after 15 of 21"),
    ("", "no result line"),
    ("swept 21\n", "no result line"),
    ("swept 21 nan?\n", "unparsed"),
    ("swept 21 19.1\nswept 21 19.2\n", "no result line"),
])
def test_refused_sweeps(log, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.swept_reading(log)


def test_settled_reading_needs_agreement():
    assert bench.settled_reading("settled 19.105 19.1051\n") == pytest.approx(19.105)
    with pytest.raises(bench.BenchError, match="not settled"):
        bench.settled_reading("settled 19.105 19.2\n")

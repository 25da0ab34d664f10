import subprocess
import sys
from pathlib import Path

import pytest

from mudflat_pa.trim import TrimError, parse_log, pick_code, read_log

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("case, code", [
    ("trim_middle.log", 7),
    ("trim_low_end.log", 0),
    ("trim_high_end.log", 15),
    ("trim_tie.log", 5),
    ("trim_near_tie.log", 6),
])
def test_picked_code(case, code):
    assert pick_code(read_log(CASES / case)) == code


def test_ratio_moves_the_target():
    # 36 mA / 9 = 4.0 mA, nearest is code 3 at 4.0251 mA
    assert pick_code(read_log(CASES / "trim_middle.log"), ratio=9) == 3


@pytest.mark.parametrize("case, message", [
    ("trim_missing_code.log", "no reading for code 9"),
    ("trim_repeated_code.log", "code 4 read twice"),
    ("trim_nan.log", "code 6: garbled"),
    ("trim_inf.log", "code 6: garbled"),
    ("trim_negative.log", "code 0: reading -3.6592 mA outside"),
    ("trim_zero.log", "code 0: reading 0.0 mA outside"),
    ("trim_over_range.log", "code 15: reading 18.5 mA outside"),
    ("trim_code_16.log", "code 16 outside"),
    ("trim_negative_code.log", "code -1 outside"),
    ("trim_decreasing.log", "falls from code 9"),
])
def test_refused_readings(case, message):
    with pytest.raises(TrimError, match=message):
        pick_code(read_log(CASES / case))


@pytest.mark.parametrize("case", ["trim_garbled.log", "trim_unparsed.log"])
def test_refused_lines(case):
    with pytest.raises(TrimError, match=":8: unparsed line: 6 4.39"):
        read_log(CASES / case)


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(TrimError, match="trim.log"):
        read_log(tmp_path / "trim.log")


def test_parser_skips_comments_and_blank_lines():
    assert parse_log("# header\n\n3 4.25  # note\n") == [(3, 4.25)]


def test_range_limit_is_four_times_the_target():
    readings = [(code, 1.2 + code) for code in range(15)]
    assert pick_code(readings + [(15, 18.0)]) == 3
    with pytest.raises(TrimError, match="outside"):
        pick_code(readings + [(15, 18.000001)])


def test_equal_neighbours_are_refused():
    readings = [(code, 3.0 + 0.1 * code) for code in range(16)]
    readings[8] = (8, readings[7][1])
    with pytest.raises(TrimError, match="falls from code 7"):
        pick_code(readings)


def test_text_reading_is_refused():
    readings = [(code, 3.0 + 0.1 * code) for code in range(16)]
    readings[2] = (2, "3.2")
    with pytest.raises(TrimError, match="code 2: garbled"):
        pick_code(readings)


@pytest.mark.parametrize("ratio", [0, -8, float("nan")])
def test_bad_ratio_is_refused(ratio):
    with pytest.raises(TrimError, match="ratio"):
        pick_code(read_log(CASES / "trim_middle.log"), ratio=ratio)


def run_trim(*arguments):
    return subprocess.run([sys.executable, "-m", "mudflat_pa.trim", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_the_code():
    result = run_trim(str(CASES / "trim_middle.log"))
    assert (result.returncode, result.stdout) == (0, "code = 7\n")
    result = run_trim(str(CASES / "trim_middle.log"), "--ratio", "9")
    assert (result.returncode, result.stdout) == (0, "code = 3\n")


def test_command_fails_on_a_bad_log():
    result = run_trim(str(CASES / "trim_decreasing.log"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "falls from code 9" in result.stderr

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
    # 36 mA / 1.68 = 21.43 mA, nearest is code 3 at 21.4673 mA
    assert pick_code(read_log(CASES / "trim_middle.log"), ratio=1.68) == 3


def test_half_step_bound_is_exact():
    # readings a (30 + code) keep code 0 in reach while 30 a - 24 <= a / 2 (a <= 24 / 29.5)
    # and code 15 while 24 - 45 a <= a / 2 (a >= 24 / 45.5)
    assert pick_code([(c, 0.8135 * (30 + c)) for c in range(16)]) == 0
    assert pick_code([(c, (24 / 45.5 + 1e-5) * (30 + c)) for c in range(16)]) == 15
    with pytest.raises(TrimError, match="can't be trimmed: the nearest reading, 24.40"):
        pick_code([(c, 0.8136 * (30 + c)) for c in range(16)])
    with pytest.raises(TrimError, match="can't be trimmed: the nearest reading, 23.73"):
        pick_code([(c, (24 / 45.5 - 1e-4) * (30 + c)) for c in range(16)])


@pytest.mark.parametrize("case, message", [
    ("trim_too_high.log", "nearest reading, 28.8 mA at code 0, is 4.8 mA from the 24 mA target"),
    ("trim_too_low.log", "nearest reading, 9.4737 mA at code 15, is 14.53 mA from the 24 mA target"),
])
def test_part_out_of_reach_is_rejected(case, message):
    with pytest.raises(TrimError, match=message):
        pick_code(read_log(CASES / case))


@pytest.mark.parametrize("case, message", [
    ("trim_half_steps.log", "from code 0 to 1 the readings step by 1.01667"),
    ("trim_two_bad_steps_low_worst.log", "from code 2 to 3"),
    ("trim_two_bad_steps_high_worst.log", "from code 11 to 12"),
])
def test_dac_steps_unlike_the_dac_are_rejected(case, message):
    with pytest.raises(TrimError, match=message):
        pick_code(read_log(CASES / case))


def test_step_tolerance_follows_the_switched_legs():
    from mudflat_pa.trim import step_tolerance
    # 7 to 8 switches 15 units, 8 to 9 one
    assert step_tolerance(7) == pytest.approx(4.5 * 0.0142 * 15 ** 0.5 / 37 + 0.0015)
    assert step_tolerance(8) == pytest.approx(4.5 * 0.0142 / 38 + 0.0015)
    assert step_tolerance(3) == pytest.approx(4.5 * 0.0142 * 7 ** 0.5 / 33 + 0.0015)


def test_step_just_inside_the_tolerance_passes():
    from mudflat_pa.trim import step_tolerance
    for sign in (1, -1):
        readings = [24 * (30 + code) / 38 for code in range(16)]
        factor = 1 + sign * 0.98 * step_tolerance(7)
        readings = [value * (factor if code >= 8 else 1) for code, value in enumerate(readings)]
        assert pick_code(list(enumerate(readings))) in (7, 8)
        factor = 1 + sign * 1.02 * step_tolerance(7)
        readings = [24 * (30 + code) / 38 * (factor if code >= 8 else 1) for code in range(16)]
        with pytest.raises(TrimError, match="from code 7 to 8"):
            pick_code(list(enumerate(readings)))


@pytest.mark.parametrize("case, message", [
    ("trim_missing_code.log", "no reading for code 9"),
    ("trim_repeated_code.log", "code 4 read twice"),
    ("trim_nan.log", "code 6: garbled"),
    ("trim_inf.log", "code 6: garbled"),
    ("trim_negative.log", "code 0: reading -19.5158 mA outside"),
    ("trim_zero.log", "code 0: reading 0.0 mA outside"),
    ("trim_over_range.log", "code 15: reading 98.5 mA outside"),
    ("trim_code_16.log", "code 16 outside"),
    ("trim_negative_code.log", "code -1 outside"),
    ("trim_decreasing.log", "falls from code 9"),
])
def test_refused_readings(case, message):
    with pytest.raises(TrimError, match=message):
        pick_code(read_log(CASES / case))


@pytest.mark.parametrize("case", ["trim_garbled.log", "trim_unparsed.log"])
def test_refused_lines(case):
    with pytest.raises(TrimError, match=":9: unparsed line: 6 23.41"):
        read_log(CASES / case)


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(TrimError, match="trim.log"):
        read_log(tmp_path / "trim.log")


def test_parser_skips_comments_and_blank_lines():
    assert parse_log("# header\n\n3 4.25  # note\n") == [(3, 4.25)]


def test_range_limit_is_four_times_the_target():
    readings = [(code, 96.0 * (30 + code) / 45) for code in range(16)]
    with pytest.raises(TrimError, match="can't be trimmed"):
        pick_code(readings)
    readings[15] = (15, 96.000001)
    with pytest.raises(TrimError, match="code 15: reading 96.000001 mA outside"):
        pick_code(readings)


def test_equal_neighbours_are_refused():
    readings = [(code, 0.63 * (30 + code)) for code in range(16)]
    readings[8] = (8, readings[7][1])
    with pytest.raises(TrimError, match="falls from code 7"):
        pick_code(readings)


def test_text_reading_is_refused():
    readings = [(code, 0.63 * (30 + code)) for code in range(16)]
    readings[2] = (2, "20.16")
    with pytest.raises(TrimError, match="code 2: garbled"):
        pick_code(readings)


@pytest.mark.parametrize("ratio", [0, -1.5, float("nan")])
def test_bad_ratio_is_refused(ratio):
    with pytest.raises(TrimError, match="ratio"):
        pick_code(read_log(CASES / "trim_middle.log"), ratio=ratio)


def run_trim(*arguments):
    return subprocess.run([sys.executable, "-m", "mudflat_pa.trim", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_the_code():
    result = run_trim(str(CASES / "trim_middle.log"))
    assert (result.returncode, result.stdout) == (0, "code = 7\n")
    result = run_trim(str(CASES / "trim_middle.log"), "--ratio", "1.68")
    assert (result.returncode, result.stdout) == (0, "code = 3\n")


def test_command_fails_on_a_part_out_of_reach():
    result = run_trim(str(CASES / "trim_too_low.log"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "can't be trimmed" in result.stderr


def test_command_fails_on_a_bad_log():
    result = run_trim(str(CASES / "trim_decreasing.log"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "falls from code 9" in result.stderr

"""Q and DC resistance of the lumped inductor model, from an ngspice run of tests/cases/ind_q10_q.cir."""
import re
from pathlib import Path

import pytest
from ngspice_deck import printed_columns, run_deck

ROOT = Path(__file__).resolve().parent.parent


def parse(log):
    values = {}
    for name in ("rdc_large", "rdc_small"):
        match = re.search(rf"^{name} = (\S+)", log, re.M)
        assert match, f"{name} missing from the ngspice log"
        values[name] = float(match.group(1))
    values.update(printed_columns(log))
    for name in ("q_large", "q_small", "l_large", "l_small"):
        assert name in values and len(values[name]) == 3, f"{name} missing from the ngspice log"
    return values


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = run_deck(tmp_path_factory, ROOT / "tests" / "cases" / "ind_q10_q.cir", "ind_q10",
                      beside=[ROOT / "passives" / "ind_q10.sp"])
    return parse((folder / "deck.log").read_text())


def test_q_is_ten_at_140_ghz(figures):
    assert figures["q_large"][140] == pytest.approx(10, rel=0.01)
    assert figures["q_small"][140] == pytest.approx(10, rel=0.01)


def test_inductance_at_140_ghz(figures):
    assert figures["l_large"][140] == pytest.approx(338e-12, rel=0.01)
    assert figures["l_small"][140] == pytest.approx(2e-12, rel=0.01)


def test_q_stays_near_ten_over_the_band(figures):
    for frequency in (70, 210):
        assert 9 < figures["q_large"][frequency] < 13


def test_dc_resistance_is_a_spirals(figures):
    # the old series loss resistor gave 29.7 ohm for 338 pH
    assert 1 < figures["rdc_large"] < 5
    assert 0 < figures["rdc_small"] < 0.1


def test_garbled_log_fails():
    with pytest.raises(AssertionError):
        parse("rdc_large = 2.7\nno analysis here\n")

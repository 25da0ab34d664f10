"""Halves of the centre-tapped inductor in each drive mode, ngspice (tests/cases/ind_ct_q10_modes.cir) against the tuner."""
import sys
from pathlib import Path

import numpy as np
import pytest
from ngspice_deck import printed_columns, run_deck

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import tune_chain as tune  # noqa: E402

NAMES = ("r_differential", "x_differential", "r_common", "x_common")


def parse(log):
    values = printed_columns(log)
    for name in NAMES:
        assert name in values and sorted(values[name]) == [70, 140, 210], f"{name} missing from the ngspice log"
    return values


@pytest.fixture(scope="module")
def halves(tmp_path_factory):
    folder = run_deck(tmp_path_factory, ROOT / "tests" / "cases" / "ind_ct_q10_modes.cir", "ind_ct_q10",
                      beside=[ROOT / "passives" / "ind_ct_q10.sp"])
    return parse((folder / "deck.log").read_text())


@pytest.mark.parametrize("mode", ["differential", "common"])
def test_tuner_matches_ngspice(halves, mode):
    for ghz in (70, 140, 210):
        z = tune.centre_tapped(156e-12, 0.6, np.array([ghz * 1e9]), mode)[0]
        assert z.real == pytest.approx(halves[f"r_{mode}"][ghz], rel=1e-4)
        assert z.imag == pytest.approx(halves[f"x_{mode}"][ghz], rel=1e-4)


def test_halves_aid_in_differential_drive_only(halves):
    # 156 pH at Q = 10 in differential drive; common mode keeps the loss and about a third of it
    assert halves["x_differential"][140] == pytest.approx(2 * np.pi * 140e9 * 156e-12, rel=1e-3)
    assert halves["r_differential"][140] == pytest.approx(halves["x_differential"][140] / 10, rel=1e-3)
    assert halves["x_common"][140] == pytest.approx(43.66, rel=1e-3)
    assert halves["r_common"][140] == pytest.approx(halves["r_differential"][140], rel=1e-6)


def test_garbled_log_fails():
    with pytest.raises(AssertionError):
        parse("Index   frequency       r_common\n0\t7.0e+10\t6.2\n")

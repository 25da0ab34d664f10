import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from results_table import read_values, spec_rows, table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_ranges_by_corner_in_either_order():
    values, sources = read_values(CASES / "values_small.csv")
    text = table(values, sources, spec_rows("signoff/mudflat_pa.toml"))
    assert "| s21 | >= 17 | 26.5 | 15.25 |  |  |  | extracted |" in text
    assert "| k_min | >= 1 | 69.1 to 193.5 |  |  | 5.2 to 11.8 |  | extracted |" in text


def test_limits_come_from_the_locked_rows():
    rows = spec_rows("signoff/mudflat_pa.toml")
    assert rows["delta_max"]["max"] == 1.0
    assert rows["gain_typical_tran"]["min"] == 17


@pytest.mark.parametrize("name", ["values_garbled.csv", "absent.csv"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises((ValueError, OSError)):
        read_values(CASES / name)


def test_source_of_the_models_own_rows():
    values, sources = read_values(CASES / "values_model.csv")
    text = table(values, sources, spec_rows("signoff/mudflat_pa.toml"))
    assert "| psat | >= 9 (stretch) | 11.5 |  |  |  |  | model |" in text
    assert "| pae_op1db | >= 4 (stretch) | 3.5 |  |  |  |  | model |" in text
    # the model against transistor runs, and a transistor row, keep the values file's netlist
    assert "| model_gain_error | <= 0.5 | 0.0002 |  |  |  |  | schematic |" in text
    assert "| s21 | >= 17 | 26.5 |  |  |  |  | schematic |" in text

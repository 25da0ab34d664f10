import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from junction import figures  # noqa: E402


def test_figures_of_the_corner_line():
    output = ("junction ff_hot vdd=2.7: stage3_cb_idle_rise_k=31.5, stage3_cb_drift_k=-0.012, supply_idle_ma=1.2e2\n"
              "junction ss_hot vdd=2.7: stage3_cb_idle_rise_k=29.0\n")
    assert figures(output, "ff_hot") == {"stage3_cb_idle_rise_k": 31.5, "stage3_cb_drift_k": -0.012,
                                         "supply_idle_ma": 120.0}
    assert figures(output, "ss_hot") == {"stage3_cb_idle_rise_k": 29.0}


@pytest.mark.parametrize("output", ["", "junction ff_hot vdd=2.7: the run failed", "power ff_hot: a=1"])
def test_missing_or_garbled_output_fails(output):
    with pytest.raises(SystemExit):
        figures(output, "ff_hot")

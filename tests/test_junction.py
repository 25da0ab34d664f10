import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from junction import figures  # noqa: E402


def test_figures_of_the_run_log():
    log = ("stage3_cb_idle_rise_k = 27.335\n"
           "stage3_cb_before =  2.17e+01 from=  2.75e-08 to=  2.95e-08\n"
           "stage3_cb_drift_k = -0.10057\n"
           "supply_idle_ma = 1.03163e2\n")
    assert figures(log, "ss_hot") == {"stage3_cb_idle_rise_k": 27.335, "stage3_cb_drift_k": -0.10057,
                                      "supply_idle_ma": 103.163}


@pytest.mark.parametrize("log", ["", "Error: no such vector\n", "stage3_cb_idle_rise_k = nan\n"])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(SystemExit):
        figures(log, "ff_hot")

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sweeps"))
from tracking import figures, summary  # noqa: E402

LOG = ("iq_ma = 36.0\nirep_ma = 24.0\nirep_ratio = 0.666667\nratio_drift = 0\n"
       "bias3_v = 0.99\nib3_node_v = 1.8151\n")


def sample(ratio, node=1.8):
    return {"irep_ratio": ratio, "ib3_node_v": node}


def test_figures_of_a_run_log():
    assert figures(LOG) == {"iq_ma": 36.0, "irep_ma": 24.0, "irep_ratio": 0.666667, "ratio_drift": 0.0,
                            "ib3_node_v": 1.8151}


def test_summary_of_known_ratios():
    # 0.66 and 0.68: mean 0.67, sample sigma 0.01414, 2.11 % of the mean
    mean, sigma, node = summary([sample(0.66, 1.9), sample(0.68, 2.0)])
    assert mean == pytest.approx(0.67)
    assert sigma == pytest.approx(2.1108, abs=1e-3)
    assert node == 2.0


@pytest.mark.parametrize("nodes", [(1.9, 2.0), (2.0, 1.9)])
def test_highest_node_in_either_order(nodes):
    assert summary([sample(0.66, nodes[0]), sample(0.68, nodes[1])])[2] == 2.0


@pytest.mark.parametrize("log", ["", LOG.replace("irep_ratio = 0.666667", "irep_ratio = nan"),
                                 LOG.replace("irep_ratio = 0.666667", "irep_ratio = 0.5"),
                                 LOG.replace("ratio_drift = 0", "ratio_drift = 0.01"),
                                 LOG + "iq_ma = 35.0\n", LOG.replace("iq_ma = 36.0", "iq_ma = -36.0")])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(ValueError):
        figures(log)


def test_one_sample_has_no_sigma():
    with pytest.raises(ValueError):
        summary([sample(0.66)])

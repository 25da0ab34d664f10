import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from ngspice_deck import run_deck

from mudflat_pa.power import power_figures
from mudflat_pa.readers import MeasurementError, read_raw

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "power_vectors.cir"


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return run_deck(tmp_path_factory, DECK, "power")


def test_vectors_by_name(run):
    vectors = read_raw(run / "power.raw")
    assert sorted(vectors) == ["env", "ivcc", "time", "tj1", "tj2", "vout", "vsup"]
    assert np.all(np.diff(vectors["time"]) > 0)
    assert vectors["time"][-1] == pytest.approx(57.9e-9)
    assert np.allclose(vectors["vsup"], 2.5)
    assert vectors["env"][-1] == pytest.approx(0.632456)
    assert vectors["ivcc"][-1] == pytest.approx(0.1 + 0.05 * 0.632456)
    assert np.allclose(vectors["tj2"], 30)


def test_truncated_file_is_refused(run, tmp_path):
    data = (run / "power.raw").read_bytes()
    (tmp_path / "power.raw").write_bytes(data[:-100])
    with pytest.raises(MeasurementError, match="truncated"):
        read_raw(tmp_path / "power.raw")


def test_file_cut_in_the_header_is_refused(run, tmp_path):
    data = (run / "power.raw").read_bytes()
    (tmp_path / "power.raw").write_bytes(data[:data.find(b"Binary:")])
    with pytest.raises(MeasurementError, match="Binary"):
        read_raw(tmp_path / "power.raw")


def test_ascii_file_is_refused(run):
    with pytest.raises(MeasurementError, match="ASCII"):
        read_raw(run / "ascii.raw")


def test_complex_plot_is_refused(run):
    with pytest.raises(MeasurementError, match="complex"):
        read_raw(run / "ac.raw")


def test_missing_vector_is_refused(run):
    with pytest.raises(MeasurementError, match="missing vectors: vout"):
        power_figures(read_raw(run / "novout.raw"))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_raw(tmp_path / "power.raw")


def rapp_pout_dbm(pin_dbm):
    # the deck's Rapp curve, p = 2, 20 dB gain, 12 dBm saturation
    linear = 1e-3 * 10 ** ((pin_dbm + 20) / 10)
    return 10 * np.log10(linear / (1 + (linear / (1e-3 * 10 ** 1.2)) ** 2) ** 0.5 / 1e-3)


def test_power_post_through_ngspice(run):
    result = subprocess.run([sys.executable, "-m", "mudflat_pa.post", "power"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(run), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}

    pins = np.arange(-36, 1, 3)
    for number, pin in enumerate(pins, start=1):
        assert figures[f"level_{number}_pin_dbm"] == pytest.approx(pin, abs=1e-4)
        assert figures[f"level_{number}_pout_dbm"] == pytest.approx(rapp_pout_dbm(pin), abs=0.01)
    assert f"level_{len(pins) + 1}_pin_dbm" not in figures

    # the 1-dB point is interpolated between levels 3 dB apart, so it sits within 0.15 dB
    assert figures["gain_ss_db"] == pytest.approx(20, abs=0.01)
    assert figures["op1db_dbm"] == pytest.approx(10 * np.log10(10 ** 1.2 * 10 ** -0.1 * (10 ** 0.2 - 1) ** 0.5),
                                                 abs=0.15)
    assert figures["psat_dbm"] == pytest.approx(rapp_pout_dbm(0), abs=0.01)
    assert 0 < figures["gain_change_5dbm_db"] < 0.2

"""Known answers for the two-port algebra of scripts/tune_chain.py."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import tune_chain as tune  # noqa: E402

F = np.array([70e9, 140e9, 210e9])
W = 2 * np.pi * F


def ideal_line(z0, electrical_deg):
    theta = np.deg2rad(electrical_deg) * F / 140e9
    abcd = np.zeros((len(F), 2, 2), dtype=complex)
    abcd[:, 0, 0] = np.cos(theta)
    abcd[:, 0, 1] = 1j * z0 * np.sin(theta)
    abcd[:, 1, 0] = 1j * np.sin(theta) / z0
    abcd[:, 1, 1] = np.cos(theta)
    return abcd


def test_series_inductor():
    z = 1j * W * 100e-12
    s = tune.s_from_abcd(tune.series(z), 50, 50)
    assert np.allclose(s[:, 1, 0], 2 / (2 + z / 50))
    assert np.allclose(s[:, 0, 0], (z / 50) / (2 + z / 50))
    assert np.allclose(s[:, 0, 1], s[:, 1, 0])


def test_split_inductor_cascades_to_the_whole():
    whole = tune.series(1j * W * 100e-12)
    halves = tune.cascade(tune.series(1j * W * 30e-12), tune.series(1j * W * 70e-12))
    assert np.allclose(whole, halves)


def test_matched_quarter_wave_lines():
    quarter = ideal_line(50, 90)
    s = tune.s_from_abcd(tune.cascade(quarter, quarter), 50, 50)
    assert np.allclose(abs(s[:, 0, 0]), 0, atol=1e-12)
    assert s[1, 1, 0] == pytest.approx(-1)
    assert s[0, 1, 0] == pytest.approx(-1j)


def test_quarter_wave_transformer_between_unequal_ports():
    # a 70.7 ohm quarter wave matches 50 to 100 ohm at 140 GHz, and only there
    s = tune.s_from_abcd(ideal_line(np.sqrt(5000), 90), 50, 100)
    assert abs(s[1, 0, 0]) < 1e-12
    assert abs(s[1, 1, 0]) == pytest.approx(1)
    assert abs(s[0, 0, 0]) > 0.1
    reverse = tune.s_from_abcd(ideal_line(np.sqrt(5000), 90), 100, 50)
    assert abs(reverse[1, 0, 0]) < 1e-12


def test_s_and_abcd_round_trip_with_unequal_ports():
    abcd = tune.cascade(tune.series(20 + 1j * W * 50e-12), tune.shunt(1 / (5 - 1j / (W * 80e-15))))
    back = tune.abcd_from_s(tune.s_from_abcd(abcd, 50, 100), 50, 100)
    assert np.allclose(back, abcd)


def test_differential_doubles_a_series_arm():
    half = tune.series(np.full(len(F), 30 + 10j))
    s = tune.s_from_abcd(tune.differential(half), 100, 100)
    assert np.allclose(s[:, 1, 0], 2 / (2 + (60 + 20j) / 100))


def test_terminated_tee_is_a_shunt_impedance():
    tee = np.broadcast_to(2 / 3 * np.ones((3, 3)) - np.eye(3), (len(F), 3, 3)).astype(complex)
    z = 20 + 1j * W * 40e-12
    gamma = (z - 50) / (z + 50)
    expected = tune.s_from_abcd(tune.shunt(1 / z), 50, 50)
    assert np.allclose(tune.terminate(tee, gamma), expected)


def test_inductor_model_has_q_of_ten_at_140_ghz():
    z = tune.inductor(338e-12, F)
    assert z[1].imag / z[1].real == pytest.approx(10)
    assert z[1].imag / W[1] == pytest.approx(338e-12)
    assert tune.inductor(338e-12, np.array([1.0]))[0].real == pytest.approx(338e-12 * 8e9, rel=1e-3)


def test_mim_side_inverts_the_capacitance():
    assert tune.mim_farad(tune.mim_side(500e-15)) == pytest.approx(500e-15)
    assert tune.mim_farad(30) == pytest.approx(1.35e-12 + 4.8e-15)


def test_band_edges_of_a_known_peak():
    frequency = np.linspace(1e9, 300e9, 300)
    gain = 20 - 3 * ((frequency - 140e9) / 20e9) ** 2
    low, high = tune.band(frequency, gain)
    assert low == pytest.approx(120e9, rel=2e-3)
    assert high == pytest.approx(160e9, rel=2e-3)
    skewed = 20 - 3 * ((frequency - 150e9) / 10e9) ** 2
    low, high = tune.band(frequency, skewed)
    assert low == pytest.approx(140e9, rel=2e-3) and high == pytest.approx(160e9, rel=2e-3)


def test_band_is_empty_when_the_peak_is_elsewhere():
    frequency = np.linspace(1e9, 300e9, 300)
    gain = 20 - 3 * ((frequency - 20e9) / 15e9) ** 2
    assert tune.band(frequency, gain) == (140e9, 140e9)


def test_worst_corner_sets_the_cost():
    good = {"s21": 20.0, "low": 110.0, "high": 170.0, "peak": 21.0, "k": 5.0}
    poor = dict(good, s21=15.0, peak=16.0)
    assert tune.shortfall(good) == 0
    assert tune.shortfall(poor) == pytest.approx(2.5)
    assert tune.shortfall(dict(good, high=150.0)) == pytest.approx(1.4)
    assert tune.shortfall(dict(good, peak=25.0)) == pytest.approx(4.0)
    assert tune.shortfall(dict(good, lf=19.0)) == pytest.approx(1.0)
    assert tune.shortfall(dict(good, lf=16.0)) == 0
    assert tune.worst([0.0, 2.5]) == pytest.approx(2.625)
    assert tune.worst([2.5, 0.0]) == pytest.approx(2.625)
    assert tune.worst([1.0, 2.5, 0.5]) == pytest.approx(2.5 + 0.2)
    with pytest.raises(ValueError):
        tune.worst([])


def test_stability_shortfall_reads_k_and_delta():
    stable = {"s21": 20.0, "k": 3.0, "kcm": 3.0, "deltacm": 0.9, "lf": 0.0}
    assert tune.stability_shortfall(stable) == 0
    assert tune.stability_shortfall(dict(stable, kcm=-0.5)) == pytest.approx(8.0)
    assert tune.stability_shortfall(dict(stable, deltacm=1.05)) == pytest.approx(2.0)


def test_garbled_voltages_fail(tmp_path):
    path = tmp_path / "run1.dat"
    path.write_text("1e9 0.1 0.2\n2e9 0.1 0.2\n")
    with pytest.raises(SystemExit):
        tune.read_voltages(path)
    with pytest.raises(SystemExit):
        tune.read_voltages(tmp_path / "missing.dat")


def test_recorded_attempt_reads_back(tmp_path):
    chain = tune.Chain(feed1=200e-12, block2=13.5, load3=700.0, boost3=3e-12)
    lines = [line for line in tune.table(chain, [], "check").splitlines() if line.startswith("  ")]
    path = tmp_path / "attempt.txt"
    path.write_text("# check\n" + "\n".join(lines) + "\n")
    back = tune.read_chain(path)
    assert back.feed1 == pytest.approx(200e-12)
    assert back.block2 == pytest.approx(13.5)
    assert back.load3 == pytest.approx(700.0)
    assert back.pad_line == pytest.approx(20e-6)
    path.write_text("# check\n" + "\n".join(lines[:-3]) + "\n")
    with pytest.raises(SystemExit):
        tune.read_chain(path)

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from mudflat_pa.readers import MeasurementError, read_wrdata
from mudflat_pa.sparams import (balun_two_port, band, cm_figures, ground_figures, mixed_mode_two_ports, read_network,
                                sp_figures, stability)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SWEEP = np.linspace(1e9, 300e9, 598)  # 140 GHz falls between points


def network(frequency, s):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)


def balun_three_port(s11, s12, s21, s22, gamma_common=1.0, count=len(SWEEP)):
    """Single-ended (in, P, N) S matrix of a known input-to-differential two-port.

    Written out from b_d = (b_P - b_N)/sqrt2 and b_c = (b_P + b_N)/sqrt2, with the common
    mode isolated and reflected by gamma_common.
    """
    s11, s12, s21, s22, gamma = (np.broadcast_to(np.asarray(x, dtype=complex), (count,))
                                 for x in (s11, s12, s21, s22, gamma_common))
    r = 1 / np.sqrt(2)
    s = np.zeros((count, 3, 3), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 0, 1], s[:, 0, 2] = r * s12, -r * s12
    s[:, 1, 0], s[:, 2, 0] = r * s21, -r * s21
    s[:, 1, 1] = s[:, 2, 2] = (s22 + gamma) / 2
    s[:, 1, 2] = s[:, 2, 1] = (gamma - s22) / 2
    return s


def swap_outputs(s):
    order = [0, 2, 1] if s.shape[1] == 3 else [0, 1, 3, 2]
    return s[:, order][:, :, order]


def write_wrdata(path, frequency, s):
    ports = s.shape[1]
    columns = []
    for j in range(ports):
        for i in range(ports):
            columns += [frequency, s[:, i, j].real, s[:, i, j].imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")


# wrdata reader

def test_reader_takes_ngspice_rows(tmp_path):
    path = tmp_path / "three.dat"
    path.write_text(
        " 1.00000000e+09 -2.73985969e-02 -9.24377366e-04  1.00000000e+09  5.47944060e-01 -7.92323456e-04"
        "  1.00000000e+09  4.79451052e-01 -6.93283024e-04 \n"
        " 1.50500000e+11 -5.63036460e-02 -1.32828419e-01  1.50500000e+11  5.23168303e-01 -1.13852931e-01"
        "  1.50500000e+11  4.57772266e-01 -9.96213143e-02 \n")
    frequency, values = read_wrdata(path, 3)
    assert frequency.tolist() == [1e9, 150.5e9]
    assert values[1, 0] == pytest.approx(-5.63036460e-02 - 1.32828419e-01j)
    assert values[1, 2] == pytest.approx(4.57772266e-01 - 9.96213143e-02j)


@pytest.mark.parametrize("text, message", [
    ("1e9 0.1 0.2 1e9 0.3\n2e9 0.1 0.2 2e9 0.3 0.4\n", "columns"),
    ("1e9 0.1 0.2 1e9 0.3 0.4\n2e9 0.1 x 2e9 0.3 0.4\n", "unparsed"),
    ("1e9 0.1 0.2 1e9 0.3 0.4\n2e9 nan 0.2 2e9 0.3 0.4\n", "NaN"),
    ("1e9 0.1 0.2 1e9 0.3 0.4\n2e9 0.1 0.2 3e9 0.3 0.4\n", "scale columns"),
    ("1e9 0.1 0.2 1e9 0.3 0.4\n2e9 0.1 0.2 2e9 0.3 0.4\n1e9 0.1 0.2 1e9 0.3 0.4\n", "increasing"),
    ("1e9 0.1 0.2 1e9 0.3 0.4\n", "fewer than two"),
])
def test_reader_refuses_bad_files(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path, 2)


def test_reader_refuses_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_wrdata(tmp_path / "sp.dat", 9)


def test_network_keeps_ngspice_index_order(tmp_path):
    s = np.zeros((len(SWEEP), 3, 3), dtype=complex)
    s[:, 1, 0] = 0.5   # S_2_1, from port 1 to port 2
    s[:, 0, 1] = 0.01j
    write_wrdata(tmp_path / "sp.dat", SWEEP, s)
    read = read_network(tmp_path / "sp.dat", 3)
    assert read.s[0, 1, 0] == pytest.approx(0.5)
    assert read.s[0, 0, 1] == pytest.approx(0.01j)


# balun two-port

def test_ideal_balun_gives_unit_differential_s21():
    two_port = balun_two_port(network(SWEEP, balun_three_port(0, 1, 1, 0)))
    assert np.allclose(two_port.s[:, 1, 0], 1)
    assert np.allclose(two_port.s[:, 0, 1], 1)
    assert np.allclose(two_port.s[:, 0, 0], 0)
    assert np.allclose(two_port.s[:, 1, 1], 0)
    assert np.allclose(two_port.z0[0], [50, 100])


def test_swapped_outputs_flip_the_sign_only():
    s = balun_three_port(0.2, 0.05j, 3 - 4j, 0.1)
    straight = balun_two_port(network(SWEEP, s)).s[:, 1, 0]
    swapped = balun_two_port(network(SWEEP, swap_outputs(s))).s[:, 1, 0]
    assert np.allclose(straight, 3 - 4j)
    assert np.allclose(swapped, -(3 - 4j))


def test_one_sided_output_is_3db_below():
    s = np.zeros((len(SWEEP), 3, 3), dtype=complex)
    s[:, 1, 0] = 2.0
    two_port = balun_two_port(network(SWEEP, s))
    assert np.allclose(two_port.s[:, 1, 0], 2 / np.sqrt(2))


# stability

def test_k_and_delta_known_answer():
    # K = (1 - 0.25 - 0.09 + 0.05^2) / (2 x 0.1 x 2) = 1.65625, Delta = 0.15 - 0.2
    two_port = balun_two_port(network(SWEEP, balun_three_port(0.5, 0.1, 2, 0.3)))
    assert stability(two_port) == pytest.approx((1.65625, 0.05), rel=1e-9)


@pytest.mark.parametrize("index", [1, -2])
def test_worst_point_is_found_at_either_end(index):
    # at S12 = 0.2, K = (0.66 + 0.25^2) / 0.8 = 0.903125 and |Delta| = 0.25
    s12 = np.full(len(SWEEP), 0.1)
    s12[index] = 0.2
    two_port = balun_two_port(network(SWEEP, balun_three_port(0.5, s12, 2, 0.3)))
    assert stability(two_port) == pytest.approx((0.903125, 0.25), rel=1e-9)


def test_points_outside_the_band_are_ignored():
    frequency = np.concatenate(([0.5e9], SWEEP))
    s12 = np.full(len(frequency), 0.1)
    s12[0] = 0.2
    two_port = balun_two_port(network(frequency, balun_three_port(0.5, s12, 2, 0.3, count=len(frequency))))
    assert stability(two_port) == pytest.approx((1.65625, 0.05), rel=1e-9)


def test_short_sweep_is_refused():
    frequency = np.linspace(1e9, 250e9, 300)
    two_port = balun_two_port(network(frequency, balun_three_port(0.5, 0.1, 2, 0.3, count=300)))
    with pytest.raises(MeasurementError, match="does not cover"):
        stability(two_port)


# bandwidth

def piecewise_db(points_ghz, values_db, frequency=SWEEP):
    return np.interp(frequency / 1e9, points_ghz, values_db)


def test_band_edges_are_not_swapped():
    gain_db = piecewise_db([1, 110, 138, 142, 180, 300], [-30, 14, 20, 20, 14, -30])
    width, low, high = band(SWEEP, gain_db)
    assert low == pytest.approx(124e9, abs=1e6)
    assert high == pytest.approx(161e9, abs=1e6)
    assert width == pytest.approx(37e9, abs=2e6)


@pytest.mark.parametrize("points, values, low, high", [
    # dip at 132 GHz below 140: the band starts above the dip
    ([1, 100, 120, 128, 132, 136, 150, 170, 190, 300], [-20, 10, 20, 20, 15, 20, 20, 20, 10, -20], 133.6, 176),
    # the same mirrored about 140 GHz
    ([1, 90, 110, 130, 144, 148, 152, 160, 180, 300], [-20, 10, 20, 20, 20, 15, 20, 20, 10, -20], 104, 146.4),
])
def test_double_peak_keeps_the_band_around_140(points, values, low, high):
    width, found_low, found_high = band(SWEEP, piecewise_db(points, values))
    assert found_low == pytest.approx(low * 1e9, abs=1e6)
    assert found_high == pytest.approx(high * 1e9, abs=1e6)
    assert width == pytest.approx((high - low) * 1e9, abs=2e6)


def test_dip_at_140_gives_no_band():
    gain_db = piecewise_db([1, 100, 120, 140, 160, 180, 300], [-20, 10, 20, 12, 20, 10, -20])
    assert band(SWEEP, gain_db) == (0.0, 140e9, 140e9)


def test_edge_beyond_the_sweep_is_refused():
    gain_db = piecewise_db([1, 140, 180, 300], [20, 20, 10, -20])
    with pytest.raises(MeasurementError, match="lower edge"):
        band(SWEEP, gain_db)


def test_sp_figures_from_a_known_response():
    # S21 linear in dB across 140 GHz, so the interpolated value is exact
    s21_db = piecewise_db([1, 100, 128, 132, 150, 180, 300], [-20, 10, 21, 21, 19, 10, -20])
    s11_db = piecewise_db([1, 130, 150, 300], [-1, -12, -16, -1])
    s21 = 10 ** (s21_db / 20) * np.exp(-1j * SWEEP / 50e9)
    s11 = 10 ** (s11_db / 20)
    figures = sp_figures(network(SWEEP, balun_three_port(s11, 1e-3, s21, 0.1)))
    assert figures["s21_db"] == pytest.approx(21 - 2 * 8 / 18, abs=1e-9)
    assert figures["s11_db"] == pytest.approx(-14, abs=1e-9)
    # peak 21 dB from 128 to 132 GHz, edges where the response crosses 18 dB
    assert figures["f3db_low_ghz"] == pytest.approx(100 + 8 / 11 * 28, abs=1e-3)
    assert figures["f3db_high_ghz"] == pytest.approx(150 + 1 / 9 * 30, abs=1e-3)
    assert figures["bw3db_ghz"] == pytest.approx(figures["f3db_high_ghz"] - figures["f3db_low_ghz"])


# common-mode four-port

def four_port(dd, cc):
    """Single-ended (in+, in-, out+, out-) S matrix of known differential and common-mode two-ports."""
    count = len(SWEEP)
    s = np.zeros((count, 4, 4), dtype=complex)
    for row in range(2):
        for column in range(2):
            d = np.broadcast_to(np.asarray(dd[row][column], dtype=complex), (count,))
            c = np.broadcast_to(np.asarray(cc[row][column], dtype=complex), (count,))
            s[:, 2 * row, 2 * column] = s[:, 2 * row + 1, 2 * column + 1] = (d + c) / 2
            s[:, 2 * row, 2 * column + 1] = s[:, 2 * row + 1, 2 * column] = (c - d) / 2
    return s


DIFFERENTIAL = [[0.5, 0.1], [2, 0.3]]      # K = 1.65625, |Delta| = 0.05
COMMON = [[0.2, 0.05], [1.5, 0.6]]         # K = (1 - 0.04 - 0.36 + 0.045^2) / 0.15, |Delta| = 0.045


def test_mixed_mode_pairs_are_in_order():
    differential, common = mixed_mode_two_ports(network(SWEEP, four_port(DIFFERENTIAL, COMMON)))
    assert np.allclose(differential.s[0], DIFFERENTIAL)
    assert np.allclose(common.s[0], COMMON)
    assert np.allclose(differential.z0[0], 100)
    assert np.allclose(common.z0[0], 25)


def test_swapped_cm_outputs_flip_differential_s21_only():
    differential, common = mixed_mode_two_ports(network(SWEEP, swap_outputs(four_port(DIFFERENTIAL, COMMON))))
    assert np.allclose(differential.s[0], [[0.5, -0.1], [-2, 0.3]])
    assert np.allclose(common.s[0], COMMON)


@pytest.mark.parametrize("first, second", [(DIFFERENTIAL, COMMON), (COMMON, DIFFERENTIAL)])
def test_cm_figures_keep_the_modes_apart(first, second):
    k_common = (1 - 0.04 - 0.36 + 0.045 ** 2) / 0.15
    expected = {DIFFERENTIAL[1][0]: (1.65625, 0.05), COMMON[1][0]: (k_common, 0.045)}
    figures = cm_figures(network(SWEEP, four_port(first, second)))
    assert (figures["kdd_min"], figures["deltadd_max"]) == pytest.approx(expected[first[1][0]], rel=1e-9)
    assert (figures["kcm_min"], figures["deltacm_max"]) == pytest.approx(expected[second[1][0]], rel=1e-9)


def test_cm_gain_reads_the_common_mode_s21():
    # common-mode S21 falls from 4 at 10 GHz to 0.5 at 290 GHz, linear in frequency, and the
    # differential S21 is larger everywhere, so a swapped mode reads high
    common_s21 = 4 - 3.5 * (SWEEP - 10e9) / 280e9
    common = [[0.2, 0.05], [common_s21, 0.6]]
    differential = [[0.5, 0.1], [20, 0.3]]
    figures = cm_figures(network(SWEEP, four_port(differential, common)))
    for at in (30e9, 60e9, 140e9):
        expected = 20 * np.log10(4 - 3.5 * (at - 10e9) / 280e9)
        assert figures[f"cm_gain_{at / 1e9:g}ghz_db"] == pytest.approx(expected, abs=0.02)
    assert figures["cm_gain_max_db"] == pytest.approx(20 * np.log10(4 - 3.5 * (SWEEP[0] - 10e9) / 280e9), abs=1e-9)
    assert figures["cm_gain_max_ghz"] == pytest.approx(SWEEP[0] / 1e9)


def test_cm_gain_peak_in_either_half():
    for peak_hz in (40e9, 250e9):
        common_s21 = 0.5 + np.exp(-((SWEEP - peak_hz) / 20e9) ** 2)
        figures = cm_figures(network(SWEEP, four_port(DIFFERENTIAL, [[0.2, 0.05], [common_s21, 0.6]])))
        assert abs(figures["cm_gain_max_ghz"] - peak_hz / 1e9) <= (SWEEP[1] - SWEEP[0]) / 1e9
        assert figures["cm_gain_max_db"] == pytest.approx(20 * np.log10(1.5), abs=0.01)


# ground pin

def test_ground_shift_reads_both_sweeps():
    # S21 of 10 tied; lifted, 12 below 100 GHz and 9 above, so 140 GHz moves by -1
    tied = network(SWEEP, balun_three_port(0.1, 0.01, 10.0, 0.2))
    lifted_s21 = np.where(SWEEP < 100e9, 12.0, 9.0)
    lifted = network(SWEEP, balun_three_port(0.1, 0.01, lifted_s21, 0.2))
    figures = ground_figures(tied, lifted)
    assert figures["s21_tied_db"] == pytest.approx(20.0, abs=1e-9)
    assert figures["s21_shift_db"] == pytest.approx(20 * np.log10(0.9), abs=1e-9)
    assert figures["s21_shift_max_db"] == pytest.approx(20 * np.log10(1.2), abs=1e-9)
    # in the other order the signed shift turns and the largest one stays
    figures = ground_figures(lifted, tied)
    assert figures["s21_shift_db"] == pytest.approx(-20 * np.log10(0.9), abs=1e-9)
    assert figures["s21_shift_max_db"] == pytest.approx(20 * np.log10(1.2), abs=1e-9)


def test_ground_shift_of_a_tied_pin_is_zero():
    tied = network(SWEEP, balun_three_port(0.1, 0.01, 10.0, 0.2))
    assert ground_figures(tied, tied)["s21_shift_max_db"] == 0


def test_ground_sweeps_on_other_frequencies_fail():
    tied = network(SWEEP, balun_three_port(0.1, 0.01, 10.0, 0.2))
    other = np.linspace(1e9, 300e9, 599)
    lifted = network(other, balun_three_port(0.1, 0.01, 10.0, 0.2, count=len(other)))
    with pytest.raises(MeasurementError, match="different frequencies"):
        ground_figures(tied, lifted)


def test_cm_reader_refuses_a_three_port(tmp_path):
    write_wrdata(tmp_path / "cm.dat", SWEEP, balun_three_port(0, 1, 1, 0))
    with pytest.raises(MeasurementError, match="columns"):
        read_network(tmp_path / "cm.dat", 4)


# through ngspice

def run_sp_deck(folder, swap):
    deck = (CASES / "sp_series_rlc.cir").read_text()
    if swap:
        deck = deck.replace("C1 b outp", "C1 b outn")
    (folder / "deck.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, check=True, capture_output=True, timeout=120)
    result = subprocess.run([sys.executable, "-m", "mudflat_pa.post", "sp"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("swap", [False, True])
def test_series_rlc_through_ngspice(tmp_path, swap):
    # R = 10 ohm between two 50 ohm ports, resonant at 140 GHz, L set for a 40 GHz half-power band.
    # The band is held to 3.0 dB, not 3.01 dB, so it is 40 x sqrt(10^0.3 - 1) GHz wide.
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    figures = run_sp_deck(tmp_path, swap)
    width = 40 * np.sqrt(10 ** 0.3 - 1)
    low = -width / 2 + np.sqrt(width ** 2 / 4 + 140 ** 2)
    assert figures["s21_db"] == pytest.approx(20 * np.log10(100 / 110 / np.sqrt(2)), abs=1e-3)
    assert figures["s11_db"] == pytest.approx(20 * np.log10(10 / 110), abs=1e-3)
    assert figures["bw3db_ghz"] == pytest.approx(width, abs=0.01)
    assert figures["f3db_low_ghz"] == pytest.approx(low, abs=0.01)
    assert figures["f3db_high_ghz"] == pytest.approx(low + width, abs=0.01)
    assert figures["k_min"] >= 1 - 1e-5
    assert figures["delta_max"] <= 1

    sign = -1 if swap else 1
    s21 = balun_two_port(read_network(tmp_path / "sp.dat", 3)).s[:, 1, 0]
    at_140 = np.argmin(np.abs(SWEEP_NGSPICE - 140e9))
    assert s21[at_140] == pytest.approx(sign * 100 / 110 / np.sqrt(2), abs=1e-6)


SWEEP_NGSPICE = np.linspace(1e9, 300e9, 2991)

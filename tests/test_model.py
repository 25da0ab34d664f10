import json

import numpy as np
import pytest
import skrf

from mudflat_pa import model
from mudflat_pa.model import ModelError

FREQUENCY = np.linspace(100e9, 180e9, 17)


def amplifier_two_port(gain_db, z_in, z_out, s11=0.2, s22=-0.1, s12=0.01):
    """A made-up unilateral-ish amplifier two-port, the same at every frequency."""
    s = np.zeros((FREQUENCY.size, 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 1] = s22
    s[:, 0, 1] = s12
    s[:, 1, 0] = 10 ** (gain_db / 20) * np.exp(-1j * 2 * np.pi * FREQUENCY * 5e-12)
    return s


def stage(name, gain_db, rapp=(10.0, 0.8, 2.0), saleh=(0.3, 0.5), z0=(100.0, 100.0), **keywords):
    return model.Block.from_s(name, FREQUENCY, amplifier_two_port(gain_db, *z0), z0, rapp=rapp, saleh=saleh,
                              **keywords)


# curves

def test_rapp_recovered_from_its_own_curve():
    v_in = np.geomspace(1e-3, 0.5, 40)
    v_out = model.rapp(v_in, 7.0, 0.9, 1.6)
    gain, v_sat, smoothness = model.fit_rapp(v_in, v_out)
    assert gain == pytest.approx(7.0, rel=1e-3)
    assert v_sat == pytest.approx(0.9, rel=1e-3)
    assert smoothness == pytest.approx(1.6, rel=1e-2)


def test_rapp_fit_follows_a_doubled_gain():
    v_in = np.geomspace(1e-3, 0.5, 40)
    gain, _, _ = model.fit_rapp(v_in, 2 * model.rapp(v_in, 7.0, 0.9, 1.6))
    assert gain == pytest.approx(14.0, rel=1e-3)


def test_saleh_recovered_and_its_sign_kept():
    v_in = np.linspace(0.01, 0.6, 30)
    phase = model.saleh_phase(v_in, 0.8, 2.5)
    assert model.fit_saleh(v_in, phase) == pytest.approx((0.8, 2.5), rel=1e-3)
    alpha, beta = model.fit_saleh(v_in, -phase)
    assert alpha == pytest.approx(-0.8, rel=1e-3)
    assert beta == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("v_in, v_out", [
    ([0.1, 0.2, float("nan"), 0.4], [1, 2, 3, 4]),
    ([0.1, 0.2, 0.3], [1, 2]),
    ([], []),
    ("garbled", [1, 2, 3, 4]),
    ([0.4, 0.3, 0.2, 0.1], [4, 3, 2, 1]),
])
def test_rapp_fit_refuses_bad_data(v_in, v_out):
    with pytest.raises(ModelError):
        model.fit_rapp(v_in, v_out)


def test_rapp_fit_refuses_a_curve_that_does_not_compress():
    v_in = np.geomspace(1e-3, 1e-2, 10)
    with pytest.raises(ModelError, match="compresses"):
        model.fit_rapp(v_in, 5 * v_in)


def test_gain_offsets_recovered():
    codes = [0, 8, 15, 8, 8]
    temps = [27, 27, 27, 7, 47]
    gains = [20 + 0.02 * (t - 27) + 0.15 * (c - 8) - 0.004 * (c - 8) ** 2 for c, t in zip(codes, temps)]
    slope, (c1, c2) = model.fit_gain_offsets(codes, temps, gains, temp0=27)
    assert slope == pytest.approx(0.02, abs=1e-9)
    assert c1 == pytest.approx(0.15, abs=1e-9)
    assert c2 == pytest.approx(-0.004, abs=1e-9)


def test_gain_offsets_need_enough_points():
    with pytest.raises(ModelError):
        model.fit_gain_offsets([0, 8], [27, 47], [1, 2], temp0=27)
    with pytest.raises(ModelError):
        model.fit_gain_offsets([0, 8, 15], [27, 27, 27], [1, 2, 3], temp0=27)


# two-ports

def test_abcd_of_a_series_resistor_between_unequal_ports():
    network = skrf.Network(frequency=skrf.Frequency.from_f([1e9], unit="Hz"),
                           s=np.zeros((1, 2, 2)), z0=[50, 100])
    series = 30.0
    z_in, z_out = 50.0, 100.0
    denominator = z_in + series + z_out
    s = np.array([[[(series + z_out - z_in) / denominator, 2 * np.sqrt(z_in * z_out) / denominator],
                   [2 * np.sqrt(z_in * z_out) / denominator, (series + z_in - z_out) / denominator]]])
    network.s = s
    abcd = model.s_to_abcd(s, z_in, z_out)
    assert abcd[0] == pytest.approx(np.array([[1, series], [0, 1]]), abs=1e-12)
    assert model.abcd_to_s(abcd, z_in, z_out) == pytest.approx(s, abs=1e-12)


def test_cascade_matches_scikit_rf():
    first = amplifier_two_port(10, 50, 100, s11=0.3 + 0.1j, s22=-0.2j)
    second = amplifier_two_port(6, 100, 100, s11=-0.25, s22=0.15 + 0.2j, s12=0.05)
    frequency = skrf.Frequency.from_f(FREQUENCY, unit="Hz")
    expected = (skrf.Network(frequency=frequency, s=first, z0=[50, 100])
                ** skrf.Network(frequency=frequency, s=second, z0=[100, 100]))
    amplifier = model.Amplifier([model.Block.from_s("one", FREQUENCY, first, (50, 100)),
                                 model.Block.from_s("two", FREQUENCY, second, (100, 100))])
    for index in (0, 8, 16):
        assert amplifier.transfer(FREQUENCY[index]) == pytest.approx(expected.s[index, 1, 0], rel=1e-9)


def test_gain_of_a_doubled_block_reads_six_db_more():
    single = model.Amplifier([stage("one", 10, z0=(50, 100)), stage("two", 8)])
    doubled = model.Amplifier([stage("one", 10 + 20 * np.log10(2), z0=(50, 100)), stage("two", 8)])
    assert doubled.gain_db() - single.gain_db() == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_interface_voltages_of_a_resistive_chain():
    # a 50 ohm series resistor into the 100 ohm load from a 50 ohm source: thirds and halves
    s = np.zeros((FREQUENCY.size, 2, 2), dtype=complex)
    block = model.Block("series", FREQUENCY, np.tile(np.array([[1, 50], [0, 1]], dtype=complex), (FREQUENCY.size, 1, 1)))
    amplifier = model.Amplifier([block])
    ratios = amplifier.interface_voltages(140e9)
    assert ratios == pytest.approx([150 / 200, 100 / 200], rel=1e-12)
    assert s.shape == (FREQUENCY.size, 2, 2)


def test_temperature_and_code_move_the_gain():
    block = stage("one", 10, z0=(50, 100), temp_c=27.0, gain_db_per_k=-0.03, gain_code_db=(0.2, 0.0))
    amplifier = model.Amplifier([block])
    assert amplifier.gain_db(temp_c=47) - amplifier.gain_db(temp_c=27) == pytest.approx(-0.6, abs=1e-9)
    assert amplifier.gain_db(code=15) - amplifier.gain_db(code=8) == pytest.approx(1.4, abs=1e-9)
    assert amplifier.gain_db(code=0) - amplifier.gain_db(code=8) == pytest.approx(-1.6, abs=1e-9)


def test_outside_the_fitted_band_fails():
    with pytest.raises(ModelError, match="outside"):
        model.Amplifier([stage("one", 10, z0=(50, 100))]).gain_db(200e9)


# large signal

def test_op1db_of_one_rapp_block():
    gain, v_sat, smoothness = 10.0, 0.8, 2.0
    s = np.zeros((FREQUENCY.size, 2, 2), dtype=complex)
    s[:, 1, 0] = 1.0
    block = model.Block("one", FREQUENCY, model.s_to_abcd(s, 50, 100), rapp=(gain, v_sat, smoothness),
                        z0=(50, 100))
    amplifier = model.Amplifier([block])
    # the 1-dB point of the normalised Rapp curve, at the block's input
    x = (10 ** (2 * smoothness / 20) - 1) ** (1 / (2 * smoothness))
    v_in = x * v_sat / gain
    ratio_in, ratio_out = amplifier.interface_voltages(140e9)
    emf = v_in / abs(ratio_in)
    expected_pout = 10 * np.log10((abs(ratio_out) * emf * 10 ** (-1 / 20)) ** 2 / 200 / 1e-3)
    assert amplifier.op1db_dbm() == pytest.approx(expected_pout, abs=0.01)
    assert amplifier.psat_dbm() > amplifier.op1db_dbm()


def test_am_pm_sign_reaches_the_sweep():
    positive = model.Amplifier([stage("one", 10, z0=(50, 100), saleh=(0.3, 0.5))])
    negative = model.Amplifier([stage("one", 10, z0=(50, 100), saleh=(-0.3, 0.5))])
    levels = [-70, 0, 10]
    up = positive.sweep(140e9, levels)["phase_deg"]
    down = negative.sweep(140e9, levels)["phase_deg"]
    assert up[0] == pytest.approx(0, abs=1e-3)
    assert up[-1] > 1
    assert down == pytest.approx(-up, abs=1e-9)


def test_later_blocks_see_the_earlier_compression():
    amplifier = model.Amplifier([stage("one", 10, z0=(50, 100), saleh=None),
                                 stage("two", 6, saleh=None)])
    gains = amplifier.sweep(140e9, [-70, -20, 0, 10])["gain_db"]
    assert np.all(np.diff(gains) <= 1e-9)
    assert gains[0] == pytest.approx(amplifier.gain_db(), abs=1e-3)


def test_model_file_round_trip_and_garbled_file(tmp_path):
    amplifier = model.Amplifier([stage("one", 10, z0=(50, 100)), stage("two", 8)], temp_c=105, nf_db=9.5,
                                corner="ss_hot")
    path = tmp_path / "model.json"
    amplifier.save(path)
    again = model.Amplifier.load(path)
    assert again.gain_db() == pytest.approx(amplifier.gain_db(), abs=1e-9)
    assert again.op1db_dbm() == pytest.approx(amplifier.op1db_dbm(), abs=1e-6)
    assert again.nf_db == 9.5

    data = json.loads(path.read_text())
    del data["blocks"][1]["rapp"]
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        model.Amplifier.load(path)
    path.write_text("{not json")
    with pytest.raises(ModelError):
        model.Amplifier.load(path)
    with pytest.raises(ModelError):
        model.Amplifier.load(tmp_path / "missing.json")


# modulated signal

def test_rrc_pulse_has_unit_energy_and_nyquist_zeros():
    taps = model.rrc_taps(0.35, 8, 32)
    assert np.sum(taps ** 2) == pytest.approx(1.0)
    # a raised cosine (the pulse with itself) is zero at every other symbol centre
    raised = np.convolve(taps, taps)
    centre = raised.size // 2
    assert np.max(np.abs(raised[centre + 8::8][:10])) < 2e-3 * raised[centre]


def test_evm_of_a_linear_amplifier_is_small_and_rises_with_compression():
    linear = model.Amplifier([stage("one", 10, z0=(50, 100), rapp=None, saleh=None)])
    quiet = model.evm_16qam(linear, [-20.0], symbols=512)[0]
    assert quiet["evm_pct"] < 0.5

    driven = model.Amplifier([stage("one", 10, z0=(50, 100))])
    results = model.evm_16qam(driven, [-30.0, -5.0, 5.0], symbols=512)
    evm = [result["evm_pct"] for result in results]
    assert evm[0] < 0.5
    assert evm[0] < evm[1] < evm[2]
    assert results[2]["pout_dbm"] > results[0]["pout_dbm"]

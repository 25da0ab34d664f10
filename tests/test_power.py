import sys
from pathlib import Path

import numpy as np
import pytest

from mudflat_pa.power import (dbm, find_levels, fundamental, hold_samples, measure_levels, power_figures,
                              rf_junctions, rf_units, settle, source_phase, sweep_figures, window_mean)
from mudflat_pa import post
from mudflat_pa.readers import MeasurementError

FREQUENCY = 140e9
PERIOD = 1 / FREQUENCY


def uneven_time(stop, per_period=20, seed=1):
    rng = np.random.default_rng(seed)
    steps = PERIOD / per_period * rng.uniform(0.3, 1.7, size=int(1.2 * stop / PERIOD * per_period) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


# fundamental

@pytest.mark.parametrize("amplitude", [0.8, 1.6])
def test_fundamental_of_a_sine_on_an_uneven_grid(amplitude):
    time = uneven_time(6e-9)
    omega = 2 * np.pi * FREQUENCY
    vout = 0.3 + amplitude * np.sin(omega * time + 0.4) + 0.5 * np.sin(2 * omega * time) \
        + 0.4 * np.cos(3 * omega * time + 1)
    phasor = fundamental(time, vout, time[-1])
    power_db = dbm(abs(phasor) ** 2 / 200)
    assert power_db == pytest.approx(dbm(amplitude ** 2 / 200), abs=0.01)


def test_harmonics_do_not_leak_into_the_fundamental():
    time = uneven_time(6e-9, seed=2)
    omega = 2 * np.pi * FREQUENCY
    vout = 1.0 * np.sin(2 * omega * time) + 1.0 * np.sin(3 * omega * time + 0.5) + 0.5
    assert abs(fundamental(time, vout, time[-1])) < 1e-3


def test_fundamental_reads_only_the_last_window():
    time = uneven_time(6e-9, seed=3)
    amplitude = np.where(time < 3.95e-9, 0.4, 0.8)
    vout = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    assert abs(fundamental(time, vout, 6e-9)) == pytest.approx(0.8, rel=0.001)


def test_coarse_timestep_is_refused():
    time = uneven_time(6e-9, per_period=6)
    with pytest.raises(MeasurementError, match="samples in the window"):
        fundamental(time, np.sin(2 * np.pi * FREQUENCY * time), time[-1])


def test_window_of_a_fractional_period_count_is_refused():
    time = uneven_time(6e-9)
    with pytest.raises(MeasurementError, match="whole number"):
        fundamental(time, np.sin(2 * np.pi * FREQUENCY * time), time[-1], window=2.01e-9)


def test_window_mean_on_an_uneven_grid():
    time = uneven_time(6e-9)
    assert window_mean(time, 3 + 1e9 * time, 2e-9, 4e-9) == pytest.approx(6, rel=1e-12)


# levels

def stepped_env(time, amplitudes, start=2e-9, ramp=0.1e-9, hold=4.5e-9):
    corners_t, corners_v = [0.0, start], [0.0, 0.0]
    for amplitude in amplitudes:
        corners_t += [corners_t[-1] + ramp, corners_t[-1] + ramp + hold]
        corners_v += [amplitude, amplitude]
    return np.interp(time, corners_t, corners_v), corners_t


def test_levels_are_found_and_the_zero_start_is_skipped():
    time = uneven_time(15.8e-9)
    env, corners = stepped_env(time, [0.01, 0.1, 0.3])
    levels = find_levels(time, env)
    assert [level[2] for level in levels] == [0.01, 0.1, 0.3]
    for (start, stop, _), expected_start, expected_stop in zip(levels, corners[2::2], corners[3::2]):
        assert start == pytest.approx(expected_start, abs=PERIOD / 10)
        assert stop == pytest.approx(expected_stop, abs=PERIOD / 10)


def test_levels_that_step_down_are_refused():
    time = uneven_time(16e-9)
    env, _ = stepped_env(time, [0.01, 0.3, 0.1])
    with pytest.raises(MeasurementError, match="step up"):
        find_levels(time, env)


def test_env_without_plateaus_is_refused():
    time = uneven_time(6e-9)
    with pytest.raises(MeasurementError, match="no env plateau"):
        find_levels(time, 1e8 * time)


# settling

HOLD = np.arange(0.625e-9, 6.5e-9, 0.25e-9)


def known_exponential(final=20.0, step=0.8, tau=12e-9):
    return final + step * np.exp(-HOLD / tau)


def test_fit_reads_a_known_exponential():
    fit = settle(HOLD, known_exponential(), "junction", "K", 0.02, 2.0)
    assert fit.final == pytest.approx(20.0, abs=0.005)
    assert fit.tau == pytest.approx(12e-9, rel=0.03)
    # the record still falls, so the settled value lies below its end
    assert fit.remaining == pytest.approx(-0.8 * np.exp(-HOLD[-1] / 12e-9), abs=0.005)


def test_fit_of_a_rising_exponential():
    fit = settle(HOLD, known_exponential(step=-0.4), "junction", "K", 0.02, 2.0)
    assert fit.final == pytest.approx(20.0, abs=0.005)
    assert fit.remaining == pytest.approx(0.4 * np.exp(-HOLD[-1] / 12e-9), abs=0.005)


def test_remaining_change_is_read_at_the_end_of_the_level():
    fit = settle(HOLD, known_exponential(), "junction", "K", 0.02, 2.0, end=HOLD[-1] + 0.125e-9)
    assert fit.remaining == pytest.approx(-0.8 * np.exp(-(HOLD[-1] + 0.125e-9) / 12e-9), abs=0.005)


def test_flat_record_is_settled_as_it_stands():
    fit = settle(HOLD, np.full_like(HOLD, 3.0) + 1e-4 * np.sin(HOLD / 1e-10), "junction", "K", 0.02, 2.0)
    assert fit.final == pytest.approx(3.0, abs=1e-3)
    assert fit.remaining == 0


@pytest.mark.parametrize("record, message", [
    (20 + 0.01 * np.exp(HOLD / 1.5e-9), "fit leaves"),           # grows
    (20 + 0.1e9 * HOLD, "settled value lies"),                    # a ramp of 0.1 K/ns
    (20 + 0.2 * np.sin(2 * np.pi * HOLD / 2e-9), "fit leaves"),   # rings
])
def test_record_that_does_not_decay_is_refused(record, message):
    with pytest.raises(MeasurementError, match=message):
        settle(HOLD, record, "junction", "K", 0.02, 5.0)


@pytest.mark.parametrize("step, settled", [(2.5, True), (4.0, False)])
def test_settled_value_too_far_away_is_refused(step, settled):
    # 2.5 K leaves 1.45 K to go after the hold, 4 K leaves 2.3 K
    record = known_exponential(step=step)
    if settled:
        settle(HOLD, record, "junction", "K", 0.02, 2.0)
    else:
        with pytest.raises(MeasurementError, match="settled value lies -2.3"):
            settle(HOLD, record, "junction", "K", 0.02, 2.0)


def test_record_with_nan_is_refused():
    record = known_exponential()
    record[3] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        settle(HOLD, record, "junction", "K", 0.02, 5.0)


def test_hold_too_short_for_the_fit_is_refused():
    time = np.linspace(0, 3e-9, 3001)
    with pytest.raises(MeasurementError, match="windows"):
        hold_samples(time, np.ones_like(time), 1e-9, 2.5e-9)


# sweep figures

def gain_compressing(pin):
    # flat 20 dB, then 0.25 dB less for every dB above -20 dBm
    return np.where(pin <= -20, 20.0, 20 - 0.25 * (pin + 20))


def sweep(pins, gain, pdc=None):
    pins = np.asarray(pins, dtype=float)
    pavs = 1e-3 * 10 ** (pins / 10)
    pout = pavs * 10 ** (gain(pins) / 10)
    if pdc is None:
        pdc = 2.5 * (0.1 + 0.001 * (pins + 50))
    return pavs, pout, pdc


def third_order(pin):
    # 20 dB, falling 1 dB for every 31.62 uW of input: 1 dB down at -15 dBm in, 4 dBm out
    return 20 - 10 ** ((pin + 15) / 10)


def third_order_gain_at(pout_dbm):
    # the same curve solved for the output by bisection, independent of the package
    low, high = -60.0, 0.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if middle + third_order(middle) < pout_dbm:
            low = middle
        else:
            high = middle
    return third_order(low)


SPARSE = np.array([-45.0, -19.0, -7.0])


def sparse_pdc(pins):
    return 0.3 + 2 * 1e-3 * 10 ** (np.asarray(pins) / 10)


def test_known_compression_curve():
    # three levels, as the bench steps them; the curve is exact for the interpolation
    pavs, pout, _ = sweep(SPARSE, third_order)
    figures = sweep_figures(pavs, pout, sparse_pdc(SPARSE))
    assert figures["gain_ss_db"] == pytest.approx(third_order(-45), abs=1e-9)
    pin_1db = -15 + 10 * np.log10(1 + 10 ** -3)
    assert figures["op1db_dbm"] == pytest.approx(pin_1db + third_order(-45) - 1, abs=1e-6)
    assert figures["gain_change_5dbm_db"] == pytest.approx(third_order(-45) - third_order_gain_at(5), abs=1e-6)
    assert figures["psat_dbm"] == pytest.approx(-7 + third_order(-7), abs=1e-9)
    op1db = pin_1db + third_order(-45) - 1
    pdc = sparse_pdc(pin_1db)
    assert figures["pae_op1db_pct"] == pytest.approx(100 * (10 ** (op1db / 10) - 10 ** (pin_1db / 10)) * 1e-3 / pdc,
                                                     rel=1e-6)


def test_dense_piecewise_curve():
    # 1 dB down at -16 dBm in, 3 dBm out; 5 dBm out at -13.33 dBm in, 1.667 dB down
    figures = sweep_figures(*sweep(np.arange(-44, -4, 1), gain_compressing))
    assert figures["gain_ss_db"] == pytest.approx(20, abs=1e-9)
    assert figures["op1db_dbm"] == pytest.approx(3, abs=0.01)
    assert figures["gain_change_5dbm_db"] == pytest.approx(5 / 3, abs=0.01)


def test_gain_drop_prints_as_a_positive_change():
    # expands to 20.5 dB at -20 dBm in, then drops 0.5 dB a dB; 5 dBm out at -11 dBm in, 16 dB
    def gain(pin):
        return np.where(pin <= -30, 20.0, np.where(pin <= -20, 20 + 0.05 * (pin + 30), 20.5 - 0.5 * (pin + 20)))
    figures = sweep_figures(*sweep(np.arange(-60, 0), gain))
    assert figures["gain_change_5dbm_db"] == pytest.approx(4, abs=0.01)
    assert figures["op1db_dbm"] == pytest.approx(-17 + 19, abs=0.01)


def test_gain_rise_at_5dbm_also_prints_positive():
    def gain(pin):
        return np.where(pin <= -30, 20.0, np.where(pin <= -10, 20 + 0.1 * (pin + 30), 22 - (pin + 10)))
    figures = sweep_figures(*sweep(np.arange(-44, -1), gain))
    assert figures["gain_change_5dbm_db"] == pytest.approx(20 + 0.1 * (-18 / 1.1 + 30) - 20, abs=0.01)
    assert figures["op1db_dbm"] == pytest.approx(12, abs=0.01)


def test_psat_is_the_largest_level_not_the_last():
    # output falls 1 dB a dB above -10 dBm in, so 10 dBm at -10 dBm is the largest
    figures = sweep_figures(*sweep(np.arange(-44, 1), lambda pin: np.where(pin <= -10, 20.0, 20 - 2 * (pin + 10))))
    assert figures["psat_dbm"] == pytest.approx(10, abs=1e-9)


def test_rapp_curve_one_db_point():
    # Rapp, p = 2: 1 dB down where (A / Asat)^4 = 10^0.2 - 1, 20 dB gain, Asat for 12 dBm
    pins = np.arange(-40, 2, 0.5)
    pavs = 1e-3 * 10 ** (pins / 10)
    saturation = 10 ** 1.2 * 1e-3
    linear = 100 * pavs
    pout = linear / (1 + (linear / saturation) ** 2) ** 0.5
    ratio = 10 ** -0.05
    op1db = dbm(ratio ** 2 * saturation * (10 ** 0.2 - 1) ** 0.5)
    figures = sweep_figures(pavs, pout, np.full_like(pins, 0.3))
    assert figures["op1db_dbm"] == pytest.approx(op1db, abs=0.01)


def test_small_signal_level_too_close_to_compression_is_refused():
    with pytest.raises(MeasurementError, match="25 dB"):
        sweep_figures(*sweep(np.arange(-38, -4, 3), gain_compressing))


def test_lowest_level_above_5dbm_is_refused():
    # 52 dB of gain puts -45 dBm in at 7 dBm out
    with pytest.raises(MeasurementError, match="already gives 7.00 dBm"):
        sweep_figures(*sweep(np.array([-45.0, -10.0, 0.0]), lambda pin: np.where(pin < -15, 52.0, 45.0)))


def test_sweep_without_compression_gives_no_1db_figures():
    figures = sweep_figures(*sweep(np.arange(-44, -10, 3), lambda pin: np.full_like(pin, 20.0)))
    assert figures["gain_change_5dbm_db"] == pytest.approx(0, abs=1e-9)
    assert not {"op1db_dbm", "psat_dbm", "pae_op1db_pct"} & set(figures)


@pytest.mark.parametrize("upper", [-13.5, -12.5])
def test_two_levels_bracket_5dbm(upper):
    # the bench's two levels, -21 dBm out and 6.5 or 7.5 dBm out before compression; the upper
    # one is 1.4 or 1.8 dB down on this curve, so the 1-dB point lies between them too
    pins = np.array([-41.0, upper])
    figures = sweep_figures(*sweep(pins, third_order))
    assert figures["gain_ss_db"] == pytest.approx(third_order(-41), abs=1e-9)
    assert figures["gain_change_5dbm_db"] == pytest.approx(third_order(-41) - third_order_gain_at(5), abs=1e-6)
    pin_1db = -15 + 10 * np.log10(1 + 10 ** -2.6)
    assert figures["op1db_dbm"] == pytest.approx(pin_1db + third_order(-41) - 1, abs=1e-6)


def test_uncompressed_levels_closer_than_25_db_are_refused():
    with pytest.raises(MeasurementError, match="highest level"):
        sweep_figures(*sweep(np.array([-35.0, -13.0]), lambda pin: np.full_like(pin, 20.0)))


def test_single_level_is_refused():
    with pytest.raises(MeasurementError, match="at least two"):
        sweep_figures(*sweep(np.array([-13.0]), third_order))


def test_sweep_short_of_5dbm_is_refused():
    with pytest.raises(MeasurementError, match="reaches 5 dBm"):
        sweep_figures(*sweep(np.arange(-60, -10), lambda pin: np.where(pin < -30, 20.0, 20 - (pin + 30))))


# whole waveform

def lag(time, target, tau):
    # first-order response to a target that holds between samples
    out = np.empty_like(target)
    out[0] = target[0]
    decay = np.exp(-np.diff(time) / tau)
    for index in range(1, len(time)):
        out[index] = target[index] + (out[index - 1] - target[index]) * decay[index - 1]
    return out


def waveform(pins, gain, drifting_level=None, seed=4):
    pins = np.asarray(pins, dtype=float)
    amplitudes = np.sqrt(400 * 1e-3 * 10 ** (pins / 10))
    stop = 2e-9 + len(pins) * 4.6e-9
    time = uneven_time(stop, seed=seed)
    env, corners = stepped_env(time, amplitudes)
    pin = np.interp(time, corners[2:], np.repeat(pins, 2), left=pins[0])
    amplitude = np.sqrt(200 * 1e-3 * 10 ** ((pin + gain(pin)) / 10)) * (env > 0)
    omega = 2 * np.pi * FREQUENCY
    vout = amplitude * (np.sin(omega * time + 1) + 0.3 * np.sin(2 * omega * time))
    ivcc = lag(time, 0.1 + 0.001 * (pin + 50), 1.3e-9)
    if drifting_level is not None:
        begin, end = corners[2 * drifting_level], corners[2 * drifting_level + 1]
        inside = (time >= begin) & (time <= end)
        ivcc = ivcc + inside * 0.002 * (time - begin) / 1e-9
    return {"time": time, "env": env, "vout": vout, "ivcc": ivcc, "vsup": np.full_like(time, 2.5),
            "tj1": lag(time, 20 + 10 * env, 12e-9), "tj2": np.full_like(time, 25.0)}


PINS = np.arange(-44, -4, 3)


def test_figures_from_a_waveform():
    pins = np.array([-45.0, -25.0, -19.0, -13.0, -7.0])
    figures = power_figures(waveform(pins, third_order))
    pin_1db = -15 + 10 * np.log10(1 + 10 ** -3)
    op1db = pin_1db + third_order(-45) - 1
    assert figures["gain_ss_db"] == pytest.approx(20, abs=0.01)
    assert figures["op1db_dbm"] == pytest.approx(op1db, abs=0.01)
    assert figures["gain_change_5dbm_db"] == pytest.approx(third_order(-45) - third_order_gain_at(5), abs=0.01)
    # the supply current is linear in input dBm, so the interpolated DC power sits within 1 %
    pdc = 2.5 * (0.1 + 0.001 * (pin_1db + 50))
    assert figures["pae_op1db_pct"] == pytest.approx(100 * (10 ** (op1db / 10) - 10 ** (pin_1db / 10)) * 1e-3 / pdc,
                                                     rel=0.01)
    for number, pin in enumerate(pins, start=1):
        assert figures[f"level_{number}_pin_dbm"] == pytest.approx(pin, abs=1e-9)
        assert figures[f"level_{number}_gain_db"] == pytest.approx(third_order(pin), abs=0.01)


def test_levels_give_the_settled_dc_power():
    # the current is still 0.01 to 0.04 % off its final value at the end of each hold
    levels = measure_levels(waveform(PINS, gain_compressing))
    pdc = np.array([level["pdc"] for level in levels])
    assert pdc == pytest.approx(2.5 * (0.1 + 0.001 * (PINS + 50)), rel=2e-5)


def test_junction_remaining_after_each_hold():
    # 100 K/V of env, each step followed with 12 ns, so every level ends short of its rise
    vectors = waveform(PINS[:4], gain_compressing)
    time = vectors["time"]
    vectors["tj1"] = tj = lag(time, 20 + 100 * vectors["env"], 12e-9)
    levels = measure_levels(vectors)
    for level, (start, stop, amplitude) in zip(levels, find_levels(time, vectors["env"], 0.5e-9)):
        expected = 20 + 100 * amplitude - np.interp(stop, time, tj)
        assert level["tj_remaining_k"] == pytest.approx(expected, abs=2e-4)
        assert level["tj_remaining_k"] > 0


@pytest.mark.parametrize("reverse", [False, True])
def test_the_junction_farthest_from_settled_is_reported(reverse):
    vectors = waveform(PINS[:3], gain_compressing)
    near = lag(vectors["time"], 30 + 50 * vectors["env"], 12e-9)
    far = lag(vectors["time"], 20 + 100 * vectors["env"], 12e-9)
    vectors["tj1"], vectors["tj2"] = (far, near) if reverse else (near, far)
    farthest = "tj1" if reverse else "tj2"
    levels = measure_levels(vectors, {"tj1": "tj1", "tj2": "tj2"})
    assert [level["tj_unit"] for level in levels[1:]] == [farthest, farthest]


def test_phase_against_the_source():
    time = uneven_time(3e-9, seed=5)
    vout = 0.5 * np.sin(2 * np.pi * FREQUENCY * time + np.radians(40))
    phasor = fundamental(time, vout, 2.9e-9, window=0.25e-9)
    assert source_phase(phasor, 2.65e-9) == pytest.approx(40, abs=0.05)


def test_drifting_level_is_named():
    with pytest.raises(MeasurementError, match="level 3 .*supply current"):
        power_figures(waveform(PINS, gain_compressing, drifting_level=3))


@pytest.mark.parametrize("name", ["vout", "ivcc", "tj1"])
def test_missing_vector_is_refused(name):
    vectors = waveform(PINS[:3], gain_compressing)
    vectors.pop(name)
    if name == "tj1":
        vectors.pop("tj2")
    with pytest.raises(MeasurementError, match="missing vectors"):
        measure_levels(vectors)


def test_unit_of_the_netlist_without_its_vector_is_refused():
    vectors = waveform(PINS[:3], gain_compressing)
    with pytest.raises(MeasurementError, match="missing vectors: xdut.xs2.x3.t"):
        measure_levels(vectors, {"tj1": "tj1", "xdut.xs2.x3.t": "xs2 CB n (x3)"})


def test_nan_in_a_vector_is_refused():
    vectors = waveform(PINS[:3], gain_compressing)
    vectors["vout"][100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure_levels(vectors)


def test_time_running_backwards_is_refused():
    vectors = waveform(PINS[:3], gain_compressing)
    vectors["time"][200], vectors["time"][201] = vectors["time"][201], vectors["time"][200]
    with pytest.raises(MeasurementError, match="backwards"):
        measure_levels(vectors)


# units from the netlist

STAGES = Path(__file__).resolve().parent / "cases" / "power_stages.sp"


def test_units_of_every_stage_are_found():
    junctions = rf_junctions(STAGES.read_text())
    assert junctions == {
        "xdut.xs1.xcep1.t": "xs1 CE p (xcep1)", "xdut.xs1.xcen1.t": "xs1 CE n (xcen1)",
        "xdut.xs1.xcbp1.t": "xs1 CB p (xcbp1)", "xdut.xs1.xcbn1.t": "xs1 CB n (xcbn1)",
        "xdut.xs2.x0.t": "xs2 CE p (x0)", "xdut.xs2.x1.t": "xs2 CE n (x1)", "xdut.xs2.x6.t": "xs2 CE p (x6)",
        "xdut.xs2.x2.t": "xs2 CB p (x2)", "xdut.xs2.x3.t": "xs2 CB n (x3)",
    }


def test_netlist_without_a_cascode_is_refused():
    text = STAGES.read_text().replace("xdut in1 in2 o1 o2 vcc 0 amp", "")
    with pytest.raises(MeasurementError, match="no cascode stage"):
        rf_junctions(text)


def test_netlist_with_an_open_subcircuit_is_refused():
    text = STAGES.read_text()
    cut = text.rindex(".ends")
    with pytest.raises(MeasurementError, match="has no .ends"):
        rf_junctions(text[:cut] + text[cut + 5:])


def test_units_carry_their_nodes_in_the_whole_circuit():
    units = rf_units(STAGES.read_text())
    assert units["xdut.xs1.xcbp1"] == ("xs1", "CB", "p", ("xdut.m1p", "xdut.xs1.vcb", "xdut.xs1.midp"))
    assert units["xdut.xs2.x1"] == ("xs2", "CE", "n", ("xdut.xs2.b", "xdut.m1n", "xdut.xs2.e"))
    assert units["xdut.xs2.x3"][3][0] == "o2"


# the sweep's own readings

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import power_sweep  # noqa: E402


def stage_vectors():
    time = np.linspace(0, 2e-9, 5601)
    wave = np.sin(2 * np.pi * FREQUENCY * time)
    return {
        "time": time,
        "in1": 0.9 + 0.01 * wave, "in2": 0.9 - 0.01 * wave,
        "xdut.xs1.midp": 1.0 - 0.05 * wave, "xdut.xs1.midn": 1.0 + 0.05 * wave,
        "xdut.xs1.vcb": np.full_like(time, 1.8),
        "xdut.m1p": 2.2 - 0.3 * wave, "xdut.m1n": 2.2 + 0.3 * wave,
        "xdut.xs2.a": 1.2 - 0.1 * wave, "xdut.xs2.b": 1.2 + 0.1 * wave,
        "xdut.xs2.vb": np.full_like(time, 2.0),
        "o1": 2.5 + 0.9 * wave, "o2": 2.5 - 0.9 * wave,
        "@q.xdut.xs2.x0.qnpn13g2[ic]": 3e-3 + 2e-3 * wave,
    }


def test_stage_swings_of_known_waves():
    rows = power_sweep.stage_swings(stage_vectors(), rf_units(STAGES.read_text()), 0, 2e-9)
    first, second = rows["xs1"], rows["xs2"]
    assert first["gain_db"] == pytest.approx(20 * np.log10(30), abs=0.01)
    assert second["gain_db"] == pytest.approx(20 * np.log10(3), abs=0.01)
    assert first["cb_vcb_min_v"] == pytest.approx(0.1, abs=1e-3)
    assert first["collector_v"] == pytest.approx((1.9, 2.5), abs=1e-3)
    assert first["ce_collector_v"] == pytest.approx((0.95, 1.05), abs=1e-3)
    assert first["cb_vbe_v"] == pytest.approx((0.75, 0.85), abs=1e-3)
    # the second stage's CE base (2.2 - 0.3 s) against its collector (1.2 - 0.1 s)
    assert second["ce_vbc_max_v"] == pytest.approx(1.2, abs=1e-3)
    assert second["current_ma"] == {"CE": pytest.approx((1.0, 5.0), abs=1e-3)}


def test_stage_node_that_was_not_saved_is_named():
    vectors = stage_vectors()
    vectors.pop("xdut.xs2.a")
    with pytest.raises(MeasurementError, match="xs2: nodes not saved: xdut.xs2.a"):
        power_sweep.stage_swings(vectors, rf_units(STAGES.read_text()), 0, 2e-9)


def sweep_levels(pins, gain, phases, pdc):
    levels = []
    for pin, phase, dc in zip(pins, phases, pdc):
        pavs = 1e-3 * 10 ** (pin / 10)
        levels.append({"pavs": pavs, "pout": pavs * 10 ** (gain(pin) / 10), "pdc": dc, "phase_deg": phase,
                       "settled": ""})
    return levels


def test_sweep_figures_with_peak_pae_and_am_pm():
    pins = np.arange(-45.0, -4.0, 2.0)
    # phase falls 1 degree a dB above -25 dBm in, across the +-180 degree cut
    phases = 178 - np.clip(pins + 25, 0, None)
    phases = (phases + 180) % 360 - 180
    pdc = np.full_like(pins, 0.25)
    result, ampm = power_sweep.figures(sweep_levels(pins, third_order, phases, pdc))
    pin_1db = -15 + 10 * np.log10(1 + 10 ** -3)
    assert result["ampm_op1db_deg"] == pytest.approx(-(pin_1db + 25), abs=0.3)
    assert ampm[-1] == pytest.approx(-(pins[-1] + 25), abs=1e-9)
    assert result["ampm_max_deg"] == pytest.approx(-(pins[-1] + 25), abs=1e-9)
    assert result["ampm_driven_op1db_deg"] == pytest.approx(-(pin_1db + 25), abs=0.3)
    pae = [100 * (10 ** ((pin + third_order(pin)) / 10) - 10 ** (pin / 10)) * 1e-3 / 0.25 for pin in pins]
    assert result["pae_peak_pct"] == pytest.approx(max(pae), rel=1e-9)
    assert result["pae_peak_pout_dbm"] == pytest.approx(pins[np.argmax(pae)] + third_order(pins[np.argmax(pae)]))


def test_am_pm_from_the_first_driven_level_drops_the_small_signal_offset():
    pins = np.array([-45.0, -30.0, -25.0, -20.0, -15.0, -10.0, -5.0])
    # the small-signal level reads 10 degrees off, the driven ones fall 2 degrees a level
    phases = np.array([30.0, 20.0, 18.0, 16.0, 14.0, 12.0, 10.0])
    result, ampm = power_sweep.figures(sweep_levels(pins, third_order, phases, np.full_like(pins, 0.25)))
    assert ampm[1] == pytest.approx(-10)
    assert result["ampm_driven_max_deg"] == pytest.approx(-10)
    assert result["ampm_max_deg"] == pytest.approx(-20)


def test_sweep_of_two_levels_is_refused():
    with pytest.raises(MeasurementError, match="at least three"):
        power_sweep.figures(sweep_levels([-45.0, -10.0], third_order, [0.0, 0.0], [0.25, 0.25]))


def test_post_needs_the_netlist_for_unit_thermal_nodes(tmp_path, monkeypatch):
    vectors = waveform(PINS[:3], gain_compressing)
    vectors["xdut.xs1.xcep1.t"] = vectors.pop("tj1")
    monkeypatch.setattr(post, "read_raw", lambda path: vectors)
    with pytest.raises(MeasurementError, match="run.sp: file not found"):
        post.figures("power", tmp_path)


def test_post_judges_every_unit_of_the_netlist(tmp_path, monkeypatch):
    vectors = waveform(np.array([-45.0, -25.0, -19.0, -13.0, -7.0]), third_order)
    rise = vectors.pop("tj1")
    vectors.pop("tj2")
    for name in rf_junctions(STAGES.read_text()):
        vectors[name] = rise
    (tmp_path / "run.sp").write_text(STAGES.read_text())
    (tmp_path / "cells.spice").write_text("* no cells\n")
    monkeypatch.setattr(post, "read_raw", lambda path: vectors)
    assert post.figures("power", tmp_path)["gain_ss_db"] == pytest.approx(20, abs=0.01)
    vectors.pop("xdut.xs2.x6.t")
    with pytest.raises(MeasurementError, match="missing vectors: xdut.xs2.x6.t"):
        post.figures("power", tmp_path)

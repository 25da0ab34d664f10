"""Figures of the 140 GHz transient power sweep."""

import numpy as np
from scipy.interpolate import CubicSpline

from mudflat_pa.readers import MeasurementError

# sweep defaults
FREQUENCY_HZ = 140e9
LOAD_OHM = 100.0
SOURCE_OHM = 50.0
WINDOW_S = 2e-9
CURRENT_SETTLE = 0.002
TEMPERATURE_SETTLE = 0.002
TEMPERATURE_FLOOR_K = 0.05
BACKOFF_DB = 25.0
COMPRESSION_DB = 1.0
GAIN_CHANGE_POUT_DBM = 5.0
MIN_SAMPLES_PER_PERIOD = 10
RESAMPLE_PER_PERIOD = 64


def dbm(watts):
    watts = np.asarray(watts, dtype=float)
    if np.any(watts <= 0):
        raise MeasurementError("power of zero or less, dBm undefined")
    return 10 * np.log10(watts / 1e-3)


def available_power(env, source_ohm=SOURCE_OHM):
    return np.asarray(env, dtype=float) ** 2 / (8 * source_ohm)


def find_levels(time, env, min_hold=WINDOW_S):
    """Plateaus of env as a list of (start, stop, amplitude), lowest first.

    A plateau is a run of equal env samples that lasts at least min_hold. The zero plateau
    where the bias starts up is not a level.
    """
    tolerance = 1e-6 * np.max(np.abs(env)) + 1e-30
    same = np.abs(np.diff(env)) <= tolerance
    edges = np.diff(np.concatenate(([0], same.astype(int), [0])))
    run_starts = np.nonzero(edges == 1)[0]
    run_stops = np.nonzero(edges == -1)[0]

    levels = []
    for first, last in zip(run_starts, run_stops):
        amplitude = env[first]
        if time[last] - time[first] < min_hold or abs(amplitude) <= tolerance:
            continue
        if np.ptp(env[first:last + 1]) > 10 * tolerance:
            raise MeasurementError(f"env drifts by {np.ptp(env[first:last + 1]):.3g} V "
                                   f"within the plateau at {time[first] * 1e9:.3f} ns")
        levels.append((float(time[first]), float(time[last]), float(amplitude)))

    if not levels:
        raise MeasurementError(f"no env plateau of {min_hold * 1e9:g} ns or longer")
    amplitudes = [level[2] for level in levels]
    if np.any(np.diff(amplitudes) <= 0):
        raise MeasurementError(f"env levels do not step up: {amplitudes}")
    return levels


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(v, t) / (stop - start))


def check_settled(time, current, temperatures, stop, label="level", window=WINDOW_S,
                  current_settle=CURRENT_SETTLE, temperature_settle=TEMPERATURE_SETTLE,
                  temperature_floor=TEMPERATURE_FLOOR_K):
    """Compare the last two windows before stop and raise if current or temperature still moves."""
    if time[0] > stop - 2 * window:
        raise MeasurementError(f"{label}: fewer than two {window * 1e9:g} ns windows of data")
    windows = [(stop - 2 * window, stop - window), (stop - window, stop)]

    earlier, later = (window_mean(time, current, *span) for span in windows)
    if later == 0:
        raise MeasurementError(f"{label}: supply current is zero")
    current_change = abs(later - earlier) / abs(later)
    if current_change >= current_settle:
        raise MeasurementError(f"{label}: supply current still moves by {100 * current_change:.3f} % "
                               f"between the last two windows")

    # the hottest device, judged on each window's mean
    earlier, later = (max(window_mean(time, tj, *span) for tj in temperatures) for span in windows)
    limit = max(temperature_settle * abs(later), temperature_floor)
    if abs(later - earlier) >= limit:
        raise MeasurementError(f"{label}: largest junction rise still moves by {later - earlier:.3f} K "
                               f"(limit {limit:.3f} K) between the last two windows")


def fundamental(time, values, stop, frequency=FREQUENCY_HZ, window=WINDOW_S,
                min_samples_per_period=MIN_SAMPLES_PER_PERIOD, resample_per_period=RESAMPLE_PER_PERIOD):
    """Complex peak amplitude at frequency over the window that ends at stop."""
    periods = window * frequency
    if abs(periods - round(periods)) > 1e-6:
        raise MeasurementError(f"window of {window:g} s holds {periods:g} periods, not a whole number")
    periods = round(periods)
    start = stop - window
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the data")

    first = max(np.searchsorted(time, start) - 2, 0)
    last = min(np.searchsorted(time, stop, side="right") + 2, len(time))
    t, index = np.unique(time[first:last], return_index=True)
    v = values[first:last][index]
    samples = np.count_nonzero((t >= start) & (t <= stop))
    if samples < min_samples_per_period * periods:
        raise MeasurementError(f"{samples} samples in the window, at least {min_samples_per_period} a period "
                               f"({min_samples_per_period * periods}) are needed")

    # Resample with a cubic spline, because a linear one drops the fundamental by about
    # 0.1 dB at 20 samples a period.
    count = periods * resample_per_period
    uniform = CubicSpline(t, v)(start + np.arange(count) * (window / count))
    phase = np.exp(-2j * np.pi * periods * np.arange(count) / count)
    return complex(2 * np.dot(uniform, phase) / count)


def measure_levels(vectors, frequency=FREQUENCY_HZ, load_ohm=LOAD_OHM, window=WINDOW_S):
    """Available input, output and DC power of every settled level, as arrays in watts."""
    needed = ["time", "env", "vout", "ivcc", "vsup"]
    missing = [name for name in needed if name not in vectors]
    temperature_names = sorted(name for name in vectors if name.startswith("tj"))
    if not temperature_names:
        missing.append("tj*")
    if missing:
        raise MeasurementError(f"missing vectors: {', '.join(missing)}")
    for name in needed + temperature_names:
        if not np.all(np.isfinite(vectors[name])):
            raise MeasurementError(f"NaN or inf in vector {name}")

    time = vectors["time"]
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    temperatures = [vectors[name] for name in temperature_names]
    supply_power = vectors["vsup"] * vectors["ivcc"]

    pavs, pout, pdc = [], [], []
    for number, (start, stop, amplitude) in enumerate(find_levels(time, vectors["env"], window), start=1):
        label = f"level {number} (env {amplitude:.4g} V)"
        if stop - start < 2 * window:
            raise MeasurementError(f"{label}: held {(stop - start) * 1e9:.3f} ns, "
                                   f"needs two {window * 1e9:g} ns windows")
        check_settled(time, vectors["ivcc"], temperatures, stop, label=label, window=window)
        phasor = fundamental(time, vectors["vout"], stop, frequency=frequency, window=window)
        pavs.append(available_power(amplitude))
        pout.append(abs(phasor) ** 2 / (2 * load_ohm))
        pdc.append(window_mean(time, supply_power, stop - window, stop))
    return np.array(pavs), np.array(pout), np.array(pdc)


def gain_between(pavs, gain_db, k, pin_w):
    """Gain at available input pin_w between levels k - 1 and k.

    The gain in dB is taken as linear in input power between two levels. That is exact for the
    third-order compression of a weakly saturating stage, so a sparse sweep reads true.
    """
    fraction = (pin_w - pavs[k - 1]) / (pavs[k] - pavs[k - 1])
    return gain_db[k - 1] + fraction * (gain_db[k] - gain_db[k - 1])


def input_for_output(pavs, gain_db, k, pout_w, steps=60):
    """Available input between levels k - 1 and k that gives pout_w, by bisection."""
    low, high = pavs[k - 1], pavs[k]
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if middle * 10 ** (gain_between(pavs, gain_db, k, middle) / 10) < pout_w:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def sweep_figures(pavs, pout, pdc, backoff_db=BACKOFF_DB, compression_db=COMPRESSION_DB,
                  gain_change_pout_dbm=GAIN_CHANGE_POUT_DBM):
    """Summary figures from the levels, lowest level first.

    OP1dB, Psat and the PAE come only from a sweep that compresses by compression_db.
    """
    pavs, pout, pdc = (np.asarray(values, dtype=float) for values in (pavs, pout, pdc))
    if len(pavs) < 2:
        raise MeasurementError(f"{len(pavs)} level, a sweep needs at least two")
    pin_dbm = dbm(pavs)
    pout_dbm = dbm(pout)
    gain_db = pout_dbm - pin_dbm
    gain_ss = gain_db[0]
    figures = {"gain_ss_db": float(gain_ss)}

    # 1-dB compression: the first level at least 1 dB down, back to the level below it
    target = gain_ss - compression_db
    compressed = np.nonzero(gain_db <= target)[0]
    if len(compressed):
        k = compressed[0]
        fraction = (gain_db[k - 1] - target) / (gain_db[k - 1] - gain_db[k])
        pin_1db_w = pavs[k - 1] + fraction * (pavs[k] - pavs[k - 1])
        pin_1db = float(dbm(pin_1db_w))
        op1db = pin_1db + target
        pdc_1db = pdc[k - 1] + fraction * (pdc[k] - pdc[k - 1])
        figures["op1db_dbm"] = float(op1db)
        figures["psat_dbm"] = float(pout_dbm.max())
        figures["pae_op1db_pct"] = float(100 * (10 ** (op1db / 10) - 10 ** (pin_1db / 10)) * 1e-3 / pdc_1db)
    else:
        # the 1-dB point lies above the highest level
        pin_1db = float(pin_dbm[-1])

    if pin_dbm[0] > pin_1db - backoff_db:
        where = "input 1-dB point" if len(compressed) else "highest level's input, short of the 1-dB point,"
        raise MeasurementError(f"lowest level's input {pin_dbm[0]:.2f} dBm is less than {backoff_db:g} dB "
                               f"below the {where} {pin_1db:.2f} dBm")

    # gain at the given output power
    target_w = 1e-3 * 10 ** (gain_change_pout_dbm / 10)
    reached = np.nonzero(pout >= target_w)[0]
    if len(reached) == 0:
        raise MeasurementError(f"no level reaches {gain_change_pout_dbm:g} dBm output "
                               f"(largest {pout_dbm.max():.2f} dBm)")
    k = reached[0]
    if k == 0:
        raise MeasurementError(f"lowest level already gives {pout_dbm[0]:.2f} dBm output")
    gain_at = gain_between(pavs, gain_db, k, input_for_output(pavs, gain_db, k, target_w))
    figures["gain_change_5dbm_db"] = float(abs(gain_at - gain_ss))
    return figures


def power_figures(vectors):
    pavs, pout, pdc = measure_levels(vectors)
    figures = sweep_figures(pavs, pout, pdc)
    for number, (pin, out) in enumerate(zip(dbm(pavs), dbm(pout)), start=1):
        figures[f"level_{number}_pin_dbm"] = float(pin)
        figures[f"level_{number}_pout_dbm"] = float(out)
        figures[f"level_{number}_gain_db"] = float(out - pin)
    return figures

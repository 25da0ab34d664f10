"""Ring-down figures of the natural-mode bench: how fast the response to each current kick decays."""

import re

import numpy as np
from scipy.signal import savgol_filter

from mudflat_pa.readers import MeasurementError

STEP_S = 0.25e-12
WINDOW_S = 25e-12
SKIP_S = 5e-12
SPAN_S = 1.2e-9
RANGE_DB = 120.0
FLOOR_V = 1e-9
DROP_DB = 20.0
SMALLEST_V = 1e-7
MIN_FIT_WINDOWS = 3
PULSE_GAP_S = 10e-12
SMOOTH_S = 150e-12
SMOOTH_ORDER = 3
SLOW_MARGIN_DB = 3.0
DB_PER_NEPER = 20 / np.log(10)


def window_envelope(time, values, start, stop, window=WINDOW_S, step=STEP_S):
    """Detrended RMS and zero crossings of each whole window from start to stop.

    The waveform is resampled onto a uniform grid, and a least-squares line is taken out of
    each window, so a slow drift of the bias reads as neither ringing nor as its frequency.
    Returns (window centres, RMS, crossing counts, time from the first to the last crossing).
    """
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"{start * 1e9:.4f} to {stop * 1e9:.4f} ns lies outside the record "
                               f"({time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns)")
    per_window = int(round(window / step))
    count = int((stop - start) / window + 1e-9)
    if count < 2 * MIN_FIT_WINDOWS:
        raise MeasurementError(f"{(stop - start) * 1e12:.1f} ps holds fewer than {2 * MIN_FIT_WINDOWS} "
                               f"windows of {window * 1e12:g} ps")

    grid = start + np.arange(count * per_window) * (window / per_window)
    samples = np.interp(grid, time, values).reshape(count, per_window)

    # linear detrend of each window
    tau = np.linspace(-1, 1, per_window)
    means = samples.mean(axis=1, keepdims=True)
    slopes = (samples @ tau)[:, None] / np.dot(tau, tau)
    residual = samples - means - slopes * tau
    rms = np.sqrt(np.mean(residual ** 2, axis=1))

    # crossing instants, interpolated between grid points
    crossings = np.zeros(count, dtype=int)
    spread = np.zeros(count)
    local = grid[:per_window] - start
    for row in range(count):
        y = residual[row]
        index = np.nonzero((y[:-1] >= 0) != (y[1:] >= 0))[0]
        crossings[row] = len(index)
        if len(index) >= 2:
            at = local[index] + y[index] / (y[index] - y[index + 1]) * (local[1] - local[0])
            spread[row] = at[-1] - at[0]
    centres = start + (np.arange(count) + 0.5) * window
    return centres, rms, crossings, spread


def slow_part(time, values, start, stop, step=STEP_S, span=SMOOTH_S, order=SMOOTH_ORDER):
    """Uniform grid from start to stop and what a cubic Savitzky-Golay smoother over 150 ps keeps.

    That is the part slower than about 8 GHz: the supply wiring's ring against the on-chip
    decoupling (near 1 GHz with 500 pH) and the relaxation of the bias. The smoother is a
    symmetric FIR filter, so it adds no ringing of its own.
    """
    grid = start + np.arange(int(np.ceil((stop - start) / step - 1e-9)) + 1) * step
    points = int(round(span / step)) | 1
    if len(grid) <= points:
        raise MeasurementError(f"ring-down of {(stop - start) * 1e12:.1f} ps is shorter than "
                               f"the {span * 1e12:g} ps smoother")
    return grid, savgol_filter(np.interp(grid, time, values), points, order, mode="interp")


def ringing_frequency(crossings, spread, window):
    """Frequency from the crossings of a run of windows.

    Whole half-periods between the first and last crossing of each window give the frequency
    without the one-crossing quantisation of a plain count. Windows with fewer than two
    crossings (ringing slower than the window) fall back to the count.
    """
    usable = crossings >= 2
    if spread[usable].sum() > 0:
        return float((crossings[usable] - 1).sum() / (2 * spread[usable].sum()))
    return float(crossings.sum() / (2 * window * len(crossings)))


def damping_ratio(decay_db_per_s, frequency_hz):
    """Damping ratio of a pole whose envelope falls at decay_db_per_s and which rings at frequency_hz.

    Negative for a growing mode, zero for a steady one and 1 for a decay without ringing.
    """
    alpha = decay_db_per_s / DB_PER_NEPER
    omega = 2 * np.pi * frequency_hz
    if alpha == 0 and omega == 0:
        return 0.0
    return float(alpha / np.hypot(alpha, omega))


def fit_ring_down(time, values, start, stop, window=WINDOW_S, range_db=RANGE_DB, drop_db=DROP_DB,
                  smallest=SMALLEST_V, floor=FLOOR_V):
    """Decay rate (dB/ns), damping ratio, ringing frequency (Hz) and the fitted window centres.

    The slope is fitted to the log envelope of the tail, from where it has fallen drop_db below
    its peak to the last window above the floor, because the least damped mode is what is left
    in the tail. The floor is range_db below the peak but never under floor volts, where the
    simulator's own noise starts. An envelope that falls neither drop_db nor to the floor is
    fitted over the second half of the span, and one that drops drop_db only in its last windows
    over the last three. The later half of a long tail is fitted on its own as well, and the
    slower of the two rates is kept. A tail of fewer than three windows above the floor gives
    the mean slope from the peak to the floor instead, which is a fast decay.
    """
    centres, rms, crossings, spread = window_envelope(time, values, start, stop, window)
    peak = int(np.argmax(rms))
    if rms[peak] < smallest:
        raise MeasurementError(f"largest ringing is {rms[peak]:.3g} V RMS, below {smallest:g} V, "
                               f"so the kick did not reach the node")
    level_db = 20 * np.log10(np.maximum(rms, 1e-300))
    floor_db = max(level_db[peak] - range_db, 20 * np.log10(floor))

    below = np.nonzero(level_db[peak:] < floor_db)[0]
    last = peak + below[0] - 1 if below.size else len(rms) - 1
    dropped = np.nonzero(level_db[peak:last + 1] <= level_db[peak] - drop_db)[0]
    if dropped.size:
        first = peak + dropped[0]
    elif below.size:
        first = last + 1
    else:
        first = len(rms) // 2

    if last - first + 1 < MIN_FIT_WINDOWS and not below.size:
        first = len(rms) - MIN_FIT_WINDOWS
    if last - first + 1 >= MIN_FIT_WINDOWS:
        span = slice(first, last + 1)
        slope = np.polyfit(centres[span], level_db[span], 1)[0]

        # A weak growing mode under a large decaying one shows only late in the tail.
        if last - first + 1 >= 2 * MIN_FIT_WINDOWS:
            late = slice((first + last + 1) // 2, last + 1)
            late_slope = np.polyfit(centres[late], level_db[late], 1)[0]
            if late_slope > slope:
                span, slope = late, late_slope
    else:
        end = last + 1
        span = slice(peak, end + 1)
        slope = (level_db[end] - level_db[peak]) / (centres[end] - centres[peak])

    frequency = ringing_frequency(crossings[span], spread[span], window)
    decay = -float(slope)
    return decay * 1e-9, damping_ratio(decay, frequency), frequency, centres[span]


def slow_explains(grid, slow, rms, start, fitted, window=WINDOW_S, margin_db=SLOW_MARGIN_DB, span=SMOOTH_S):
    """Whether the curvature of the slow part on grid reaches within margin_db of the fitted tail's rms.

    Only windows two smoother spans after the start count, because before that the slow part
    also holds what the smoother takes from the ringing right after the kick. A slow part that
    does not decay over them is never taken for a mere tail.
    """
    centres, slow_rms, _, _ = window_envelope(grid, slow, start, grid[-1], window)
    count = min(len(rms), len(slow_rms))
    centres, slow_db = centres[:count], 20 * np.log10(np.maximum(slow_rms[:count], 1e-300))
    after = centres > start + 2 * span

    # a slow part that does not die away is an oscillation of its own and stays in the reading
    if after.sum() < MIN_FIT_WINDOWS or np.polyfit(centres[after], slow_db[after], 1)[0] >= 0:
        return False
    late = np.isin(np.round(centres / window), np.round(np.asarray(fitted) / window)) & after
    return bool(np.any(slow_db[late] + margin_db > 20 * np.log10(np.maximum(rms[:count], 1e-300))[late]))


def ring_down(time, values, start, stop, window=WINDOW_S, **options):
    """Decay rate (dB/ns), damping ratio and ringing frequency (Hz) of one kick's response.

    Where the slow part's curvature comes within 3 dB of the fitted tail, the tail is the slow
    part and not a mode, so the response is read again with the slow part taken out. Elsewhere
    the smoother is kept out, because after a fast, strongly damped mode it leaves a small slow
    pulse of its own.
    """
    decay, damping, frequency, fitted = fit_ring_down(time, values, start, stop, window, **options)
    grid, slow = slow_part(time, values, start, stop)
    rms = window_envelope(time, values, start, stop, window)[1]
    if slow_explains(grid, slow, rms, start, fitted, window):
        decay, damping, frequency, _ = fit_ring_down(grid, np.interp(grid, time, values) - slow, start,
                                                     grid[-1], window, **options)
    return decay, damping, frequency


def kick_span(time, drive, name="drive", gap=PULSE_GAP_S):
    """Start and end time of the one pulse in a kick's drive vector."""
    level = np.max(np.abs(drive))
    if level == 0:
        raise MeasurementError(f"{name} holds no pulse")
    active = np.nonzero(np.abs(drive) > 1e-3 * level)[0]
    if np.any(np.diff(time[active]) > gap):
        raise MeasurementError(f"{name} holds more than one pulse")
    return float(time[max(active[0] - 1, 0)]), float(time[min(active[-1] + 1, len(time) - 1)])


def kick_numbers(vectors):
    """Numbers of the responses, and the drive vector of each.

    Each response has its own drive (driveN, kicks in turn), or all share one drive (drive, one
    kick at every interface at once).
    """
    numbers = sorted(int(match.group(1)) for match in
                     (re.fullmatch(r"response(\d+)", name) for name in vectors) if match)
    if not numbers:
        raise MeasurementError("no response vectors (response1, response2, ...)")
    if numbers != list(range(1, len(numbers) + 1)):
        raise MeasurementError(f"response vectors are not numbered 1 to {len(numbers)}: {numbers}")
    numbered = [name for name in vectors if re.fullmatch(r"drive\d+", name)]
    if "drive" in vectors:
        if numbered:
            raise MeasurementError(f"a shared drive and numbered drives ({', '.join(sorted(numbered))}) together")
        return numbers, {number: "drive" for number in numbers}
    missing = [f"drive{number}" for number in numbers if f"drive{number}" not in vectors]
    if missing:
        raise MeasurementError(f"missing vectors: {', '.join(missing)}")
    return numbers, {number: f"drive{number}" for number in numbers}


def modes_figures(vectors, skip=SKIP_S, span=SPAN_S, window=WINDOW_S):
    if "time" not in vectors:
        raise MeasurementError("missing vector: time")
    numbers, drives = kick_numbers(vectors)
    time = vectors["time"]
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    for name in ["time"] + [f"response{number}" for number in numbers] + sorted(set(drives.values())):
        if not np.all(np.isfinite(vectors[name])):
            raise MeasurementError(f"NaN or inf in vector {name}")

    spans = {number: kick_span(time, vectors[drives[number]], drives[number]) for number in numbers}

    figures = {}
    results = {}
    for number in numbers:
        start = spans[number][1] + skip
        stop = start + span
        for other, (other_start, other_end) in spans.items():
            if drives[other] != drives[number] and other_start < stop and other_end > spans[number][0]:
                raise MeasurementError(f"kick {other} falls within the ring-down of kick {number}")
        try:
            decay, damping, frequency = ring_down(time, vectors[f"response{number}"], start, stop, window)
        except MeasurementError as error:
            raise MeasurementError(f"kick {number}: {error}")
        results[number] = (decay, damping, frequency)

    # worst over the kicks, the first one on a tie
    decay_worst = min(numbers, key=lambda number: results[number][0])
    damping_worst = min(numbers, key=lambda number: results[number][1])
    figures["decay_min_db_per_ns"] = results[decay_worst][0]
    figures["decay_worst_kick"] = float(decay_worst)
    figures["damping_min"] = results[damping_worst][1]
    figures["damping_worst_kick"] = float(damping_worst)
    figures["damping_worst_ghz"] = results[damping_worst][2] / 1e9
    for number in numbers:
        decay, damping, frequency = results[number]
        figures[f"kick_{number}_decay_db_per_ns"] = decay
        figures[f"kick_{number}_damping"] = damping
        figures[f"kick_{number}_ghz"] = frequency / 1e9
    return figures

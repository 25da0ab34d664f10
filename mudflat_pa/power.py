"""Figures of the 140 GHz transient power sweep."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import minimize_scalar

from mudflat_pa.readers import MeasurementError

# sweep defaults
FREQUENCY_HZ = 140e9
LOAD_OHM = 100.0
SOURCE_OHM = 50.0
WINDOW_S = 2e-9
BACKOFF_DB = 25.0
COMPRESSION_DB = 1.0
GAIN_CHANGE_POUT_DBM = 5.0
MIN_SAMPLES_PER_PERIOD = 10
RESAMPLE_PER_PERIOD = 64

# settling by an exponential fit over the hold
SAMPLE_S = 0.25e-9
RING_UP_S = 0.5e-9
MIN_SAMPLES = 8
TAUS_S = np.geomspace(0.1e-9, 100e-9, 241)
JUNCTION_RMS_K = 0.02
JUNCTION_REMAINING_K = 5.0
POUT_RMS_DB = 0.01
POUT_REMAINING_DB = 0.1
CURRENT_RMS = 0.001
CURRENT_REMAINING = 0.01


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


def hold_samples(time, values, start, stop, sample=SAMPLE_S):
    """Window means over the hold, skipping the networks' ring-up, as (window centres, means)."""
    count = int((stop - start - RING_UP_S) / sample + 1e-9)
    if count < MIN_SAMPLES:
        raise MeasurementError(f"hold of {(stop - start) * 1e9:.3f} ns gives {count} windows of "
                               f"{sample * 1e9:g} ns, at least {MIN_SAMPLES} are needed")
    ends = stop - sample * np.arange(count)[::-1]
    means = np.array([window_mean(time, values, end - sample, end) for end in ends])
    return ends - sample / 2, means


@dataclass
class Settled:
    final: float
    remaining: float
    tau: float
    rms: float


def fit_settling(t, y, end=None, taus=TAUS_S):
    """Least-squares fit of y = final + a exp(-t / tau), tau searched over taus and then refined.

    remaining is the settled value less the fitted value at end, the last sample unless given.
    """
    end = (t[-1] if end is None else end) - t[0]
    t = np.asarray(t, dtype=float) - t[0]
    y = np.asarray(y, dtype=float)

    def solve(tau):
        basis = np.column_stack([np.ones_like(t), np.exp(-t / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
        residual = y - basis @ coefficients
        return float(residual @ residual), coefficients

    squares = [solve(tau)[0] for tau in taus]
    best = int(np.argmin(squares))
    tau = taus[best]
    if 0 < best < len(taus) - 1:
        bounds = np.log([taus[best - 1], taus[best + 1]])
        tau = float(np.exp(minimize_scalar(lambda x: solve(np.exp(x))[0], bounds=bounds, method="bounded",
                                           options={"xatol": 1e-6}).x))
    total, (final, step) = solve(tau)
    return Settled(float(final), float(-step * np.exp(-end / tau)), float(tau), float(np.sqrt(total / len(t))))


def settle(t, y, what, unit, rms_limit, remaining_limit, end=None):
    """Settled value of a record over the hold, or MeasurementError.

    A record that moves by less than rms_limit is settled as it stands. Any other must fit an
    exponential within rms_limit and settle within remaining_limit of its fitted value at the
    end of the hold. A ramp fits the longest time constant, 100 ns, so its slope times 100 ns
    must stay within remaining_limit.
    """
    if not np.all(np.isfinite(y)):
        raise MeasurementError(f"{what}: NaN or inf over the hold")
    if np.ptp(y) <= rms_limit:
        return Settled(float(y[-1]), 0.0, 0.0, 0.0)
    fit = fit_settling(t, y, end)
    if fit.rms > rms_limit:
        raise MeasurementError(f"{what}: exponential fit leaves {fit.rms:.3g} {unit} rms "
                               f"(limit {rms_limit:g} {unit})")
    if abs(fit.remaining) > remaining_limit:
        raise MeasurementError(f"{what}: settled value lies {fit.remaining:+.3g} {unit} from the end "
                               f"of the hold (limit {remaining_limit:g} {unit})")
    return fit


def source_phase(phasor, start, frequency=FREQUENCY_HZ):
    """Phase in degrees of a window's phasor against the source's sin(2 pi f t)."""
    reference = -1j * np.exp(2j * np.pi * frequency * start)
    return float(np.degrees(np.angle(phasor / reference)))


def junction_names(vectors):
    return {name: name for name in vectors if name.startswith("tj") or name.endswith(".t")}


def check_vectors(vectors, junctions):
    needed = ["time", "env", "vout", "ivcc", "vsup"]
    missing = [name for name in needed if name not in vectors]
    if not junctions:
        missing.append("junction temperatures")
    missing += sorted(name for name in junctions if name not in vectors)
    if missing:
        shown = ", ".join(missing[:6]) + (f" and {len(missing) - 6} more" if len(missing) > 6 else "")
        raise MeasurementError(f"missing vectors: {shown}")
    for name in needed + sorted(junctions):
        if not np.all(np.isfinite(vectors[name])):
            raise MeasurementError(f"NaN or inf in vector {name}")
    if np.any(np.diff(vectors["time"]) < 0):
        raise MeasurementError("time runs backwards")


def measure_level(vectors, junctions, start, stop, amplitude, label, frequency=FREQUENCY_HZ, load_ohm=LOAD_OHM):
    """Settled figures of the level held from start to stop, as a dict."""
    time = vectors["time"]

    # every junction, reporting the one farthest from settled
    worst = None
    for name in sorted(junctions):
        t, rise = hold_samples(time, vectors[name], start, stop)
        fit = settle(t, rise, f"{label}: junction {junctions[name]}", "K", JUNCTION_RMS_K, JUNCTION_REMAINING_K,
                     end=stop)
        if worst is None or abs(fit.remaining) > abs(worst[1].remaining):
            worst = (junctions[name], fit)

    t, current = hold_samples(time, vectors["ivcc"], start, stop)
    scale = abs(np.mean(current))
    if scale == 0:
        raise MeasurementError(f"{label}: supply current is zero")
    current_fit = settle(t, current / scale, f"{label}: supply current", "of the mean", CURRENT_RMS,
                         CURRENT_REMAINING, stop)

    ends = t + SAMPLE_S / 2
    phasors = [fundamental(time, vectors["vout"], end, frequency=frequency, window=SAMPLE_S) for end in ends]
    pout_samples = dbm(np.abs(phasors) ** 2 / (2 * load_ohm))
    pout_fit = settle(t, pout_samples, f"{label}: output power", "dB", POUT_RMS_DB, POUT_REMAINING_DB, stop)

    supply = window_mean(time, vectors["vsup"], stop - SAMPLE_S, stop)
    return {
        "pavs": available_power(amplitude),
        "pout": 1e-3 * 10 ** (pout_fit.final / 10),
        "pdc": supply * scale * current_fit.final,
        "phase_deg": source_phase(phasors[-1], ends[-1] - SAMPLE_S, frequency),
        "pout_remaining_db": pout_fit.remaining,
        "tj_remaining_k": worst[1].remaining,
        "tj_tau_ns": worst[1].tau * 1e9,
        "tj_unit": worst[0],
    }


def measure_levels(vectors, junctions=None, frequency=FREQUENCY_HZ, load_ohm=LOAD_OHM):
    """Settled figures of every level, lowest first, as a list of dicts.

    junctions maps each thermal-node vector to a label. Without it every vector named tj* or
    *.t is taken.
    """
    if junctions is None:
        junctions = junction_names(vectors)
    check_vectors(vectors, junctions)
    levels = []
    for number, (start, stop, amplitude) in enumerate(find_levels(vectors["time"], vectors["env"], 2 * SAMPLE_S),
                                                      start=1):
        label = f"level {number} (env {amplitude:.4g} V)"
        levels.append(measure_level(vectors, junctions, start, stop, amplitude, label, frequency, load_ohm))
    return levels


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

    OP1dB, Psat and the PAE come only from a sweep that compresses by compression_db. The gain
    change is read at gain_change_pout_dbm output unless that is None.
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
    if gain_change_pout_dbm is None:
        return figures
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


def power_figures(vectors, junctions=None):
    levels = measure_levels(vectors, junctions)
    pavs, pout, pdc = (np.array([level[key] for level in levels]) for key in ("pavs", "pout", "pdc"))
    figures = sweep_figures(pavs, pout, pdc)
    for number, level in enumerate(levels, start=1):
        pin, out = float(dbm(level["pavs"])), float(dbm(level["pout"]))
        figures[f"level_{number}_pin_dbm"] = pin
        figures[f"level_{number}_pout_dbm"] = out
        figures[f"level_{number}_gain_db"] = out - pin
        figures[f"level_{number}_pout_remaining_db"] = level["pout_remaining_db"]
        figures[f"level_{number}_tj_remaining_k"] = level["tj_remaining_k"]
    return figures


# units of the cascode stages, from the netlist

def netlist_lines(text):
    """Logical lines of a SPICE netlist in lower case, continuations joined, comments dropped."""
    lines = []
    in_control = False
    for raw in text.lower().splitlines():
        line = raw.split(" $ ")[0].split(";")[0].rstrip()
        if line.startswith("$"):
            continue
        stripped = line.strip()
        if stripped.startswith(".control"):
            in_control = True
        if in_control:
            if stripped.startswith(".endc"):
                in_control = False
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def parse_netlist(text):
    """Subcircuit definitions as {name: (ports, instances)} and the top-level instances.

    An instance is (name, nodes, subcircuit). A repeated definition keeps the first, as ngspice does.
    """
    subcircuits = {}
    top = []
    current = None
    for line in netlist_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt in the netlist")
            subcircuits.setdefault(current[0], (current[1], current[2]))
            current = None
        elif words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise MeasurementError(f"instance without nodes in the netlist: {line[:60]}")
            instance = (words[0], positional[:-1], positional[-1])
            (current[2] if current else top).append(instance)
    if current is not None:
        raise MeasurementError(f".subckt {current[0]} has no .ends")
    return subcircuits, top


def cascode_units(ports, instances):
    """{instance: (role, side)} of the CE and CB units of one subcircuit.

    A CB unit has its collector on an output port (the third and fourth) and its emitter on
    the collector of a CE unit, whose base is on an input port (the first and second).
    """
    if len(ports) < 4:
        return {}
    devices = [(name, nodes) for name, nodes, model in instances if model == "npn13g2" and len(nodes) >= 3]
    ce = {name: nodes for name, nodes in devices if nodes[1] in ports[:2]}
    cb = {name: nodes for name, nodes in devices if nodes[0] in ports[2:4]}
    ce_collectors = {nodes[0] for nodes in ce.values()}
    cb_emitters = {nodes[2] for nodes in cb.values() if nodes[2] in ce_collectors}
    units = {}
    for name, nodes in ce.items():
        if nodes[0] in cb_emitters:
            units[name] = ("CE", "pn"[ports.index(nodes[1])])
    for name, nodes in cb.items():
        if nodes[2] in cb_emitters:
            units[name] = ("CB", "pn"[ports.index(nodes[0]) - 2])
    return units


def rf_units(text):
    """{unit path: (stage, role, side, nodes)} of every CE and CB unit of every cascode stage.

    nodes are the unit's collector, base and emitter as ngspice names them in the whole circuit.
    """
    subcircuits, top = parse_netlist(text)
    units = {}

    def walk(path, subcircuit, connections, depth):
        if depth > 20:
            raise MeasurementError(f"subcircuits nest deeper than 20 levels at {path}")
        ports, instances = subcircuits[subcircuit]
        if len(connections) != len(ports):
            raise MeasurementError(f"{path} connects {len(connections)} nodes to the {len(ports)} ports "
                                   f"of {subcircuit}")
        outside = dict(zip(ports, connections))

        def node(net):
            return outside.get(net, "0" if net in ("0", "gnd") else f"{path}.{net}")

        cascode = cascode_units(ports, instances)
        for name, nodes, child in instances:
            if name in cascode:
                role, side = cascode[name]
                units[f"{path}.{name}"] = (path.split(".")[-1], role, side, tuple(node(net) for net in nodes[:3]))
            elif child in subcircuits:
                walk(f"{path}.{name}", child, [node(net) for net in nodes], depth + 1)

    for name, nodes, child in top:
        if child in subcircuits:
            walk(name, child, list(nodes), 1)
    if not units:
        raise MeasurementError("no cascode stage found in the netlist")
    return units


def rf_junctions(text):
    """{thermal-node vector: label} of every CE and CB unit of every cascode stage in a netlist."""
    return {f"{path}.t": f"{stage} {role} {side} ({path.split('.')[-1]})"
            for path, (stage, role, side, _) in rf_units(text).items()}

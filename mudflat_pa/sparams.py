"""S-parameter figures of the sp and cm benches."""

import numpy as np
import skrf

from mudflat_pa.readers import MeasurementError, read_wrdata

CENTRE_HZ = 140e9
SWEEP_LOW_HZ = 1e9
SWEEP_HIGH_HZ = 300e9
BAND_DROP_DB = 3.0
PORT_OHM = 50.0
DIFFERENTIAL_OHM = 100.0
COMMON_OHM = 25.0
CM_GAIN_HZ = (30e9, 60e9, 140e9)


def read_network(path, ports):
    """Network from a wrdata file of S_1_1 S_2_1 ... S_n_n, the first index running fastest."""
    frequency, values = read_wrdata(path, ports * ports)
    s = values.reshape(len(frequency), ports, ports).transpose(0, 2, 1)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=PORT_OHM)


def balun_two_port(network):
    """Two-port from the single-ended input (port 1) to the differential output (ports 2 and 3).

    skrf pairs ports 0 and 1 of an odd port count into differential and common mode and
    leaves the last one single-ended, so the input is moved behind the output pair first.
    """
    if network.nports != 3:
        raise MeasurementError(f"expected a three-port, got {network.nports} ports")
    mixed = network.renumbered([0, 1, 2], [2, 0, 1])
    mixed.se2gmm(p=1, z0_mm=np.array([DIFFERENTIAL_OHM, COMMON_OHM]))
    return mixed.subnetwork([2, 0])


def mixed_mode_two_ports(network):
    """Differential and common-mode two-ports of a four-port (in+, in-, out+, out-)."""
    if network.nports != 4:
        raise MeasurementError(f"expected a four-port, got {network.nports} ports")
    mixed = network.copy()
    mixed.se2gmm(p=2, z0_mm=np.array([DIFFERENTIAL_OHM, DIFFERENTIAL_OHM, COMMON_OHM, COMMON_OHM]))
    return mixed.subnetwork([0, 1]), mixed.subnetwork([2, 3])


def _sweep_mask(frequency, low=SWEEP_LOW_HZ, high=SWEEP_HIGH_HZ):
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(
            f"sweep {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz "
            f"does not cover {low / 1e9:g} to {high / 1e9:g} GHz")
    return (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))


def stability(two_port):
    """Least Rollett K and greatest |Delta| over the sweep range."""
    mask = _sweep_mask(two_port.f)
    k = two_port.stability[mask]
    delta = np.abs(np.linalg.det(two_port.s[mask]))
    if np.any(np.isnan(k)) or not np.isfinite(k.min()):
        raise MeasurementError("Rollett K is undefined over the sweep")
    return float(k.min()), float(delta.max())


def value_at(frequency, y, at=CENTRE_HZ):
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at / 1e9:g} GHz lies outside the sweep")
    return float(np.interp(at, frequency, y))


def magnitude_db(s):
    magnitude = np.abs(s)
    if np.any(magnitude == 0):
        raise MeasurementError("S-parameter of exactly zero, dB undefined")
    return 20 * np.log10(magnitude)


def band(frequency, gain_db, centre=CENTRE_HZ, drop_db=BAND_DROP_DB):
    """3-dB band around the centre as (width, low edge, high edge) in Hz.

    The band is the contiguous stretch around the centre that stays within drop_db of the
    peak over the whole sweep. With the centre itself below that, there is no band and
    (0, centre, centre) is returned.
    """
    threshold = gain_db.max() - drop_db
    centre_db = value_at(frequency, gain_db, centre)
    if centre_db < threshold:
        return 0.0, centre, centre

    # walk out from the centre
    edges = []
    for direction in (-1, 1):
        if direction < 0:
            indices = np.nonzero(frequency < centre)[0][::-1]
        else:
            indices = np.nonzero(frequency > centre)[0]
        inner_f, inner_db = centre, centre_db
        edge = None
        for index in indices:
            outer_f, outer_db = frequency[index], gain_db[index]
            if outer_db < threshold:
                edge = inner_f + (threshold - inner_db) / (outer_db - inner_db) * (outer_f - inner_f)
                break
            inner_f, inner_db = outer_f, outer_db
        if edge is None:
            side = "lower" if direction < 0 else "upper"
            raise MeasurementError(f"S21 stays within {drop_db:g} dB of its peak to the sweep's end, "
                                   f"so the {side} edge is not found")
        edges.append(edge)

    low, high = edges
    return high - low, low, high


def sp_figures(network):
    two_port = balun_two_port(network)
    frequency = two_port.f
    _sweep_mask(frequency)
    s21_db = magnitude_db(two_port.s[:, 1, 0])
    s11_db = magnitude_db(two_port.s[:, 0, 0])
    width, low, high = band(frequency, s21_db)
    k_min, delta_max = stability(two_port)
    return {
        "s21_db": value_at(frequency, s21_db),
        "s11_db": value_at(frequency, s11_db),
        "bw3db_ghz": width / 1e9,
        "f3db_low_ghz": low / 1e9,
        "f3db_high_ghz": high / 1e9,
        "k_min": k_min,
        "delta_max": delta_max,
    }


def cm_figures(network):
    differential, common = mixed_mode_two_ports(network)
    kdd_min, deltadd_max = stability(differential)
    kcm_min, deltacm_max = stability(common)
    figures = {
        "kdd_min": kdd_min,
        "deltadd_max": deltadd_max,
        "kcm_min": kcm_min,
        "deltacm_max": deltacm_max,
    }

    # common-mode gain, where the return wiring closes its loops
    frequency = common.f
    mask = _sweep_mask(frequency)
    gain_db = magnitude_db(common.s[:, 1, 0])
    for at in CM_GAIN_HZ:
        figures[f"cm_gain_{at / 1e9:g}ghz_db"] = value_at(frequency, gain_db, at)
    peak = np.argmax(np.where(mask, gain_db, -np.inf))
    figures["cm_gain_max_db"] = float(gain_db[peak])
    figures["cm_gain_max_ghz"] = float(frequency[peak] / 1e9)
    return figures


def ground_figures(tied, lifted):
    """S21 with the ground pin tied and lifted behind a large inductance, and how far it moves."""
    figures = {}
    gains = []
    for label, network in (("tied", tied), ("lifted", lifted)):
        two_port = balun_two_port(network)
        _sweep_mask(two_port.f)
        gains.append(magnitude_db(two_port.s[:, 1, 0]))
        figures[f"s21_{label}_db"] = value_at(two_port.f, gains[-1])
    if gains[0].shape != gains[1].shape or not np.allclose(tied.f, lifted.f):
        raise MeasurementError("the two sweeps have different frequencies")
    mask = _sweep_mask(tied.f)
    figures["s21_shift_db"] = figures["s21_lifted_db"] - figures["s21_tied_db"]
    figures["s21_shift_max_db"] = float(np.abs(gains[1] - gains[0])[mask].max())
    return figures

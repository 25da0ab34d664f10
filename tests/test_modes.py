import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from ngspice_deck import run_deck

from mudflat_pa.modes import damping_ratio, kick_span, modes_figures, ring_down
from mudflat_pa.post import main
from mudflat_pa.readers import MeasurementError, read_raw

ROOT = Path(__file__).resolve().parents[1]
TANKS = ROOT / "tests" / "cases" / "modes_tanks.cir"
STEP = 0.2e-12
FIRST = 0.5e-9
SPACING = 1.5e-9
DB_PER_NEPER = 20 / np.log(10)


def decay_of(frequency, q):
    """Envelope decay in dB/ns of a pole at frequency with quality factor q."""
    return DB_PER_NEPER * np.pi * frequency / q * 1e-9


def damping_of(q):
    """Damping ratio of a pole whose ringing frequency and quality factor are given as above."""
    return 1 / (2 * q) / np.sqrt(1 + 1 / (4 * q ** 2))


def doublet(time, at):
    corners = at + np.array([0, 0.5, 2, 2.5, 4, 4.5]) * 1e-12
    return np.interp(time, corners, [0, 1, 1, -1, -1, 0], left=0, right=0)


def record(kicks, step=STEP, drift=0.0):
    """Vectors of a run with one kick for each (frequency, decay in dB/ns, amplitude) in kicks.

    A negative decay is a growing mode. drift adds a slow relaxation of that many volts after
    every kick, as a shifted bias would give.
    """
    time = np.arange(0, FIRST + len(kicks) * SPACING, step)
    vectors = {"time": time}
    for number, (frequency, decay, amplitude) in enumerate(kicks, start=1):
        at = FIRST + (number - 1) * SPACING
        since = np.clip(time - at - 4.5e-12, 0, None)
        alpha = decay * 1e9 / DB_PER_NEPER
        ringing = amplitude * np.exp(-alpha * since) * np.sin(2 * np.pi * frequency * since)
        relaxation = drift * np.exp(-since / 2e-9) * (time > at + 4.5e-12)
        vectors[f"response{number}"] = 1.2 + ringing + relaxation
        vectors[f"drive{number}"] = doublet(time, at)
    return vectors


def record_shared(responses, step=STEP):
    """Vectors of a run with one kick at FIRST that every response shares.

    Each (frequency, decay in dB/ns, amplitude) in responses rings in its own response.
    """
    time = np.arange(0, FIRST + 1.3e-9, step)
    since = np.clip(time - FIRST - 4.5e-12, 0, None)
    vectors = {"time": time, "drive": doublet(time, FIRST)}
    for number, (frequency, decay, amplitude) in enumerate(responses, start=1):
        alpha = decay * 1e9 / DB_PER_NEPER
        vectors[f"response{number}"] = 0.9 + amplitude * np.exp(-alpha * since) * np.sin(2 * np.pi * frequency * since)
    return vectors


# one ring-down

@pytest.mark.parametrize("frequency, q", [(140e9, 20), (140e9, 40), (60e9, 5), (250e9, 10)])
def test_damped_sine_gives_its_decay(frequency, q):
    vectors = record([(frequency, decay_of(frequency, q), 0.01)])
    figures = modes_figures(vectors)
    assert figures["decay_min_db_per_ns"] == pytest.approx(decay_of(frequency, q), rel=0.03)
    assert figures["damping_min"] == pytest.approx(damping_of(q), rel=0.03)
    assert figures["damping_worst_ghz"] == pytest.approx(frequency / 1e9, rel=0.03)


# 120 dB under a 10 mV ring, the curvature that a 5 mV drift leaves in each window after the
# line is taken out stands above the floor, so the tail is read again without the slow part.
def test_slow_drift_is_not_ringing():
    frequency, q = 140e9, 20
    vectors = record([(frequency, decay_of(frequency, q), 0.01)], drift=0.005)
    figures = modes_figures(vectors)
    assert figures["decay_min_db_per_ns"] == pytest.approx(decay_of(frequency, q), rel=0.03)
    assert figures["damping_min"] == pytest.approx(damping_of(q), rel=0.03)


def test_supply_ring_under_a_slow_mode_is_not_ringing():
    # a 1 GHz ring of the supply wiring, 5 mV and barely damped, under a 60 GHz mode of Q = 20
    vectors = record([(60e9, decay_of(60e9, 20), 0.01)])
    since = np.clip(vectors["time"] - FIRST - 4.5e-12, 0, None)
    vectors["response1"] += 5e-3 * np.exp(-since / 3e-9) * np.sin(2 * np.pi * 1e9 * since)
    figures = modes_figures(vectors)
    assert figures["damping_min"] == pytest.approx(damping_of(20), rel=0.05)
    assert figures["damping_worst_ghz"] == pytest.approx(60, rel=0.05)


def test_supply_ring_leaves_a_growing_mode_growing():
    vectors = record([(60e9, -20.0, 1e-4)])
    since = np.clip(vectors["time"] - FIRST - 4.5e-12, 0, None)
    vectors["response1"] += 5e-3 * np.exp(-since / 3e-9) * np.sin(2 * np.pi * 1e9 * since)
    figures = modes_figures(vectors)
    assert figures["damping_min"] < 0


def test_slow_growing_oscillation_stays_in_the_reading():
    # a 2 GHz oscillation growing by 10 dB/ns under a decaying 140 GHz mode is no tail to take out
    vectors = record([(140e9, decay_of(140e9, 10), 0.01)])
    since = np.clip(vectors["time"] - FIRST - 4.5e-12, 0, None)
    growth = 10 * 1e9 / DB_PER_NEPER
    vectors["response1"] += 1e-4 * np.exp(growth * since) * np.sin(2 * np.pi * 2e9 * since)
    figures = modes_figures(vectors)
    assert figures["decay_min_db_per_ns"] < 0
    assert figures["damping_min"] < 0


def test_steady_sine_fails():
    figures = modes_figures(record([(140e9, 0.0, 0.01)]))
    assert abs(figures["decay_min_db_per_ns"]) < 0.5
    assert abs(figures["damping_min"]) < 1e-4


@pytest.mark.parametrize("decay", [16.9, 17.1, 17.3])
def test_drop_in_the_last_windows(decay):
    # about 20 dB over the span, so the tail starts one to three windows before its end
    figures = modes_figures(record([(140e9, decay, 0.01)]))
    assert figures["decay_min_db_per_ns"] == pytest.approx(decay, rel=0.05)


def test_growing_sine_fails():
    figures = modes_figures(record([(140e9, -20.0, 0.001)]))
    assert figures["decay_min_db_per_ns"] == pytest.approx(-20, rel=0.03)
    assert figures["damping_min"] < 0


def test_weak_growing_mode_under_a_decaying_one_fails():
    vectors = record([(140e9, decay_of(140e9, 5), 0.01)])
    since = np.clip(vectors["time"] - FIRST - 4.5e-12, 0, None)
    growth = 10 * 1e9 / DB_PER_NEPER
    vectors["response1"] += 3e-6 * np.exp(growth * since) * np.sin(2 * np.pi * 100e9 * since) * (since > 0)
    figures = modes_figures(vectors)
    assert figures["decay_min_db_per_ns"] == pytest.approx(-10, rel=0.1)
    assert figures["damping_min"] < 0


def test_slow_mode_under_a_fast_one_sets_the_decay():
    vectors = record([(140e9, decay_of(140e9, 5), 0.01)])
    since = np.clip(vectors["time"] - FIRST - 4.5e-12, 0, None)
    alpha = decay_of(100e9, 30) * 1e9 / DB_PER_NEPER
    vectors["response1"] += 1e-4 * np.exp(-alpha * since) * np.sin(2 * np.pi * 100e9 * since)
    figures = modes_figures(vectors)
    assert figures["decay_min_db_per_ns"] == pytest.approx(decay_of(100e9, 30), rel=0.05)
    assert figures["damping_min"] == pytest.approx(damping_of(30), rel=0.05)


def test_fast_decay_reads_as_well_damped():
    # Q = 1 at 140 GHz is gone within a few windows, so only the mean slope to the floor is known.
    figures = modes_figures(record([(140e9, decay_of(140e9, 1), 0.01)]))
    assert figures["decay_min_db_per_ns"] > decay_of(140e9, 4)
    assert figures["damping_min"] > 0.2


def test_damping_ratio_of_known_poles():
    assert damping_ratio(decay_of(100e9, 10) * 1e9, 100e9) == pytest.approx(damping_of(10), rel=1e-9)
    assert damping_ratio(10e9, 0) == 1
    assert damping_ratio(0, 0) == 0
    assert damping_ratio(-1e9, 100e9) < 0


# worst over kicks

@pytest.mark.parametrize("order", [(5, 30), (30, 5)])
def test_least_damped_kick_is_picked(order):
    kicks = [(140e9, decay_of(140e9, q), 0.01) for q in order]
    figures = modes_figures(record(kicks))
    worst = order.index(30) + 1
    assert figures["damping_worst_kick"] == worst
    assert figures["decay_worst_kick"] == worst
    assert figures["damping_min"] == pytest.approx(damping_of(30), rel=0.03)
    assert figures[f"kick_{3 - worst}_damping"] == pytest.approx(damping_of(5), rel=0.03)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_and_least_damped_may_differ(order):
    # 30 GHz at Q = 3 decays more slowly than 200 GHz at Q = 15 but is far better damped.
    kicks = [(30e9, decay_of(30e9, 3), 0.01), (200e9, decay_of(200e9, 15), 0.01)]
    kicks = [kicks[index] for index in order]
    figures = modes_figures(record(kicks))
    assert figures["decay_worst_kick"] == order.index(0) + 1
    assert figures["damping_worst_kick"] == order.index(1) + 1
    assert figures["damping_min"] == pytest.approx(damping_of(15), rel=0.03)


@pytest.mark.parametrize("order", [(5, 30), (30, 5)])
def test_shared_kick_reads_every_response(order):
    responses = [(140e9, decay_of(140e9, q), 0.01) for q in order]
    figures = modes_figures(record_shared(responses))
    worst = order.index(30) + 1
    assert figures["damping_worst_kick"] == worst
    assert figures["damping_min"] == pytest.approx(damping_of(30), rel=0.03)
    assert figures[f"kick_{3 - worst}_damping"] == pytest.approx(damping_of(5), rel=0.03)
    assert figures[f"kick_{worst}_ghz"] == pytest.approx(140, rel=0.02)


def test_shared_kick_with_a_slower_mode_in_one_response():
    responses = [(140e9, decay_of(140e9, 10), 0.01), (60e9, decay_of(60e9, 20), 0.002)]
    figures = modes_figures(record_shared(responses))
    assert figures["damping_worst_kick"] == 2
    assert figures["kick_2_ghz"] == pytest.approx(60, rel=0.03)
    assert figures["damping_min"] == pytest.approx(damping_of(20), rel=0.05)


# refused records

def test_shared_and_numbered_drives_fail():
    vectors = record_shared([(140e9, 100.0, 0.01)] * 2)
    vectors["drive2"] = vectors["drive"].copy()
    with pytest.raises(MeasurementError, match="shared drive and numbered drives"):
        modes_figures(vectors)


def test_shared_drive_with_two_pulses_fails():
    vectors = record_shared([(140e9, 100.0, 0.01)] * 2)
    vectors["drive"] += doublet(vectors["time"], FIRST + 0.3e-9)
    with pytest.raises(MeasurementError, match="drive holds more than one pulse"):
        modes_figures(vectors)


def test_missing_drive_fails():
    vectors = record([(140e9, 100.0, 0.01)] * 2)
    del vectors["drive2"]
    with pytest.raises(MeasurementError, match="missing vectors: drive2"):
        modes_figures(vectors)


@pytest.mark.parametrize("name", ["time", "response1"])
def test_missing_time_or_responses_fail(name):
    vectors = record([(140e9, 100.0, 0.01)])
    del vectors[name]
    with pytest.raises(MeasurementError, match="missing vector: time|no response vectors"):
        modes_figures(vectors)


def test_gap_in_numbering_fails():
    vectors = record([(140e9, 100.0, 0.01)] * 3)
    del vectors["response2"], vectors["drive2"]
    with pytest.raises(MeasurementError, match="not numbered"):
        modes_figures(vectors)


def test_nan_fails():
    vectors = record([(140e9, 100.0, 0.01)])
    vectors["response1"][5000] = np.nan
    with pytest.raises(MeasurementError, match="NaN or inf in vector response1"):
        modes_figures(vectors)


def test_drive_without_pulse_fails():
    vectors = record([(140e9, 100.0, 0.01)])
    vectors["drive1"][:] = 0
    with pytest.raises(MeasurementError, match="drive1 holds no pulse"):
        modes_figures(vectors)


def test_drive_with_two_pulses_fails():
    vectors = record([(140e9, 100.0, 0.01)])
    vectors["drive1"] += doublet(vectors["time"], FIRST + 0.3e-9)
    with pytest.raises(MeasurementError, match="more than one pulse"):
        modes_figures(vectors)


def test_overlapping_kicks_fail():
    vectors = record([(140e9, 100.0, 0.01)] * 2)
    vectors["drive2"] = doublet(vectors["time"], FIRST + 0.6e-9)
    with pytest.raises(MeasurementError, match="kick 2 falls within the ring-down of kick 1"):
        modes_figures(vectors)


def test_short_record_fails():
    vectors = record([(140e9, 100.0, 0.01)])
    keep = vectors["time"] < FIRST + 0.8e-9
    vectors = {name: values[keep] for name, values in vectors.items()}
    with pytest.raises(MeasurementError, match="outside the record"):
        modes_figures(vectors)


def test_kick_that_misses_the_node_fails():
    with pytest.raises(MeasurementError, match="kick 2: .* did not reach the node"):
        modes_figures(record([(140e9, 100.0, 0.01), (140e9, 100.0, 1e-9)]))


def test_time_running_backwards_fails():
    vectors = record([(140e9, 100.0, 0.01)])
    vectors["time"][100], vectors["time"][101] = vectors["time"][101], vectors["time"][100]
    with pytest.raises(MeasurementError, match="backwards"):
        modes_figures(vectors)


def test_kick_span_brackets_the_pulse():
    time = np.arange(0, 100e-12, 0.25e-12)
    start, end = kick_span(time, doublet(time, 20e-12))
    assert start == pytest.approx(19.75e-12) and end == pytest.approx(24.75e-12)


def test_ring_down_on_uneven_steps():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0, 1.3e-9], rng.uniform(0, 1.3e-9, 8000))))
    alpha = decay_of(140e9, 25) * 1e9 / DB_PER_NEPER
    values = 0.01 * np.exp(-alpha * time) * np.sin(2 * np.pi * 140e9 * time)
    decay, damping, frequency = ring_down(time, values, 0.0, 1.2e-9)
    assert decay == pytest.approx(decay_of(140e9, 25), rel=0.05)
    assert frequency == pytest.approx(140e9, rel=0.03)


# through the post and ngspice

def test_missing_raw_file_fails_with_one_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "mudflat_pa.post", "modes"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "modes.raw" in result.stderr and "not found" in result.stderr


def test_garbled_raw_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "modes.raw").write_text("Title: modes\nNo. Variables: 3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["modes"]) != 0
    out, err = capsys.readouterr()
    assert out == "" and "modes.raw" in err


@pytest.fixture(scope="module")
def tanks(tmp_path_factory):
    return run_deck(tmp_path_factory, TANKS, "modes")


def test_tanks_through_ngspice(tanks, monkeypatch, capsys):
    # parallel RLC tanks: Q = R sqrt(C / L), so each envelope falls at 1 / (2 R C) nepers a second
    monkeypatch.setenv("SIGNOFF_DIR", str(tanks))
    assert main(["modes"]) == 0
    out, err = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    assert figures["kick_1_damping"] == pytest.approx(damping_of(20), rel=0.03)
    assert figures["kick_1_ghz"] == pytest.approx(140, rel=0.02)
    assert figures["kick_1_decay_db_per_ns"] == pytest.approx(decay_of(140e9, 20), rel=0.03)
    assert figures["kick_2_damping"] == pytest.approx(damping_of(5), rel=0.03)
    assert figures["kick_2_ghz"] == pytest.approx(60, rel=0.02)
    assert abs(figures["kick_3_damping"]) < 1e-3
    assert figures["damping_worst_kick"] == 3
    assert figures["damping_min"] < 0.05


def test_tank_vectors_are_named(tanks):
    vectors = read_raw(tanks / "modes.raw")
    assert sorted(vectors) == sorted(["time"] + [f"{kind}{number}" for kind in ("response", "drive")
                                                 for number in (1, 2, 3)])

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from mudflat_pa.readers import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

F = bench.CENTRE_HZ
PERIOD = 1 / F


def sine_ramp(amplitude, phase=0.0, periods=60, per_period=14, rise_db_per_period=0.6, delay=0.0):
    """A sine whose envelope rises steadily in dB, sampled unevenly as a simulator would."""
    rng = np.random.default_rng(3)
    steps = rng.uniform(0.7, 1.3, periods * per_period) * PERIOD / per_period
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= periods * PERIOD]
    envelope = amplitude * 10 ** (rise_db_per_period * (time - delay) / PERIOD / 20)
    return time, envelope * np.sin(2 * np.pi * F * (time - delay) + phase), envelope


# per-window fundamentals

def test_fundamental_of_a_sine_ramp_reads_its_amplitude_and_phase():
    time, values, envelope = sine_ramp(0.3, phase=0.6)
    centres, amplitudes = bench.window_fundamentals(time, values, 0.0, 50 * PERIOD)
    expected = np.interp(centres, time, envelope)
    assert len(centres) == 49
    assert centres[0] == pytest.approx(PERIOD)
    # the rising envelope's image at -f leaks about 0.5 % into the reading
    assert np.abs(amplitudes) == pytest.approx(expected, rel=1e-2)
    assert np.angle(amplitudes) == pytest.approx(np.full(49, 0.6), abs=5e-3)


def test_fundamental_catches_a_factor_of_two_and_a_swapped_sign():
    time, values, _ = sine_ramp(0.3, phase=0.6)
    _, single = bench.window_fundamentals(time, values, 0.0, 20 * PERIOD)
    _, double = bench.window_fundamentals(time, 2 * values, 0.0, 20 * PERIOD)
    _, negated = bench.window_fundamentals(time, -values, 0.0, 20 * PERIOD)
    assert np.abs(double / single) == pytest.approx(np.full(len(single), 2.0), rel=1e-9)
    assert np.angle(negated) == pytest.approx(np.full(len(single), 0.6 - np.pi), abs=5e-3)


def test_fundamental_of_a_cosine_leads_by_a_quarter_period():
    time = np.linspace(0, 10 * PERIOD, 201)
    _, amplitudes = bench.window_fundamentals(time, 0.5 * np.cos(2 * np.pi * F * time), 0.0, 10 * PERIOD)
    assert np.abs(amplitudes) == pytest.approx(np.full(9, 0.5), rel=1e-4)
    assert np.angle(amplitudes) == pytest.approx(np.full(9, np.pi / 2), abs=1e-4)


@pytest.mark.parametrize("change, message", [
    (lambda t, v: (t, np.where(np.arange(len(v)) == 40, np.nan, v)), "NaN"),
    (lambda t, v: (t[::-1], v), "backwards"),
    (lambda t, v: (t[:-1], v), "equal 1-D"),
    (lambda t, v: (t[::8], v[::8]), "samples in the window"),
])
def test_fundamental_refuses_bad_data(change, message):
    time, values, _ = sine_ramp(0.3)
    time, values = change(time, values)
    with pytest.raises(MeasurementError, match=message):
        bench.window_fundamentals(time, values, 0.0, 20 * PERIOD)


def test_fundamental_refuses_a_window_outside_the_data():
    time, values, _ = sine_ramp(0.3, periods=10)
    with pytest.raises(MeasurementError, match="outside the data"):
        bench.window_fundamentals(time, values, 0.0, 12 * PERIOD)


# delay and AM curves

@pytest.mark.parametrize("delay", [3e-12, 11e-12, -4e-12])
def test_group_delay_from_the_phase_slope(delay):
    frequencies = (139e9, 140e9, 141e9)
    ratios = [2.0 * np.exp(-2j * np.pi * f * delay) for f in frequencies]
    assert bench.group_delay(ratios) == pytest.approx(delay, rel=1e-6)


def test_am_curves_pair_the_output_with_the_delayed_input():
    delay = 10e-12
    time, vin, _ = sine_ramp(0.01, periods=60)
    _, vout, _ = sine_ramp(0.01 * 4.0, phase=0.3, periods=60, delay=delay)
    centres, fin = bench.window_fundamentals(time, vin, 0.0, 58 * PERIOD)
    _, fout = bench.window_fundamentals(time, vout, 0.0, 58 * PERIOD)
    amplitude_in, amplitude_out, shift = bench.am_curves(centres, fin, fout, delay, 5 * PERIOD)
    assert amplitude_out / amplitude_in == pytest.approx(np.full(len(amplitude_in), 4.0), rel=1e-2)
    assert shift == pytest.approx(np.zeros(len(shift)), abs=5e-3)

    # without the delay the rising ramp reads about 0.84 dB low
    low_in, low_out, _ = bench.am_curves(centres, fin, fout, 0.0, 5 * PERIOD)
    assert 20 * np.log10(np.mean(low_out / low_in) / 4) == pytest.approx(-0.84, abs=0.1)


def test_am_curves_take_a_negative_delay():
    delay = -5e-12
    time, vin, _ = sine_ramp(0.01, periods=60)
    _, vout, _ = sine_ramp(0.02, periods=60, delay=delay)
    centres, fin = bench.window_fundamentals(time, vin, 0.0, 58 * PERIOD)
    _, fout = bench.window_fundamentals(time, vout, 0.0, 58 * PERIOD)
    amplitude_in, amplitude_out, _ = bench.am_curves(centres, fin, fout, delay, 5 * PERIOD)
    assert amplitude_out / amplitude_in == pytest.approx(np.full(len(amplitude_in), 2.0), rel=1e-2)
    assert centres[-1] - delay > centres[-1] and len(amplitude_in) < len(centres)


def test_am_curves_scale_to_the_small_signal_ratio():
    time, vin, _ = sine_ramp(0.01, periods=40)
    centres, fin = bench.window_fundamentals(time, vin, 0.0, 38 * PERIOD)
    amplitude_in, amplitude_out, _ = bench.am_curves(centres, fin, 3 * fin, 0.0, 2 * PERIOD, small_signal=3.3j)
    assert amplitude_out / amplitude_in == pytest.approx(np.full(len(amplitude_in), 3.3), rel=1e-9)
    with pytest.raises(MeasurementError, match="off the AC ratio"):
        bench.am_curves(centres, fin, 3 * fin, 0.0, 2 * PERIOD, small_signal=6.0)


def test_am_curves_refuse_an_implausible_delay():
    time, vin, _ = sine_ramp(0.01, periods=40)
    centres, fin = bench.window_fundamentals(time, vin, 0.0, 38 * PERIOD)
    for delay in (-1e-9, 1e-9, math.nan):
        with pytest.raises(MeasurementError, match="group delay"):
            bench.am_curves(centres, fin, fin, delay, 2 * PERIOD)


# ngspice output readers

def test_whole_amplifier_log_reads():
    log = (CASES / "model_whole.log").read_text()
    assert bench.dc_values(log) == {"i_stage1": 12.0071, "i_stage2": 19.8516, "i_stage3": 36.2835, "vcb": 1.75083}
    assert complex(*bench.echoed(log, "s21", 2)) == complex(25.9951, -2.21863)
    table = bench.noise_table(log)
    assert table["inoise_spectrum"] == 1.32e-9


def test_noise_groups_sum_device_rows_only():
    table = bench.noise_table((CASES / "model_whole.log").read_text())
    cells = bench.instance_cells([(CASES / "model_cells.sp").read_text()])
    shares = bench.contributions(table, cells)
    assert shares["hbt"] == pytest.approx(9 / 15, rel=1e-5)
    assert shares["rppd"] == pytest.approx(4 / 15, rel=1e-5)
    assert shares["network_loss"] == pytest.approx(2 / 15, rel=1e-5)
    assert sum(shares.values()) == pytest.approx(1.0, rel=1e-5)


def test_noise_rows_that_do_not_sum_fail():
    table = bench.noise_table((CASES / "model_whole.log").read_text())
    cells = bench.instance_cells([(CASES / "model_cells.sp").read_text()])
    table["onoise_spectrum"] *= 1.2
    with pytest.raises(bench.BenchError, match="sum to"):
        bench.contributions(table, cells)


def test_noise_row_of_an_unknown_instance_fails():
    table = bench.noise_table((CASES / "model_whole.log").read_text())
    table["onoise_r.xdut.xcore.xnowhere.r1"] = 1e-9
    with pytest.raises(bench.BenchError, match="lack"):
        bench.contributions(table, bench.instance_cells([(CASES / "model_cells.sp").read_text()]))


@pytest.mark.parametrize("case, reader, message", [
    ("model_whole_short_s21.log", lambda log: bench.echoed(log, "s21", 2), "expected one line"),
    ("model_whole_garbled_noise.log", bench.noise_table, "unparsed"),
    ("model_whole_cut.log", bench.noise_table, "no printed noise"),
])
def test_garbled_or_cut_logs_fail(case, reader, message):
    with pytest.raises(bench.BenchError, match=message):
        reader((CASES / case).read_text())


@pytest.mark.parametrize("log, message", [
    ("", "found 0 lines"),
    ("ratio 1 2 3\n", "found 1 lines"),
    ("ratio 1 2 3 4 5 6\nratio 1 2 3 4 5 6\n", "found 2 lines"),
    ("ratio 1 2 3 4 5 nan\n", "not a finite"),
    ("ratio 1 2 3 4 5 x\n", "unparsed"),
])
def test_echoed_refuses(log, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.echoed(log, "ratio", 6)


@pytest.mark.parametrize("log", ["dc vcb\n", "dc vcb 1.75\ndc vcb 1.75\n", "dc vcb 1.7x\n", "dc vcb nan\n"])
def test_operating_point_lines_refused(log):
    with pytest.raises(bench.BenchError):
        bench.dc_values(log)


def test_failed_simulation_log_fails():
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.check_log("doAnalyses: TRAN:  Timestep too small; trouble with node\n", "stage1_tran")
    bench.check_log("Warning: singular matrix:  check node xdut.xcore.x1\nNote: Dynamic gmin stepping completed\n", "stage1_tran")


def test_missing_two_port_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        bench.read_two_port(tmp_path / "stage1_sp_code8.dat", 4)


def test_two_port_of_another_sweep_fails(tmp_path):
    path = tmp_path / "stage1_sp_code8.dat"
    frequency = np.linspace(100e9, 180e9, 9)
    rows = []
    for f in frequency:
        row = []
        for index in range(16):
            row += [f"{f:.6e}", "0.1" if index % 5 else "0.2", "0.0"]
        rows.append(" ".join(row))
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(bench.BenchError, match="17 points"):
        bench.read_two_port(path, 4)


def test_noise_figure_of_a_noise_of_the_source_itself_is_3_db():
    inoise = math.sqrt(4 * bench.BOLTZMANN * bench.T0_K * 50)
    assert bench.noise_figure_db(inoise) == pytest.approx(10 * math.log10(2), abs=1e-9)
    with pytest.raises(bench.BenchError):
        bench.noise_figure_db(0.0)


# operating point check and temperatures

@pytest.mark.parametrize("block, whole", [(12.0, 12.13), (12.13, 12.0)])
def test_operating_point_more_than_one_percent_off_fails(block, whole):
    with pytest.raises(bench.BenchError, match="differs"):
        bench.check_dc("stage1", {"i_stage1": block}, {"i_stage1": whole}, "i_stage1")


def test_operating_point_within_one_percent_passes():
    assert bench.check_dc("stage1", {"vcb": 1.755}, {"vcb": 1.75}, "vcb") == pytest.approx(0.005 / 1.75)


@pytest.mark.parametrize("corner, other", [(27, 47), (105, 85), (-40, -20)])
def test_second_temperature_stays_inside_the_kit(corner, other):
    assert bench.other_temperature(corner) == other


def test_stage3_wiring_with_a_dangling_net_fails():
    netlist = "\n".join(f".subckt {cell} {ports}\n.ends" for cell, ports in [
        ("balun_in", "rfin outp outn vss"), ("pa_cascode4", "inp inn outp outn vcc vcb ib vss"),
        ("pa_cascode7", "inp inn outp outn vcc vcb ib vss cbbp cbbn"), ("ismn1", "inp inn outp outn vcc vss"),
        ("ismn2", "inp inn outp outn vcc vss"), ("omn", "inp inn outp outn vcc vss"),
        ("pa_stage3", "inp inn outp outn vcc vcb ib bias irep vss cbbp cbbn cbdp cbdn ep en")])
    top = (ROOT / "cells" / "pa_top.sp").read_text()
    core = (ROOT / "cells" / "pa_core.sp").read_text()
    assert ".subckt mb_stage3 " in bench.block_subckts(netlist, core, top)
    broken = core.replace("xw3ip b3p s3ip ind_q10", "xw3ip b3p s3ipx ind_q10")
    with pytest.raises(bench.BenchError, match="unconnected"):
        bench.block_subckts(netlist, broken, top)

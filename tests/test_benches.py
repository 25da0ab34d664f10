"""Known answers for the measurements in benches/bias_dc.sp and benches/vcb_loop.sp.

Each test runs one bench on the behavioural stand-in in tests/cases/pa_bias_stub.sp, at the
kit's typical corner, 2.5 V and 27 C, and checks what it prints.
"""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "pa_bias_stub.sp"
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)\s*$")

# Stand-in values, as in the stub
IREF = 100e-6 + (2.5 - 0.9) / 1e6
LOAD_CAP = 3 * (1.5e-15 * 40 * 40 + 40e-18 * 160)


def kit_header():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set, so the kit's models cannot be found")
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise RuntimeError(f"no ngspice models under {models}")
    libs = [("cornerMOSlv", "mos_tt"), ("cornerMOShv", "mos_tt"), ("cornerRES", "res_typ"),
            ("cornerCAP", "cap_typ"), ("cornerHBT", "hbt_typ"), ("cornerDIO", "dio_tt")]
    lines = [f".lib {models / name}.lib {section}" for name, section in libs]
    return lines + [".temp 27", ".param vdd=2.5"]


def spiceinit():
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set ng_nomodcheck", "set num_threads=1"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def run_bench(tmp_path, bench, stub_text, params):
    """Runs a bench on a stand-in cell; returns (figures, log)."""
    deck = (ROOT / "benches" / bench).read_text().splitlines()
    cell = tmp_path / "pa_bias.sp"
    cell.write_text(stub_text)
    overrides = [f".param {name}={value}" for name, value in params.items()]
    body = deck[1:]
    end = max(i for i, line in enumerate(body) if line.strip().lower() == ".end")
    text = [deck[0], *kit_header(), f".include {cell}", *body[:end], *overrides, ".end"]
    (tmp_path / "run.sp").write_text("\n".join(text) + "\n")
    (tmp_path / ".spiceinit").write_text(spiceinit())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                            capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures, log


def stub():
    return STUB.read_text()


# bias_dc

def test_dc_currents_compliance_and_trim(tmp_path):
    figures, _ = run_bench(tmp_path, "bias_dc.sp", stub(), {
        "code": 0, "stub_weight1": 0.9, "stub_slope2": -0.02, "stub_slope3": 0.03})
    node = figures["ib3_node_v"]
    ib3 = 30 * IREF * 30 / 38 * (1 + 0.03 * (node - 1.8))
    assert figures["ib3_ma"] == pytest.approx(1e3 * ib3, rel=1e-4)
    assert figures["ib1_ma"] == pytest.approx(1e3 * 15 * IREF * 30 / 38, rel=1e-4)
    assert figures["idd_ma"] == pytest.approx(2.5, rel=1e-3)
    assert figures["vcb_v"] == pytest.approx(1.7364, abs=1e-4)
    # the worst of the three outputs, here the first
    assert figures["dac_error_pct"] == pytest.approx(100 * (38 / 37.2 - 1), rel=1e-3)
    # output 2 falls with voltage, so its worst is at 1.5 V on the high side
    assert figures["ib1_compliance_pct"] < 1e-3
    assert figures["ib2_compliance_pct"] == pytest.approx(0.6, rel=1e-2)
    assert figures["ib3_compliance_pct"] == pytest.approx(0.9, rel=1e-2)
    assert figures["ib3_vdd_drift_pct"] == pytest.approx(100 * 0.4e-6 / IREF, rel=3e-2)


def test_dc_trim_worst_last_and_hot_drift(tmp_path):
    figures, _ = run_bench(tmp_path, "bias_dc.sp", stub(), {
        "code": 15, "stub_weight3": 0.9, "stub_slope1": 0.01, "stub_tc": 1e-4, "stub_cold": 0})
    assert figures["ib1_compliance_pct"] == pytest.approx(0.3, rel=1e-2)
    assert figures["ib3_ma"] == pytest.approx(1e3 * 30 * IREF * 43.5 / 38, rel=1e-4)
    assert figures["dac_error_pct"] == pytest.approx(100 * (1 - 43.5 * 38 / (37.2 * 45)), rel=1e-3)
    assert figures["ib3_temp_drift_pct"] == pytest.approx(0.78, rel=1e-2)


def test_dc_cold_drift(tmp_path):
    figures, _ = run_bench(tmp_path, "bias_dc.sp", stub(), {
        "code": 8, "stub_tc": 1e-4, "stub_cold": 1})
    assert figures["ib3_temp_drift_pct"] == pytest.approx(1.34, rel=1e-2)
    assert figures["dac_error_pct"] < 1e-3


def test_dc_unsettled_prints_no_figures(tmp_path):
    figures, log = run_bench(tmp_path, "bias_dc.sp", stub(), {"stub_tau": "2u"})
    assert "ib3_ma" not in figures
    assert "error: the operating point moved" in log


# vcb_loop

def loop_expectation(c1):
    """Phase margin and settling time of the stand-in's VCB loop."""
    p1 = 1 / (10e3 * c1)
    p2 = 1 / (1e3 * LOAD_CAP)
    omega = np.logspace(4, 11, 200001)
    gain = 100 / ((1 + 1j * omega / p1) * (1 + 1j * omega / p2))
    cross = np.argmax(np.abs(gain) < 1)
    margin = 180 + math.degrees(np.angle(gain[cross]))

    # VCB after a 1 mA step, from 0.5 mA sourced to 0.5 mA sunk over 100 ps
    step = 1e-12
    time = np.arange(0, 1e-6, step)
    load = np.clip(time / 100e-12, 0, 1) * -1e-3 + 0.5e-3
    ctrl, vcb = 0.0, 0.0
    trace = np.empty_like(time)
    # start from the settled state with 0.5 mA sourced
    vcb = -0.5e-3 * 1e3 / 101
    ctrl = -10 * vcb
    for k, current in enumerate(load):
        dctrl = (-1e-3 * vcb - ctrl / 10e3) / c1
        dvcb = (10e-3 * ctrl - vcb / 1e3 - current) / LOAD_CAP
        ctrl += step * dctrl
        vcb += step * dvcb
        trace[k] = vcb
    final = 0.5e-3 * 1e3 / 101
    outside = np.nonzero(np.abs(trace - final) > 3e-3)[0]
    settle = time[outside[-1]] if outside.size else 0.0
    return margin, 1e9 * settle


def test_loop_known_answers(tmp_path):
    figures, log = run_bench(tmp_path, "vcb_loop.sp", stub(), {"stub_c1": "100p"})
    margin, settle = loop_expectation(100e-12)
    assert figures["vcb_v"] == pytest.approx(1.7364, abs=1e-4)
    assert figures["vcb_shift_source_mv"] == pytest.approx(0.5e-3 * 1e3 / 101 * 1e3, rel=1e-2)
    assert figures["vcb_shift_sink_mv"] == pytest.approx(0.5e-3 * 1e3 / 101 * 1e3, rel=1e-2)
    assert figures["vcb_pm_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["vcb_settle_ns"] == pytest.approx(settle, rel=0.1)
    assert figures["vcb_vdd_shift_mv"] == pytest.approx(0.73456 * 0.4 / 101 * 1e3, rel=1e-2)


def test_loop_margin_follows_the_pole(tmp_path):
    figures, _ = run_bench(tmp_path, "vcb_loop.sp", stub(), {"stub_c1": "20p"})
    margin, _ = loop_expectation(20e-12)
    assert margin < 45
    assert figures["vcb_pm_deg"] == pytest.approx(margin, abs=1.0)


def test_loop_without_injection_node_fails(tmp_path):
    text = stub().replace(" sense ", " tap ")
    assert " sense" not in text.split(".subckt", 1)[1]
    figures, log = run_bench(tmp_path, "vcb_loop.sp", text, {})
    assert "vcb_pm_deg" not in figures
    assert "error: no trusted loop gain" in log


# ib_loop

def ib_loop_expectation(gain):
    """Phase margin and crossover of one stand-in loop, cut at its 164 ohm segment."""
    freq = np.logspace(1, 10, 400001)
    s = 2j * math.pi * freq
    load = 1 / (1 / 10e6 + s * 10e-12)
    loop = gain / (1 + s / (2 * math.pi * 10e3)) * load / (10e3 + 164 + load)
    cross = np.argmax(np.abs(loop) < 1)
    return 180 + math.degrees(np.angle(loop[cross])), freq[cross]


def test_ib_loop_known_answers(tmp_path):
    figures, log = run_bench(tmp_path, "ib_loop.sp", stub(), {})
    for name, gain in [("ib1", 1000), ("ib2", 300), ("ib3", 100)]:
        margin, cross = ib_loop_expectation(gain)
        assert figures[f"{name}_pm_deg"] == pytest.approx(margin, abs=1.0), log
        assert figures[f"{name}_crossover_hz"] == pytest.approx(cross, rel=0.02)


def test_ib_loop_gain_order_swapped(tmp_path):
    figures, _ = run_bench(tmp_path, "ib_loop.sp", stub(), {
        "stub_gain1": 100, "stub_gain2": 300, "stub_gain3": 1000})
    assert figures["ib1_pm_deg"] == pytest.approx(ib_loop_expectation(100)[0], abs=1.0)
    assert figures["ib3_pm_deg"] == pytest.approx(ib_loop_expectation(1000)[0], abs=1.0)
    assert figures["ib1_pm_deg"] > figures["ib2_pm_deg"] > figures["ib3_pm_deg"]


def test_ib_loop_inverted_sign_prints_no_margin(tmp_path):
    figures, log = run_bench(tmp_path, "ib_loop.sp", stub(), {"stub_loop_sign": -1})
    assert "ib1_pm_deg" not in figures
    assert "error: no trusted loop gain" in log

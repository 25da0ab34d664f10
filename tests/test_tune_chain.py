"""Known answers for the two-port algebra of scripts/tune_chain.py."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import tune_chain as tune  # noqa: E402

F = np.array([70e9, 140e9, 210e9])
W = 2 * np.pi * F


def ideal_line(z0, electrical_deg):
    theta = np.deg2rad(electrical_deg) * F / 140e9
    abcd = np.zeros((len(F), 2, 2), dtype=complex)
    abcd[:, 0, 0] = np.cos(theta)
    abcd[:, 0, 1] = 1j * z0 * np.sin(theta)
    abcd[:, 1, 0] = 1j * np.sin(theta) / z0
    abcd[:, 1, 1] = np.cos(theta)
    return abcd


def test_series_inductor():
    z = 1j * W * 100e-12
    s = tune.s_from_abcd(tune.series(z), 50, 50)
    assert np.allclose(s[:, 1, 0], 2 / (2 + z / 50))
    assert np.allclose(s[:, 0, 0], (z / 50) / (2 + z / 50))
    assert np.allclose(s[:, 0, 1], s[:, 1, 0])


def test_split_inductor_cascades_to_the_whole():
    whole = tune.series(1j * W * 100e-12)
    halves = tune.cascade(tune.series(1j * W * 30e-12), tune.series(1j * W * 70e-12))
    assert np.allclose(whole, halves)


def test_matched_quarter_wave_lines():
    quarter = ideal_line(50, 90)
    s = tune.s_from_abcd(tune.cascade(quarter, quarter), 50, 50)
    assert np.allclose(abs(s[:, 0, 0]), 0, atol=1e-12)
    assert s[1, 1, 0] == pytest.approx(-1)
    assert s[0, 1, 0] == pytest.approx(-1j)


def test_quarter_wave_transformer_between_unequal_ports():
    # a 70.7 ohm quarter wave matches 50 to 100 ohm at 140 GHz, and only there
    s = tune.s_from_abcd(ideal_line(np.sqrt(5000), 90), 50, 100)
    assert abs(s[1, 0, 0]) < 1e-12
    assert abs(s[1, 1, 0]) == pytest.approx(1)
    assert abs(s[0, 0, 0]) > 0.1
    reverse = tune.s_from_abcd(ideal_line(np.sqrt(5000), 90), 100, 50)
    assert abs(reverse[1, 0, 0]) < 1e-12


def test_s_and_abcd_round_trip_with_unequal_ports():
    abcd = tune.cascade(tune.series(20 + 1j * W * 50e-12), tune.shunt(1 / (5 - 1j / (W * 80e-15))))
    back = tune.abcd_from_s(tune.s_from_abcd(abcd, 50, 100), 50, 100)
    assert np.allclose(back, abcd)


def test_differential_doubles_a_series_arm():
    half = tune.series(np.full(len(F), 30 + 10j))
    s = tune.s_from_abcd(tune.differential(half), 100, 100)
    assert np.allclose(s[:, 1, 0], 2 / (2 + (60 + 20j) / 100))


def test_terminated_tee_is_a_shunt_impedance():
    tee = np.broadcast_to(2 / 3 * np.ones((3, 3)) - np.eye(3), (len(F), 3, 3)).astype(complex)
    z = 20 + 1j * W * 40e-12
    gamma = (z - 50) / (z + 50)
    expected = tune.s_from_abcd(tune.shunt(1 / z), 50, 50)
    assert np.allclose(tune.terminate(tee, gamma), expected)


def test_inductor_model_has_q_of_ten_at_140_ghz():
    z = tune.inductor(338e-12, F)
    assert z[1].imag / z[1].real == pytest.approx(10)
    assert z[1].imag / W[1] == pytest.approx(338e-12)
    assert tune.inductor(338e-12, np.array([1.0]))[0].real == pytest.approx(338e-12 * 8e9, rel=1e-3)


def test_centre_tapped_half_in_each_mode():
    differential = tune.centre_tapped(156e-12, 0.6, F, "differential")
    assert np.allclose(differential, tune.inductor(156e-12, F))
    common = tune.centre_tapped(156e-12, 0.6, F, "common")
    assert common[1] == pytest.approx(13.722 + 43.662j, rel=1e-4)
    assert np.allclose(common.real, differential.real)
    # uncoupled halves are two ind_q10
    assert np.allclose(tune.centre_tapped(156e-12, 0.0, F, "common"), differential)
    assert np.allclose(tune.centre_tapped(0.0, 0.6, F, "common"), 0)
    with pytest.raises(ValueError):
        tune.centre_tapped(156e-12, 0.6, F, "odd")


def test_rppd_ohm_counts_both_ends():
    # figures of the kit's rppd in ngspice at typ and 27 C
    assert tune.rppd_ohm(2.6, 0.5) == pytest.approx(76.69, rel=1e-3)
    assert tune.rppd_ohm(1, 0.77) == pytest.approx(267.83, rel=1e-3)
    assert tune.rppd_ohm(7.03, 0.5) == pytest.approx(28.42, rel=1e-3)
    assert tune.rppd_ohm(4, 0.5) == pytest.approx(49.90, rel=1e-3)
    # one end counted would read 235 and 23.5 ohm
    assert tune.rppd_ohm(1, 0.77) > 260
    assert tune.rppd_ohm(7.03, 0.5) > 28
    with pytest.raises(ValueError):
        tune.rppd_ohm(0, 0.5)
    with pytest.raises(ValueError):
        tune.rppd_ohm(1, -0.5)


def test_rppd_sheet_and_ends_move_apart_over_the_corners():
    # the ends keep 35 ohm um at every corner, and only the sheet follows cornerRES
    assert tune.rppd_ohm(4, 0.5, sheet=286) == pytest.approx(53.14, rel=1e-3)
    assert tune.rppd_ohm(4, 0.5, sheet=234) == pytest.approx(46.66, rel=1e-3)
    assert tune.rppd_ohm(10, 20, temperature=-40) == pytest.approx(521.84, rel=1e-3)
    assert tune.rppd_ohm(10, 20, temperature=105) == pytest.approx(534.01, rel=1e-3)
    # the ends fall with temperature while the sheet rises
    assert tune.rppd_ohm(10, 0.5, temperature=105) < tune.rppd_ohm(10, 0.5) < tune.rppd_ohm(10, 0.5, temperature=-40)


@pytest.mark.parametrize("ohm", [3.0, 23.0, 50.0, 199.0, 201.0, 268.0, 957.0])
def test_rppd_size_gives_back_its_value(ohm):
    width, length = tune.rppd_size(ohm)
    assert tune.rppd_ohm(width, length) == pytest.approx(ohm, rel=1e-9)
    assert length == 0.5 if ohm <= 200 else width == 1.0
    rounded = tune.rppd(ohm)
    assert tune.rppd_ohm(*rounded) == pytest.approx(ohm, rel=0.02)
    with pytest.raises(ValueError):
        tune.rppd_size(0)


def test_resistor_at_the_corner():
    slow = tune.CornerData("ss_hot", 1.1, 1.1, None, temperature=105.0)
    width, length = tune.rppd_size(50.0)
    assert tune.resistor(50.0, slow) == pytest.approx(tune.rppd_ohm(width, length, 286, 105))
    assert tune.resistor(50.0, tune.CornerData("tt", 1.0, 1.0, None)) == pytest.approx(50.0)
    assert tune.resistor(0.0, slow) == 0


SIZES = {"a": (1, 0.77), "b": (7.03, 0.5), "c": (0.5, 54), "d": (4, 0.5), "e": (10, 20)}


@pytest.mark.parametrize("section, sheet, temperature", [("res_typ", 260, 27), ("res_wcs", 286, 105),
                                                         ("res_bcs", 234, -40)])
def test_rppd_ohm_against_the_kit_in_ngspice(tmp_path, section, sheet, temperature):
    import os
    import shutil
    import subprocess
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit's rppd cannot be found"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (tmp_path / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {kit / 'osdi' / 'r3_cmc.osdi'}\n")
    (tmp_path / "deck.cir").write_text(f"* rppd at {section}\n.lib {kit / 'models' / 'cornerRES.lib'} {section}\n"
                                       f".temp {temperature}\n.include {tune.ROOT / 'tests' / 'cases' / 'rppd_sizes.cir'}\n.end\n")
    run = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    simulated = {name: float(value) * 1e6 for name, value in re.findall(r"^ohm_(\w) = (\S+)", run.stdout, re.M)}
    assert sorted(simulated) == sorted(SIZES), run.stdout + run.stderr
    for name, (width, length) in SIZES.items():
        assert tune.rppd_ohm(width, length, sheet, temperature) == pytest.approx(simulated[name], rel=3e-3), name


def test_smallest_tank_is_the_smallest_cap_cmim():
    assert tune.OPTIONAL["tank1"] == pytest.approx(1.145)
    assert tune.mim_farad(tune.MIM_SMALLEST) == pytest.approx(2.2e-15, rel=0.05)


def test_cb_decoupling_across_the_halves():
    corner = tune.CornerData("tt", 1.0, 1.0, None)
    # the 21.2 um capacitor across the halves gives each half what 30 um to ground gave
    across = tune.cb_decoupling((21.2, 50.0), corner, F, "differential")
    to_ground = 1 / (1 / tune.mim(30, F, 1.0) + 1 / 50)
    assert np.allclose(across.imag, to_ground.imag, rtol=0.01)
    assert np.allclose(tune.cb_decoupling((21.2, 50.0), corner, F, "common"), 50)
    slow = tune.CornerData("ss_hot", 1.1, 1.1, None, temperature=105.0)
    assert np.allclose(tune.cb_decoupling((21.2, 50.0), slow, F, "common"), 52.5, rtol=2e-3)
    # no boost: common mode sees 50 ohm, a match, and differential drive almost a short
    assert np.allclose(tune.boost_gamma(0.0, 0, corner, F, mode="common"), 0, atol=1e-6)
    assert np.all(tune.boost_gamma(0.0, 0, corner, F, mode="differential").real < -0.9)
    with pytest.raises(ValueError):
        tune.cb_decoupling((21.2, 50.0), corner, F, "odd")


def test_output_termination_in_each_mode():
    corner = tune.CornerData("tt", 1.0, 1.0, None)
    chain = tune.Chain(termination=(600e-12, 0.6, 25.0))
    low = np.array([1e9, 140e9])
    differential = tune.output_termination(chain, corner, low, "differential")
    common = tune.output_termination(chain, corner, low, "common")
    assert differential[0].real == pytest.approx(4.805, rel=1e-3)
    assert differential[1].imag == pytest.approx(2 * np.pi * 140e9 * 600e-12, rel=1e-6)
    assert common[0].real == pytest.approx(54.805, rel=1e-4)
    assert common[1] - 50 == pytest.approx(tune.centre_tapped(600e-12, 0.6, low, "common")[1])


def thru_corner(count=len(F)):
    """Corner whose balun and stages are ideal thrus, the CB ports cut off."""
    three = np.zeros((count, 3, 3), dtype=complex)
    three[:, 0, 1] = three[:, 1, 0] = 1
    two = three[:, :2, :2].copy()
    return tune.CornerData("tt", 1.0, 1.0, two, [three] * 3, [three] * 3)


def test_output_termination_acts_in_its_own_mode():
    corner = thru_corner()
    chain = tune.Chain()
    heavy = tune.Chain(termination=(600e-12, 0.6, 250.0))
    assert np.allclose(tune.chain_s(chain, corner, F), tune.chain_s(heavy, corner, F))
    assert np.allclose(tune.core_s(chain, corner, "differential", F), tune.core_s(heavy, corner, "differential", F))
    assert not np.allclose(tune.core_s(chain, corner, "common", F), tune.core_s(heavy, corner, "common", F))
    shorter = tune.Chain(termination=(300e-12, 0.6, 25.0))
    assert not np.allclose(tune.chain_s(chain, corner, F), tune.chain_s(shorter, corner, F))


def test_feed_coupling_acts_in_common_mode_only():
    corner = thru_corner()
    chain = tune.Chain()
    loose = tune.Chain(coupling=(0.0, 0.6, 0.6))
    assert np.allclose(tune.chain_s(chain, corner, F), tune.chain_s(loose, corner, F))
    assert np.allclose(tune.core_s(chain, corner, "differential", F), tune.core_s(loose, corner, "differential", F))
    assert not np.allclose(tune.core_s(chain, corner, "common", F), tune.core_s(loose, corner, "common", F))


def test_common_figures_read_the_common_mode_core():
    corner = thru_corner(len(tune.FREQUENCY))
    chain = tune.Chain()
    values = tune.common_figures(chain, corner)
    s = tune.core_s(chain, corner, "common")
    for ghz in (30, 60, 140):
        assert values[f"cm{ghz}"] == pytest.approx(20 * np.log10(abs(s[ghz - 1, 1, 0])))
    wired, _ = tune.rollett(tune.core_s(chain, corner, "common", wiring=500e-12))
    assert values["kcm_wired"] == pytest.approx(np.nanmin(wired))
    assert values["cm140"] != pytest.approx(values["cm30"])


def test_mim_side_inverts_the_capacitance():
    assert tune.mim_farad(tune.mim_side(500e-15)) == pytest.approx(500e-15)
    assert tune.mim_farad(30) == pytest.approx(1.35e-12 + 4.8e-15)


def test_band_edges_of_a_known_peak():
    frequency = np.linspace(1e9, 300e9, 300)
    gain = 20 - 3 * ((frequency - 140e9) / 20e9) ** 2
    low, high = tune.band(frequency, gain)
    assert low == pytest.approx(120e9, rel=2e-3)
    assert high == pytest.approx(160e9, rel=2e-3)
    skewed = 20 - 3 * ((frequency - 150e9) / 10e9) ** 2
    low, high = tune.band(frequency, skewed)
    assert low == pytest.approx(140e9, rel=2e-3) and high == pytest.approx(160e9, rel=2e-3)


def test_band_is_empty_when_the_peak_is_elsewhere():
    frequency = np.linspace(1e9, 300e9, 300)
    gain = 20 - 3 * ((frequency - 20e9) / 15e9) ** 2
    assert tune.band(frequency, gain) == (140e9, 140e9)


def test_worst_corner_sets_the_cost():
    good = {"s21": 20.0, "low": 110.0, "high": 170.0, "peak": 21.0, "k": 5.0}
    poor = dict(good, s21=15.0, peak=16.0)
    assert tune.shortfall(good) == 0
    assert tune.shortfall(poor) == pytest.approx(2.5)
    assert tune.shortfall(dict(good, high=150.0)) == pytest.approx(1.4)
    assert tune.shortfall(dict(good, peak=25.0)) == pytest.approx(4.0)
    assert tune.shortfall(dict(good, lf=19.0)) == pytest.approx(1.0)
    assert tune.shortfall(dict(good, lf=16.0)) == 0
    assert tune.worst([0.0, 2.5]) == pytest.approx(2.625)
    assert tune.worst([2.5, 0.0]) == pytest.approx(2.625)
    assert tune.worst([1.0, 2.5, 0.5]) == pytest.approx(2.5 + 0.2)
    with pytest.raises(ValueError):
        tune.worst([])


def test_stability_shortfall_reads_k_and_delta():
    stable = {"s21": 20.0, "k": 3.0, "kcm": 3.0, "deltacm": 0.9, "lf": 0.0}
    assert tune.stability_shortfall(stable) == 0
    assert tune.stability_shortfall(dict(stable, kcm=-0.5)) == pytest.approx(8.0)
    assert tune.stability_shortfall(dict(stable, deltacm=1.05)) == pytest.approx(2.0)


def test_garbled_voltages_fail(tmp_path):
    path = tmp_path / "run1.dat"
    path.write_text("1e9 0.1 0.2\n2e9 0.1 0.2\n")
    with pytest.raises(SystemExit):
        tune.read_voltages(path)
    with pytest.raises(SystemExit):
        tune.read_voltages(tmp_path / "missing.dat")


def test_recorded_attempt_reads_back(tmp_path):
    chain = tune.Chain(feed1=200e-12, block2=13.5, load3=700.0, boost3=3e-12)
    lines = [line for line in tune.table(chain, [], "check").splitlines() if line.startswith("  ")]
    path = tmp_path / "attempt.txt"
    path.write_text("# check\n" + "\n".join(lines) + "\n")
    back = tune.read_chain(path)
    assert back.feed1 == pytest.approx(200e-12)
    assert back.block2 == pytest.approx(13.5)
    assert back.load3 == pytest.approx(700.0)
    assert back.pad_line == pytest.approx(20e-6)
    path.write_text("# check\n" + "\n".join(lines[:-3]) + "\n")
    with pytest.raises(SystemExit):
        tune.read_chain(path)


# Characterisation deck and cells

def tree(tmp_path):
    """Copy of the cells and passives that a test may edit, with the tuner pointed at it."""
    import shutil
    for folder in ("cells", "passives"):
        shutil.copytree(tune.ROOT / folder, tmp_path / folder)
    (tmp_path / "signoff").mkdir()
    shutil.copy(tune.ROOT / "signoff" / "mudflat_pa.limits.toml", tmp_path / "signoff")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")


def test_deck_connects_every_port_of_every_cell(kit):
    deck = tune.characterisation_deck(8, "tt")
    counts = {}
    for match in re.finditer(r"^\.subckt (\S+) (.*)$", deck, re.M):
        counts[match.group(1).lower()] = len(match.group(2).split("params:")[0].split())
    used = set()
    for line in deck.splitlines():
        if line[:1].lower() == "x":
            name, nodes, cell = tune.device(line)
            if cell.lower() in counts:
                assert len(nodes) == counts[cell.lower()], line
                used.add(cell.lower())
    assert {"pa_bias", "balun_in", "pa_cascode4_open", "pa_cascode7_open", "pa_stage3", "pa_stage3_wired"} <= used
    assert "\nxbias vcc 0 iref t3 t2 t1 t0 ib1 ib2 ib3 bias3 vcb pa_bias\n" in deck
    assert "\nxstage3 stage3_dut_inp stage3_dut_inn stage3_dut_outp stage3_dut_outn vcc vcb ib3 bias3 vcc 0 " in deck
    assert "\nvs_stage3_cbbp s_stage3_cbbp stage3_dut_cbdp " in deck
    assert "\nvs_stage1_cbbp s_stage1_cbbp 0 " in deck
    assert "v(stage3_cbbn,stage3_dut_cbdn)" in deck


def test_stages_1_and_2_lose_boost_and_damping():
    text = (tune.ROOT / "cells" / "pa_cascode.sp").read_text()
    opened = tune.open_stage(text, "pa_cascode7")
    assert opened.startswith(".subckt pa_cascode7_open inp inn outp outn vcc vcb ib vss cbbp cbbn\n")
    assert "lchokep cbbp cbdp 1u" in opened and "lchoken cbbn cbdn 1u" in opened
    assert not re.search(r"^x(lb|rb)[pn] ", opened, re.M)
    assert "xcd cbdp cbdn cap_cmim" in opened
    assert "xrdp cbdp vcb vss rppd" in opened and "xrdn cbdn vcb vss rppd" in opened


def test_output_stage_carries_the_core_wiring():
    core = (tune.ROOT / "cells" / "pa_core.sp").read_text()
    stage = (tune.ROOT / "cells" / "pa_stage3.sp").read_text()
    wired = tune.wired_stage(core, stage)
    assert wired.startswith(".subckt pa_stage3_wired inp inn outp outn vcc vcb ib bias irep vss cbbp cbbn cbdp cbdn\n")
    assert "xw3ip inp s3ip ind_q10 l=7.01p" in wired
    assert "xw3op s3op outp ind_q10 l=10.01p" in wired
    assert "xr3on s3on outn vss rppd" in wired
    assert "xw3ep s3ep vss ind_q10 l=0.88p" in wired
    assert "xw3bp s3bp cbbp ind_q10 l=1.77p" in wired
    assert "lchoke3p cbbp cbdp 1u" in wired and "lchoke3n cbbn cbdn 1u" in wired
    assert "xlb3" not in wired
    assert "xstage3 s3ip s3in s3op s3on vcc vcb ib bias irep vss s3bp s3bn cbdp cbdn s3ep s3en pa_stage3" in wired


def test_output_stage_wiring_that_is_missing_or_strays_fails():
    core = (tune.ROOT / "cells" / "pa_core.sp").read_text()
    stage = (tune.ROOT / "cells" / "pa_stage3.sp").read_text()
    with pytest.raises(SystemExit, match="boost inductor lines"):
        tune.wired_stage(re.sub(r"^xlb3n .*\n", "", core, flags=re.M), stage)
    with pytest.raises(SystemExit, match="outside the output stage"):
        tune.wired_stage(core.replace(".ends pa_core", "xstray c1p vss ind_q10 l=1p\n.ends pa_core"), stage)
    with pytest.raises(SystemExit, match="leads from s3ip"):
        tune.wired_stage(re.sub(r"^x[wr]3ip .*\n", "", core, flags=re.M), stage)


def test_instance_names_the_missing_and_the_extra_port():
    cell = ".subckt cell a b c params: k=1\n.ends cell\n"
    assert tune.instance("x1", "cell", cell, {"c": "n3", "a": "n1", "B": "n2"}, "k=2") == "x1 n1 n2 n3 cell k=2"
    with pytest.raises(SystemExit, match="leaves c unconnected"):
        tune.instance("x1", "cell", cell, {"a": "n1", "b": "n2"})
    with pytest.raises(SystemExit, match="connects d that it lacks"):
        tune.instance("x1", "cell", cell, {"a": "n1", "b": "n2", "c": "n3", "d": "n4"})
    with pytest.raises(SystemExit, match="no subcircuit"):
        tune.instance("x1", "other", cell, {"a": "n1"})


def test_bias_cell_without_bias3_or_with_an_extra_port_fails(tmp_path, monkeypatch, kit):
    root = tree(tmp_path)
    monkeypatch.setattr(tune, "ROOT", root)
    bias = root / "cells" / "pa_bias.sp"
    edit(bias, "IB3 BIAS3 VCB\n", "IB3 VCB\n")
    with pytest.raises(SystemExit, match="xbias connects 12 nodes to pa_bias, which has 11 ports"):
        tune.characterisation_deck(8, "tt")
    edit(bias, "IB3 VCB\n", "IB3 BIAS3 VCB SPARE\n")
    with pytest.raises(SystemExit, match="which has 13 ports"):
        tune.characterisation_deck(8, "tt")


def test_stage_cell_with_a_port_changed_fails(tmp_path, monkeypatch, kit):
    root = tree(tmp_path)
    monkeypatch.setattr(tune, "ROOT", root)
    stage = root / "cells" / "pa_stage3.sp"
    edit(stage, "cbdn ep en\n", "cbdn ep\n")
    with pytest.raises(SystemExit, match="xstage3 connects 16 nodes to pa_stage3, which has 15 ports"):
        tune.characterisation_deck(8, "tt")
    edit(stage, "cbdn ep\n", "cbdn ep en\n")
    edit(root / "cells" / "pa_cascode.sp", ".subckt pa_cascode4 inp inn outp outn vcc vcb ib vss",
         ".subckt pa_cascode4 inp inn outp outn vcc ib vss")
    with pytest.raises(SystemExit, match="pa_cascode4_open .* connects vcb that it lacks"):
        tune.characterisation_deck(8, "tt")


def test_output_stage_boost_port_sees_no_decoupling():
    corner = tune.CornerData("tt", 1.0, 1.0, None)
    z = tune.inductor(0.23e-12, F)
    assert np.allclose(tune.boost_gamma(0.23e-12, 0, corner, F, decoupled=True), (2 * z - 100) / (2 * z + 100))
    assert np.allclose(tune.boost_gamma(0.0, 0, corner, F, decoupled=True), -1, atol=1e-6)
    assert np.all(abs(tune.boost_gamma(0.0, 0, corner, F) + 1) > 1e-3)


def test_cells_read_back_what_apply_writes(tmp_path, monkeypatch):
    root = tree(tmp_path)
    monkeypatch.setattr(tune, "ROOT", root)
    chain = tune.read_cells()
    assert chain.feed2 == pytest.approx(587e-12)
    assert chain.block3 == pytest.approx(8.41)
    assert chain.boost3 == pytest.approx(0.23e-12)
    assert chain.damp2 == pytest.approx(130 / 7.042 + 70 / 7.03, rel=1e-4)
    assert chain.load1 == pytest.approx(260 * 2.54 / 1.012 + 70, rel=1e-4)
    assert chain.pad_line == pytest.approx(20e-6)
    assert chain.supply3 == pytest.approx((150.0, tune.rppd_ohm(40, 0.5), 75.0, tune.rppd_ohm(55, 0.5)))
    assert chain.coupling == pytest.approx((0.6, 0.6, 0.6))
    assert chain.decoupling1 == pytest.approx((21.2, 49.90), rel=1e-3)
    assert chain.decoupling2 == pytest.approx((21.2, 49.90), rel=1e-3)
    assert chain.termination == pytest.approx((600e-12, 0.6, 24.97), rel=1e-3)
    stage3 = (root / "cells" / "pa_stage3.sp").read_text()
    changed = tune.Chain(**dict(vars(chain), feed1=200e-12, damp1=0.0, load2=0.0, boost3=0.5e-12, boost2=4e-12))
    tune.apply(changed)
    back = tune.read_cells()
    assert back.feed1 == pytest.approx(200e-12)
    assert back.damp1 == 0 and back.load2 == 0
    assert back.boost2 == pytest.approx(4e-12)
    assert back.boost3 == pytest.approx(0.23e-12)
    assert "xlb3n s3ln s3dn ind_q10 l=0.23p" in (root / "cells" / "pa_core.sp").read_text()
    assert "\nxlc inp inn vccf ind_ct_q10 l=200p k=0.6  $" in (root / "cells" / "ismn1.sp").read_text()
    assert (root / "cells" / "pa_stage3.sp").read_text() == stage3


def test_cells_with_unequal_halves_or_no_boost_fail(tmp_path, monkeypatch):
    root = tree(tmp_path)
    monkeypatch.setattr(tune, "ROOT", root)
    edit(root / "cells" / "ismn2.sp", "xlsn inn midn ind_q10 l=34.4p", "xlsn inn midn ind_q10 l=30p")
    with pytest.raises(SystemExit, match="xlsp and xlsn differ"):
        tune.read_cells()
    edit(root / "cells" / "ismn2.sp", "xlsn inn midn ind_q10 l=30p", "xlsn inn midn ind_q10 l=34.4p")
    core = root / "cells" / "pa_core.sp"
    core.write_text(re.sub(r"^xlb3[pn] .*\n", "", core.read_text(), flags=re.M))
    with pytest.raises(SystemExit, match="no xlb3p line"):
        tune.read_cells()


def test_cells_with_one_half_missing_fail(tmp_path, monkeypatch):
    root = tree(tmp_path)
    monkeypatch.setattr(tune, "ROOT", root)
    omn = root / "cells" / "omn.sp"
    omn.write_text(re.sub(r"^xrln .*\n", "", omn.read_text(), flags=re.M))
    with pytest.raises(SystemExit, match="xrlp and xrln differ"):
        tune.read_cells()


def test_feed_keeps_its_own_coupling(tmp_path, monkeypatch):
    root = tree(tmp_path)
    monkeypatch.setattr(tune, "ROOT", root)
    edit(root / "cells" / "ismn2.sp", "ind_ct_q10 l=587p k=0.6", "ind_ct_q10 l=587p k=0.45")
    chain = tune.read_cells()
    assert chain.coupling == pytest.approx((0.6, 0.45, 0.6))
    tune.apply(tune.Chain(**dict(vars(chain), feed2=500e-12)))
    assert "\nxlc inp inn vccf ind_ct_q10 l=500p k=0.45  $" in (root / "cells" / "ismn2.sp").read_text()


FEED = "xlc inp inn vccf ind_ct_q10 l=587p k=0.6"


@pytest.mark.parametrize("line, message", [
    ("xlcp inp vccf ind_q10 l=587p\nxlcn inn vccf ind_q10 l=587p", "no xlc line in cells/ismn2.sp"),
    ("xlc inp vccf ind_q10 l=587p", "xlc in cells/ismn2.sp is ind_q10, not ind_ct_q10"),
    (FEED + "\n" + FEED, "2 xlc lines"),
    ("xlc inp inn vccf ind_ct_q10 l=58x7p k=0.6", "'58x7p' in cells/ismn2.sp is not a number"),
    ("xlc inp inn vccf ind_ct_q10 l=587p", "gives no k"),
    ("xlc inp inn vccf ind_ct_q10 l=587p k=1.2", "has l=5.87e-10 and k=1.2"),
    ("xlc inp inn ind_ct_q10 l=587p k=0.6", "connects 2 nodes"),
    ("xlc inn inp vccf ind_ct_q10 l=587p k=0.6", "connects inn inp vccf, expected inp inn vccf"),
])
def test_feed_missing_garbled_or_of_another_model_fails(tmp_path, monkeypatch, line, message):
    root = tree(tmp_path)
    monkeypatch.setattr(tune, "ROOT", root)
    edit(root / "cells" / "ismn2.sp", FEED, line)
    with pytest.raises(SystemExit, match=re.escape(message)):
        tune.read_cells()


def test_apply_without_the_feed_line_fails(tmp_path, monkeypatch):
    root = tree(tmp_path)
    monkeypatch.setattr(tune, "ROOT", root)
    chain = tune.read_cells()
    edit(root / "cells" / "omn.sp", "xlc inp inn vccf ind_ct_q10", "xlc inp inn vccf ind_q10")
    with pytest.raises(SystemExit, match="xlc in cells/omn.sp is ind_q10"):
        tune.apply(chain)


@pytest.mark.parametrize("side", ["p", "n"])
def test_unequal_cb_decoupling_resistors_fail(tmp_path, monkeypatch, side):
    root = tree(tmp_path)
    monkeypatch.setattr(tune, "ROOT", root)
    cascode = root / "cells" / "pa_cascode.sp"
    line = f"xrd{side} cbd{side} vcb vss rppd w=4u l=0.5u"
    text = cascode.read_text()
    assert text.count(line) == 2
    cascode.write_text(text.replace(line, line.replace("w=4u", "w=5u"), 1))
    with pytest.raises(SystemExit, match="xrdp and xrdn differ in pa_cascode4"):
        tune.read_cells()


def test_cb_decoupling_to_ground_fails(tmp_path, monkeypatch):
    root = tree(tmp_path)
    monkeypatch.setattr(tune, "ROOT", root)
    cascode = root / "cells" / "pa_cascode.sp"
    text = cascode.read_text()
    assert text.count("xcd cbdp cbdn cap_cmim w=21.2u l=21.2u") == 2
    cascode.write_text(text.replace("xcd cbdp cbdn cap_cmim w=21.2u l=21.2u",
                                    "xcdp cbdp vss cap_cmim w=30u l=30u\nxcdn cbdn vss cap_cmim w=30u l=30u", 1))
    with pytest.raises(SystemExit, match="no xcd line in pa_cascode4"):
        tune.read_cells()
    cascode.write_text(text.replace("xcd cbdp cbdn cap_cmim", "xcd cbdp vss cap_cmim"))
    with pytest.raises(SystemExit, match="xcd in pa_cascode4 does not lie across cbdp and cbdn"):
        tune.read_cells()


def test_output_termination_reads_back_and_must_be_whole(tmp_path, monkeypatch):
    root = tree(tmp_path)
    monkeypatch.setattr(tune, "ROOT", root)
    omn = root / "cells" / "omn.sp"
    edit(omn, "xrcm cmo vss vss rppd w=8u l=0.5u", "xrcm cmo vss vss rppd w=4u l=1u")
    assert tune.read_cells().termination == pytest.approx((600e-12, 0.6, 260 / 4.012 + 70 / 4))
    edit(omn, "xrcm cmo vss vss rppd w=4u l=1u", "xrcm cmo outp vss rppd w=4u l=1u")
    with pytest.raises(SystemExit, match="xlcm and xrcm"):
        tune.read_cells()
    omn.write_text(re.sub(r"^xrcm .*\n", "", omn.read_text(), flags=re.M))
    with pytest.raises(SystemExit, match="no xrcm line"):
        tune.read_cells()
    omn.write_text(re.sub(r"^xlcm .*\n", "", omn.read_text(), flags=re.M))
    with pytest.raises(SystemExit, match="no xlcm line"):
        tune.read_cells()


def test_deck_takes_the_output_stage_from_an_extracted_netlist(kit):
    case = tune.ROOT / "tests" / "cases" / "pa_stage3_extracted.spice"
    deck = tune.characterisation_deck(8, "tt", case)
    assert deck.count(".subckt pa_stage3 ") == 1
    assert "\nC0 inp vss 1.5e-15\nC1 inn vss 2.5e-15\n" in deck
    assert "xcep1 midp inp ep vss npn13G2" not in deck
    schematic = tune.characterisation_deck(8, "tt")
    assert "C0 inp vss 1.5e-15" not in schematic
    assert "pa_stage3_wired" in deck and "xw3bp s3bp cbbp ind_q10 l=1.77p" in deck
    assert tune.store_name("tt", 8, case) != tune.store_name("tt", 8)


def test_extracted_netlist_that_is_missing_or_garbled_fails(tmp_path, kit):
    case = (tune.ROOT / "tests" / "cases" / "pa_stage3_extracted.spice").read_text()
    with pytest.raises(SystemExit, match="no extracted netlist"):
        tune.characterisation_deck(8, "tt", tmp_path / "missing.spice")
    wrong_ports = tmp_path / "ports.spice"
    wrong_ports.write_text(case.replace("cbdn ep en\n", "cbdn en ep\n"))
    with pytest.raises(SystemExit, match="cbdn en ep, cells"):
        tune.characterisation_deck(8, "tt", wrong_ports)
    unended = tmp_path / "unended.spice"
    unended.write_text(case.replace(".ends pa_stage3\n", ""))
    with pytest.raises(SystemExit, match="no .ends pa_stage3"):
        tune.characterisation_deck(8, "tt", unended)
    twice = tmp_path / "twice.spice"
    twice.write_text(case + case)
    with pytest.raises(SystemExit, match="holds 2 pa_stage3 subcircuits"):
        tune.characterisation_deck(8, "tt", twice)


def test_later_attempts_keep_the_output_feed_and_bound_stage_2_boost():
    for attempt in ("8", "9", "10"):
        space = tune.search_space(attempt)
        assert not {"feed3", "load3", "tank3"} & set(space)
        assert space["boost2"][1] <= 2.6e-12
        assert {"damp1", "damp2", "series3", "block3"} <= set(space)
    assert "tank1" in tune.search_space("9") and "tank1" not in tune.search_space("8")
    assert tune.search_space("10")["boost1"][1] > tune.search_space("9")["boost1"][1]
    assert "feed3" in tune.search_space("7")
    with pytest.raises(SystemExit):
        tune.search_space("11")


def test_trim_ends_are_judged_where_they_bind():
    assert set(tune.TRIM_END_CORNERS[0]) == {"tt", "ss_hot", "ss_cold"}
    assert set(tune.TRIM_END_CORNERS[15]) == {"ff_cold", "ff_hot"}


def test_kept_rows_are_the_ones_met_at_each_corner():
    good = {"s21": 20.0, "low": 115.0, "high": 160.0, "k": 5.0}
    assert tune.kept_shortfall(good, "tt") == 0
    # the upper edge is not met at tt today, so missing it costs nothing there, but at ff_hot it does
    assert tune.kept_shortfall(dict(good, high=150.0), "tt") == 0
    assert tune.kept_shortfall(dict(good, high=152.0), "ff_hot/15") == pytest.approx(1.0)
    assert tune.kept_shortfall(dict(good, low=128.0), "ss_cold/0") == pytest.approx(1.0)
    assert tune.kept_shortfall(dict(good, low=128.0), "ff_cold") == 0
    # a band narrower than 32 GHz and a low S21 count wherever S21 and the band are met
    assert tune.kept_shortfall(dict(good, low=130.0, high=157.0), "ff_cold") == pytest.approx(1.0)
    assert tune.kept_shortfall(dict(good, s21=16.5), "ss_cold") == pytest.approx(1.0)
    # nothing is met at ss_hot
    assert tune.kept_shortfall({"s21": 10.0, "low": 140.0, "high": 140.0, "k": 0.5}, "ss_hot/0") == 0


def test_stability_shortfall_reads_the_core_differential_k():
    stable = {"s21": 20.0, "k": 3.0, "kcm": 3.0, "kdd": 3.0, "deltacm": 0.9, "lf": 0.0}
    assert tune.stability_shortfall(stable) == 0
    assert tune.stability_shortfall(dict(stable, kdd=-0.5)) == pytest.approx(8.0)


def test_apply_leaves_the_output_feed_alone(tmp_path, monkeypatch):
    root = tree(tmp_path)
    monkeypatch.setattr(tune, "ROOT", root)
    chain = tune.read_cells()
    omn = (root / "cells" / "omn.sp").read_text()
    tune.apply(tune.Chain(**dict(vars(chain), series3=18e-12)))
    after = (root / "cells" / "omn.sp").read_text()
    assert "xlsp inp midp ind_q10 l=18p" in after
    feed = [line for line in omn.splitlines() if line.startswith(("xlc ", "xrl"))]
    assert feed and all(line in after.splitlines() for line in feed)
    with pytest.raises(SystemExit, match="load3 of 128 differs"):
        tune.apply(tune.Chain(**dict(vars(chain), load3=128.0)))
    with pytest.raises(SystemExit, match="feed3"):
        tune.apply(tune.Chain(**dict(vars(chain), feed3=30e-12)))


def test_bounds_hold_the_other_rows_and_seek_their_own():
    good = {"s21": 20.0, "low": 115.0, "high": 160.0, "k": 5.0}
    names = ["tt", "ss_hot", "ff_cold"]
    hot = dict(good, s21=14.0, low=140.0, high=140.0)
    # S21 at ss_hot sought, the others held
    assert tune.bound_cost("s21", [good, hot, good], names, []) == pytest.approx(16.0 + 0.05 * 16.0)
    narrow = dict(good, low=130.0)
    assert tune.bound_cost("s21", [narrow, hot, good], names, []) == pytest.approx(16.8 + 10.0)
    # the band sought at every corner, S21 held at 17 dB everywhere
    assert tune.bound_cost("band", [good, dict(hot, s21=17.5), good], names, []) == pytest.approx(6.0 + 0.3)
    assert tune.bound_cost("band", [good, hot, good], names, []) == pytest.approx(6.3 + 30.0)
    assert tune.bound_cost("band", [good, dict(good, s21=17.5), good], names, [0.5]) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        tune.bound_cost("gain", [good], ["tt"], [])

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mudflat_pa.post import main
from test_sparams import DIFFERENTIAL, COMMON, SWEEP, balun_three_port, four_port, piecewise_db, write_wrdata

ROOT = Path(__file__).resolve().parents[1]


def run_post(monkeypatch, capsys, bench, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = main([bench])
    out, err = capsys.readouterr()
    return code, out, err


def parse(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


@pytest.mark.parametrize("bench, file", [("sp", "sp.dat"), ("cm", "cm.dat"), ("power", "power.raw")])
def test_missing_file_fails_with_one_line(tmp_path, bench, file):
    result = subprocess.run([sys.executable, "-m", "mudflat_pa.post", bench], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert file in result.stderr and "not found" in result.stderr


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["sp"]) != 0
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_DIR" in err


def test_unknown_bench_fails():
    with pytest.raises(SystemExit) as stop:
        main(["dc"])
    assert stop.value.code != 0


def test_sp_prints_every_figure(monkeypatch, capsys, tmp_path):
    gain_db = piecewise_db([1, 100, 120, 160, 180, 300], [-20, 10, 20, 20, 10, -20])
    write_wrdata(tmp_path / "sp.dat", SWEEP, balun_three_port(0.1, 0.01, 10 ** (gain_db / 20), 0.2))
    code, out, err = run_post(monkeypatch, capsys, "sp", tmp_path)
    assert code == 0, err
    figures = parse(out)
    assert list(figures) == ["s21_db", "s11_db", "bw3db_ghz", "f3db_low_ghz", "f3db_high_ghz", "k_min",
                             "delta_max"]
    assert figures["s21_db"] == pytest.approx(20, abs=1e-4)
    assert figures["f3db_low_ghz"] == pytest.approx(114, abs=1e-3)
    assert figures["f3db_high_ghz"] == pytest.approx(166, abs=1e-3)


def test_sp_without_a_band_prints_zero_width(monkeypatch, capsys, tmp_path):
    gain_db = piecewise_db([1, 100, 120, 140, 160, 180, 300], [-20, 10, 20, 12, 20, 10, -20])
    write_wrdata(tmp_path / "sp.dat", SWEEP, balun_three_port(0.1, 0.01, 10 ** (gain_db / 20), 0.2))
    code, out, err = run_post(monkeypatch, capsys, "sp", tmp_path)
    assert code == 0, err
    figures = parse(out)
    assert (figures["bw3db_ghz"], figures["f3db_low_ghz"], figures["f3db_high_ghz"]) == (0, 140, 140)


def test_sp_with_nan_fails(monkeypatch, capsys, tmp_path):
    s = balun_three_port(0.1, 0.01, 10.0, 0.2)
    s[100, 1, 0] = np.nan
    write_wrdata(tmp_path / "sp.dat", SWEEP, s)
    code, out, err = run_post(monkeypatch, capsys, "sp", tmp_path)
    assert code != 0 and out == "" and "NaN" in err


def test_sp_with_undecided_edge_fails(monkeypatch, capsys, tmp_path):
    write_wrdata(tmp_path / "sp.dat", SWEEP, balun_three_port(0.1, 0.01, 10.0, 0.2))
    code, out, err = run_post(monkeypatch, capsys, "sp", tmp_path)
    assert code != 0 and out == "" and "edge is not found" in err


def test_cm_prints_every_figure(monkeypatch, capsys, tmp_path):
    write_wrdata(tmp_path / "cm.dat", SWEEP, four_port(DIFFERENTIAL, COMMON))
    code, out, err = run_post(monkeypatch, capsys, "cm", tmp_path)
    assert code == 0, err
    figures = parse(out)
    assert list(figures) == ["kdd_min", "deltadd_max", "kcm_min", "deltacm_max", "cm_gain_30ghz_db",
                             "cm_gain_60ghz_db", "cm_gain_140ghz_db", "cm_gain_max_db", "cm_gain_max_ghz"]
    assert figures["kdd_min"] == pytest.approx(1.65625, rel=1e-5)
    assert figures["deltacm_max"] == pytest.approx(0.045, rel=1e-5)


def test_ground_prints_every_figure(monkeypatch, capsys, tmp_path):
    write_wrdata(tmp_path / "sp.dat", SWEEP, balun_three_port(0.1, 0.01, 10.0, 0.2))
    write_wrdata(tmp_path / "sp_lifted.dat", SWEEP, balun_three_port(0.1, 0.01, 5.0, 0.2))
    code, out, err = run_post(monkeypatch, capsys, "ground", tmp_path)
    assert code == 0, err
    figures = parse(out)
    assert list(figures) == ["s21_tied_db", "s21_lifted_db", "s21_shift_db", "s21_shift_max_db"]
    assert figures["s21_shift_max_db"] == pytest.approx(20 * np.log10(2), rel=1e-6)


def test_ground_without_the_lifted_sweep_fails(monkeypatch, capsys, tmp_path):
    write_wrdata(tmp_path / "sp.dat", SWEEP, balun_three_port(0.1, 0.01, 10.0, 0.2))
    code, out, err = run_post(monkeypatch, capsys, "ground", tmp_path)
    assert code != 0 and out == "" and "sp_lifted.dat" in err


def test_cm_with_a_short_row_fails(monkeypatch, capsys, tmp_path):
    write_wrdata(tmp_path / "cm.dat", SWEEP, four_port(DIFFERENTIAL, COMMON))
    lines = (tmp_path / "cm.dat").read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-3])
    (tmp_path / "cm.dat").write_text("\n".join(lines) + "\n")
    code, out, err = run_post(monkeypatch, capsys, "cm", tmp_path)
    assert code != 0 and out == "" and "cm.dat:6" in err

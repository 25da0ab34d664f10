"""Settled transistor power sweep at tt and ss_hot, code 8, extracted stage 3: make power-sweep.

Runs sweeps/power_sweep.toml through signoff sim on two cores, reads every level as the power
bench does, and writes runs/power_sweep_CORNER.txt with the figures and each stage's swing.
"""
import argparse
import datetime
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mudflat_pa import power  # noqa: E402
from mudflat_pa.post import netlist  # noqa: E402
from mudflat_pa.readers import MeasurementError, read_raw  # noqa: E402

CORNERS = ["tt", "ss_hot"]
OUT = ROOT / "build" / "power_sweep"
SWING_WINDOW_S = 1e-9


def run_sweep(corners):
    command = ["signoff", "sim", "sweeps/power_sweep.toml", "power_sweep", "--corner", ",".join(corners),
               "-j", "2", "--out", str(OUT.relative_to(ROOT))]
    status = subprocess.run(command, cwd=ROOT).returncode
    return " ".join(command), status


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    name = head.stdout.strip() or "unknown"
    return name + (" with uncommitted changes" if dirty.stdout.strip() else "")


def extremes(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(values[inside].min()), float(values[inside].max())


def stage_swings(vectors, units, start, stop):
    """Each stage's swing over the last SWING_WINDOW_S of a level, both halves together."""
    time = vectors["time"]
    begin = stop - SWING_WINDOW_S
    swings = {}
    for path, (stage, role, side, (collector, base, emitter)) in units.items():
        entry = swings.setdefault(stage, {"nodes": {}, "current": {}})
        entry["nodes"].setdefault((role, side), (collector, base, emitter))
        current = f"@q.{path}.qnpn13g2[ic]"
        if current in vectors and role not in entry["current"]:
            entry["current"][role] = extremes(time, vectors[current], begin, stop)

    rows = {}
    for stage, entry in sorted(swings.items()):
        nodes = entry["nodes"]
        missing = sorted({node for group in nodes.values() for node in group[:2]} - set(vectors))
        if missing:
            raise MeasurementError(f"{stage}: nodes not saved: {', '.join(missing)}")
        row = {}
        cb_vcb, ce_vbc, cb_vbe, collector, middle = [], [], [], [], []
        for side in "pn":
            if ("CB", side) not in nodes or ("CE", side) not in nodes:
                raise MeasurementError(f"{stage}: no CE and CB unit on the {side} side")
            cb_collector, cb_base = (vectors[node] for node in nodes[("CB", side)][:2])
            ce_collector, ce_base = (vectors[node] for node in nodes[("CE", side)][:2])
            cb_vcb.append(extremes(time, cb_collector - cb_base, begin, stop))
            ce_vbc.append(extremes(time, ce_base - ce_collector, begin, stop))
            cb_vbe.append(extremes(time, cb_base - ce_collector, begin, stop))
            collector.append(extremes(time, cb_collector, begin, stop))
            middle.append(extremes(time, ce_collector, begin, stop))
        row["collector_v"] = (min(v[0] for v in collector), max(v[1] for v in collector))
        row["ce_collector_v"] = (min(v[0] for v in middle), max(v[1] for v in middle))
        row["cb_vcb_min_v"] = min(v[0] for v in cb_vcb)
        row["cb_vbe_v"] = (min(v[0] for v in cb_vbe), max(v[1] for v in cb_vbe))
        row["ce_vbc_max_v"] = max(v[1] for v in ce_vbc)
        row["current_ma"] = {role: (1e3 * low, 1e3 * high) for role, (low, high) in entry["current"].items()}

        # the stage's own 140 GHz gain, CE bases to CB collectors
        ce_p, ce_n = nodes[("CE", "p")][1], nodes[("CE", "n")][1]
        cb_p, cb_n = nodes[("CB", "p")][0], nodes[("CB", "n")][0]
        vin = power.fundamental(time, vectors[ce_p] - vectors[ce_n], stop, window=SWING_WINDOW_S)
        vout = power.fundamental(time, vectors[cb_p] - vectors[cb_n], stop, window=SWING_WINDOW_S)
        row["gain_db"] = float(20 * np.log10(abs(vout) / abs(vin)))
        rows[stage] = row
    return rows


def analyse(folder):
    vectors = read_raw(folder / "power_sweep.raw")
    text = netlist(folder)
    units = power.rf_units(text)
    junctions = power.rf_junctions(text)
    power.check_vectors(vectors, junctions)

    levels = []
    plateaus = power.find_levels(vectors["time"], vectors["env"], 2 * power.SAMPLE_S)
    for number, (start, stop, amplitude) in enumerate(plateaus, start=1):
        label = f"level {number}"
        try:
            level = power.measure_level(vectors, junctions, start, stop, amplitude, label)
            level["settled"] = ""
        except MeasurementError as error:
            # keep the level in the table, read from its last window and marked
            phasor = power.fundamental(vectors["time"], vectors["vout"], stop, window=power.SAMPLE_S)
            current = power.window_mean(vectors["time"], vectors["ivcc"], stop - power.SAMPLE_S, stop)
            supply = power.window_mean(vectors["time"], vectors["vsup"], stop - power.SAMPLE_S, stop)
            level = {"pavs": power.available_power(amplitude), "pout": abs(phasor) ** 2 / (2 * power.LOAD_OHM),
                     "pdc": supply * current,
                     "phase_deg": power.source_phase(phasor, stop - power.SAMPLE_S),
                     "settled": " ".join(str(error).split())}
        level["swings"] = stage_swings(vectors, units, start, stop)
        levels.append(level)
    return levels


def figures(levels):
    if len(levels) < 3:
        raise MeasurementError(f"{len(levels)} levels, the sweep needs at least three")
    pavs, pout, pdc = (np.array([level[key] for level in levels]) for key in ("pavs", "pout", "pdc"))
    try:
        result = power.sweep_figures(pavs, pout, pdc)
    except MeasurementError as error:
        result = power.sweep_figures(pavs, pout, pdc, gain_change_pout_dbm=None)
        result["note"] = " ".join(str(error).split())
    pin_dbm, pout_dbm = power.dbm(pavs), power.dbm(pout)
    pae = 100 * (pout - pavs) / pdc
    peak = int(np.argmax(pae))
    result["pae_peak_pct"] = float(pae[peak])
    result["pae_peak_pout_dbm"] = float(pout_dbm[peak])

    # AM-PM against the small-signal level and against the first driven one, unwrapped along
    # the sweep. The small-signal level takes longer steps, and the trapezoidal rule's phase
    # error grows with the step, so only the second is free of that offset.
    phase = np.degrees(np.unwrap(np.radians([level["phase_deg"] for level in levels])))
    ampm = phase - phase[0]
    driven = phase[1:] - phase[1]
    result["ampm_max_deg"] = float(ampm[np.argmax(np.abs(ampm))])
    result["ampm_driven_max_deg"] = float(driven[np.argmax(np.abs(driven))])
    if "op1db_dbm" in result:
        pin_1db = result["op1db_dbm"] - (result["gain_ss_db"] - power.COMPRESSION_DB)
        result["ampm_op1db_deg"] = float(np.interp(pin_1db, pin_dbm, ampm))
        result["ampm_driven_op1db_deg"] = float(np.interp(pin_1db, pin_dbm[1:], np.concatenate(([0.0], driven[1:]))))
    return result, ampm


def report(corner, levels, command, status, revision, date, reread=""):
    lines = [f"# written by make power-sweep (scripts/power_sweep.py): {command}",
             f"# corner {corner}, code 8, extracted stage 3, commit {revision}, {date}, signoff sim exit status {status}",
             *([f"# {reread}"] if reread else []),
             "# Settled levels are read from an exponential fit over each 4 ns hold as the power bench does;",
             "# a level that is not settled is read from its last 0.25 ns and marked with the reason, and",
             "# the figures are read from every level.",
             ""]
    try:
        result, ampm = figures(levels)
        names = {"gain_ss_db": "small-signal gain, dB", "op1db_dbm": "OP1dB, dBm", "psat_dbm": "Psat, dBm",
                 "pae_op1db_pct": "PAE at OP1dB, %", "pae_peak_pct": "peak PAE, %",
                 "pae_peak_pout_dbm": "output at peak PAE, dBm", "gain_change_5dbm_db": "gain change at 5 dBm out, dB",
                 "ampm_op1db_deg": "AM-PM at OP1dB from level 1, deg", "ampm_max_deg": "largest AM-PM from level 1, deg",
                 "ampm_driven_op1db_deg": "AM-PM at OP1dB from level 2, deg",
                 "ampm_driven_max_deg": "largest AM-PM from level 2, deg"}
        for key, name in names.items():
            if key in result:
                lines.append(f"{name:32s} {result[key]:8.2f}")
        if "note" in result:
            lines.append(f"no gain change at 5 dBm out: {result['note']}")
    except MeasurementError as error:
        lines.append(f"no figures: {error}")
        ampm = [float("nan")] * len(levels)
    lines.append("")

    lines.append("level  pin_dbm  pout_dbm  gain_db  pdc_mw  pae_pct  ampm_deg  settled")
    for number, (level, phase) in enumerate(zip(levels, ampm), start=1):
        pin, out = float(power.dbm(level["pavs"])), float(power.dbm(level["pout"]))
        pae = 100 * (level["pout"] - level["pavs"]) / level["pdc"]
        lines.append(f"{number:5d} {pin:8.2f} {out:9.2f} {out - pin:8.2f} {1e3 * level['pdc']:7.1f} {pae:8.2f} "
                     f"{phase:8.2f}  {level['settled'] or 'yes'}")
    lines.append("")

    lines.append("# Each stage over the last 1 ns of each level, both halves: the stage's own gain (CE bases to")
    lines.append("# CB collectors, 140 GHz) and its change from levels 1 and 2, CB and CE collector extremes,")
    lines.append("# least VCB of the CB unit (collector less CB base), the CB unit's VBE extremes (CB base less")
    lines.append("# CE collector), largest VBC of the CE unit (base less collector), and the unit currents")
    stages = sorted(levels[0]["swings"])
    for stage in stages:
        lines.append("")
        lines.append(f"{stage}: level  gain_db  from_1_db  from_2_db  vc_min  vc_max  vmid_min  vmid_max  cb_vcb_min  "
                     f"cb_vbe_min  cb_vbe_max  ce_vbc_max  ice_ma_min  ice_ma_max  icb_ma_min  icb_ma_max")
        first = levels[0]["swings"][stage]["gain_db"]
        second = levels[1]["swings"][stage]["gain_db"]
        for number, level in enumerate(levels, start=1):
            row = level["swings"][stage]
            currents = []
            for role in ("CE", "CB"):
                low, high = row["current_ma"].get(role, (float("nan"), float("nan")))
                currents += [low, high]
            lines.append(f"{stage}: {number:5d} {row['gain_db']:8.2f} {row['gain_db'] - first:9.2f} "
                         f"{row['gain_db'] - second:10.2f} "
                         f"{row['collector_v'][0]:7.3f} {row['collector_v'][1]:7.3f} "
                         f"{row['ce_collector_v'][0]:9.3f} {row['ce_collector_v'][1]:9.3f} "
                         f"{row['cb_vcb_min_v']:11.3f} {row['cb_vbe_v'][0]:11.3f} {row['cb_vbe_v'][1]:11.3f} "
                         f"{row['ce_vbc_max_v']:11.3f} " + " ".join(f"{value:11.2f}" for value in currents))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--reuse", action="store_true", help="read the runs already in build/power_sweep")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="one corner only (repeatable)")
    args = parser.parse_args(argv)
    corners = args.corner or CORNERS

    # the run's own command, commit and date, kept beside it for a later --reuse
    info = OUT / "run_info.txt"
    if args.reuse:
        if not info.is_file():
            print(f"power_sweep: {info} not found, nothing to reuse", file=sys.stderr)
            return 1
        command, status, revision, date = info.read_text().splitlines()[:4]
        reread = f"read again from the run's raw files by scripts/power_sweep.py --reuse at commit {commit()}"
    else:
        revision = commit()
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        reread = ""
        command, status = run_sweep(corners)
        info.write_text(f"{command}\n{status}\n{revision}\n{date}\n")

    failed = False
    for corner in corners:
        folder = OUT / "spec" / "power_sweep" / corner
        try:
            text = report(corner, analyse(folder), command, status, revision, date, reread)
        except (MeasurementError, OSError) as error:
            text = f"# written by make power-sweep: {command}, exit status {status}\nno sweep at {corner}: {error}\n"
            failed = True
        path = ROOT / "runs" / f"power_sweep_{corner}.txt"
        path.write_text(text)
        print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

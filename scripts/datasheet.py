"""doc/datasheet.rst from a sign-off run of mudflat_pa."""
import argparse
import csv
import fnmatch
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "pa_top"
LEVELS = ("pa_top", "pa_core")
UNCOUNTED = ("cparasitic", "line_q10")
DRAWN = "pa_stage3"
NETLISTS = ["cells/*.sp", "passives/*.sp"]
WHOLE_AMPLIFIER = ("cells/pa_core.sp", "cells/pa_top.sp")
PLOTS = [
    ("s21_corners.png", "S21 at code 8 over the corners, sp bench, schematic with stage 3 extracted."),
    ("s11_corners.png", "S11 at code 8 over the corners, sp bench, schematic with stage 3 extracted."),
    ("k_corners.png", "Rollett K at code 8 over the corners, sp bench, schematic with stage 3 extracted. "
                      "The rows k_min and delta_max are judged at codes 0 and 15."),
    ("power_tt.png", "Gain and phase against output power at 140 GHz and tt, from the behavioural model "
                     "that the model bench fitted at tt."),
    ("evm_tt.png", "EVM of a 16-QAM signal at 10 GBd (0.35 roll-off) against output power, from the "
                   "behavioural model, as make model-sweeps recorded it."),
]

# the recorded transistor power sweep (make power-sweep) that the model's power rows are read against
SWEEP = ROOT / "runs" / "power_sweep_tt.txt"
SWEEP_FIGURES = {"psat_dbm": "Psat, dBm", "pae_op1db_pct": "PAE at OP1dB, %"}

# inductor footprints
SPIRAL_WIDTH_UM = 5.0
SPIRAL_SPACE_UM = 2.0
SPIRAL_HOLLOW = 0.3
SPIRAL_TURNS = (1, 2, 3, 4)
WIRE_PH_PER_UM = 0.5
WIRE_LIMIT_PH = 20.0
MU0 = 4e-7 * math.pi


class DatasheetError(ValueError):
    pass


# specification rows

def load_config(config):
    data = tomllib.loads((ROOT / config).read_text())
    included = data.get("include", [])
    merged = {"spec": [], "corner": [], "bench": [], "cell": []}
    for name in [included] if isinstance(included, str) else included:
        for key, rows in load_config(name).items():
            merged[key] += rows
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts)
    if row.get("statistic"):
        text += f" ({row['statistic']})"
    return text + (", stretch" if row.get("stretch") else "")


def bench_source(row, config):
    """Where a row's figure comes from: the model, the layout or transistors."""
    bench, _, figure = row["figure"].partition(".")
    if bench == "model":
        return "model against schematic, stage 3 extracted" if figure == "gain_error_db" else "model"
    if figure.startswith("area_um2") or figure in ("width_um", "height_um"):
        return "layout"
    benches = {entry["name"]: entry for entry in config["bench"]}
    if bench not in benches:
        raise DatasheetError(f"row {row['name']}: no bench named {bench}")
    entry = benches[bench]
    extracted = any(cell.get("name") == DRAWN and "layout" in cell for cell in config["cell"])
    if "deck" in entry:
        deck = (ROOT / entry["deck"]).read_text()
        whole = any(name in deck for name in WHOLE_AMPLIFIER)
    else:
        cells = entry.get("cell", [])
        whole = DRAWN in ([cells] if isinstance(cells, str) else cells)
    return "schematic, stage 3 extracted" if whole and extracted else "schematic"


# values of a run

def read_values(path):
    """{row: [(value, where)]} and the unit of each row from a sign-off values.csv."""
    path = Path(path)
    values, units = {}, {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values.csv of the sign-off (columns {reader.fieldnames})")
        for number, record in enumerate(reader, start=2):
            if None in record.values() or None in record:
                raise DatasheetError(f"{path}:{number}: wrong number of fields")
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {record['value']!r} is not a number")
            if not math.isfinite(value) or not record["row"] or not record["where"]:
                raise DatasheetError(f"{path}:{number}: garbled record {record}")
            values.setdefault(record["row"], []).append((value, record["where"]))
            units[record["row"]] = record["unit"]
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values, units


def read_status(path, rows):
    """signoff's own status of each row, from the Status column of spec/table.md.

    The table names a row by its about text, which two rows may share, so its lines are
    matched to the configuration's rows in their order.
    """
    path = Path(path)
    order = [(row.get("about", row["name"]), row["name"]) for row in rows.values()]
    status = {}
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in re.split(r"(?<!\\)\|", lines[0])[1:-1]]
    if "Row" not in header or "Status" not in header:
        raise DatasheetError(f"{path}: no Row and Status columns")
    position = 0
    for line in lines[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: garbled line {line[:60]}")
        about, text = cells[header.index("Row")], cells[header.index("Status")]
        while position < len(order) and order[position][0] != about:
            position += 1
        if position == len(order):
            raise DatasheetError(f"{path}: row {about!r} is not in the configuration, or out of its order")
        status[order[position][1]] = re.sub(r" on the (schematic|layout|extracted\w*)", "", text)
        position += 1
    return status


def read_pending(path):
    """[(key, reason)] of a pending file, in its order."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise DatasheetError(f"{path}:{number}: a pending row needs a key and a reason")
        rows.append((fields[0], fields[1].strip()))
    return rows


def pending_reason(pending, name, config_name):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) >= 3 and parts[1] == "spec" and fnmatch.fnmatch(config_name, parts[0]) \
                and fnmatch.fnmatch(name, parts[2]):
            return reason
    return None


def number(value):
    return f"{value:.4g}"


def conditions(entries, corner_order):
    """Short text of the corners, codes and samples that a row's values span."""
    corners, settings, samples = [], {}, 0
    for _, where in entries:
        head, *rest = where.replace(",", " ").split()
        if head not in corners:
            corners.append(head)
        words = iter(rest)
        for word in words:
            if word == "sample":
                samples += 1
                next(words, None)
            elif "=" in word:
                key, value = word.split("=", 1)
                settings.setdefault(key, [])
                if value not in settings[key]:
                    settings[key].append(value)
    corners.sort(key=lambda name: corner_order.index(name) if name in corner_order else len(corner_order))
    text = "every corner" if corners == corner_order else ", ".join(corners)
    for key, found in settings.items():
        text += f"; {key} " + ", ".join(sorted(found, key=lambda item: (len(item), item)))
    if samples:
        text += f"; {samples} mismatch samples"
    return text


# area

def stage_area(run, stage_run, layout_python, layouts=None):
    """Area of the drawn stage in um2 and where it was read."""
    values = Path(stage_run) / "spec" / "values.csv"
    if values.is_file():
        found, _ = read_values(values)
        for name, entries in found.items():
            if name == "area":
                return entries[0][0], "the area row of the pa_stage3 sign-off's values file"
    report = Path(stage_run) / "report.json"
    if report.is_file():
        figures = json.loads(report.read_text()).get("figures", {})
        if "spec.area" in figures:
            return float(figures["spec.area"]), "the area figure of the pa_stage3 sign-off's report"
    run = Path(run)
    if layouts is None:
        layouts = [run / "cells" / DRAWN / "flat.gds", ROOT / "build" / "gds" / f"{DRAWN}.gds"]
    for gds in layouts:
        if gds.is_file():
            break
    else:
        raise DatasheetError(f"no pa_stage3 sign-off in {stage_run} and no GDS of the stage")
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout(); layout.read(sys.argv[1])\n"
              "tops = layout.top_cells()\n"
              "assert len(tops) == 1, 'more than one top cell'\n"
              "box = tops[0].dbbox(); print(box.width(), box.height())\n")
    result = subprocess.run([layout_python, "-c", script, str(gds)], capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"klayout could not read {gds}: {result.stderr.strip()[-300:]}")
    width, height = (float(field) for field in result.stdout.split())
    if gds.is_relative_to(run):
        where, shown = "the run's", gds.relative_to(run)
    else:
        where, shown = "the project's", gds.relative_to(ROOT) if gds.is_relative_to(ROOT) else gds
    return width * height, f"the bounding box of {where} {shown} ({width:.1f} x {height:.1f} um), read with KLayout"


# netlists

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text, scope):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        expression = re.sub(r"\b([a-z_]\w*)\b",
                            lambda match: repr(scope[match.group(1)]) if match.group(1) in scope else match.group(1),
                            text[1:-1])
        try:
            return float(eval(expression, {"__builtins__": {}}, {}))
        except Exception:
            raise DatasheetError(f"cannot evaluate {text}")
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text)
    if not match:
        raise DatasheetError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_subcircuits(paths):
    """{name: (ports, defaults, lines)} of every .subckt in the files, lower case."""
    subcircuits = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().lower().splitlines():
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                lines.append(line.strip())
        current = None
        for line in lines:
            fields = line.replace(" = ", "=").split()
            if fields[0] == ".subckt":
                words = [word for word in fields[2:] if word != "params:"]
                defaults = dict(word.split("=", 1) for word in words if "=" in word)
                current = (fields[1], [word for word in words if "=" not in word], defaults, [])
            elif fields[0] == ".ends":
                subcircuits[current[0]] = current[1:]
                current = None
            elif current:
                current[3].append(fields)
    return subcircuits


def inductor_footprint_um2(henry):
    """Footprint of an inductor: a straight top-metal wire when short, else the smallest hollow square spiral."""
    picohenry = henry * 1e12
    if picohenry <= WIRE_LIMIT_PH:
        return picohenry / WIRE_PH_PER_UM * SPIRAL_WIDTH_UM
    best = None
    for turns in SPIRAL_TURNS:
        ring = 2 * (turns * SPIRAL_WIDTH_UM + (turns - 1) * SPIRAL_SPACE_UM)
        low, high = ring / (1 - SPIRAL_HOLLOW), 5000.0
        if wheeler_ph(low, ring, turns) > picohenry:
            continue
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if wheeler_ph(middle, ring, turns) < picohenry else (low, middle)
        best = high if best is None else min(best, high)
    if best is None:
        raise DatasheetError(f"no spiral fits {picohenry:g} pH")
    return best * best


def wheeler_ph(outer_um, ring_um, turns):
    # modified Wheeler formula of a square spiral
    inner_um = outer_um - ring_um
    average = (outer_um + inner_um) / 2
    fill = (outer_um - inner_um) / (outer_um + inner_um)
    return 2.34 * MU0 * turns ** 2 * average * 1e-6 / (1 + 2.75 * fill) * 1e12


def passive_areas(subcircuits, top=TOP):
    """{block: {"cap", "res", "ind": um2, "count": passives, "units": npn units}} under top."""
    areas = {}

    def add(block, kind, um2):
        entry = areas.setdefault(block, {"cap": 0.0, "res": 0.0, "ind": 0.0, "count": 0, "units": 0})
        entry[kind] += um2
        entry["count"] += kind != "units"

    def walk(name, overrides, block):
        if name not in subcircuits:
            raise DatasheetError(f"subcircuit {name} is not in the netlists")
        _, defaults, lines = subcircuits[name]
        scope = dict(overrides)
        for key, text in defaults.items():
            if key not in scope:
                scope[key] = spice_number(text, scope)
        coupled = {}
        inductors = {}
        for fields in lines:
            kind = fields[0][0]
            if kind == "x":
                words = [word for word in fields[1:] if "=" not in word]
                settings = {key: spice_number(value, scope)
                            for key, value in (word.split("=", 1) for word in fields[1:] if "=" in word)}
                model = words[-1]
                if model in ("cap_cmim", "cap_rfcmim"):
                    add(block, "cap", settings["w"] * settings["l"] * 1e12)
                elif model == "rppd":
                    add(block, "res", settings["w"] * settings["l"] * 1e12)
                elif model == "ind_q10":
                    default = spice_number(subcircuits["ind_q10"][1]["l"], {})
                    add(block, "ind", inductor_footprint_um2(settings.get("l", default)))
                elif model == "ind_ct_q10":
                    # one spiral, whose halves in series give twice a half's differential inductance
                    default = spice_number(subcircuits["ind_ct_q10"][1]["l"], {})
                    add(block, "ind", inductor_footprint_um2(2 * settings.get("l", default)))
                elif model.startswith("npn13g2"):
                    add(block, "units", 1)
                elif model in UNCOUNTED or model.startswith("sg13_"):
                    continue
                elif model in subcircuits:
                    walk(model, settings, model if name in LEVELS else block)
                else:
                    raise DatasheetError(f"{fields[0]} in {name}: {model} is neither a kit device nor a cell")
            elif kind == "l":
                inductors[fields[0]] = spice_number(fields[3], scope)
            elif kind == "k":
                group = set()
                for element in fields[1:3]:
                    group |= coupled.get(element, {element})
                for member in group:
                    coupled[member] = group
        # coupled windings are stacked, so a group takes the footprint of its largest winding
        seen = set()
        for element, henry in inductors.items():
            group = coupled.get(element, {element})
            if element in seen:
                continue
            seen |= group
            add(block, "ind", inductor_footprint_um2(max(inductors[member] for member in group)))

    walk(top, {}, top)
    return areas


# recorded transistor power sweep

def read_sweep(path):
    """The run, the summary figures and the levels of a record of make power-sweep.

    Returns {"run": text, "corner": name, "figures": {key: value}, "levels": [(pin, pout, settled)]},
    the figures keyed as in SWEEP_FIGURES, and fails on a record without its run line, a figure
    or its level table.
    """
    path = Path(path)
    run, corner, figures, levels = None, None, {}, []
    labels = {label: key for key, label in SWEEP_FIGURES.items()}
    in_levels = False
    for line in path.read_text().splitlines():
        match = re.match(r"# corner (\w+), code (\d+), ([^,]+), commit (\w+), (\d{4}-\d\d-\d\d)", line)
        if match:
            corner = match.group(1)
            shown = path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path.name
            run = (f"make power-sweep on commit {match.group(4)}, {match.group(5)}, {shown}, "
                   f"{corner}, code {match.group(2)}, {match.group(3)}")
            continue
        if line.startswith("level  pin_dbm  pout_dbm"):
            in_levels = True
            continue
        if in_levels:
            if not line.strip():
                in_levels = False
                continue
            fields = line.split(None, 7)
            try:
                levels.append((float(fields[1]), float(fields[2]), fields[7] == "yes"))
            except (ValueError, IndexError):
                raise DatasheetError(f"{path}: garbled level line {line[:60]}")
            continue
        match = re.match(r"(\S.*?)\s+(-?\d+\.\d+)$", line)
        if match and match.group(1) in labels:
            figures[labels[match.group(1)]] = float(match.group(2))
    if run is None:
        raise DatasheetError(f"{path}: no '# corner ..., commit ...' line naming the run")
    missing = [label for key, label in SWEEP_FIGURES.items() if key not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    if not levels:
        raise DatasheetError(f"{path}: no level table")
    return {"run": run, "corner": corner, "figures": figures, "levels": levels}


def psat_note(values, sweep, pending):
    """The model's Psat against the transistor sweep's highest level, or None without both."""
    if "psat" not in values:
        return None
    model = max(value for value, _ in values["psat"])
    transistors = sweep["figures"]["psat_dbm"]
    found = [number for number, level in enumerate(sweep["levels"]) if abs(level[1] - transistors) < 0.006]
    if not found:
        raise DatasheetError(f"no level of {sweep['run']} reaches its Psat of {transistors:.2f} dBm")
    pin, _, settled = sweep["levels"][found[0]]
    where = "at its highest level, " if found[0] == len(sweep["levels"]) - 1 else "at "
    reason = (" The model compresses too little (open item model_compression_5dbm)."
              if any(key == "model_compression_5dbm" for key, _ in pending) else "")
    return (f"psat is the behavioural model's figure.{reason} The {'settled ' if settled else ''}transistor "
            f"sweep ({sweep['run']}) reaches {transistors:.2f} dBm {where}{pin:.2f} dBm in, "
            f"so the model reads Psat {abs(model - transistors):.2f} dB {'high' if model > transistors else 'low'}.")


def sweep_reason(row, sweep):
    """What the transistor sweep gives for a model row that has no figure, or None."""
    bench, _, figure = row["figure"].partition(".")
    if bench != "model" or figure not in sweep["figures"]:
        return None
    value = sweep["figures"][figure]
    unit = row.get("unit", "")
    verdict = "met" if ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"]) \
        else "missed"
    limit = limit_text({key: row[key] for key in ("min", "max") if key in row}).replace(" and ", f" {unit} and ")
    return f"the model bench prints no figure; {verdict} on transistors: {value:.2f} {unit} against {limit} {unit} " \
           f"({sweep['run']})"


# junction temperatures

def read_junction(path, corners):
    """{corner: (hottest junction in C, its unit and state)} and the file's circuit line per corner."""
    hottest, circuits = {}, {}
    temperature = {corner["name"]: corner["temp"] for corner in corners}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"# (\w+): (.+)", line)
        if match:
            circuits[match.group(1)] = match.group(2)
            continue
        fields = line.split()
        if len(fields) != 3 or line.startswith("#") or not fields[1].endswith("_rise_k"):
            continue
        corner, name, rise = fields[0], fields[1][:-len("_rise_k")], float(fields[2])
        if corner not in temperature:
            raise DatasheetError(f"{path}: unknown corner {corner}")
        junction = temperature[corner] + rise
        if corner not in hottest or junction > hottest[corner][0]:
            unit, _, state = name.rpartition("_")
            words = unit.split("_")
            hottest[corner] = (junction, f"{' '.join(words[:-1])} {words[-1].upper()} unit {'at idle' if state == 'idle' else state}")
    if not hottest:
        raise DatasheetError(f"{path}: no junction rises")
    return hottest, circuits


# README parts

def readme_parts(path):
    """The README's opening paragraphs, block diagram, port table and the text after the table."""
    text = Path(path).read_text()
    match = re.search(r"^# [^\n]*\n\n(.*?)\n```\n(.*?)\n```\n", text, re.S | re.M)
    ports = re.search(r"^## Ports\n\n(\|.*?)\n\n(.*?)(?:\n\n|\n*\Z)", text, re.S | re.M)
    if not match or not ports:
        raise DatasheetError(f"{path}: no opening, block diagram or Ports section")
    table = [[cell.strip() for cell in line.strip().strip("|").split("|")]
             for line in ports.group(1).splitlines() if not re.fullmatch(r"[|\-\s]+", line)]
    return match.group(1).strip(), match.group(2), table, " ".join(ports.group(2).split())


# reStructuredText

def inline(text):
    text = re.sub(r"([|*])", r"\\\1", text)
    text = re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)
    return re.sub(r"`([^`]+)`", r"``\1``", text)


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (inline(str(cell)) or ""))
    return "\n".join(lines)


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=100, break_long_words=False, break_on_hyphens=False)


def heading(text, mark="="):
    return f"{text}\n{mark * len(text)}"


SPECIFIED = [
    ("Supply (VCC)", "2.3 to 2.7 V"),
    ("Ambient temperature", "-40 to 105 C"),
    ("Load", "100 ohm differential (50 ohm from each output to ground)"),
    ("Source", "50 ohm single-ended"),
    ("Reference current (IREF)", "100 uA, sunk by the bias block"),
    ("Trim", "set once by the production tester at 27 C and 2.5 V"),
    ("Centre frequency", "140 GHz"),
]


def spec_table(rows, values, units, status, pending, config, label, config_name):
    corner_order = [corner["name"] for corner in config["corner"]]
    lines, missing = [], []
    for name, row in rows.items():
        source = bench_source(row, config)
        unit = units.get(name) or row.get("unit", "")
        if name in values:
            entries = values[name]
            low = min(entries, key=lambda entry: entry[0])
            high = max(entries, key=lambda entry: entry[0])
            least, greatest = f"{number(low[0])} ({low[1]})", f"{number(high[0])} ({high[1]})"
            spread = f"{len(entries)} at {conditions(entries, corner_order)}"
        else:
            least = greatest = "no figure"
            spread = "see Open items"
            missing.append(name)
        lines.append([name, row.get("about", ""), limit_text(row), unit, least, greatest, spread,
                      status.get(name, "not in the run's table"), source, label])
    header = ["Row", "Description", "Limit", "Unit", "Least", "Greatest", "Values", "Status", "Source", "Run"]
    return list_table(header, lines), missing


def open_items(pending, rows, values, missing, config_name, sweep=None):
    lines = []
    for key, reason in pending:
        parts = key.split(":")
        figure = ""
        if len(parts) >= 3 and parts[1] == "spec":
            names = [name for name in rows if fnmatch.fnmatch(name, parts[2])]
            ranges = []
            for name in names:
                if name in values:
                    numbers = [value for value, _ in values[name]]
                    ranges.append(f"{number(min(numbers))} to {number(max(numbers))}")
                else:
                    ranges.append("no figure")
            figure = "; ".join(ranges)
        lines.append([key, reason, figure])
    for name in missing:
        if pending_reason(pending, name, config_name) is None:
            reason = "a stretch row, printed only" if rows[name].get("stretch") else "not on the pending list"
            transistors = sweep_reason(rows[name], sweep) if sweep else None
            if transistors:
                reason += "; " + transistors
            lines.append([f"{config_name}:spec:{name}", reason, "no figure"])
    return list_table(["Key", "Reason", "This run"], lines, widths=[20, 65, 15])


def area_section(stage_um2, stage_source, areas):
    total = sum(entry["cap"] + entry["res"] + entry["ind"] for entry in areas.values())
    drawn = sum(areas.get(DRAWN, {}).get(kind, 0.0) for kind in ("cap", "res", "ind"))
    lines = []
    for block, entry in areas.items():
        passives = entry["cap"] + entry["res"] + entry["ind"]
        lines.append([block, entry["count"], f"{entry['cap']:.0f}", f"{entry['res']:.0f}",
                      f"{entry['ind']:.0f}", f"{passives:.0f}", entry["units"]])
    lines.append(["macro", sum(entry["count"] for entry in areas.values()), "", "", "", f"{total:.0f}",
                  sum(entry["units"] for entry in areas.values())])
    text = [
        heading("Area"),
        "",
        paragraph(f"The drawn output stage pa_stage3 measures {stage_um2:.0f} um2, from {stage_source}."),
        "",
        paragraph("Only pa_stage3 is drawn, so the area of the whole macro is an estimate from the sizes "
        "of the passives in the cells' netlists, counted over the hierarchy under pa_top. A cap_cmim or rppd "
        "counts its w x l. An inductor of up to "
        f"{WIRE_LIMIT_PH:g} pH counts as a straight top-metal wire {SPIRAL_WIDTH_UM:g} um wide at "
        f"{WIRE_PH_PER_UM:g} pH/um. A larger one counts the outer square of the smallest square spiral "
        f"that gives its inductance by the modified Wheeler formula, with {SPIRAL_WIDTH_UM:g} um "
        f"traces, {SPIRAL_SPACE_UM:g} um spacing, 1 to {max(SPIRAL_TURNS)} turns and an inner opening "
        f"of at least {SPIRAL_HOLLOW * 100:.0f} % of the outer side. The balun's coupled windings are stacked, "
        "so they count once, at the footprint of the largest. Transistors, wiring, spacing between the "
        "parts, the pads and the line sections to the pads are not counted, so the estimate is a floor. "
        f"It comes to {total:.0f} um2 ({total / 1e6:.3f} mm2) with pa_stage3's passives, and to "
        f"{total - drawn + stage_um2:.0f} um2 with pa_stage3 at its drawn area instead."),
        "",
        paragraph(f"The drawn stage shows how much such a floor leaves out. Its passives sum to {drawn:.0f} um2 "
        f"against the {stage_um2:.0f} um2 drawn, because its {areas.get(DRAWN, {}).get('units', 0)} "
        "npn13G2 units, their buses and the spacing take the rest."),
        "",
        list_table(["Block", "Passives", "cap_cmim (um2)", "rppd (um2)", "Inductors (um2)", "Sum (um2)",
                    "npn13G2 units"], lines),
    ]
    return "\n".join(text)


def recorded_run(path):
    """The run that a recorded table names in its first line, after the "): " of its generator."""
    first = Path(path).read_text().splitlines()[:1]
    if not first or not first[0].startswith("# written by") or "): " not in first[0]:
        raise DatasheetError(f"{path} does not name its run in its first line")
    return first[0].split("): ", 1)[1].strip()


def plots_section(label, image_dir, evm=None):
    text = [heading("Plots"), ""]
    runs = {"pa_stage3_layout.png": None, "evm_tt.png": recorded_run(evm or ROOT / "runs" / "model_evm.csv")}
    for name, caption in PLOTS + [("pa_stage3_layout.png", "The drawn output stage pa_stage3 (make layout-plot).")]:
        if not (image_dir / name).is_file():
            raise DatasheetError(f"{image_dir / name} is missing; make datasheet draws the plots first")
        run = runs.get(name, label)
        suffix = f" Run: {inline(run)}." if run else ""
        text += [f".. figure:: {name}", "   :width: 600px", "", "   " + caption + suffix, ""]
    return "\n".join(text).rstrip()


def datasheet(run, label, config="signoff/mudflat_pa.toml", pending_path=None, readme=None,
              stage_run=None, layout_python=None, image_dir=None, junction=None, evm=None, power_sweep=None):
    run = Path(run)
    config_name = Path(config).name.split(".")[0]
    loaded = load_config(config)
    rows = {row["name"]: row for row in loaded["spec"]}
    values, units = read_values(run / "spec" / "values.csv")
    unknown = sorted(set(values) - set(rows))
    if unknown:
        raise DatasheetError(f"rows {', '.join(unknown)} of the values file are not in {config}")
    status = read_status(run / "spec" / "table.md", rows)
    pending = read_pending(pending_path or ROOT / "signoff" / "pending")
    intro, diagram, ports, wiring = readme_parts(readme or ROOT / "README.md")
    hottest, circuits = read_junction(junction or ROOT / "runs" / "junction.txt", loaded["corner"])
    stage_um2, stage_source = stage_area(run, stage_run or run.parent / DRAWN,
                                         layout_python or os.environ.get("PYTHON_EXE", "python3"))
    subcircuits = read_subcircuits(sorted(path for pattern in NETLISTS for path in ROOT.glob(pattern)))
    areas = passive_areas(subcircuits)
    table, missing = spec_table(rows, values, units, status, pending, loaded, label, config_name)
    sweep = read_sweep(power_sweep or SWEEP)
    note = psat_note(values, sweep, pending)

    corners = [[corner["name"], corner["process"], corner["res"], corner["cap"], corner["hbt"],
                f"{corner['vdd']:g} V", f"{corner['temp']:g} C"] for corner in loaded["corner"]]

    heat = " and ".join(f"{temperature:.1f} C at {corner} (a {unit}, {temperature - 125:.1f} K beyond 125 C)"
                        for corner, (temperature, unit) in hottest.items() if temperature > 125)
    circuit = "; ".join(sorted(set(circuits.values())))

    parts = [
        ".. Generated by scripts/datasheet.py (make datasheet) from spec/values.csv of a sign-off run.",
        "   Edit the script, not this file.",
        "",
        heading("mudflat_pa datasheet"),
        "",
        "\n\n".join(paragraph(inline(text)) for text in intro.split("\n\n")),
        "",
        "::",
        "",
        "\n".join("    " + line if line else "" for line in diagram.splitlines()),
        "",
        paragraph(f"Every figure of the specification comes from one sign-off run ({inline(label)}). The whole-amplifier "
                  "benches simulate transistors with the drawn output stage extracted (capacitance only) "
                  "and every other block as a schematic. The sign-off's values file names every netlist "
                  "\"schematic\" all the same, so the Source column says what was simulated. The bias "
                  "block's own benches simulate its schematic, and the model's rows come from the "
                  "behavioural model."),
        "",
        paragraph("There is no logic in the macro. The trim code arrives as static levels on the pins "
                  "T3 to T0, so there is no logic bench, flow or logic fault."),
        "",
        heading("Ports"),
        "",
        list_table(ports[0], ports[1:]),
        "",
        paragraph(inline(wiring)),
        "",
        heading("Operating conditions"),
        "",
        list_table(["Condition", "Value"], [list(pair) for pair in SPECIFIED]),
        "",
        paragraph("Every row is judged at the corners below, unless the row names its own corners. The "
                  "stress rows run at 2.7 V at every corner, and the mismatch rows draw fixed-seed "
                  "samples at tt or at the corners that they name."),
        "",
        list_table(["Corner", "MOS", "Resistors", "Capacitors", "HBT", "VCC", "Temperature"], corners),
        "",
        paragraph("Note that the HBT model is valid from -40 to 125 C and that the junctions run hotter "
                  "than the ambient. The settled junction temperatures (make junction, schematic stage 3, "
                  f"2.7 V, code 8, 0 dBm in for 30 ns, {circuit}) reach "
                  + (heat + ", so every figure at those corners comes from a model used above its range."
                     if heat else "no more than 125 C.")),
        "",
        heading("Specification"),
        "",
        paragraph("Least and greatest are taken over every corner, code, condition and mismatch sample "
                  "of the row in the run's values file, with the place of each in parentheses. Status "
                  "is the sign-off's own verdict from the run's table. A stretch row is printed and "
                  "gates nothing."),
        "",
        table,
        "",
        *([paragraph(inline(note)), ""] if note else []),
        heading("Open items"),
        "",
        paragraph("Every row of the pending list stands here with its reason, and a specification row "
                  "also with the range that this run gave. A row that gave no figure says so."),
        "",
        open_items(pending, rows, values, missing, config_name, sweep),
        "",
        area_section(stage_um2, stage_source, areas),
        "",
        plots_section(label, Path(image_dir or ROOT / "doc"), evm),
        "",
    ]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/datasheet.py")
    parser.add_argument("run", help="folder of a sign-off run, build/signoff/mudflat_pa")
    parser.add_argument("--label", required=True, help='the run, e.g. "CI rehearsal of commit abc1234, 2026-12-21"')
    parser.add_argument("--config", default="signoff/mudflat_pa.toml")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--stage-run", help="folder of the pa_stage3 sign-off run, beside the run by default")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.rst"), help="the plots must be beside it")
    parser.add_argument("--evm", default=str(ROOT / "runs" / "model_evm.csv"), help="EVM file of make model-sweeps")
    parser.add_argument("--power-sweep", default=str(SWEEP), help="record of make power-sweep at tt")
    arguments = parser.parse_args(argv)
    try:
        text = datasheet(arguments.run, arguments.label, arguments.config, arguments.pending,
                         stage_run=arguments.stage_run, image_dir=Path(arguments.out).parent, evm=arguments.evm,
                         power_sweep=arguments.power_sweep)
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"datasheet: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

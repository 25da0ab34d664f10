"""The README's results table from a sign-off run's spec/values.csv: each row's range at each corner."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]


def spec_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = {}
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows.update(spec_rows(name))
    rows.update({row["name"]: row for row in data.get("spec", [])})
    return rows


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def read_values(path):
    """{row: {corner: [values]}} and {row: source} from values.csv."""
    values, sources = {}, {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values.csv of the sign-off")
        for record in reader:
            corner = record["where"].split()[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
            sources.setdefault(record["row"], set()).add(record["netlist"])
    if not values:
        raise ValueError(f"{path}: no values")
    return values, sources


def cell(numbers):
    if not numbers:
        return ""
    low, high = min(numbers), max(numbers)
    text = f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
    return text + (f" ({len(numbers)})" if len(numbers) > 2 else "")


def source(row, netlists):
    """Where a row's figure comes from: "model" for the behavioural model's own figures, else the
    netlists that the values file names. model_gain_error compares the model with transistor runs,
    so it keeps the netlists."""
    bench, _, figure = row.get("figure", "").partition(".")
    if bench == "model" and figure != "gain_error_db":
        return "model"
    return ", ".join(sorted(netlists))


def table(values, sources, rows):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, row in rows.items():
        if name not in values:
            continue
        cells = [cell(values[name].get(corner, [])) for corner in CORNERS]
        lines.append(f"| {name} | {limit(row)} | " + " | ".join(cells) + f" | {source(row, sources[name])} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/results_table.py")
    parser.add_argument("values", nargs="+", help="spec/values.csv of sign-off runs; a later file's rows replace an earlier's")
    parser.add_argument("--config", default="signoff/mudflat_pa.toml")
    arguments = parser.parse_args(argv)
    try:
        values, sources = {}, {}
        for path in arguments.values:
            more, more_sources = read_values(path)
            values.update(more)
            sources.update(more_sources)
        print(table(values, sources, spec_rows(arguments.config)))
    except (ValueError, OSError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

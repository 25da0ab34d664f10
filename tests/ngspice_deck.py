"""Runs a self-made deck from tests/cases in a temporary folder, and reads ngspice's printed tables."""
import re
import shutil
import subprocess

ROW = re.compile(r"^\d+\s+(\S+)\s+(\S+)$")


def run_deck(tmp_path_factory, deck, name, beside=()):
    """Folder of the run, with the files in beside copied next to the deck and the log in deck.log."""
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    folder = tmp_path_factory.mktemp(name)
    shutil.copy(deck, folder / "deck.cir")
    for path in beside:
        shutil.copy(path, folder / path.name)
    run = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, check=True, capture_output=True, text=True,
                         timeout=300)
    (folder / "deck.log").write_text(run.stdout)
    return folder


def printed_columns(log):
    """{column: {GHz: value}} of the two-column tables that ngspice's print writes into a log."""
    values = {}
    column = None
    for line in log.splitlines():
        if line.startswith("Index"):
            column = line.split()[-1]
            continue
        match = ROW.match(line.strip())
        if column and match:
            frequency, value = (float(field) for field in match.groups())
            values.setdefault(column, {})[round(frequency / 1e9)] = value
    return values

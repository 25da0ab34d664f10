"""Runs a self-made deck from tests/cases in a temporary folder."""
import shutil
import subprocess


def run_deck(tmp_path_factory, deck, name):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    folder = tmp_path_factory.mktemp(name)
    shutil.copy(deck, folder / "deck.cir")
    subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, check=True, capture_output=True, timeout=300)
    return folder

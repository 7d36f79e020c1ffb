"""Shared test helpers"""

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def run_deck(tmp_path):
    """Run a deck from tests/cases in batch mode inside a scratch folder and return that folder."""

    def run(name):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH")
        deck = CASES / name
        if not deck.is_file():
            pytest.fail(f"missing deck {deck}")
        result = subprocess.run(
            ["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True
        )
        if result.returncode != 0:
            pytest.fail(f"ngspice failed on {name}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        return tmp_path

    return run

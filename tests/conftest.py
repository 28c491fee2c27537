# ----------------------------------------------------------------------------
# conftest.py   shared fixtures of the hensd tests
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Put the work tree first on the path, so a bare pytest run imports this
# hensd and not an installed copy.
sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def ngspice_cases(tmp_path_factory):
    """Waveform files written by ngspice from the decks in tests/cases."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the waveform cases cannot be made")
    folder = tmp_path_factory.mktemp("ngspice")
    for deck in (ROOT / "tests" / "cases").glob("*.cir"):
        shutil.copy(deck, folder)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True)
        if result.returncode != 0:
            pytest.fail(f"ngspice failed on {deck.name}:\n{result.stdout}{result.stderr}")
    return folder

# ----------------------------------------------------------------------
# conftest.py  Shared paths and ngspice runner for the tests
# ----------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
SKY130_LIB = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

FIGURES = []


def pytest_configure(config):
    config.addinivalue_line("markers", "spice: runs ngspice on the SKY130 models")


def pytest_terminal_summary(terminalreporter):
    if FIGURES:
        terminalreporter.section("cross-check figures")
        for line in FIGURES:
            terminalreporter.write_line(line)


def run_ngspice(folder, deck):
    """Run one SKY130 deck in batch mode in folder and return its output.

    An error line or a failed exit raises, as it does for the sweeper."""
    from nickel_sizer import kits, spice
    return spice.run(kits.load_kit("sky130"), folder, deck)


@pytest.fixture(scope="session")
def sky130_lib():
    assert SKY130_LIB.is_file(), f"SKY130 model library not found at {SKY130_LIB}"
    return SKY130_LIB

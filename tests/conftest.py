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


@pytest.fixture(scope="session")
def solved(tmp_path_factory):
    """One solver run of the shipped design on SKY130, shared by the tests."""
    import subprocess
    folder = tmp_path_factory.mktemp("solved")
    netlist = folder / "qmixer.spice"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "nickel_sizer.cli", "size",
                             "designs/qmixer.toml", "--kit", "sky130", "--out", str(folder),
                             "--netlist", str(netlist)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return {"folder": folder, "sizes": folder / "sizes.json", "netlist": netlist,
            "prediction": folder / "qmixer_prediction.csv", "output": result.stdout}

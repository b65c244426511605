# ----------------------------------------------------------------------
# test_sizing_bench.py  Solver's stepped points against ngspice at tt
# ----------------------------------------------------------------------
import pytest

from conftest import FIGURES, ROOT
from nickel_sizer import sizing_bench
from nickel_sizer.design import load_design
from nickel_sizer.kits import load_kit
from nickel_sizer.operating import Bias
from nickel_sizer.targets import read_plan
from nickel_sizer.sizes_file import read_sizes

TOLERANCE = {"id": 0.05, "gm": 0.05, "gds": 0.10}
LIFT_TOLERANCE = {"cgg": 0.05}


@pytest.fixture(scope="module")
def rows(solved, tmp_path_factory):
    document, sizes = read_sizes(solved["sizes"])
    kit = load_kit("sky130")
    design = load_design(ROOT / "designs" / "qmixer.toml")
    plan = read_plan(design, kit)
    corner = plan.corners[0]
    assert corner.name == "tt"
    return sizing_bench.compare(kit, design, sizes, plan, corner, Bias(**document["bias"]["tt"]),
                                solved["netlist"], tmp_path_factory.mktemp("bench"),
                                ROOT / "build" / "tables")


def worst_ratio(rows, names, quantity):
    ratios = [(table / measured, step, name) for step, name, kind, table, measured, _ in rows
              if name in names and kind == quantity]
    assert len(ratios) == sizing_bench.BENCH_STEPS * len(names)
    return max(ratios, key=lambda item: abs(item[0] - 1))


def check_role(rows, names, label, tolerances=TOLERANCE):
    for quantity, tolerance in tolerances.items():
        ratio, step, name = worst_ratio(rows, names, quantity)
        FIGURES.append(f"sizing bench tt, {label} {quantity}: worst table over ngspice "
                       f"{ratio:.3f} ({name}, step {step})")
        assert ratio == pytest.approx(1.0, abs=tolerance), (name, step, quantity)


@pytest.mark.spice
def test_transconductors_match_ngspice(rows):
    check_role(rows, ("mti1", "mti3"), "transconductors")


@pytest.mark.spice
def test_switches_match_ngspice(rows):
    check_role(rows, ("msia", "msib"), "switches")


@pytest.mark.spice
def test_lift_devices_match_ngspice(rows):
    """The lift device's gate capacitance, overlaps included, which sets the
    charge that lifts an opened source node."""
    check_role(rows, ("mlia", "mlib"), "lift devices", LIFT_TOLERANCE)

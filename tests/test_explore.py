# ----------------------------------------------------------------------
# test_explore.py  Design-space sweep with a stand-in solver
# ----------------------------------------------------------------------
import json
import math
import os
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import ROOT
from nickel_sizer import cli, explore, solver
from nickel_sizer.design import load_design
from nickel_sizer.errors import SizerError
from nickel_sizer.kits import load_kit
from nickel_sizer.solver import Check

DESIGN = ROOT / "designs" / "qmixer.toml"
LIMITS = ROOT / "signoff" / "qmixer_sky130.limits.toml"
SKY130_LENGTHS = [0.35, 0.42, 0.5, 0.6, 0.7, 0.85, 1.0]
AREA_LIMIT = 28500.0


# ---- Stand-in solver ------------------------------------------------------------
@dataclass(frozen=True)
class StandInPoint:
    gm_id: float
    length: float


class StandInRefusal(SizerError):
    def __init__(self, message, checks=()):
        super().__init__(message)
        self.checks = list(checks)


@dataclass
class StandInPrediction:
    corner: str
    gain_db: float
    core_current: float


# Outcome of each point by (gm_id, length); a point not named is accepted
OUTCOMES = {}
DELAYS = {}


def checks_at(point, gate_tt=0.05, gate_cold=0.02, floor_tt=0.01, floor_cold=0.03):
    """Two checks whose worst corner differs: the gate drive's is listed second,
    the VDS floor's first. The gain check never refuses."""
    return [
        Check("gate drive", "transconductor", "tt", 0.5, 0.55, gate_tt, "V"),
        Check("vds floor", "transconductor", "tt", 0.1, 0.09, floor_tt, "V"),
        Check("conversion gain", "block", "tt", 3.0, 4.0, -1.0, "dB", refuses=False),
        Check("gate drive", "transconductor", "ss_cold", 0.53, 0.52, gate_cold, "V"),
        Check("vds floor", "transconductor", "ss_cold", 0.1, 0.08, floor_cold, "V"),
        Check("core current", "block", "ss_cold", 150e-6, 200e-6, 50e-6 - point.length * 1e-6, "A"),
    ]


def stand_in_solve(design, kit, tables=None, folder=None, netlist_path=None, jobs=None, point=None):
    folder = Path(folder)
    (folder / "called.json").write_text(json.dumps({
        "folder": str(folder), "netlist": str(netlist_path), "jobs": jobs,
        "gm_id": point.gm_id, "length": point.length, "tables": str(tables)}))
    time.sleep(DELAYS.get((point.gm_id, point.length), 0.0))
    outcome = OUTCOMES.get((point.gm_id, point.length), "accepted")
    if outcome == "refusal":
        raise StandInRefusal("gate drive: the transconductor needs 0.56 V at ss_cold",
                             checks_at(point, gate_cold=-0.01)[:5])
    if outcome == "bare refusal":
        raise StandInRefusal("lift: no finger count lifts the source node at ff_hot")
    if outcome == "sizer error":
        raise SizerError("if pole: 3.9 MHz at ss_cold, below the 4.3 MHz IF")
    if outcome == "crash":
        raise ZeroDivisionError("float division by zero")
    if outcome == "died":
        os._exit(3)
    if outcome == "no area":
        document = {"sizes": {}}
    else:
        document = {"area": {"estimate_um2": 20000.0 + 8000.0 * point.length,
                             "limit_um2": AREA_LIMIT}}
    if outcome == "just inside":
        checks = checks_at(point, gate_cold=0.0)
    elif outcome == "just past":
        checks = checks_at(point, gate_cold=-1e-9)
    elif outcome == "no margin":
        checks = checks_at(point, gate_cold=math.nan)
    else:
        checks = checks_at(point)
    predictions = [StandInPrediction("tt", 2.0 + 0.2 * point.gm_id - point.length, 120e-6),
                   StandInPrediction("ss_cold", 1.5 + 0.2 * point.gm_id, 110e-6)]
    return document, None, predictions, checks, folder / "draft.spice"


@pytest.fixture
def stand_in(monkeypatch, tmp_path):
    """The stand-in solver in place and a work folder holding the design and its limits."""
    monkeypatch.setattr(solver, "solve", stand_in_solve)
    monkeypatch.setattr(solver, "Point", StandInPoint, raising=False)
    monkeypatch.setattr(solver, "Refusal", StandInRefusal, raising=False)
    OUTCOMES.clear()
    DELAYS.clear()
    (tmp_path / "designs").mkdir()
    (tmp_path / "signoff").mkdir()
    shutil.copy(DESIGN, tmp_path / "designs")
    shutil.copy(LIMITS, tmp_path / "signoff")
    monkeypatch.chdir(tmp_path)
    yield tmp_path
    OUTCOMES.clear()
    DELAYS.clear()


def run(*options, gm_ids=("8", "20"), lengths=("0.35", "0.5"), jobs="2"):
    arguments = ["explore", "designs/qmixer.toml", "--kit", "sky130", "-o", "out"]
    if gm_ids is not None:
        arguments += ["--gm-id", *gm_ids]
    if lengths is not None:
        arguments += ["--lengths", *lengths]
    if jobs is not None:
        arguments += ["--jobs", jobs]
    return cli.main(arguments + list(options))


def table(folder):
    return explore.read_table(folder / "out" / "qmixer_sky130.csv")


def row_of(rows, gm_id, length):
    found = [row for row in rows if float(row["gm_id"]) == gm_id and float(row["l_um"]) == length]
    assert len(found) == 1, rows
    return found[0]


# ---- Grid -----------------------------------------------------------------------
def test_default_grid_sky130():
    gm_ids, lengths = explore.grid(load_kit("sky130"))
    assert gm_ids == [8, 11, 14, 17, 20, 22, 24, 26]
    assert lengths == SKY130_LENGTHS


def test_default_lengths_sg13g2_start_at_its_minimum():
    _, lengths = explore.grid(load_kit("sg13g2"))
    assert lengths[0] == 0.13 and lengths[-1] == 1.0
    assert 1.5 not in lengths


def test_grid_overrides_sorted_with_commas_and_spaces():
    gm_ids, lengths = explore.grid(load_kit("sky130"), ["20,8", "14"], ["1.25 0.35"])
    assert gm_ids == [8, 14, 20]
    assert lengths == [0.35, 1.25]


def test_gm_id_just_above_zero_accepted():
    gm_ids, _ = explore.grid(load_kit("sky130"), ["0.001"], None)
    assert gm_ids == [0.001]


@pytest.mark.parametrize("texts, words", [
    (["abc"], "'abc' is not a number"),
    (["20", "abc"], "'abc' is not a number"),
    ([], "names no value"),
    ([""], "names no value"),
    (["nan"], "not a finite number"),
    (["0"], "must be above 0"),
    (["-8"], "must be above 0"),
    (["20", "20.0"], "given twice"),
])
def test_garbled_gm_id_refused(texts, words):
    with pytest.raises(SizerError, match=words):
        explore.grid(load_kit("sky130"), texts, None)


@pytest.mark.parametrize("texts, words", [
    (["0.36"], "0.36 um is not a length of the sky130 tables"),
    (["0.3"], "0.3 um is not a length"),
    (["2.5"], "2.5 um is not a length"),
    (["0.5um"], "'0.5um' is not a number"),
    ([], "--lengths names no value"),
    (["0.5", "0.5"], "given twice"),
])
def test_garbled_length_refused(texts, words):
    with pytest.raises(SizerError, match=words):
        explore.grid(load_kit("sky130"), None, texts)


def test_point_folders_and_solver_arguments(stand_in):
    assert run(jobs="3") == 0
    work = stand_in / "build" / "sky130" / "qmixer" / "explore"
    folders = sorted(path.name for path in work.iterdir())
    assert folders == ["gm20_l0.35", "gm20_l0.5", "gm8_l0.35", "gm8_l0.5"]
    for name in folders:
        called = json.loads((work / name / "called.json").read_text())
        assert (stand_in / called["folder"]).resolve() == work / name
        assert (stand_in / called["netlist"]).resolve() == work / name / "qmixer.spice"
        assert called["jobs"] == 1
        assert name == f"gm{called['gm_id']:g}_l{called['length']:g}"
        assert called["tables"] == "build/tables"
    assert not (stand_in / "views").exists()


def test_stale_point_folder_emptied(stand_in):
    stale = stand_in / "build" / "sky130" / "qmixer" / "explore" / "gm8_l0.35" / "sizes.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    assert run() == 0
    assert not stale.exists()


# ---- Order and worst margins --------------------------------------------------------
def test_rows_in_grid_order_whatever_order_jobs_finish(stand_in, capsys):
    grid = [(gm_id, length) for length in (0.35, 0.5) for gm_id in (8.0, 14.0, 20.0)]
    for place, point in enumerate(grid):
        DELAYS[point] = 0.15 * (len(grid) - place)
    assert run(gm_ids=("20", "8", "14"), lengths=("0.5", "0.35"), jobs="3") == 0
    _, rows = table(stand_in)
    assert [(float(row["gm_id"]), float(row["l_um"])) for row in rows] == grid

    finished = [line.split(":")[0] for line in capsys.readouterr().out.splitlines()
                if line.startswith("gm/ID")]
    order = [f"gm/ID {gm_id:g} /V, L {length:g} um" for gm_id, length in grid]
    assert sorted(finished) == sorted(order)
    assert finished != order, "the jobs finished in grid order, so the test shows nothing"


def test_worst_margin_in_both_orders(stand_in):
    assert run() == 0
    _, rows = table(stand_in)
    row = row_of(rows, 20, 0.5)
    assert float(row["gate drive / transconductor margin (mV)"]) == pytest.approx(20.0)
    assert row["gate drive / transconductor corner"] == "ss_cold"
    assert float(row["vds floor / transconductor margin (mV)"]) == pytest.approx(10.0)
    assert row["vds floor / transconductor corner"] == "tt"
    assert float(row["core current / block margin (uA)"]) == pytest.approx(49.5)


def test_non_refusing_check_below_limit_still_accepted(stand_in):
    assert run() == 0
    _, rows = table(stand_in)
    row = row_of(rows, 8, 0.35)
    assert float(row["conversion gain / block margin (dB)"]) == -1.0
    assert row["status"] == "accepted" and row["reason"] == ""


def test_margin_at_zero_accepted_just_past_refused(stand_in):
    OUTCOMES[(8.0, 0.35)] = "just inside"
    OUTCOMES[(20.0, 0.35)] = "just past"
    assert run() == 0
    _, rows = table(stand_in)
    assert row_of(rows, 8, 0.35)["status"] == "accepted"
    past = row_of(rows, 20, 0.35)
    assert past["status"] == "refused"
    assert "gate drive of the transconductor at ss_cold" in past["reason"]
    assert float(past["gain_db_tt"]) == pytest.approx(2.0 + 4.0 - 0.35)


def test_margin_not_a_number_refused(stand_in):
    OUTCOMES[(8.0, 0.5)] = "no margin"
    assert run() == 0
    _, rows = table(stand_in)
    row = row_of(rows, 8, 0.5)
    assert row["status"] == "refused"
    assert row["gate drive / transconductor margin (mV)"] == ""
    assert row["gate drive / transconductor corner"] == "ss_cold"


# ---- Refusals and crashes ---------------------------------------------------------
def test_refusal_with_checks_recorded(stand_in):
    OUTCOMES[(20.0, 0.5)] = "refusal"
    assert run() == 0
    _, rows = table(stand_in)
    row = row_of(rows, 20, 0.5)
    assert row["status"] == "refused"
    assert row["reason"] == "gate drive: the transconductor needs 0.56 V at ss_cold"
    assert float(row["gate drive / transconductor margin (mV)"]) == pytest.approx(-10.0)
    assert row["gate drive / transconductor corner"] == "ss_cold"
    assert row["gain_db_tt"] == "" and row["area_um2"] == ""
    assert row["core current / block margin (uA)"] == ""


def test_refusal_without_checks_and_sizer_error_recorded(stand_in):
    OUTCOMES[(8.0, 0.5)] = "bare refusal"
    OUTCOMES[(20.0, 0.35)] = "sizer error"
    assert run() == 0
    _, rows = table(stand_in)
    bare = row_of(rows, 8, 0.5)
    assert bare["status"] == "refused" and bare["reason"].startswith("lift: no finger count")
    assert bare["gate drive / transconductor margin (mV)"] == ""
    error = row_of(rows, 20, 0.35)
    assert error["status"] == "refused" and "if pole: 3.9 MHz at ss_cold" in error["reason"]


@pytest.mark.parametrize("outcome, words", [
    ("crash", "ZeroDivisionError: float division by zero"),
    ("no area", "KeyError: 'area'"),
])
def test_crash_recorded_and_exits_non_zero(stand_in, capsys, outcome, words):
    OUTCOMES[(8.0, 0.5)] = outcome
    assert run() == 2
    assert "1 of 4 points crashed" in capsys.readouterr().err
    _, rows = table(stand_in)
    assert len(rows) == 4
    crashed = row_of(rows, 8, 0.5)
    assert crashed["status"] == "crashed" and crashed["reason"] == words
    assert [row["status"] for row in rows].count("accepted") == 3
    trace = stand_in / "build" / "sky130" / "qmixer" / "explore" / "gm8_l0.5" / "crash.txt"
    assert "Traceback" in trace.read_text()
    assert (stand_in / "out" / "qmixer_sky130.png").stat().st_size > 0


def test_died_job_recorded_as_crash(stand_in, capsys):
    OUTCOMES[(20.0, 0.5)] = "died"
    assert run(jobs="1") == 2
    _, rows = table(stand_in)
    assert row_of(rows, 20, 0.5)["status"] == "crashed"
    assert "BrokenProcessPool" in row_of(rows, 20, 0.5)["reason"]
    assert "crashed" in capsys.readouterr().err


def test_missing_solver_interface_is_a_crash(monkeypatch, stand_in):
    monkeypatch.delattr(solver, "Point")
    assert run() == 2
    _, rows = table(stand_in)
    assert {row["status"] for row in rows} == {"crashed"}
    assert all("ImportError" in row["reason"] for row in rows)


# ---- Command line ----------------------------------------------------------------
@pytest.mark.parametrize("options, words", [
    ({"gm_ids": ("abc",)}, "'abc' is not a number"),
    ({"gm_ids": ()}, "--gm-id names no value"),
    ({"lengths": ("0.36",)}, "0.36 um is not a length"),
    ({"jobs": "0"}, "--jobs 0: at least one job"),
])
def test_garbled_command_refused_before_any_point(stand_in, capsys, options, words):
    assert run(**options) == 2
    assert words in capsys.readouterr().err
    assert not (stand_in / "build").exists()
    assert not (stand_in / "out").exists()


def test_unknown_kit_refused(stand_in, capsys):
    assert cli.main(["explore", "designs/qmixer.toml", "--kit", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_missing_limits_file_refused(stand_in, capsys):
    (stand_in / "signoff" / "qmixer_sky130.limits.toml").unlink()
    assert run() == 2
    assert "qmixer_sky130.limits.toml: cannot read" in capsys.readouterr().err
    assert not (stand_in / "out").exists()


def test_drawn_area_must_be_positive(stand_in, capsys):
    assert run("--drawn-um2", "0") == 2
    assert "--drawn-um2 0" in capsys.readouterr().err


# ---- Table and plot ---------------------------------------------------------------
def test_table_read_back(stand_in):
    assert run("--drawn-um2", "29000") == 0
    comments, rows = table(stand_in)
    assert comments[0] == ("nickel-sizer explore designs/qmixer.toml --kit sky130 --gm-id 8 20 "
                           "--lengths 0.35 0.5 --jobs 2 --drawn-um2 29000 -o out")
    assert comments[1].startswith("4 points on 2 jobs, ") and comments[1].endswith(" s wall")
    assert list(rows[0])[:7] == list(explore.FIXED_COLUMNS)
    assert list(rows[0])[7:] == [
        "gate drive / transconductor margin (mV)", "gate drive / transconductor corner",
        "vds floor / transconductor margin (mV)", "vds floor / transconductor corner",
        "conversion gain / block margin (dB)", "conversion gain / block corner",
        "core current / block margin (uA)", "core current / block corner"]
    row = row_of(rows, 20, 0.5)
    assert row["status"] == "accepted"
    assert float(row["gain_db_tt"]) == pytest.approx(5.5)
    assert float(row["core_current_ua_tt"]) == pytest.approx(120.0)
    assert float(row["area_um2"]) == pytest.approx(24000.0)


def test_read_table_refuses_a_table_without_points(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("# nickel-sizer explore\n")
    with pytest.raises(SizerError, match="no points"):
        explore.read_table(path)


def test_plot_written(stand_in):
    OUTCOMES[(20.0, 0.35)] = "just past"
    OUTCOMES[(8.0, 0.5)] = "refusal"
    assert run() == 0
    picture = stand_in / "out" / "qmixer_sky130.png"
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size > 20000
    assert not list((stand_in / "out").glob("*.tmp*"))


def test_matplotlib_runs_on_agg():
    import matplotlib
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    figure = Figure()
    assert isinstance(FigureCanvasAgg(figure), FigureCanvasAgg)
    assert matplotlib.__version__


# ---- Makefile -------------------------------------------------------------------------
def test_make_explore_writes_doc_and_stays_out_of_all_test_signoff():
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    def dry(*goals):
        result = subprocess.run(["make", "-n", *goals], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        return result.stdout

    lines = [line for line in dry("explore").splitlines() if " explore " in line]
    assert lines == ["build/venv/bin/python -m nickel_sizer.cli explore designs/qmixer.toml "
                     "--kit sky130 --gm-id 8 14 20 22 23 24 24.5 25 26 27 --jobs 3 "
                     "--drawn-um2 29266 -o doc/explore"]
    for goal in ("all", "test", "signoff"):
        assert "explore" not in dry(goal)

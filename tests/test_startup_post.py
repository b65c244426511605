# ----------------------------------------------------------------------
# test_startup_post.py  Start-up settling figures and the reference band
# ----------------------------------------------------------------------
import os
import subprocess
import sys

import numpy
import pytest

from conftest import CASES, ROOT
from nickel_sizer import bench_post
from nickel_sizer.errors import SizerError

# ----------------------------------------------------------------------
# Band around the predicted reference voltage
# ----------------------------------------------------------------------

TABLE_CASE   = CASES / "prediction_transconductor.csv"
REFERENCE_MV = 29.0


def reference_record(path, levels, final_ua=5.0, end=20e-6):
    """v(nr) at levels of the prediction, each pair (from time, level) held to the next."""
    time = numpy.linspace(0.0, end, 4001)
    nr = numpy.zeros_like(time)
    for start, level in levels:
        nr[time >= start] = level * REFERENCE_MV * 1e-3
    current = numpy.where(time < 1e-6, 0.0, final_ua * 1e-6)
    with open(path, "w") as handle:
        for t, i, v in zip(time, current, nr):
            handle.write(f"{t:.9e} {-i:.9e} {t:.9e} {v:.9e}\n")
    return path


def band_figures(path, reference_mv=REFERENCE_MV):
    return bench_post.startup_band_figures(path, reference_mv)


@pytest.mark.parametrize("level, settle_us", [
    (1.049, 4.0), (0.951, 4.0),
    (1.051, bench_post.NEVER_SETTLED_US), (0.949, bench_post.NEVER_SETTLED_US),
])
def test_final_level_against_band(tmp_path, level, settle_us):
    result = band_figures(reference_record(tmp_path / "wave.txt", [(2e-6, 1.3), (4e-6, level)]))
    assert result["settle_us"] == pytest.approx(settle_us, abs=0.01)
    assert result["bias_ratio"] == pytest.approx(level, rel=1e-9)


@pytest.mark.parametrize("excursion, settle_us", [(1.051, 12.005), (1.049, 3.0), (0.949, 12.005)])
def test_late_excursion_against_band(tmp_path, excursion, settle_us):
    levels = [(1e-6, 0.5), (3e-6, 1.0), (12e-6, excursion), (12.004e-6, 1.0)]
    result = band_figures(reference_record(tmp_path / "wave.txt", levels))
    assert result["settle_us"] == pytest.approx(settle_us, abs=1e-6)


def test_partial_release_never_settles(tmp_path):
    """The start-up device lets go only in part and v(nr) ends at 1.77 of the prediction.

    The supply current holds still from 1 us, so only the band can see it."""
    path = reference_record(tmp_path / "wave.txt", [(1e-6, 2.4), (5e-6, 1.77)])
    result = band_figures(path)
    assert result["settle_us"] == bench_post.NEVER_SETTLED_US
    assert result["bias_ratio"] == pytest.approx(1.77, rel=1e-9)
    assert result["final_current_ua"] == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("level", [0.90, 1.10])
def test_own_final_value_settles_outside_the_band(tmp_path, level):
    """A sample that ends 10 % off the prediction never enters its band, but
    settles to its own final value when it reaches that level."""
    result = band_figures(reference_record(tmp_path / "wave.txt", [(2e-6, 1.3), (4e-6, level)]))
    assert result["settle_us"] == bench_post.NEVER_SETTLED_US
    assert result["settle_own_us"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("excursion, settle_us", [(1.051, 12.005), (1.049, 3.0)])
def test_own_final_value_against_a_late_excursion(tmp_path, excursion, settle_us):
    levels = [(1e-6, 0.5), (3e-6, 1.0), (12e-6, excursion), (12.004e-6, 1.0)]
    result = band_figures(reference_record(tmp_path / "wave.txt", levels))
    assert result["settle_own_us"] == pytest.approx(settle_us, abs=1e-6)


def test_bias_ratio_by_hand(tmp_path):
    # 29.58 mV across rr over the predicted 29.0 mV
    path = reference_record(tmp_path / "wave.txt", [(2e-6, 29.58 / 29.0)])
    result = band_figures(path)
    assert result["bias_ratio"] == pytest.approx(1.02, rel=1e-9)
    assert result["settle_us"] == pytest.approx(2.0, abs=0.01)


def band_command(folder, corner="tt", prediction=TABLE_CASE):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_CORNER", None)
    if corner:
        environment["SIGNOFF_CORNER"] = corner
    return subprocess.run([sys.executable, "-m", "nickel_sizer.bench_post", "startup",
                           "--prediction", str(prediction)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_band_command_prints_figures(tmp_path):
    reference_record(tmp_path / "startup_wave.txt", [(3e-6, 1.0)])
    result = band_command(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == ["settle_us", "settle_own_us", "final_current_ua", "bias_ratio"]
    assert float(printed["settle_us"]) == pytest.approx(3.0, abs=0.01)
    assert float(printed["bias_ratio"]) == pytest.approx(1.0)


def test_band_command_reads_its_corner(tmp_path):
    reference_record(tmp_path / "startup_wave.txt", [(3e-6, 34.0 / REFERENCE_MV)])
    result = band_command(tmp_path, corner="ff_hot")
    assert result.returncode == 0, result.stderr
    assert "bias_ratio = 1\n" in result.stdout


@pytest.mark.parametrize("corner, prediction, words", [
    ("", None, "SIGNOFF_CORNER is not set"),
    ("ss_hot", None, "0 rows for corner 'ss_hot'"),
    ("tt", TABLE_CASE.read_text().replace(",reference_mv", ",reference"),
     "no reference_mv column"),
    ("tt", TABLE_CASE.read_text().replace(",29.0,", ",0,"), "reference_mv of tt is 0, not positive"),
    ("tt", TABLE_CASE.read_text().replace(",29.0,", ",-29.0,"), "not positive"),
    ("tt", TABLE_CASE.read_text().replace(",29.0,", ",29 mV,"), "not a number"),
])
def test_band_command_refuses_bad_prediction(tmp_path, corner, prediction, words):
    reference_record(tmp_path / "startup_wave.txt", [(3e-6, 1.0)])
    path = TABLE_CASE
    if prediction is not None:
        path = tmp_path / "prediction.csv"
        path.write_text(prediction)
    result = band_command(tmp_path, corner=corner, prediction=path)
    assert result.returncode == 1 and not result.stdout
    assert words in result.stderr and "Traceback" not in result.stderr


@pytest.mark.parametrize("damage, words", [
    (None, "cannot read"),
    (lambda rows: rows[:100] + ["0 1e-6 0.03"] + rows[101:], "line 101"),
    (lambda rows: rows[:100] + [rows[100].replace("e", "x", 1)] + rows[101:], "line 101"),
    (lambda rows: rows[:3000], "before 20 us"),
])
def test_band_command_refuses_bad_record(tmp_path, damage, words):
    path = reference_record(tmp_path / "record.txt", [(3e-6, 1.0)])
    if damage is not None:
        rows = path.read_text().splitlines()
        (tmp_path / "startup_wave.txt").write_text("\n".join(damage(rows)) + "\n")
    result = band_command(tmp_path)
    assert result.returncode == 1 and not result.stdout
    assert words in result.stderr and "Traceback" not in result.stderr


# ----------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------

def test_short_run_refused(tmp_path):
    with pytest.raises(SizerError, match="before 20 us"):
        band_figures(reference_record(tmp_path / "wave.txt", [(0.0, 1.0)], end=15e-6))


def test_missing_record_refused(tmp_path):
    with pytest.raises(SizerError, match="cannot read"):
        band_figures(tmp_path / "absent.txt")


def test_garbled_record_refused(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1e-6 0 0.03\nnot numbers at all\n")
    with pytest.raises(SizerError, match="line 2"):
        band_figures(path)


def test_startup_without_prediction_fails(tmp_path):
    reference_record(tmp_path / "startup_wave.txt", [(0.0, 1.0)])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt",
                       PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "nickel_sizer.bench_post", "startup"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "--prediction" in result.stderr and "settle_us" not in result.stdout

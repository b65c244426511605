# ----------------------------------------------------------------------
# test_makefile.py  Machine checks and venv rule of the Makefile
# ----------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


# ---- Helpers ----------------------------------------------------------------
def project(tmp_path, pyproject=None):
    folder = tmp_path / "project"
    folder.mkdir()
    shutil.copy(ROOT / "Makefile", folder)
    text = pyproject if pyproject is not None else (ROOT / "pyproject.toml").read_text()
    (folder / "pyproject.toml").write_text(text)
    return folder


def make(folder, *args, environment=None, path=None):
    env = dict(os.environ if environment is None else environment)
    if path is not None:
        env["PATH"] = path
    return subprocess.run([shutil.which("make"), "-n", *args], cwd=folder, env=env,
                          capture_output=True, text=True)


def fake_python(tmp_path, printed):
    script = tmp_path / "fake-python"
    script.write_text(f"#!/bin/sh\necho '{printed}'\n")
    script.chmod(0o755)
    return script


def path_without(tmp_path, missing):
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in ("sh", "sed", "sort", "grep", "python3", "ngspice", "magic"):
        if tool != missing:
            (folder / tool).symlink_to(shutil.which(tool))
    return str(folder)


def stopped(result, words):
    lines = result.stderr.strip().splitlines()
    assert result.returncode != 0
    assert len(lines) == 1, result.stderr
    assert "***" in lines[0] and "Stop." in lines[0]
    for word in words:
        assert word in lines[0]


# ---- Machine checks -----------------------------------------------------------
def test_machine_as_installed_passes(tmp_path):
    result = make(project(tmp_path), "venv")
    assert result.returncode == 0, result.stderr
    assert "-m venv --clear build/venv" in result.stdout


def test_missing_pdk_root_stops(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    stopped(make(project(tmp_path), "venv", environment=environment), ["PDK_ROOT is not set"])


def test_empty_pdk_root_stops(tmp_path):
    stopped(make(project(tmp_path), "venv", "PDK_ROOT="), ["PDK_ROOT is not set"])


def test_pdk_root_without_second_kit_stops(tmp_path):
    kits = tmp_path / "kits"
    (kits / "sky130A").mkdir(parents=True)
    (kits / "nokit").mkdir()
    stopped(make(project(tmp_path), "venv", f"PDK_ROOT={kits}"), ["holds no ihp-sg13g2 kit"])


@pytest.mark.parametrize("tool", ["ngspice", "magic"])
def test_missing_tool_stops(tmp_path, tool):
    result = make(project(tmp_path), "venv", path=path_without(tmp_path, tool))
    stopped(result, [f"{tool} is not installed"])


def test_clean_needs_no_machine(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = make(project(tmp_path), "clean", environment=environment)
    assert result.returncode == 0, result.stderr


# ---- Python version -------------------------------------------------------------
@pytest.mark.parametrize("version", ["3.10.9", "3.9.18", "2.7.18"])
def test_old_python_stops(tmp_path, version):
    python = fake_python(tmp_path, version)
    result = make(project(tmp_path), "venv", f"SYSTEM_PYTHON={python}")
    stopped(result, [f"is Python {version}", "older than the 3.11"])


@pytest.mark.parametrize("version", ["3.11.0", "3.13.5", "4.0.0"])
def test_new_enough_python_passes(tmp_path, version):
    python = fake_python(tmp_path, version)
    result = make(project(tmp_path), "venv", f"SYSTEM_PYTHON={python}")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("printed", ["garbled", "3.11", ""])
def test_unreadable_python_version_stops(tmp_path, printed):
    python = fake_python(tmp_path, printed)
    result = make(project(tmp_path), "venv", f"SYSTEM_PYTHON={python}")
    stopped(result, ["gave no version"])


def test_missing_python_stops(tmp_path):
    result = make(project(tmp_path), "venv", f"SYSTEM_PYTHON={tmp_path / 'nopython'}")
    stopped(result, ["is not installed or gave no version"])


def test_python_floor_follows_pyproject(tmp_path):
    text = (ROOT / "pyproject.toml").read_text().replace('">=3.11"', '">=3.99"')
    result = make(project(tmp_path, text), "venv")
    stopped(result, ["older than the 3.99"])


def test_garbled_requires_python_stops(tmp_path):
    text = (ROOT / "pyproject.toml").read_text().replace('">=3.11"', '"3.11+"')
    stopped(make(project(tmp_path, text), "venv"), ["names no requires-python"])


# ---- Venv rule -------------------------------------------------------------------
def test_venv_is_remade_when_pyproject_is_newer(tmp_path):
    folder = project(tmp_path)
    stamp = folder / "build" / "venv" / "installed"
    stamp.parent.mkdir(parents=True)
    stamp.touch()
    os.utime(folder / "pyproject.toml", (1, 1))
    assert "-m venv" not in make(folder, "venv").stdout

    os.utime(stamp, (1, 1))
    os.utime(folder / "pyproject.toml", None)
    result = make(folder, "venv")
    assert "-m venv --clear build/venv" in result.stdout
    assert 'pip install --quiet --disable-pip-version-check -e ".[test]"' in result.stdout

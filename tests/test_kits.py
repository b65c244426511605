# ----------------------------------------------------------------------
# test_kits.py  Kit files: grid, simulation keys and refusals
# ----------------------------------------------------------------------
import re
import tomllib

import pytest

from conftest import ROOT
from nickel_sizer import kits
from nickel_sizer.errors import SizerError


def kit_copy(tmp_path, name, old, new, count=1, source=ROOT / "kits"):
    text = (source / f"{name}.toml").read_text()
    changed, found = re.subn(old, new, text, count=count, flags=re.M)
    assert found == count, f"{old!r} not found in kits/{name}.toml"
    (tmp_path / f"{name}.toml").write_text(changed)
    return tmp_path


@pytest.mark.parametrize("name", kits.KNOWN_KITS)
def test_grid_follows_the_plan(name):
    grid = kits.load_kit(name).grid
    assert grid.vds[:3] == (0.002, 0.004, 0.006)
    assert grid.vds[24:27] == (0.05, 0.06, 0.07) and grid.vds[-1] == 0.7
    assert len(grid.vds) == 25 + 65 and min(grid.vds) > 0
    assert grid.vsb == (0.0, 0.1, 0.2, 0.3)
    assert kits.load_kit(name).grid_of("pmos").vsb == grid.vsb
    assert grid.temp_c == (-40.0, -10.0, 27.0, 55.0, 85.0)
    # SKY130's switch gates reach 0.73 V at ss_cold, so its grid runs further.
    top = {"sky130": 0.8, "sg13g2": 0.7}[name]
    assert grid.vgs[-1] == top and grid.vgs[1] - grid.vgs[0] == pytest.approx(0.01)


@pytest.mark.parametrize("name", kits.KNOWN_KITS)
def test_nmos_vsb_axis_reaches_the_highest_supply(name):
    kit = kits.load_kit(name)
    corners = tomllib.loads((ROOT / "designs" / "qmixer.toml").read_text())["range"]["corner"]
    highest = max(corner["vdd_v"] for corner in corners)
    vsb = kit.grid_of("nmos").vsb
    assert vsb == (0.0, 0.1, 0.2, 0.3, 0.5, 0.7)
    assert vsb[0] == 0.0 and vsb[-1] >= highest
    assert kit.grid_of("pmos").vsb[-1] == 0.3


def test_sg13g2_tables_start_above_the_negative_gm():
    kit = kits.load_kit("sg13g2")
    assert kit.grid_of("nmos").vgs[0] == 0.06
    assert kit.grid_of("sg13_lv_pmos").vgs[0] == 0.12
    assert kits.load_kit("sky130").grid_of("pmos").vgs[0] == 0.0


def test_vector_sums_are_read():
    kit = kits.load_kit("sky130")
    assert kit.spice.vectors["cgd"] == ("-cgd", "cgdo")
    assert kit.spice.corners["ss"] == "ss"
    assert kits.load_kit("sg13g2").spice.corners["ss"] == "mos_ss"


@pytest.mark.parametrize("key,old", [
    ("spice.library", r"^library .*\n"),
    ("spice.corners.fs", r"^fs = .*\n"),
    ("spice.vectors.gds", r"^gds  = .*\n"),
    ("grid.finger_w_um", r"^finger_w_um .*\n"),
    ("grid.l_um", r"^l_um .*\n"),
])
def test_missing_key_is_named(tmp_path, key, old):
    folder = kit_copy(tmp_path, "sky130", old, "")
    with pytest.raises(SizerError, match=rf"sky130\.toml: missing key {re.escape(key)}"):
        kits.load_kit("sky130", folder=folder)


@pytest.mark.parametrize("old,new,message", [
    (r"^vds_v .*$", "vds_v = [[0.0, 0.05, 0.002]]", r"grid\.vds_v must start above 0 V"),
    (r"^vds_v .*$", "vds_v = [[0.002, 0.051, 0.002]]", r"does not step evenly"),
    (r"^vsb_v .*$", "vsb_v = [0.0, 0.2, 0.1, 0.3]", r"grid\.vsb_v must rise"),
    (r"^vsb_v .*$", "vsb_v = [0.0, 0.1, 0.2]", r"at least 4 points"),
    (r"^temp_c .*$", 'temp_c = ["cold", 27.0]', r"grid\.temp_c must be a list of numbers"),
    (r"^finger_w_um .*$", "finger_w_um = 0.3", r"below the 0\.42 um minimum finger"),
    (r"^l_um .*$", "l_um = [0.15, 0.35]", r"starts below the 0\.35 um minimum length"),
    (r"^gm   = .*$", 'gm   = ["g m"]', r"spice\.vectors\.gm must be a list of vector names"),
    (r"^\[spice\.vectors\]$", "[spice.vectors]\nft = [\"ft\"]", r"spice\.vectors\.ft is not one of"),
])
def test_bad_value_is_refused_with_its_line(tmp_path, old, new, message):
    folder = kit_copy(tmp_path, "sky130", old, new)
    with pytest.raises(SizerError, match=rf"sky130\.toml: line \d+: .*{message}"):
        kits.load_kit("sky130", folder=folder)


@pytest.mark.parametrize("name,table", [("sg13g2", "grid.pmos"), ("sky130", "grid.nmos")])
def test_device_grid_with_other_keys_is_refused(tmp_path, name, table):
    folder = kit_copy(tmp_path, name, rf"^\[{re.escape(table)}\]$", f"[{table}]\nl_um = [0.5, 1.0]")
    with pytest.raises(SizerError, match=rf"{name}\.toml: line \d+: {re.escape(table)} "
                                         r"may only hold vgs_v and vsb_v"):
        kits.load_kit(name, folder=folder)


def test_empty_device_grid_is_refused(tmp_path):
    folder = kit_copy(tmp_path, "sky130", r"^\[grid\.nmos\]\nvsb_v .*$", "[grid.nmos]")
    with pytest.raises(SizerError, match=r"sky130\.toml: line \d+: grid\.nmos may only hold"):
        kits.load_kit("sky130", folder=folder)


# Each device keeps its own VSB axis, whichever of the two is the longer.
@pytest.mark.parametrize("nmos,pmos", [
    ((0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7), (0.0, 0.1, 0.2, 0.3)),
    ((0.0, 0.1, 0.2, 0.3), (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7)),
])
def test_each_device_keeps_its_own_vsb_axis(tmp_path, nmos, pmos):
    def axis(values):
        return "[" + ", ".join(f"{value:.1f}" for value in values) + "]"

    folder = kit_copy(tmp_path, "sg13g2", r"^(?<=\[grid\.nmos\]\n)(vgs_v .*\n)vsb_v .*$",
                      rf"\1vsb_v        = {axis(nmos)}")
    folder = kit_copy(folder, "sg13g2", r"^(?<=\[grid\.pmos\]\n)(vgs_v .*)$",
                      rf"\1\nvsb_v        = {axis(pmos)}", source=folder)
    kit = kits.load_kit("sg13g2", folder=folder)
    assert kit.grid_of("nmos").vsb == nmos and kit.grid_of("pmos").vsb == pmos
    assert kit.grid_of("nmos").vgs[0] == 0.06 and kit.grid_of("pmos").vgs[0] == 0.12
    assert kit.grid.vsb == (0.0, 0.1, 0.2, 0.3)


@pytest.mark.parametrize("new,message", [
    ("vsb_v        = [0.0, 0.1, 0.2]", r"grid\.nmos needs at least 4 points"),
    ("vsb_v        = [0.0, 0.2, 0.1, 0.3]", r"grid\.nmos\.vsb_v must rise"),
    ('vsb_v        = "0 to 0.7"', r"grid\.nmos\.vsb_v must be a list"),
    ("vsb_v        = [0.0, 0.1, 0.2, nan]", r"grid\.nmos\.vsb_v must be a list of numbers"),
])
def test_bad_device_vsb_axis_is_refused(tmp_path, new, message):
    folder = kit_copy(tmp_path, "sky130", r"^(?<=\[grid\.nmos\]\n)vsb_v .*$", new)
    with pytest.raises(SizerError, match=rf"sky130\.toml: line \d+: {message}"):
        kits.load_kit("sky130", folder=folder)


def test_four_point_device_vsb_axis_is_taken(tmp_path):
    folder = kit_copy(tmp_path, "sky130", r"^(?<=\[grid\.nmos\]\n)vsb_v .*$",
                      "vsb_v        = [0.0, 0.2, 0.4, 0.7]")
    assert kits.load_kit("sky130", folder=folder).grid_of("nmos").vsb == (0.0, 0.2, 0.4, 0.7)


def test_garbled_kit_file_names_file_and_line(tmp_path):
    folder = kit_copy(tmp_path, "sg13g2", r"^probe .*$", "probe = [")
    with pytest.raises(SizerError, match=r"sg13g2\.toml: line \d+"):
        kits.load_kit("sg13g2", folder=folder)


def test_missing_kit_file_is_named(tmp_path):
    with pytest.raises(SizerError, match=r"sg13g2\.toml: cannot read"):
        kits.load_kit("sg13g2", folder=tmp_path)


def test_nokit_is_refused():
    with pytest.raises(SizerError, match=r"unknown kit 'nokit'; the known kits are sky130, sg13g2"):
        kits.load_kit("nokit")


def test_unset_pdk_root_is_refused(monkeypatch):
    kit = kits.load_kit("sky130")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizerError, match="PDK_ROOT is not set"):
        kit.spice.library_path()

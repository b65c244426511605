# ----------------------------------------------------------------------
# test_netlist.py  Sized netlist writer and its input checks
# ----------------------------------------------------------------------
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from nickel_sizer import kits, netlist
from nickel_sizer.design import load_design
from nickel_sizer.errors import SizerError
from nickel_sizer.sizes_file import read_sizes

DESIGN = ROOT / "designs" / "qmixer.toml"
PORTS = ("vdd vss rf_p rf_n lo_ip lo_in lo_qp lo_qn "
         "if_ip if_in if_qp if_qn trim0 trim1 trim2 trim3").split()
MODELS = {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
          "sky130_fd_pr__res_xhigh_po"}
FETS = {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"}


def sizer(*args, cwd=ROOT):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "nickel_sizer.cli", *map(str, args)],
                          cwd=cwd, env=environment, capture_output=True, text=True)


def line_of(text, start):
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith(start):
            return number
    raise AssertionError(f"no line starts with {start!r}")


def refused(result, out):
    assert result.returncode == 2, result.stdout + result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()
    return result.stderr


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


# ----------------------------------------------------------------------
# Netlist of the shipped design
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def shipped(tmp_path_factory, solved):
    out = tmp_path_factory.mktemp("shipped") / "qmixer.spice"
    result = sizer("netlist", solved["sizes"], "--kit", "sky130", "-o", out)
    assert result.returncode == 0, result.stderr
    return out.read_text()


def test_first_line_names_generator(shipped):
    first = shipped.splitlines()[0]
    assert first.startswith("* qmixer.spice")
    assert "nickel-sizer size from designs/qmixer.toml" in first


def test_netlist_from_sizes_equals_solver_netlist(shipped, solved):
    assert shipped == solved["netlist"].read_text()


def test_committed_netlist_equals_solver_netlist(solved):
    assert (ROOT / "views" / "sky130" / "qmixer.spice").read_text() == solved["netlist"].read_text()


def test_port_order(shipped):
    subckt = [line for line in shipped.splitlines() if line.startswith(".subckt")]
    assert len(subckt) == 1
    assert subckt[0].split()[1:] == ["qmixer"] + PORTS


def test_mult_equals_m_on_sky130(shipped):
    rows = devices(shipped)
    assert rows
    for fields in rows:
        values = parameters(fields)
        assert "m" in values and "mult" in values, fields[0]
        assert int(values["mult"]) == int(values["m"]) >= 1, fields[0]


def test_only_allowed_models(shipped):
    for fields in devices(shipped):
        model = [field for field in fields[1:] if "=" not in field][-1]
        assert model in MODELS, fields[0]
        if model in FETS:
            assert float(parameters(fields)["l"]) >= 0.35, fields[0]


def test_output_is_required(tmp_path, solved):
    result = sizer("netlist", solved["sizes"], "--kit", "sky130", cwd=tmp_path)
    assert result.returncode == 2
    assert "-o" in result.stderr


# ----------------------------------------------------------------------
# Kit names, kit files and sizes files
# ----------------------------------------------------------------------

def test_unknown_kit_refused(tmp_path, solved):
    out = tmp_path / "out" / "qmixer.spice"
    message = refused(sizer("netlist", solved["sizes"], "--kit", "nokit", "-o", out), out)
    assert "nokit" in message
    assert "sky130" in message and "sg13g2" in message
    assert not out.parent.exists()


def test_sizes_of_another_kit_refused(tmp_path, solved):
    out = tmp_path / "qmixer.spice"
    message = refused(sizer("netlist", solved["sizes"], "--kit", "sg13g2", "-o", out), out)
    assert "sizes are for kit sky130, not sg13g2" in message


def test_sg13g2_without_core_rules_refused(tmp_path):
    out = tmp_path / "qmixer.spice"
    message = refused(sizer("size", DESIGN, "--kit", "sg13g2", "--out", tmp_path,
                            "--netlist", out), out)
    assert "sg13g2" in message and "capacitor_finger_um is needed" in message


def test_missing_sizes_file_refused(tmp_path):
    out = tmp_path / "qmixer.spice"
    message = refused(sizer("netlist", tmp_path / "absent.json", "--kit", "sky130", "-o", out), out)
    assert "absent.json" in message and "cannot read" in message


@pytest.mark.parametrize("damage, words", [
    (lambda text: text[: len(text) // 2], "not a sizes file"),
    (lambda text: text.replace('"switch"', '"switches"'), "role switch has no w, l and m"),
    (lambda text: "[1, 2]", "not a sizes file"),
])
def test_garbled_sizes_file_refused(tmp_path, solved, damage, words):
    garbled = tmp_path / "sizes.json"
    garbled.write_text(damage(solved["sizes"].read_text()))
    out = tmp_path / "qmixer.spice"
    message = refused(sizer("netlist", garbled, "--kit", "sky130", "-o", out), out)
    assert words in message


def test_garbled_kit_file_refused(tmp_path):
    (tmp_path / "sky130.toml").write_text("[kit]\nname = \"sky130\"\nsignoff_kit = \n")
    with pytest.raises(SizerError, match=r"sky130\.toml: line 3"):
        kits.load_kit("sky130", folder=tmp_path)


def test_kit_file_missing_key_refused(tmp_path):
    text = (ROOT / "kits" / "sky130.toml").read_text()
    text = re.sub(r"(?m)^min_l_um.*\n", "", text)
    (tmp_path / "sky130.toml").write_text(text)
    with pytest.raises(SizerError, match=r"rules\.min_l_um"):
        kits.load_kit("sky130", folder=tmp_path)


def test_missing_kit_file_refused(tmp_path):
    with pytest.raises(SizerError, match="cannot read"):
        kits.load_kit("sky130", folder=tmp_path)


# ----------------------------------------------------------------------
# Solved sizes and the design file
# ----------------------------------------------------------------------

def whole(w, l, m):
    return {"w": w, "l": l, "m": m}


def solved_values():
    """A value for every role: the drafts, as the solver starts from them."""
    drafts = load_design(DESIGN).sizes(kits.load_kit("sky130"))
    return {role: whole(size.w, size.l, size.m) for role, size in drafts.items()}


def sizes_with(role, value):
    return load_design(DESIGN).sizes(kits.load_kit("sky130"), dict(solved_values(), **{role: value}))


@pytest.mark.parametrize("value", [whole(5.0, 0.35, 8), whole(0.42, 0.35, 8)])
def test_sizes_at_limit_accepted(value):
    assert sizes_with("switch_bias", value)["switch_bias"].w == value["w"]


@pytest.mark.parametrize("value, words", [
    (whole(5.0, 0.34, 8), "l = 0.34"),
    (whole(5.0, 0.3, 8), "l = 0.3"),
    (whole(0.41, 0.35, 8), "w = 0.41"),
    (whole(0.4, 0.35, 8), "w = 0.4"),
    (whole(5.0, 0.35, 0), "m must be"),
    (whole(5.0, 0.35, 1.5), "m must be"),
    ({"w": 5.0, "l": 0.35}, "needs a value for each"),
    (whole("wide", 0.35, 8), "needs numbers"),
    (whole(5.0, 0.35, True), "needs numbers"),
])
def test_bad_solved_size_refused(value, words):
    with pytest.raises(SizerError) as error:
        sizes_with("switch_bias", value)
    assert str(error.value).startswith("switch_bias: ")
    assert words in str(error.value)


def test_resistor_without_width_refused():
    with pytest.raises(SizerError, match="load: needs a positive w and l"):
        sizes_with("load", whole(0.0, 21.0, 2))


def test_missing_role_refused():
    values = solved_values()
    del values["startup_kick"]
    with pytest.raises(SizerError, match="startup_kick: the solver sets w, l and m"):
        load_design(DESIGN).sizes(kits.load_kit("sky130"), values)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_sizes_table_in_the_design_file_refused(tmp_path, kit):
    """Every size comes from the solver, so a [sizes] table of any kit is refused."""
    text = DESIGN.read_text() + f"\n[sizes.{kit}]\nswitch_bias = {{ w = 5.0, l = 0.35, m = 1 }}\n"
    design = tmp_path / "design.toml"
    design.write_text(text)
    with pytest.raises(SizerError) as error:
        load_design(design).sizes(kits.load_kit("sky130"))
    assert "must hold no [sizes] table" in str(error.value)
    assert f"line {line_of(text, f'[sizes.{kit}]')}:" in str(error.value)


def test_error_leaves_existing_output_alone(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text(DESIGN.read_text() + "\n[sizes.sky130]\ntail = { w = 5.0, l = 0.35, m = 2 }\n")
    out = tmp_path / "qmixer.spice"
    out.write_text("* previous netlist\n")
    result = sizer("size", design, "--kit", "sky130", "--out", tmp_path / "build",
                   "--netlist", out)
    assert result.returncode == 2
    assert out.read_text() == "* previous netlist\n"


# A length may stand in the design file only as a target of the design point
# that the sizing report justifies; no width or finger count may stand there.
LENGTH_TARGETS = {("generator", "pair_l_um"), ("generator", "mirror_l_um")}


def dimensions(data, path=()):
    """Keys of a design file that give a device width, length or finger count."""
    found = []
    for key, value in data.items():
        here = path + (key,)
        if isinstance(value, dict):
            found += dimensions(value, here)
        elif isinstance(value, list):
            for item in value:
                if isinstance(item, dict):
                    found += dimensions(item, here)
        if key in ("sizes",) or key in ("w", "l", "m") or key.endswith(("_w_um", "_fingers", "_m")):
            found.append(".".join(here))
        elif key.endswith("_l_um") and tuple(here[-2:]) not in LENGTH_TARGETS:
            found.append(".".join(here))
    return found


def test_design_file_holds_no_device_dimension():
    data = load_design(DESIGN).data
    assert dimensions(data) == []
    report = (ROOT / "doc" / "qmixer_sizing.rst").read_text()
    for table, key in LENGTH_TARGETS:
        assert key in data[table]
        assert key in report, f"the sizing report does not justify {key}"


@pytest.mark.parametrize("added, key", [
    ("[sizes.sky130]\ntail = { w = 5.0, l = 0.35, m = 2 }\n", "sizes"),
    ("[extra]\nkick_fingers = 4\n", "extra.kick_fingers"),
    ("[extra]\nsense_w_um = 5.0\n", "extra.sense_w_um"),
    ("[extra]\ntail_l_um = 0.35\n", "extra.tail_l_um"),
    ("[extra]\nbias = { w = 1.0 }\n", "extra.bias.w"),
])
def test_dimension_in_a_design_file_found(tmp_path, added, key):
    design = tmp_path / "design.toml"
    design.write_text(DESIGN.read_text() + "\n" + added)
    assert key in dimensions(load_design(design).data)


# ----------------------------------------------------------------------
# Missing and garbled design files
# ----------------------------------------------------------------------

def size_refused(tmp_path, design):
    out = tmp_path / "qmixer.spice"
    return refused(sizer("size", design, "--kit", "sky130", "--out", tmp_path / "build",
                         "--netlist", out), out)


def test_missing_design_refused(tmp_path):
    message = size_refused(tmp_path, tmp_path / "absent.toml")
    assert "absent.toml" in message and "cannot read" in message


def test_garbled_design_refused_with_line(tmp_path):
    case = CASES / "netlist_garbled.toml"
    message = size_refused(tmp_path, case)
    line = line_of(case.read_text(), "switch         = { w = 5.0,  l = 0.35, m = 8")
    assert f"{case}: line {line}:" in message


def test_design_without_name_refused_with_line(tmp_path):
    case = CASES / "netlist_no_name.toml"
    message = size_refused(tmp_path, case)
    assert "design.name is missing" in message
    assert f"{case}: line {line_of(case.read_text(), '[design]')}:" in message


def test_short_port_list_refused(tmp_path):
    text = DESIGN.read_text()
    assert ', "trim3"]' in text
    design = tmp_path / "design.toml"
    design.write_text(text.replace(', "trim3"]', "]", 1))
    assert "trim3" in size_refused(tmp_path, design)


# ----------------------------------------------------------------------
# Design sized for both kits
# ----------------------------------------------------------------------

def test_mult_written_on_sky130_only(solved):
    document, sizes = read_sizes(solved["sizes"])
    for kit, has_mult in (("sky130", True), ("sg13g2", False)):
        text = netlist.render_sizes(document["name"], document["ports"], document["design"],
                                    kits.load_kit(kit), sizes)
        rows = devices(text)
        assert rows
        assert all(("mult" in parameters(fields)) == has_mult for fields in rows)

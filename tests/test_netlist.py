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


def variant(tmp_path, role, new=None, text=None):
    """Shipped design with the first line of role replaced, or removed."""
    text = DESIGN.read_text() if text is None else text
    pattern = re.compile(rf"(?m)^{role}\s*=.*\n")
    assert pattern.search(text), role
    if new is not None:
        new = f"{role:<15}= {new}\n"
    text = pattern.sub(new or "", text, count=1)
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path, text


def two_kits():
    """Shipped design with its SKY130 sizes copied into a second table."""
    text = DESIGN.read_text()
    table = re.search(r"(?ms)^\[sizes\.sky130\]\n(.*?)(?=^\[|\Z)", text).group(1)
    return text + "\n[sizes.sg13g2]\n" + table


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


def test_sg13g2_without_sizes_refused(tmp_path):
    out = tmp_path / "qmixer.spice"
    message = refused(sizer("size", DESIGN, "--kit", "sg13g2", "--out", tmp_path,
                            "--netlist", out), out)
    assert "sg13g2" in message and "no sizes" in message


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
# Size limits of the design file
# ----------------------------------------------------------------------

def whole(w, l, m):
    return {"w": w, "l": l, "m": m}


SOLVED_VALUES = {"transconductor": whole(5.0, 0.35, 2), "switch": whole(5.0, 0.35, 8),
                 "lift": whole(5.0, 0.35, 8), "load": whole(0.69, 21.0, 2),
                 "lo_coupling": whole(5.0, 4.0, 8), "coupling": whole(10.0, 4.0, 8),
                 "lo_bias_res": whole(0.35, 1.0, 2), "bias_res": whole(0.35, 1.0, 2),
                 "ref_res": whole(0.35, 8.0, 1), "tail": {"l": 0.35}}


def sizes_of(path, kit="sky130"):
    return load_design(path).sizes(kits.load_kit(kit), SOLVED_VALUES)


@pytest.mark.parametrize("new", [
    "{ w = 5.0,  l = 0.35, m = 8 }",
    "{ w = 0.42, l = 0.35, m = 8 }",
])
def test_sizes_at_limit_accepted(tmp_path, new):
    design, _ = variant(tmp_path, "switch_bias", new)
    assert sizes_of(design)["switch_bias"].w == float(new.split("=")[1].split(",")[0])


@pytest.mark.parametrize("role, new, words", [
    ("switch_bias", "{ w = 5.0,  l = 0.34, m = 8 }", "l = 0.34"),
    ("switch_bias", "{ w = 5.0,  l = 0.3,  m = 8 }", "l = 0.3"),
    ("switch_bias", "{ w = 0.41, l = 0.35, m = 8 }", "w = 0.41"),
    ("switch_bias", "{ w = 0.4,  l = 0.35, m = 8 }", "w = 0.4"),
    ("switch_bias", "{ w = 5.0,  l = 0.35, m = 0 }", "m must be"),
    ("switch_bias", "{ w = 5.0,  l = 0.35, m = 1.5 }", "m must be"),
    ("switch_bias", "{ w = 5.0,  l = 0.35 }", "needs numbers"),
    ("switch_bias", "{ w = \"wide\", l = 0.35, m = 8 }", "needs numbers"),
    ("switch_bias", "{ w = 5.0,  l = 0.35, m = true }", "m must be"),
    ("tail", "{ w = 5.0,  l = 0.35, m = 2 }", "tail l is set by the solver"),
    ("tail", "{ w = 0.41, m = 2 }", "w = 0.41"),
])
def test_bad_size_refused_with_line(tmp_path, role, new, words):
    design, text = variant(tmp_path, role, new)
    with pytest.raises(SizerError) as error:
        sizes_of(design)
    assert f"{design}: line {line_of(text, role + ' ')}:" in str(error.value)
    assert words in str(error.value)


@pytest.mark.parametrize("role", ["transconductor", "switch", "lift", "load", "lo_coupling",
                                  "coupling", "lo_bias_res", "bias_res", "ref_res"])
def test_core_role_in_the_design_file_refused(tmp_path, role):
    """Every size of a core device comes from the solver, so the design file
    gives none of them."""
    text = DESIGN.read_text().replace("switch_bias    =", f"{role:<15}= {{ w = 5.0 }}\nswitch_bias    =")
    design = tmp_path / "design.toml"
    design.write_text(text)
    with pytest.raises(SizerError) as error:
        sizes_of(design)
    assert f"every size of {role} is set by the solver" in str(error.value)
    assert f"line {line_of(text, role + ' ')}:" in str(error.value)


def test_two_solved_keys_need_two_values():
    with pytest.raises(SizerError, match="the solver sets w and l and m"):
        load_design(ROOT / "designs" / "qmixer.toml").sizes(
            kits.load_kit("sky130"), dict(SOLVED_VALUES, transconductor=2))


def test_solved_length_below_the_kit_refused():
    with pytest.raises(SizerError, match="transconductor l = 0.3 um is below"):
        load_design(ROOT / "designs" / "qmixer.toml").sizes(
            kits.load_kit("sky130"), dict(SOLVED_VALUES, transconductor=whole(5.0, 0.3, 2)))


def test_resistor_without_width_refused():
    with pytest.raises(SizerError, match="load needs a positive w and l"):
        load_design(ROOT / "designs" / "qmixer.toml").sizes(
            kits.load_kit("sky130"), dict(SOLVED_VALUES, load=whole(0.0, 21.0, 2)))


def test_missing_role_refused(tmp_path):
    design, _ = variant(tmp_path, "startup_kick")
    with pytest.raises(SizerError, match="startup_kick is missing"):
        sizes_of(design)


def test_error_leaves_existing_output_alone(tmp_path):
    design, _ = variant(tmp_path, "switch_bias", "{ w = 5.0,  l = 0.3,  m = 8 }")
    out = tmp_path / "qmixer.spice"
    out.write_text("* previous netlist\n")
    result = sizer("size", design, "--kit", "sky130", "--out", tmp_path / "build",
                   "--netlist", out)
    assert result.returncode == 2
    assert out.read_text() == "* previous netlist\n"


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


def test_second_kit_error_names_its_own_line(tmp_path):
    text = two_kits()
    split = text.index("[sizes.sg13g2]")
    short = re.sub(r"(?m)^switch_bias\s*=.*$",
                   "switch_bias    = { w = 5.0,  l = 0.12, m = 8 }", text[split:], count=1)
    text = text[:split] + short
    design = tmp_path / "design.toml"
    design.write_text(text)
    with pytest.raises(SizerError) as error:
        sizes_of(design, "sg13g2")
    assert "l = 0.12" in str(error.value)
    line = text[:split].count("\n") + line_of(text[split:], "switch_bias ")
    assert f"{design}: line {line}:" in str(error.value)

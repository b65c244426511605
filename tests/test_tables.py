# ----------------------------------------------------------------------
# test_tables.py  Swept tables against fresh ngspice operating points
# ----------------------------------------------------------------------
import dataclasses
import re
import subprocess
import sys
import tomllib

import numpy
import pytest

from conftest import CASES, FIGURES, ROOT
from nickel_sizer import oppoint, spice, sweep, table
from nickel_sizer.kits import load_kit

TABLES = ROOT / "build" / "tables"
KITS = ("sky130", "sg13g2")
DEVICES = ("nmos", "pmos")
PAIRS = [(kit, device) for kit in KITS for device in DEVICES]
SEED = 4
COUNT = 200
TOLERANCE = 0.05
REGION_A = 1e-9
OFF_GRID = 0.1
AGREEMENT = ("id", "gm", "gds")
TOP_CELL_VGS = 0.605


@pytest.fixture(scope="module", params=PAIRS, ids=[f"{kit}-{device}" for kit, device in PAIRS])
def device_table(request):
    kit_name, device = request.param
    return table.Table(kit_name, device, root=TABLES)


# ----------------------------------------------------------------------
# Table build
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_every_table_is_built(kit_name):
    kit = load_kit(kit_name)
    for device in DEVICES:
        lookup = table.Table(kit, device, root=TABLES)
        for corner in kit.corners:
            data = lookup.corner(corner)
            assert data.finger_w_um == kit.grid.finger_w_um
            assert data.vds[0] == pytest.approx(0.002) and numpy.all(data.vds > 0)


@pytest.mark.parametrize("device,steps", [("nmos", 6), ("pmos", 4)])
def test_sweep_deck_loads_the_models_once(device, steps):
    kit = load_kit("sky130")
    deck = sweep.deck(kit, device, "ss")
    grid = kit.grid_of(device)
    assert len(grid.vsb) == steps
    assert deck.count(".lib ") == 1 and f" {kit.spice.corners['ss']}\n" in deck
    assert len(re.findall(r"(?m)^x\d+ ", deck)) == len(grid.l_um)
    assert len(re.findall(r"(?m)^dc vg ", deck)) == len(grid.temp_c) * steps * 2
    assert len(re.findall(r"(?m)^option temp=", deck)) == len(grid.temp_c)
    assert re.findall(r"(?m)^alter vb dc=(\S+)$", deck)[:steps] == [f"{vsb:g}" for vsb in grid.vsb]


def test_failed_sweep_leaves_no_table(tmp_path):
    kit = load_kit("sky130")
    broken = dataclasses.replace(
        kit, spice=dataclasses.replace(kit.spice, library=str(tmp_path / "missing.lib")))
    target = sweep.table_path(tmp_path, kit, "nmos", "tt")
    target.parent.mkdir(parents=True)
    target.write_bytes(b"an older table")
    with pytest.raises(Exception) as error:
        sweep.build(broken, "nmos", "tt", root=tmp_path)
    assert "ngspice failed" in str(error.value) and "missing.lib" in str(error.value)
    assert not target.exists()
    assert not list(target.parent.glob("*.npz*"))


def test_crashing_ngspice_fails_and_leaves_no_table(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'simulation started'\nkill -SEGV $$\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{tmp_path}")
    with pytest.raises(Exception, match=r"ngspice failed in .* \(exit -11\): simulation started"):
        sweep.build(load_kit("sky130"), "nmos", "tt", root=tmp_path / "tables")
    assert not list((tmp_path / "tables").rglob("*.npz*"))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(Exception, match="ngspice is not installed"):
        spice.run(load_kit("sky130"), tmp_path / "run", "* empty\n.end\n")


# ----------------------------------------------------------------------
# Agreement with ngspice
# ----------------------------------------------------------------------

def off_grid(rng, low, high, axis):
    """A value in [low, high] at least OFF_GRID of its cell away from every grid line."""
    axis = numpy.asarray(axis)
    for _ in range(1000):
        value = rng.uniform(low, high)
        cell = numpy.clip(numpy.searchsorted(axis, value) - 1, 0, len(axis) - 2)
        width = axis[cell + 1] - axis[cell]
        if min(value - axis[cell], axis[cell + 1] - value) > OFF_GRID * width:
            return value
    raise AssertionError(f"no off-grid value found in [{low}, {high}]")


def draw(kit, device, lookup):
    """COUNT points, a quarter with VDS in 2 to 30 mV and every temperature cell hit,
    each carrying at least REGION_A a finger by the table, and then the fixed points."""
    rng = numpy.random.default_rng(SEED)
    grid = kit.grid_of(device)
    temps = grid.temp_c
    rows = []
    while len(rows) < COUNT:
        index = len(rows)
        corner = kit.corners[index % len(kit.corners)]
        cell = index % (len(temps) - 1)
        for _ in range(1000):
            vds = (off_grid(rng, 0.002, 0.030, grid.vds) if index % 4 == 0
                   else off_grid(rng, 0.030, grid.vds[-1], grid.vds))
            point = dict(vgs=off_grid(rng, grid.vgs[0], grid.vgs[-1], grid.vgs), vds=vds,
                         vsb=off_grid(rng, grid.vsb[0], grid.vsb[-1], grid.vsb),
                         l=float(rng.choice(grid.l_um)),
                         temp=off_grid(rng, temps[cell], temps[cell + 1], temps))
            if float(lookup.lookup(**point, corner=corner)["id"]) > REGION_A:
                rows.append(dict(point, corner=corner))
                break
        else:
            raise AssertionError(f"no point above {REGION_A} A found for point {index}")

    # Fixed points: the switch's drain range at two VSB, the middle of a
    # temperature and VSB cell, and the middle of the top VSB cell.
    vgs = 0.405
    for vsb in (0.0, 0.1):
        for vds in (0.015, 0.025, 0.035):
            rows.append(dict(vgs=vgs, vds=vds, vsb=vsb, l=grid.l_um[0], temp=27.0, corner="tt"))
    rows.append(dict(vgs=vgs, vds=0.105, vsb=0.15, l=grid.l_um[0], temp=41.0, corner="tt"))
    rows.append(dict(vgs=TOP_CELL_VGS, vds=0.105, vsb=(grid.vsb[-2] + grid.vsb[-1]) / 2,
                     l=grid.l_um[0], temp=27.0, corner="tt"))
    return rows


def listed_misses(kit_name, device):
    data = tomllib.loads((CASES / "op_agreement_misses.toml").read_text())
    return {entry["point"]: entry["reason"] for entry in data.get("miss", [])
            if entry["kit"] == kit_name and entry["device"] == device}


def bands(name, values, edges, unit, scale):
    labels = []
    for low, high in zip(edges, edges[1:]):
        inside = (values >= low) & (values <= high)
        labels.append((f"{low * scale:g} to {high * scale:g} {unit}", inside))
    return name, labels


def worst_lines(rows, error, vsb_axis):
    """Worst |error| of ID, gm and gds in each cell of each axis."""
    column = {key: numpy.array([row[key] for row in rows], dtype=object if key == "corner" else float)
              for key in rows[0]}
    worst = numpy.max(numpy.abs(error), axis=1)
    which = numpy.array(AGREEMENT)[numpy.argmax(numpy.abs(error), axis=1)]
    axes = [
        bands("VGS", column["vgs"], [0, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7], "V", 1),
        bands("VDS", column["vds"], [0.002, 0.03, 0.05, 0.2, 0.7], "mV", 1e3),
        bands("VSB", column["vsb"], list(vsb_axis), "V", 1),
        bands("T", column["temp"], [-40, -10, 27, 55, 85], "C", 1),
        ("L", [(f"{length:g}", column["l"] == length) for length in sorted(set(column["l"]))]),
        ("corner", [(corner, column["corner"] == corner) for corner in sorted(set(column["corner"]))]),
    ]
    lines = []
    for name, cells in axes:
        parts = []
        for label, inside in cells:
            if inside.any():
                index = numpy.flatnonzero(inside)[numpy.argmax(worst[inside])]
                parts.append(f"{label} {worst[index] * 100:.2f} % {which[index]} #{index}")
        lines.append(f"  {name:<6} " + " | ".join(parts))
    return lines


@pytest.mark.spice
@pytest.mark.parametrize("kit_name,device", PAIRS)
def test_op_agreement(kit_name, device, tmp_path):
    kit = load_kit(kit_name)
    lookup = table.Table(kit, device, root=TABLES)
    rows = draw(kit, device, lookup)

    corners = list(dict.fromkeys(row["corner"] for row in rows))
    jobs = []
    for corner in corners:
        picked = [row for row in rows if row["corner"] == corner]
        points = {key: [row[key] for row in picked] for key in ("vgs", "vds", "vsb", "l", "temp")}
        jobs.append((oppoint.measure, (kit, device, corner, points, tmp_path / corner)))
    results = dict(zip(corners, sweep.run_jobs(jobs, label=f"op {kit_name} {device}",
                                               stream=sys.stdout)))

    error = numpy.empty((len(rows), len(AGREEMENT)))
    extra = numpy.empty((len(rows), 2))
    for corner in corners:
        picked = [index for index, row in enumerate(rows) if row["corner"] == corner]
        points = {key: numpy.array([rows[index][key] for index in picked])
                  for key in ("vgs", "vds", "vsb", "l", "temp")}
        predicted = lookup.lookup(**points, corner=corner)
        measured = results[corner]
        for column, quantity in enumerate(AGREEMENT):
            error[picked, column] = predicted[quantity] / measured[quantity] - 1
        extra[picked, 0] = predicted["gmb"] / measured["gmb"] - 1
        extra[picked, 1] = predicted["vth"] - measured["vth"]

    worst = numpy.max(numpy.abs(error), axis=1)
    index = int(numpy.argmax(worst))
    short = sum(1 for row in rows[:COUNT] if row["vds"] < 0.030)
    FIGURES.append(f"op agreement {kit_name} {kit.device_name(device)}: {len(rows)} points "
                   f"({short} with VDS under 30 mV, seed {SEED}), worst {worst[index] * 100:.2f} % "
                   f"at #{index} {rows[index]}; gmb worst {numpy.max(numpy.abs(extra[:, 0])) * 100:.2f} %, "
                   f"VTH worst {numpy.max(numpy.abs(extra[:, 1])) * 1e3:.2f} mV")
    grid = kit.grid_of(device)
    FIGURES.extend(worst_lines(rows, error, grid.vsb))

    assert short >= COUNT // 4
    for axis, key in ((grid.temp_c, "temp"), (grid.vsb, "vsb")):
        cells = numpy.searchsorted(axis, [row[key] for row in rows[:COUNT]]) - 1
        assert sorted(set(cells)) == list(range(len(axis) - 1)), f"{key} cells missed"
    assert float(lookup.lookup(**{key: rows[-1][key] for key in ("vgs", "vds", "vsb", "l", "temp")},
                               corner="tt")["id"]) > REGION_A
    listed = listed_misses(kit_name, device)
    missed = [index for index in range(len(rows)) if worst[index] > TOLERANCE]
    for index in missed:
        if index in listed:
            FIGURES.append(f"  listed miss #{index}: {worst[index] * 100:.2f} %, {listed[index]}")
    unlisted = [f"#{index} {rows[index]} errors " +
                ", ".join(f"{quantity} {error[index, column] * 100:+.2f} %"
                          for column, quantity in enumerate(AGREEMENT))
                for index in missed if index not in listed]
    assert not unlisted, "points outside 5 %:\n" + "\n".join(unlisted)


# ----------------------------------------------------------------------
# Grid guard on the real tables
# ----------------------------------------------------------------------

AXES = [("VGS", "vgs"), ("VDS", "vds"), ("VSB", "vsb"), ("temperature", "temp")]


@pytest.mark.parametrize("axis,key", AXES)
@pytest.mark.parametrize("side", ["below", "above"])
def test_just_past_each_edge_is_refused(device_table, axis, key, side):
    grid = device_table.kit.grid_of(device_table.device)
    span = {"vgs": grid.vgs, "vds": grid.vds, "vsb": grid.vsb, "temp": grid.temp_c}[key]
    inside = dict(vgs=grid.vgs[len(grid.vgs) // 2], vds=0.1, vsb=0.1, l=grid.l_um[0], temp=27.0)
    value = span[0] - 1e-6 if side == "below" else span[-1] + 1e-6
    if device_table.kit.polarity(device_table.device) == "p":
        axis = {"VGS": "VSG", "VDS": "VSD", "VSB": "VBS"}.get(axis, axis)
    with pytest.raises(Exception, match=rf"{axis} = {value:g} .* outside the table's grid"):
        device_table.lookup(**dict(inside, **{key: value}), corner="tt")
    edge = span[0] if side == "below" else span[-1]
    device_table.lookup(**dict(inside, **{key: edge}), corner="tt")


@pytest.mark.parametrize("kit_name", KITS)
def test_vsb_between_the_two_tops_is_taken_only_by_the_nmos(kit_name):
    kit = load_kit(kit_name)
    nmos, pmos = (table.Table(kit, device, root=TABLES) for device in DEVICES)
    vsb = (kit.grid_of("pmos").vsb[-1] + kit.grid_of("nmos").vsb[-1]) / 2
    assert float(nmos.lookup(0.6, 0.1, vsb, kit.grid.l_um[0], 27.0, "tt")["id"]) > 0
    with pytest.raises(Exception, match=rf"VBS = {vsb:g} V is outside the table's grid, 0 V to 0.3 V"):
        pmos.lookup(0.6, 0.1, vsb, kit.grid.l_um[0], 27.0, "tt")


def test_length_between_listed_lengths_is_refused(device_table):
    lengths = device_table.kit.grid.l_um
    between = (lengths[0] + lengths[1]) / 2
    with pytest.raises(Exception, match=rf"L = {between:g} um is not a tabulated length"):
        device_table.lookup(0.4, 0.1, 0.0, between, 27.0, "tt")


def lookup_command(kit_name, vgs, vds, vsb, length, temp):
    return subprocess.run([sys.executable, "-m", "nickel_sizer.cli", "lookup", "--kit", kit_name,
                           "--device", "nmos", "--vgs", str(vgs), "--vds", str(vds),
                           "--vsb", str(vsb), "--l", str(length), "--temp", str(temp),
                           "--corner", "tt"], cwd=ROOT, capture_output=True, text=True)


def test_nokit_is_refused():
    result = lookup_command("nokit", 0.4, 0.1, 0, 1, 27)
    assert result.returncode == 2
    assert "unknown kit 'nokit'" in result.stderr


# ----------------------------------------------------------------------
# Hand checks
# ----------------------------------------------------------------------

def test_weak_inversion_gm_over_id(device_table):
    """gm/ID deep in weak inversion against 1/(n UT), n from the table's own slope."""
    kit = device_table.kit
    length, temp, vds = 1.0, 27.0, 0.3
    vth = float(device_table.lookup(0.4, vds, 0.0, length, temp, "tt")["vth"])
    vgs = vth - 0.15
    step = 0.005
    currents = device_table.lookup(numpy.array([vgs - step, vgs + step]), vds, 0.0, length, temp, "tt")["id"]
    ut = float(table.thermal_voltage(temp))
    slope = 2 * step / (ut * numpy.log(currents[1] / currents[0]))
    gm_id = float(device_table.lookup(vgs, vds, 0.0, length, temp, "tt")["gm_id"])
    FIGURES.append(f"gm/ID {kit.name} {device_table.device} at VGS {vgs:.3f} V, L {length:g} um, "
                   f"tt 27 C: table {gm_id:.2f} /V, 1/(n UT) {1 / (slope * ut):.2f} /V, n {slope:.3f}")
    assert 1.0 < slope < 2.0
    assert gm_id == pytest.approx(1 / (slope * ut), rel=0.03)


def ac_deck(kit, device, corner, point):
    """AC currents of one finger with the gate, the drain and the source driven in turn."""
    polarity = kit.polarity(device)
    vgs, vds, vsb, length, temp = point
    sign = 1 if polarity == "n" else -1
    lines = [f"* capacitances of {kit.device_name(device)}", spice.library_line(kit, corner),
             f"vg g 0 {sign * vgs:.6g}", f"vd d 0 {sign * vds:.6g}", "vs s 0 0",
             f"vb b 0 {-sign * vsb:.6g}",
             spice.instance_line(kit, "x0", device, ("d", "g", "s", "b"), length),
             ".control", f"option temp={temp:g}"]
    for driven in ("vg", "vd", "vs"):
        others = [name for name in ("vg", "vd", "vs") if name != driven]
        lines += [f"alter {driven} ac=1"] + [f"alter {name} ac=0" for name in others]
        lines += ["ac lin 1 1e6 1e6",
                  f"print imag(i(vg))/(2*pi*1e6) imag(i(vd))/(2*pi*1e6)"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_capacitances_against_ac_analysis(device_table, tmp_path):
    """Each stored capacitance against the small-signal current of an AC run at 1 MHz."""
    kit = device_table.kit
    point = (0.405, 0.305, 0.05, kit.grid.l_um[0], 30.0)
    output = spice.run(kit, tmp_path, ac_deck(kit, device_table.device, "tt", point))
    values = [abs(float(value)) for value in
              re.findall(r"(?m)^imag\(i\(v[gd]\)\)/\(2\*pi\*1e6\) = (\S+)", output)]
    assert len(values) == 6, output[-2000:]
    measured = {"cgg": values[0], "cgd": values[2], "cdd": values[3], "cgs": values[4]}
    predicted = device_table.lookup(*point, "tt")
    FIGURES.append(f"capacitances {kit.name} {device_table.device} at {point}: " + ", ".join(
        f"{name} {float(predicted[name]) * 1e15:.3f} fF table, {measured[name] * 1e15:.3f} fF AC"
        for name in measured))
    for name in measured:
        assert float(predicted[name]) == pytest.approx(measured[name], rel=0.05), name


def test_lookup_command_prints_the_point():
    result = lookup_command("sky130", 0.405, 0.105, 0.05, 0.35, 30)
    assert result.returncode == 0, result.stderr
    for name in ("ID", "gm", "gds", "gm/ID", "Cgg", "Cgs", "Cgd", "Cdd"):
        assert re.search(rf"(?m)^{re.escape(name)} +\S+ ", result.stdout), name
    expected = table.Table("sky130", "nmos", root=TABLES).lookup(0.405, 0.105, 0.05, 0.35, 30.0, "tt")
    printed = float(re.search(r"(?m)^ID +(\S+) uA", result.stdout).group(1))
    assert printed == pytest.approx(float(expected["id"]) * 1e6, rel=1e-5)


def test_lookup_command_refuses_a_point_off_the_grid():
    result = lookup_command("sky130", 0.405, 0.001, 0, 0.35, 27)
    assert result.returncode == 2
    assert "VDS = 0.001 V is outside the table's grid, 0.002 V to 0.7 V" in result.stderr


def test_analysis_at_another_temperature_is_refused(tmp_path):
    output = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" * 2
    spice.check_temperatures(output, [27.0, 27.0], tmp_path)
    with pytest.raises(Exception, match="ran 2 analyses at 27 C, not the 2 the deck asks for"):
        spice.check_temperatures(output, [-40.0, 27.0], tmp_path)
    with pytest.raises(Exception, match="ran 0 analyses at no temperature C"):
        spice.check_temperatures("", [27.0], tmp_path)

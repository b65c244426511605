# ----------------------------------------------------------------------
# test_table_interp.py  Interpolator and table checks on made-up tables
# ----------------------------------------------------------------------
import dataclasses
import struct

import numpy
import pytest

from nickel_sizer import rawfile, sweep, table
from nickel_sizer.errors import SizerError
from nickel_sizer.kits import QUANTITIES, Grid, load_kit

CORNER = "tt"


def small_kit(nmos_vsb=None):
    """A small grid shared by both devices, or with an NMOS VSB axis of its own."""
    grid = Grid(finger_w_um=1.0, vgs_ranges=((0.1, 0.5, 0.02),),
                vds_ranges=((0.002, 0.05, 0.004), (0.06, 0.3, 0.03)),
                vsb=(0.0, 0.1, 0.2, 0.3), l_um=(0.5, 1.0), temp_c=(-40.0, -10.0, 27.0, 55.0, 85.0))
    device_grids = () if nmos_vsb is None else (("n", dataclasses.replace(grid, vsb=nmos_vsb)),)
    return dataclasses.replace(load_kit("sky130"), grid=grid, device_grids=device_grids)


def law(vgs, vds, vsb, l_um, temp):
    """Weak-inversion drain current law with a VTH falling in T, and linear capacitances."""
    ut = table.thermal_voltage(temp)
    slope = 1.3 + 0.05 * vsb
    vth = 0.45 - 8e-4 * (temp - 27) + 0.15 * vsb - 0.05 * vds
    scale = 2e-7 / l_um * ((temp + 273.15) / 300.15) ** -1.5
    channel = scale * numpy.exp((vgs - vth) / (slope * ut))
    falloff = numpy.exp(-vds / ut)
    current = channel * (1 - falloff)
    return {
        "id": current,
        "gm": current / (slope * ut),
        "gds": channel * (0.05 / (slope * ut) * (1 - falloff) + falloff / ut),
        "gmb": current * 0.15 / (slope * ut),
        "vth": vth,
        "cgg": 1e-15 * (1 + vgs + 0.2 * vds) * l_um,
        "cgs": 1e-15 * (0.5 + vgs) * l_um,
        "cgd": 1e-16 * (1 + vds),
        "cdd": 2e-16 * (1 + vds - vsb),
    }


def write_table(root, kit, corner=CORNER, change=None, device="nmos", grid=None):
    grid = grid or kit.grid_of(device)
    axes = numpy.meshgrid(numpy.array(grid.l_um), numpy.array(grid.temp_c), numpy.array(grid.vsb),
                          numpy.array(grid.vds), numpy.array(grid.vgs), indexing="ij")
    l_um, temp, vsb, vds, vgs = axes
    tables = law(vgs, vds, vsb, l_um, temp)
    if change:
        change(tables)
    path = sweep.table_path(root, kit, device, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    numpy.savez(path, kit=kit.name, device=kit.device_name(device), corner=corner,
                polarity=kit.polarity(device),
                finger_w_um=grid.finger_w_um, l_um=numpy.array(grid.l_um),
                temp_c=numpy.array(grid.temp_c), vsb=numpy.array(grid.vsb),
                vds=numpy.array(grid.vds), vgs=numpy.array(grid.vgs), **tables)
    return path


@pytest.fixture(scope="module")
def made_up(tmp_path_factory):
    kit = small_kit()
    root = tmp_path_factory.mktemp("tables")
    write_table(root, kit)
    return table.Table(kit, "nmos", root=root)


# ----------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------

def test_off_grid_points_follow_the_law(made_up):
    rng = numpy.random.default_rng(7)
    count = 400
    points = dict(vgs=rng.uniform(0.1, 0.5, count), vds=rng.uniform(0.002, 0.3, count),
                  vsb=rng.uniform(0, 0.3, count), l=rng.choice([0.5, 1.0], count),
                  temp=rng.uniform(-40, 85, count))
    found = made_up.lookup(**points, corner=CORNER)
    expected = law(points["vgs"], points["vds"], points["vsb"], points["l"], points["temp"])
    for quantity in QUANTITIES:
        error = numpy.max(numpy.abs(found[quantity] / expected[quantity] - 1))
        assert error < 0.01, f"{quantity} off by {error:.2%}"


@pytest.mark.parametrize("vds", [0.0021, 0.003, 0.005, 0.009])
def test_current_near_zero_drain_voltage(made_up, vds):
    found = made_up.lookup(0.3, vds, 0.05, 1.0, 27.0, CORNER)
    expected = law(0.3, vds, 0.05, 1.0, 27.0)
    for quantity in ("id", "gm", "gds"):
        assert float(found[quantity]) == pytest.approx(float(expected[quantity]), rel=0.005)


def test_temperature_is_linear_in_inverse_kelvin(made_up):
    """Halfway in 1/T between -10 C and 27 C, VTH is the mean of its two ends.

    The law's VTH is linear in T, so interpolation linear in T would give the law."""
    inverse = (1 / 263.15 + 1 / 300.15) / 2
    middle = 1 / inverse - 273.15
    ends = [made_up.lookup(0.3, 0.1, 0.0, 1.0, temp, CORNER)["vth"] for temp in (-10.0, 27.0)]
    found = float(made_up.lookup(0.3, 0.1, 0.0, 1.0, middle, CORNER)["vth"])
    assert found == pytest.approx(float(numpy.mean(ends)), abs=1e-12)
    assert abs(found - float(law(0.3, 0.1, 0.0, 1.0, middle)["vth"])) > 5e-4


def test_grid_points_are_returned_exactly(made_up):
    kit = made_up.kit
    found = made_up.lookup(0.3, 0.042, 0.1, 0.5, 27.0, CORNER)
    expected = law(0.3, 0.042, 0.1, 0.5, 27.0)
    for quantity in QUANTITIES:
        assert float(found[quantity]) == pytest.approx(float(expected[quantity]), rel=1e-9)
    assert kit.grid.vds[0] == 0.002


def test_arrays_keep_their_shape(made_up):
    vgs = numpy.full((3, 2), 0.3)
    found = made_up.lookup(vgs, 0.1, 0.0, 1.0, 27.0, CORNER)
    assert found["id"].shape == (3, 2)
    assert found["gm_id"].shape == (3, 2)


# ----------------------------------------------------------------------
# Grid guard
# ----------------------------------------------------------------------

EDGES = [("VGS", "vgs", 0.1, 0.5), ("VDS", "vds", 0.002, 0.3), ("VSB", "vsb", 0.0, 0.3),
         ("temperature", "temp", -40.0, 85.0)]
INSIDE = dict(vgs=0.3, vds=0.1, vsb=0.1, l=1.0, temp=27.0)


@pytest.mark.parametrize("axis,key,low,high", EDGES)
def test_edges_themselves_are_inside(made_up, axis, key, low, high):
    for value in (low, high):
        made_up.lookup(**dict(INSIDE, **{key: value}), corner=CORNER)


@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("axis,key,low,high", EDGES)
def test_just_past_an_edge_is_refused(made_up, axis, key, low, high, side):
    value = low - 1e-6 if side == "below" else high + 1e-6
    with pytest.raises(SizerError) as error:
        made_up.lookup(**dict(INSIDE, **{key: value}), corner=CORNER)
    message = str(error.value)
    assert axis in message and f"{value:g}" in message
    assert f"{low:g}" in message and f"{high:g}" in message


def test_one_bad_point_among_good_ones_is_refused(made_up):
    vds = numpy.array([0.1, 0.2, 0.001, 0.1])
    with pytest.raises(SizerError, match="VDS = 0.001"):
        made_up.lookup(0.3, vds, 0.1, 1.0, 27.0, CORNER)


@pytest.mark.parametrize("value", [numpy.nan, numpy.inf])
def test_non_finite_query_is_refused(made_up, value):
    with pytest.raises(SizerError, match="VGS"):
        made_up.lookup(value, 0.1, 0.1, 1.0, 27.0, CORNER)


def test_length_between_listed_lengths_is_refused(made_up):
    with pytest.raises(SizerError, match=r"L = 0.75 um is not a tabulated length.*0.5, 1 um"):
        made_up.lookup(0.3, 0.1, 0.1, 0.75, 27.0, CORNER)


def test_untabulated_corner_is_refused(made_up):
    with pytest.raises(SizerError, match="corner 'mc' is not tabulated"):
        made_up.lookup(0.3, 0.1, 0.1, 1.0, 27.0, "mc")


def test_corner_without_a_table_file_is_refused(made_up):
    with pytest.raises(SizerError, match="no table"):
        made_up.lookup(0.3, 0.1, 0.1, 1.0, 27.0, "ss")


def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(SizerError, match="unknown kit 'nokit'"):
        table.Table("nokit", "nmos", root=tmp_path)


def test_unknown_device_is_refused(tmp_path):
    with pytest.raises(SizerError, match="unknown device 'nfet'"):
        table.Table("sky130", "nfet", root=tmp_path)


# ----------------------------------------------------------------------
# Device VSB axes
# ----------------------------------------------------------------------

LONG_VSB = (0.0, 0.1, 0.2, 0.3, 0.5, 0.7)


@pytest.fixture(scope="module")
def own_axes(tmp_path_factory):
    kit = small_kit(nmos_vsb=LONG_VSB)
    root = tmp_path_factory.mktemp("own-axes")
    for device in ("nmos", "pmos"):
        write_table(root, kit, device=device)
    return {device: table.Table(kit, device, root=root) for device in ("nmos", "pmos")}


def test_long_vsb_axis_follows_the_law(own_axes):
    rng = numpy.random.default_rng(8)
    count = 400
    points = dict(vgs=rng.uniform(0.1, 0.5, count), vds=rng.uniform(0.002, 0.3, count),
                  vsb=rng.uniform(0.3, 0.7, count), l=rng.choice([0.5, 1.0], count),
                  temp=rng.uniform(-40, 85, count))
    found = own_axes["nmos"].lookup(**points, corner=CORNER)
    expected = law(points["vgs"], points["vds"], points["vsb"], points["l"], points["temp"])
    for quantity in QUANTITIES:
        error = numpy.max(numpy.abs(found[quantity] / expected[quantity] - 1))
        assert error < 0.01, f"{quantity} off by {error:.2%}"


@pytest.mark.parametrize("device,name,high", [("nmos", "VSB", 0.7), ("pmos", "VBS", 0.3)])
def test_each_device_refuses_past_its_own_vsb_top(own_axes, device, name, high):
    own_axes[device].lookup(**dict(INSIDE, vsb=high), corner=CORNER)
    for value in (high + 1e-6, 0.5 if device == "pmos" else 0.75):
        with pytest.raises(SizerError) as error:
            own_axes[device].lookup(**dict(INSIDE, vsb=value), corner=CORNER)
        assert (f"{name} = {value:g} V is outside the table's grid, 0 V to {high:g} V"
                in str(error.value))


# ----------------------------------------------------------------------
# Table files
# ----------------------------------------------------------------------

def test_garbled_table_file_is_refused(tmp_path):
    kit = small_kit()
    path = sweep.table_path(tmp_path, kit, "nmos", CORNER)
    path.parent.mkdir(parents=True)
    path.write_bytes(b"not a table")
    with pytest.raises(SizerError, match="unreadable table"):
        table.Table(kit, "nmos", root=tmp_path).corner(CORNER)


def test_table_of_another_grid_is_refused(tmp_path):
    kit = small_kit()
    write_table(tmp_path, kit)
    other = dataclasses.replace(kit, grid=dataclasses.replace(kit.grid, vsb=(0.0, 0.1, 0.2, 0.4)))
    with pytest.raises(SizerError, match="axis vsb differs"):
        table.Table(other, "nmos", root=tmp_path).corner(CORNER)


def test_table_on_the_shared_vsb_axis_is_refused_for_a_device_of_its_own(tmp_path):
    kit = small_kit(nmos_vsb=LONG_VSB)
    write_table(tmp_path, kit, grid=kit.grid)
    with pytest.raises(SizerError, match="axis vsb differs"):
        table.Table(kit, "nmos", root=tmp_path).corner(CORNER)


def test_table_of_another_corner_is_refused(tmp_path):
    kit = small_kit()
    source = write_table(tmp_path, kit)
    source.rename(sweep.table_path(tmp_path, kit, "nmos", "ss"))
    with pytest.raises(SizerError, match="corner 'tt', not 'ss'"):
        table.Table(kit, "nmos", root=tmp_path).corner("ss")


def poke(quantity, value):
    def change(tables):
        tables[quantity][1, 2, 3, 4, 5] = value
    return change


@pytest.mark.parametrize("quantity,value,what", [
    ("id", 0.0, "non-positive"), ("gm", -1e-9, "non-positive"), ("gds", numpy.nan, "non-finite"),
    ("cgg", numpy.inf, "non-finite")])
def test_table_build_refuses_a_bad_value(quantity, value, what):
    kit = small_kit()
    grid = kit.grid
    axes = numpy.meshgrid(numpy.array(grid.l_um), numpy.array(grid.temp_c), numpy.array(grid.vsb),
                          numpy.array(grid.vds), numpy.array(grid.vgs), indexing="ij")
    tables = law(axes[4], axes[3], axes[2], axes[0], axes[1])
    poke(quantity, value)(tables)
    with pytest.raises(SizerError) as error:
        sweep.check_tables(kit, "nmos", CORNER, tables)
    message = str(error.value)
    assert f"{what} {quantity}" in message
    assert f"L 1 um, 27 C, VSB 0.3 V, VDS {grid.vds[4]:g} V, VGS {grid.vgs[5]:g} V" in message


def test_table_load_refuses_a_non_positive_current(tmp_path):
    kit = small_kit()
    write_table(tmp_path, kit, change=poke("id", 0.0))
    with pytest.raises(SizerError, match="non-positive id .* the table is refused"):
        table.Table(kit, "nmos", root=tmp_path).corner(CORNER)


# ----------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------

def raw_bytes(points=2, values=None, flags="real"):
    values = values if values is not None else [0.1, 1e-6, 0.2, 2e-6][:points * 2]
    header = ("Title: test\nDate: none\nPlotname: DC transfer characteristic\n"
              f"Flags: {flags}\nNo. Variables: 2\nNo. Points: {points}\nVariables:\n"
              "\t0\tv(v-sweep)\tvoltage\n\t1\ti(@m.x0.mfet[id])\tcurrent\nBinary:\n")
    return header.encode() + struct.pack(f"<{len(values)}d", *values)


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw_bytes() + raw_bytes())
    plots = rawfile.read(path)
    assert len(plots) == 2
    assert list(plots[0]["@m.x0.mfet[id]"]) == [1e-6, 2e-6]
    assert list(plots[1]["v(v-sweep)"]) == [0.1, 0.2]


def test_truncated_raw_file_is_refused(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw_bytes()[:-4])
    with pytest.raises(SizerError, match="binary block holds"):
        rawfile.read(path)


def test_raw_file_without_counts_is_refused(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw_bytes().replace(b"No. Points: 2\n", b""))
    with pytest.raises(SizerError, match="point count"):
        rawfile.read(path)


def test_missing_raw_file_is_refused(tmp_path):
    with pytest.raises(SizerError, match="cannot read"):
        rawfile.read(tmp_path / "none.raw")


def test_ascii_raw_file_is_refused(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw_bytes().replace(b"Binary:", b"Values:"))
    with pytest.raises(SizerError, match="ASCII"):
        rawfile.read(path)

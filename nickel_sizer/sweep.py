# ----------------------------------------------------------------------
# sweep.py  Batch ngspice sweeps into lookup tables
# ----------------------------------------------------------------------
import os
import shutil
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy

from . import rawfile, spice
from .errors import SizerError
from .kits import QUANTITIES, sweep_points

TABLE_ROOT = Path("build/tables")
MAGNITUDES = ("id", "vth")
LOG_QUANTITIES = ("id", "gm", "gds", "gmb")


def table_path(root, kit, device, corner):
    return Path(root) / kit.name / kit.device_name(device) / f"{corner}.npz"


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def source_lines(kit, device):
    """Gate, drain and bulk sources that take positive magnitudes.

    A PMOS gets its sources turned round, so every sweep runs upwards and
    the swept value is VSG, VSD or VBS."""
    if kit.polarity(device) == "n":
        return ["vg g 0 0", "vd d 0 0", "vb 0 b 0"]
    return ["vg 0 g 0", "vd 0 d 0", "vb b 0 0"]


def raw_vectors(kit):
    names = []
    for terms in kit.spice.vectors.values():
        for term in terms:
            name = term.lstrip("-")
            if name not in names:
                names.append(name)
    return names


def raw_name(t_index, b_index, d_index, g_index):
    return f"t{t_index}_b{b_index}_d{d_index}_g{g_index}.raw"


def deck(kit, device, corner, lengths=None, temps=None, vsbs=None):
    """One model load; nested DC sweeps over temperature, VSB, VDS and VGS.

    Every listed length is its own instance between the same four nets, so one
    DC point solves them all."""
    grid = kit.grid_of(device)
    lengths = grid.l_um if lengths is None else lengths
    temps = grid.temp_c if temps is None else temps
    vsbs = grid.vsb if vsbs is None else vsbs
    lines = [f"* sweep of {kit.device_name(device)}, kit {kit.name}, corner {corner}",
             spice.library_line(kit, corner)]
    lines += source_lines(kit, device)
    saves = ["save v(g) v(d) v(b)"]
    for index, length in enumerate(lengths):
        name = f"x{index}"
        lines.append(spice.instance_line(kit, name, device, ("d", "g", "0", "b"), length))
        probes = [spice.probe(kit, name, device, vector) for vector in raw_vectors(kit)]
        saves.append("save " + " ".join(probes))

    # One save line a finger, because ngspice drops a save line that is too long.
    lines += [".control"] + saves
    for t_index, temp in enumerate(temps):
        lines.append(f"option temp={temp:g}")
        for b_index, vsb in enumerate(vsbs):
            lines.append(f"alter vb dc={vsb:g}")
            for d_index, (d_start, d_stop, d_step) in enumerate(grid.vds_ranges):
                for g_index, (g_start, g_stop, g_step) in enumerate(grid.vgs_ranges):
                    lines.append(f"dc vg {g_start:g} {g_stop:g} {g_step:g} "
                                 f"vd {d_start:g} {d_stop:g} {d_step:g}")
                    lines.append(f"write {raw_name(t_index, b_index, d_index, g_index)}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Collection
# ----------------------------------------------------------------------

def collect(kit, device, corner, folder, lengths=None, temps=None, vsbs=None):
    """Arrays [l, temp, vsb, vds, vgs] of every quantity from a finished deck."""
    grid = kit.grid_of(device)
    lengths = grid.l_um if lengths is None else lengths
    temps = grid.temp_c if temps is None else temps
    vsbs = grid.vsb if vsbs is None else vsbs
    vgs_axis = numpy.array(grid.vgs)
    vds_axis = numpy.array(grid.vds)
    sign = 1.0 if kit.polarity(device) == "n" else -1.0
    shape = (len(lengths), len(temps), len(vsbs), len(vds_axis), len(vgs_axis))
    tables = {quantity: numpy.empty(shape) for quantity in QUANTITIES}

    for t_index in range(len(temps)):
        for b_index, vsb in enumerate(vsbs):
            d_offset = 0
            for d_index, vds_range in enumerate(grid.vds_ranges):
                d_count = len(sweep_points([vds_range]))
                g_offset = 0
                for g_index, vgs_range in enumerate(grid.vgs_ranges):
                    g_count = len(sweep_points([vgs_range]))
                    path = Path(folder) / raw_name(t_index, b_index, d_index, g_index)
                    plot = rawfile.read(path)[-1]
                    block = (slice(d_offset, d_offset + d_count), slice(g_offset, g_offset + g_count))
                    check_axes(path, plot, sign, vgs_axis[block[1]], vds_axis[block[0]], vsb)
                    for l_index in range(len(lengths)):
                        for quantity in QUANTITIES:
                            value = combine(kit, device, plot, path, f"x{l_index}", quantity)
                            value = value.reshape(d_count, g_count)
                            tables[quantity][l_index, t_index, b_index][block] = value
                    g_offset += g_count
                d_offset += d_count
    for quantity in MAGNITUDES:
        tables[quantity] = numpy.abs(tables[quantity])
    return tables


def combine(kit, device, plot, path, name, quantity):
    total = 0.0
    for term in kit.spice.vectors[quantity]:
        vector = spice.probe(kit, name, device, term.lstrip("-"))
        if vector not in plot:
            raise SizerError(f"{path}: ngspice wrote no vector {vector}")
        total = total - plot[vector] if term.startswith("-") else total + plot[vector]
    return total


def check_axes(path, plot, sign, vgs, vds, vsb):
    """The swept voltages must be the grid's, or the table would be mislabelled."""
    count = len(vgs) * len(vds)
    expected = {
        "v(g)": sign * numpy.tile(vgs, len(vds)),
        "v(d)": sign * numpy.repeat(vds, len(vgs)),
        "v(b)": -sign * numpy.full(count, vsb),
    }
    for name, values in expected.items():
        if name not in plot:
            raise SizerError(f"{path}: ngspice wrote no vector {name}")
        if len(plot[name]) != count:
            raise SizerError(f"{path}: {len(plot[name])} points, {count} expected")
        worst = numpy.max(numpy.abs(plot[name] - values))
        if worst > 1e-6:
            raise SizerError(f"{path}: {name} is {worst * 1e3:.3f} mV off the grid")


def check_tables(kit, device, corner, tables, lengths=None, temps=None, vsbs=None):
    """Refuse a table with a value that its interpolation cannot take."""
    grid = kit.grid_of(device)
    axes = (grid.l_um if lengths is None else lengths, grid.temp_c if temps is None else temps,
            grid.vsb if vsbs is None else vsbs, grid.vds, grid.vgs)
    for quantity in QUANTITIES:
        values = tables[quantity]
        bad = ~numpy.isfinite(values)
        what = "non-finite"
        if quantity in LOG_QUANTITIES and not bad.any():
            bad = values <= 0
            what = "non-positive"
        if bad.any():
            where = tuple(int(index[0]) for index in numpy.nonzero(bad))
            l_um, temp, vsb, vds, vgs = (axis[index] for axis, index in zip(axes, where))
            raise SizerError(
                f"{kit.name} {kit.device_name(device)} {corner}: {what} {quantity} "
                f"({values[where]:.4g}) at L {l_um:g} um, {temp:g} C, VSB {vsb:g} V, "
                f"VDS {vds:g} V, VGS {vgs:g} V, in {int(bad.sum())} points; "
                f"the table is refused")


# ----------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------

def build(kit, device, corner, root=TABLE_ROOT):
    """Sweep one device at one corner and write its table; return its path."""
    target = table_path(root, kit, device, corner)
    target.unlink(missing_ok=True)
    folder = target.with_name(f"run-{corner}")
    shutil.rmtree(folder, ignore_errors=True)
    output = spice.run(kit, folder, deck(kit, device, corner))
    grid = kit.grid_of(device)
    per_temperature = len(grid.vsb) * len(grid.vds_ranges) * len(grid.vgs_ranges)
    spice.check_temperatures(output, [temp for temp in grid.temp_c for _ in range(per_temperature)],
                             folder)
    tables = {name: values.astype(numpy.float32)
              for name, values in collect(kit, device, corner, folder).items()}
    check_tables(kit, device, corner, tables)

    temporary = target.with_name(target.name + ".tmp")
    try:
        with open(temporary, "wb") as handle:
            numpy.savez(handle, kit=kit.name, device=kit.device_name(device), corner=corner,
                        polarity=kit.polarity(device), finger_w_um=grid.finger_w_um,
                        l_um=numpy.array(grid.l_um), temp_c=numpy.array(grid.temp_c),
                        vsb=numpy.array(grid.vsb), vds=numpy.array(grid.vds),
                        vgs=numpy.array(grid.vgs), **tables)
        os.replace(temporary, target)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        raise SizerError(f"{target}: cannot write: {error.strerror}") from None
    for raw in folder.glob("*.raw"):
        raw.unlink()
    return target


def run_jobs(jobs, workers=None, label="sweep", stream=sys.stderr):
    """Run (function, args) jobs in a pool with a one-line count of those done.

    Results come back in the order of the jobs. The first failure stops the
    jobs not yet started and is raised."""
    workers = workers or cores()
    results = [None] * len(jobs)

    def show(done):
        stream.write(f"\r{label}: {done}/{len(jobs)} jobs done")
        stream.flush()

    show(0)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        pending = {pool.submit(function, *args): index for index, (function, args) in enumerate(jobs)}
        waiting = set(pending)
        while waiting:
            finished, waiting = wait(waiting, return_when=FIRST_COMPLETED)
            for future in finished:
                if future.exception() is not None:
                    for other in waiting:
                        other.cancel()
                    stream.write("\n")
                    raise future.exception()
                results[pending[future]] = future.result()
            show(len(jobs) - len(waiting))
    stream.write("\n")
    return results


def command(args):
    from .kits import load_kit
    kit = load_kit(args.kit)
    devices = [kit.device_name(args.device)] if args.device else [kit.nmos, kit.pmos]
    corners = [args.corner] if args.corner else list(kit.corners)
    for corner in corners:
        spice.library_line(kit, corner)
    jobs = [(build, (kit, device, corner, Path(args.out))) for device in devices for corner in corners]
    written = run_jobs(jobs, workers=args.jobs, label=f"sweep {kit.name}")
    print(f"wrote {len(written)} tables under {Path(args.out) / kit.name}")

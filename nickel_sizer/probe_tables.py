# ----------------------------------------------------------------------
# probe_tables.py  Table error at the centres of the temperature cells
# ----------------------------------------------------------------------
import argparse
import shutil
import sys
import tempfile
from pathlib import Path

import numpy

from . import oppoint, sweep, table
from .errors import SizerError
from .kits import KNOWN_KITS, load_kit

SEED = 11
DRAWN = 3000
KEPT = 600
REGION_A = 1e-9
QUANTITIES = ("id", "gm", "gds")


def cell_centres(temps):
    """Temperatures halfway in 1/T between grid temperatures, where linear interpolation errs most."""
    kelvin = numpy.array(temps) + table.KELVIN
    return 2 / (1 / kelvin[:-1] + 1 / kelvin[1:]) - table.KELVIN


def draw(kit, device, lookup, corner, rng):
    grid = kit.grid_of(device)
    points = dict(vgs=rng.uniform(grid.vgs[0], grid.vgs[-1], DRAWN),
                  vds=rng.uniform(grid.vds[0], grid.vds[-1], DRAWN),
                  vsb=rng.uniform(grid.vsb[0], grid.vsb[-1], DRAWN),
                  l=rng.choice(grid.l_um, DRAWN),
                  temp=rng.choice(cell_centres(grid.temp_c), DRAWN))
    used = lookup.lookup(**points, corner=corner)["id"] > REGION_A
    return {key: values[used][:KEPT] for key, values in points.items()}


def probe(kit, device, root, work):
    lookup = table.Table(kit, device, root=root)
    rng = numpy.random.default_rng(SEED)
    sets = {corner: draw(kit, device, lookup, corner, rng) for corner in kit.corners}
    jobs = [(oppoint.measure, (kit, device, corner, points, work / f"{kit.name}-{device}-{corner}"))
            for corner, points in sets.items()]
    results = sweep.run_jobs(jobs, label=f"probe {kit.name} {device}")
    lines = []
    for (corner, points), measured in zip(sets.items(), results):
        predicted = lookup.lookup(**points, corner=corner)
        error = numpy.max(numpy.abs([predicted[name] / measured[name] - 1 for name in QUANTITIES]),
                          axis=0)
        worst = int(numpy.argmax(error))
        where = ", ".join(f"{key} {float(values[worst]):.4g}" for key, values in points.items())
        lines.append(f"{kit.name:<7} {kit.device_name(device):<28} {corner:<3} {len(error):5d} "
                     f"{error[worst] * 100:7.2f} {int((error > 0.04).sum()):5d} "
                     f"{int((error > 0.05).sum()):5d}   {where}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="probe_tables")
    parser.add_argument("--kit", choices=KNOWN_KITS, action="append")
    parser.add_argument("--tables", default=str(sweep.TABLE_ROOT))
    args = parser.parse_args(argv)
    work = Path(tempfile.mkdtemp(prefix="probe-tables-"))
    rows = []
    try:
        for name in args.kit or KNOWN_KITS:
            kit = load_kit(name)
            for device in (kit.nmos, kit.pmos):
                rows += probe(kit, device, args.tables, work)
    except SizerError as error:
        print(f"probe_tables: error: {error}", file=sys.stderr)
        return 2
    finally:
        shutil.rmtree(work, ignore_errors=True)
    print(f"Worst of ID, gm and gds against ngspice, {KEPT} points a corner above "
          f"{REGION_A:g} A a finger, at temperature cell centres, seed {SEED}")
    print(f"{'kit':<7} {'device':<28} {'cor':<3} {'count':>5} {'worst %':>7} {'>4 %':>5} {'>5 %':>5}   worst point")
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())

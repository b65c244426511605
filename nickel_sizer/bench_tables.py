# ----------------------------------------------------------------------
# bench_tables.py  Sweeper speed against a plain deck and a per-point loader
# ----------------------------------------------------------------------
import argparse
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy

from . import spice, sweep, table
from .errors import SizerError
from .kits import load_kit

LOOKUP_POINTS = 200_000
SEED = 1


class Clock:
    """Wall and CPU seconds, this process and its finished children together."""

    def __enter__(self):
        self.start = self.read()
        return self

    def __exit__(self, *_):
        wall, cpu = self.read()
        self.wall = wall - self.start[0]
        self.cpu = cpu - self.start[1]

    @staticmethod
    def read():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return (time.perf_counter(),
                own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime)


def plain_deck(kit, device, corner, folder):
    """The sweeper's own deck, run by ngspice alone with nothing read back."""
    spice.run(kit, folder, sweep.deck(kit, device, corner))


def per_point(kit, device, corner, folder, length, vsb, temp):
    """One ngspice process, and one model load, for a single L, VSB and temperature."""
    spice.run(kit, folder, sweep.deck(kit, device, corner, lengths=(length,), temps=(temp,),
                                      vsbs=(vsb,)))
    tables = sweep.collect(kit, device, corner, folder, lengths=(length,), temps=(temp,),
                           vsbs=(vsb,))
    shutil.rmtree(folder)
    return tables


def lookup_rate(kit, device, corner, root):
    lookup = table.Table(kit, device, root=root)
    lookup.corner(corner)
    grid = kit.grid_of(device)
    rng = numpy.random.default_rng(SEED)
    points = dict(vgs=rng.uniform(grid.vgs[0], grid.vgs[-1], LOOKUP_POINTS),
                  vds=rng.uniform(grid.vds[0], grid.vds[-1], LOOKUP_POINTS),
                  vsb=rng.uniform(grid.vsb[0], grid.vsb[-1], LOOKUP_POINTS),
                  l=rng.choice(grid.l_um, LOOKUP_POINTS),
                  temp=rng.uniform(grid.temp_c[0], grid.temp_c[-1], LOOKUP_POINTS))
    with Clock() as clock:
        lookup.lookup(**points, corner=corner)
    return LOOKUP_POINTS / clock.cpu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench_tables")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--device", default="nmos")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, help="ngspice processes at once for the per-point loader")
    parser.add_argument("--repeat", type=int, default=3, help="runs of the sweeper and of the plain deck")
    args = parser.parse_args(argv)

    try:
        kit = load_kit(args.kit)
        device = kit.device_name(args.device)
        spice.library_line(kit, args.corner)
    except SizerError as error:
        print(f"bench_tables: error: {error}", file=sys.stderr)
        return 2
    grid = kit.grid_of(device)
    points = len(grid.l_um) * len(grid.temp_c) * len(grid.vsb) * len(grid.vds) * len(grid.vgs)
    work = Path(tempfile.mkdtemp(prefix="bench-tables-"))

    # Sweeper and plain deck take turns, and each keeps its fastest run, so a
    # busy spell on the machine does not land on one of them alone.
    swept, plain = [], []
    for _ in range(args.repeat):
        with Clock() as clock:
            sweep.build(kit, device, args.corner, root=work / "tables")
        swept.append(clock)
        with Clock() as clock:
            plain_deck(kit, device, args.corner, work / "plain")
        plain.append(clock)
    jobs = [(per_point, (kit, device, args.corner, work / f"point-{index}", length, vsb, temp))
            for index, (length, vsb, temp) in enumerate(
                (length, vsb, temp) for length in grid.l_um for vsb in grid.vsb
                for temp in grid.temp_c)]
    with Clock() as loader:
        sweep.run_jobs(jobs, workers=args.jobs, label="per-point loader")
    rate = lookup_rate(kit, device, args.corner, work / "tables")
    shutil.rmtree(work)

    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout.split("\n")
    print(f"{kit.name} {device} {args.corner}: {points} points "
          f"({len(grid.l_um)} L x {len(grid.temp_c)} T x {len(grid.vsb)} VSB x "
          f"{len(grid.vds)} VDS x {len(grid.vgs)} VGS), {len(jobs)} per-point processes")
    print(f"{'method':<18} {'runs':>4} {'wall s':>8} {'CPU s':>8} {'slowest':>8} {'points/CPU s':>14}")
    for name, clocks in (("sweeper", swept), ("plain deck", plain), ("per-point loader", [loader])):
        best = min(clocks, key=lambda clock: clock.cpu)
        slowest = max(clock.cpu for clock in clocks)
        print(f"{name:<18} {len(clocks):4d} {best.wall:8.1f} {best.cpu:8.1f} {slowest:8.1f} "
              f"{points / best.cpu:14.0f}")
    fastest_sweep = min(clock.cpu for clock in swept)
    print(f"sweeper over plain deck (CPU): {fastest_sweep / min(clock.cpu for clock in plain):.3f}, "
          f"goal at most 1.2")
    print(f"per-point loader over sweeper (CPU): {loader.cpu / fastest_sweep:.2f}")
    print(f"vectorised lookup: {rate:.0f} points per CPU second ({LOOKUP_POINTS} points)")
    print(next((line.strip() for line in version if "ngspice" in line), "ngspice version unknown"))
    return 0


if __name__ == "__main__":
    sys.exit(main())

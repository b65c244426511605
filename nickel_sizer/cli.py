# ----------------------------------------------------------------------
# cli.py  Command line of nickel-sizer
# ----------------------------------------------------------------------
import argparse
import sys

from .errors import SizerError
from .kits import load_kit


def size_command(args):
    from . import solver
    solver.command(args)


def netlist_command(args):
    from . import netlist
    kit = load_kit(args.kit)
    netlist.write(args.sizes, kit, args.output)
    print(f"wrote {args.output}")


def layout_command(args):
    from . import layout
    layout.command(args)


def area_command(args):
    from . import area
    area.command(args)


def extract_command(args):
    from . import extract
    extract.command(args)


def sweep_command(args):
    from . import sweep
    sweep.command(args)


def mismatch_command(args):
    from . import mismatch
    mismatch.command(args)


def lookup_command(args):
    from . import table
    table.command(args)


def attribution_command(args):
    from . import attribution
    attribution.command(args)


def explore_command(args):
    from . import explore
    explore.command(args)


def generator_mc_command(args):
    from . import generator_mc
    generator_mc.command(args)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nickel-sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size a design from its targets and the tables")
    size.add_argument("design")
    size.add_argument("--kit", required=True)
    size.add_argument("--tables", default="build/tables", help="table folder")
    size.add_argument("--out", help="folder of sizes.json and the prediction (default build/KIT/NAME)")
    size.add_argument("--netlist", help="sized netlist (default views/KIT/NAME.spice)")
    size.set_defaults(run=size_command)

    netlist = commands.add_parser("netlist", help="write the sized netlist from a sizes file")
    netlist.add_argument("sizes", help="sizes.json written by nickel-sizer size")
    netlist.add_argument("--kit", required=True)
    netlist.add_argument("-o", "--output", required=True)
    netlist.set_defaults(run=netlist_command)

    layout = commands.add_parser("layout", help="write the sizes file that the layout script reads")
    layout.add_argument("sizes", help="sizes.json written by nickel-sizer size")
    layout.add_argument("--kit", required=True)
    layout.add_argument("-o", "--output", required=True)
    layout.set_defaults(run=layout_command)

    area = commands.add_parser("area", help="estimate the drawn block's area from a sizes file")
    area.add_argument("sizes", help="sizes.json written by nickel-sizer size")
    area.add_argument("--kit", required=True)
    area.set_defaults(run=area_command)

    extract = commands.add_parser("extract", help="merge the fingers of an extracted netlist")
    extract.add_argument("netlist", help="flat netlist that Magic wrote")
    extract.add_argument("--kit", required=True)
    extract.add_argument("--schematic", required=True, help="sized netlist, for the port order")
    extract.add_argument("-o", "--output", required=True)
    extract.set_defaults(run=extract_command)

    sweep = commands.add_parser("sweep", help="build the lookup tables of a kit with batch ngspice")
    sweep.add_argument("--kit", required=True)
    sweep.add_argument("--device", help="one device, by name or as nmos or pmos")
    sweep.add_argument("--corner", help="one corner")
    sweep.add_argument("--jobs", type=int, help="ngspice processes at once (default: the cores)")
    sweep.add_argument("--out", default="build/tables", help="table folder")
    sweep.set_defaults(run=sweep_command)

    from .mismatch import DEFAULT_PAIRS, DEFAULT_SEED
    mismatch = commands.add_parser("mismatch", help="fit the kit's Pelgrom coefficients from "
                                   "a Monte Carlo of unit pairs")
    mismatch.add_argument("--kit", required=True)
    mismatch.add_argument("--pairs", type=int, default=DEFAULT_PAIRS,
                          help=f"pairs at each length (default {DEFAULT_PAIRS})")
    mismatch.add_argument("--seed", type=int, default=DEFAULT_SEED,
                          help=f"ngspice random seed (default {DEFAULT_SEED})")
    mismatch.set_defaults(run=mismatch_command)

    lookup = commands.add_parser("lookup", help="interpolate one operating point from the tables")
    lookup.add_argument("--kit", required=True)
    lookup.add_argument("--device", required=True, help="device name, or nmos or pmos")
    for axis in ("vgs", "vds", "vsb"):
        lookup.add_argument(f"--{axis}", type=float, required=True, help="volts, magnitudes on a PMOS")
    lookup.add_argument("--l", type=float, required=True, help="channel length in um")
    lookup.add_argument("--temp", type=float, required=True, help="temperature in C")
    lookup.add_argument("--corner", required=True)
    lookup.add_argument("--tables", default="build/tables", help="table folder")
    lookup.set_defaults(run=lookup_command)

    attribution = commands.add_parser(
        "attribution", help="split the I/Q imbalance's mismatch variance by device group")
    attribution.add_argument("--config", default="signoff/qmixer_sky130.toml",
                             help="signoff configuration of the mixer")
    attribution.add_argument("--netlist", choices=("both", "schematic", "extracted"),
                             default="both")
    attribution.add_argument("--samples", type=int, default=16)
    attribution.add_argument("--cores", type=int, default=4, help="cores in all (default 4)")
    attribution.add_argument("--out", default="build/attribution", help="folder of the runs")
    attribution.set_defaults(run=attribution_command)

    from .explore import DRAWN_AREA
    explore = commands.add_parser(
        "explore", help="size the core over a grid of gm/ID and L at constant core current")
    explore.add_argument("design")
    explore.add_argument("--kit", required=True)
    explore.add_argument("--gm-id", nargs="*", metavar="GM_ID",
                         help="transconductor gm/ID values in 1/V (default 8 11 14 17 20 22 24 26)")
    explore.add_argument("--lengths", nargs="*", metavar="L",
                         help="transconductor lengths in um, from the kit's tables "
                              "(default the tabulated lengths up to 1 um)")
    explore.add_argument("--jobs", type=int, help="points sized at once (default: the cores)")
    explore.add_argument("--drawn-um2", type=float, default=DRAWN_AREA,
                         help=f"area of the drawn block, marked on the plot (default {DRAWN_AREA:g})")
    explore.add_argument("-o", "--output", help="folder of the table and the plot "
                                                "(default build/KIT/NAME/explore)")
    explore.set_defaults(run=explore_command)

    from .generator_mc import DEFAULT_CORNERS, DEFAULT_SAMPLES, DEFAULT_SEED
    generator_mc = commands.add_parser(
        "generator-mc", help="Monte Carlo of the bias generator's mismatch at a few corners")
    generator_mc.add_argument("--sizes", help="sizes.json written by nickel-sizer size "
                                              "(default build/KIT/NAME/sizes.json)")
    generator_mc.add_argument("--kit", default="sky130", help="kit (default sky130)")
    generator_mc.add_argument("--design", default="designs/qmixer.toml",
                              help="design file, for its corners and generator targets")
    generator_mc.add_argument("--samples", type=int, default=DEFAULT_SAMPLES,
                              help=f"generator copies at each corner (default {DEFAULT_SAMPLES})")
    generator_mc.add_argument("--seed", type=int, default=DEFAULT_SEED,
                              help=f"ngspice random seed of the first deck (default {DEFAULT_SEED})")
    generator_mc.add_argument("--corners", nargs="+", default=list(DEFAULT_CORNERS),
                              metavar="CORNER", help="names of the design's corners "
                              f"(default {' '.join(DEFAULT_CORNERS)})")
    generator_mc.add_argument("--out", help="folder of the runs (default build/KIT/NAME/generator_mc)")
    generator_mc.add_argument("--report", help="table of the figures "
                                               "(default doc/generator_mc/NAME_KIT.csv)")
    generator_mc.add_argument("--jobs", type=int, help="ngspice runs at once (default: the cores)")
    generator_mc.set_defaults(run=generator_mc_command)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except SizerError as error:
        print(f"nickel-sizer: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------
# sizing_bench.py  Stepped operating points against the solver, one corner
# ----------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

from . import netlist, spice
from .design import load_design
from .errors import SizerError
from .kits import load_kit
from .operating import Bias, echo_lines, figures, trim_bits
from .stepped import Devices, running_state, terminals
from .targets import read_plan
from .sizes_file import read_sizes

# Devices of the I channel that the bench reads, with the role, the pair side
# and the terminals (drain, gate, source) as the solver sees them.
PROBES = (
    ("mti1", "transconductor", "a"),
    ("mti3", "transconductor", "b"),
    ("msia", "switch", "a"),
    ("msib", "switch", "b"),
    ("mlia", "lift", "a"),
    ("mlib", "lift", "b"),
)
# The lift device has no drain current to speak of, so its gate capacitance,
# overlaps included, is compared in place of its currents.
QUANTITIES = {"transconductor": ("id", "gm", "gds"), "switch": ("id", "gm", "gds"),
              "lift": ("cgg",)}
BENCH_STEPS = 8


def probe(kit, name, quantity):
    """ngspice expression of one table quantity of a block device: the sum of
    the kit's vectors for it, a leading minus negating one."""
    terms = []
    for vector in kit.spice.vectors[quantity]:
        sign, vector = ("-", vector[1:]) if vector.startswith("-") else ("+", vector)
        terms.append(f"{sign}@m.xdut.x{name}.m{kit.nmos}[{vector}]")
    return " ".join(terms).lstrip("+")


def bench_deck(kit, design, sizes, plan, corner, state, netlist_path, steps):
    """The sized block with its I switch gates, LO pins, source nodes and IF
    pins held at the solver's values, one operating point per step."""
    vdd = corner.vdd
    trims = " ".join(f"trim{bit}" for bit in range(netlist.TRIM_BITS))
    lines = [f"* {design.name} sizing bench at {corner.name}, written by nickel-sizer sizing-bench"]
    lines += spice.corner_header(kit, corner.process, corner.res)
    lines += [f".temp {corner.temp:g}", f".include {Path(netlist_path).resolve()}",
              f"vdd vdd 0 {vdd:g}"]
    for bit, level in enumerate(trim_bits(plan.trim_code)):
        lines.append(f"vt{bit} trim{bit} 0 {vdd * level:g}")
    first = steps[0]
    held = {
        "vga": ("xdut.gia", state.gates["a"]), "vgb": ("xdut.gib", state.gates["b"]),
        "vsa": ("xdut.sia", state.nodes["a"]), "vsb": ("xdut.sib", state.nodes["b"]),
    }
    for source, (node, values) in held.items():
        lines.append(f"{source} {node} 0 {values[first]:.6g}")
    lines += ["vrfp rf_p 0 0.05", "vrfn rf_n 0 0.05", f"vlip lo_ip 0 {vdd / 2:g}",
              f"vlin lo_in 0 {vdd / 2:g}", f"vlqp lo_qp 0 {vdd / 2:g}",
              f"vlqn lo_qn 0 {vdd / 2:g}", f"vip if_ip 0 {state.drain:.6g}",
              f"vin if_in 0 {state.drain:.6g}"]
    lines.append(f"xdut vdd 0 rf_p rf_n lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn {trims} "
                 f"{design.name}")
    lines.append(".control")
    for index in steps:
        for source, (_, values) in held.items():
            lines.append(f"alter {source} dc = {values[index]:.6g}")
        lines.append("op")
        prints = {f"s{index}_vb": "v(xdut.vb)"}
        for name, role, _ in PROBES:
            for quantity in QUANTITIES[role]:
                prints[f"s{index}_{name}_{quantity}"] = probe(kit, name, quantity)
        lines += echo_lines(prints)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def compare(kit, design, sizes, plan, corner, bias, netlist_path, folder, tables):
    """Rows of (step, device, quantity, table value, ngspice value)."""
    devices = Devices(kit, tables)
    state = running_state(devices, sizes, plan, corner, bias)
    count = len(state.phase)
    steps = [index * count // BENCH_STEPS for index in range(BENCH_STEPS)]
    output = spice.run(kit, folder, bench_deck(kit, design, sizes, plan, corner, state,
                                               netlist_path, steps))
    values = figures(output, folder)
    rows = []
    for index in steps:
        measured_vb = values.get(f"s{index}_vb")
        if measured_vb is None or abs(measured_vb - bias.vb) > 2e-3:
            raise SizerError(f"ngspice in {folder}: vb at step {index} is {measured_vb}, "
                             f"not the solver's {bias.vb:.4f} V")
        for name, role, side in PROBES:
            other = "b" if side == "a" else "a"
            point = terminals(role, corner, bias, max(state.nodes[side][index], 0.0),
                              switch_gate=state.gates[side][index],
                              lift_gate=state.gates[other][index], drain=state.drain)
            table = devices.evaluate(sizes[role], "n", corner, *point)
            for quantity in QUANTITIES[role]:
                key = f"s{index}_{name}_{quantity}"
                if key not in values:
                    raise SizerError(f"ngspice in {folder} printed no {name} {quantity} at step {index}")
                rows.append((index, name, quantity, float(table[quantity]), abs(values[key]),
                             math.degrees(state.phase[index])))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sizing_bench")
    parser.add_argument("sizes", help="sizes.json written by nickel-sizer size")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", default="views/sky130/qmixer.spice")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    try:
        document, sizes = read_sizes(args.sizes)
        kit = load_kit(document["kit"])
        design = load_design(document["design"])
        plan = read_plan(design, kit)
        corners = {corner.name: corner for corner in plan.corners}
        if args.corner not in corners:
            raise SizerError(f"no corner {args.corner}; the corners are {', '.join(corners)}")
        bias = Bias(**document["bias"][args.corner])
        folder = Path(args.out or Path(args.sizes).parent / f"sizing_bench_{args.corner}")
        rows = compare(kit, design, sizes, plan, corners[args.corner], bias, args.netlist,
                       folder, args.tables)
    except SizerError as error:
        print(f"sizing_bench: error: {error}", file=sys.stderr)
        return 2
    print(f"{'step':>4} {'LO deg':>6} {'device':<6} {'quantity':<8} {'table':>12} {'ngspice':>12} {'ratio':>7}")
    for index, name, quantity, table, measured, degrees in rows:
        ratio = table / measured if measured else math.inf
        print(f"{index:>4} {degrees:>6.0f} {name:<6} {quantity:<8} {table:>12.4e} {measured:>12.4e} {ratio:>7.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

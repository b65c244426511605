# ----------------------------------------------------------------------
# netlist.py  Sized SPICE netlist of the quadrature mixer
# ----------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from . import files
from .design import ROLES
from .sizes_file import read_sizes

CHANNELS = (("i", "lo_ip", "lo_in"), ("q", "lo_qp", "lo_qn"))
TRIM_BITS = 4


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    kind: str
    nets: tuple
    w: float
    l: float
    m: int


def devices(sizes):
    """Every device of the block, in netlist order."""
    out = []

    def add(name, role, nets, m=None):
        size = sizes[role]
        out.append(Device(name, role, ROLES[role], tuple(nets), size.w, size.l,
                          size.m if m is None else m))

    # ---- Switching quads ---------------------------------------------------
    for channel, lo_p, lo_n in CHANNELS:
        if_p, if_n = f"if_{channel}p", f"if_{channel}n"
        src_a, src_b = f"s{channel}a", f"s{channel}b"
        add(f"mt{channel}1", "transconductor", (if_p, "gp", src_a, "vss"))
        add(f"mt{channel}2", "transconductor", (if_n, "gn", src_a, "vss"))
        add(f"mt{channel}3", "transconductor", (if_n, "gp", src_b, "vss"))
        add(f"mt{channel}4", "transconductor", (if_p, "gn", src_b, "vss"))
        add(f"ms{channel}a", "switch", (src_a, f"g{channel}a", "vss", "vss"))
        add(f"ms{channel}b", "switch", (src_b, f"g{channel}b", "vss", "vss"))
        add(f"ml{channel}a", "lift", (src_a, f"g{channel}b", src_a, "vss"))
        add(f"ml{channel}b", "lift", (src_b, f"g{channel}a", src_b, "vss"))
        add(f"rl{channel}p", "load", ("vdd", if_p, "vss"))
        add(f"rl{channel}n", "load", ("vdd", if_n, "vss"))
        add(f"mk{channel}a", "lo_coupling", (lo_p, f"g{channel}a", lo_p, lo_p))
        add(f"mk{channel}b", "lo_coupling", (lo_n, f"g{channel}b", lo_n, lo_n))
        add(f"rk{channel}a", "lo_bias_res", ("vsw", f"g{channel}a", "vss"))
        add(f"rk{channel}b", "lo_bias_res", ("vsw", f"g{channel}b", "vss"))

    # ---- RF coupling and gate bias ---------------------------------------------
    add("mcp", "coupling", ("rf_p", "gp", "rf_p", "rf_p"))
    add("mcn", "coupling", ("rf_n", "gn", "rf_n", "rf_n"))
    add("rbp", "bias_res", ("vb", "gp", "vss"))
    add("rbn", "bias_res", ("vb", "gn", "vss"))

    # ---- Replica -------------------------------------------------------------
    add("mr", "tail", ("vb", "vb", "sr", "vss"))
    add("mrs", "replica_switch", ("sr", "vdd", "vss", "vss"))
    add("mcb", "bias_cap", ("vss", "vb", "vss", "vss"))

    # ---- Switch gate bias ------------------------------------------------------
    add("mwb", "switch_bias", ("vsw", "vsw", "vss", "vss"))
    add("mwp", "switch_bias_mirror", ("vsw", "pb", "vdd", "pb"))

    # ---- Reference generator -------------------------------------------------------
    add("mn1", "ref_n1", ("nb", "nb", "vss", "vss"))
    add("mn2", "ref_n2", ("pb", "nb", "nr", "vss"))
    add("rr", "ref_res", ("nr", "vss", "vss"))
    add("mp1", "ref_p_out", ("nb", "pb", "vdd", "pb"))
    add("mp2", "ref_p", ("pb", "pb", "vdd", "pb"))

    # ---- Start-up ----------------------------------------------------------
    add("msu1", "startup_pull", ("su", "nb", "vdd", "vdd"))
    add("msu2", "startup_kick", ("pb", "su", "vss", "vss"))
    add("msu3", "startup_sense", ("su", "nb", "vss", "vss"))

    # ---- Trim --------------------------------------------------------------
    add("mpf", "trim_fixed", ("vb", "pb", "vdd", "pb"))
    for bit in range(TRIM_BITS):
        weight = 1 << bit
        unit = sizes["trim_unit"].m
        switch = sizes["trim_switch"].m
        add(f"mpt{bit}", "trim_unit", ("vb", "pb", f"ts{bit}", "pb"), m=unit * weight)
        add(f"mps{bit}", "trim_switch", (f"ts{bit}", f"tb{bit}", "vdd", "vdd"), m=switch * weight)
        add(f"mni{bit}", "inverter_n", (f"tb{bit}", f"trim{bit}", "vss", "vss"))
        add(f"mpi{bit}", "inverter_p", (f"tb{bit}", f"trim{bit}", "vdd", "vdd"))
    return out


def diffusion(device, kit):
    """Drain and source area and perimeter of one finger, as the layout draws them.

    Fingers share their inner diffusions, so m fingers have m + 1 strips of the
    kit's contacted width between them."""
    strip = kit.spice.diffusion_um
    if not strip:
        return ""
    depth = strip * (device.m + 1) / (2 * device.m)
    area = device.w * depth
    perimeter = 2 * (device.w + depth)
    return f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def device_line(device, kit):
    name = device.name.upper()
    mult = f" mult={device.m}" if kit.mult_follows_m else ""
    if device.kind == "res":
        return (f"X{name} {' '.join(device.nets)} {kit.resistor} "
                f"w={device.w:g} l={device.l:g} m={device.m}{mult}")
    model = kit.nmos if device.kind == "nmos" else kit.pmos
    return (f"X{name} {' '.join(device.nets)} {model} "
            f"w={device.w:g} l={device.l:g} m={device.m}{mult}{diffusion(device, kit)}")


def render_sizes(name, ports, design_path, kit, sizes):
    lines = [
        f"* {name}.spice  written by nickel-sizer size from {Path(design_path).as_posix()}, kit {kit.name}",
        f".subckt {name} {' '.join(ports)}",
    ]
    for device in devices(sizes):
        lines.append(device_line(device, kit))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write(sizes_path, kit, path):
    """Netlist from the sizes file that nickel-sizer size wrote."""
    document, sizes = read_sizes(sizes_path, kit)
    return files.write_text(path, render_sizes(document["name"], document["ports"],
                                               document["design"], kit, sizes))

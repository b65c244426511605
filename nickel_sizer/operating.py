# ----------------------------------------------------------------------
# operating.py  ngspice operating points of the sized block
# ----------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import netlist, spice
from .errors import SizerError
from .table import thermal_voltage


# Roles of the bias generator, the replica and the switch-gate bias
BIAS_ROLES = ("ref_n1", "ref_n2", "ref_res", "ref_p", "ref_p_out", "startup_pull", "startup_kick",
              "startup_sense", "trim_fixed", "trim_unit", "trim_switch", "inverter_n",
              "inverter_p", "tail", "replica_switch", "bias_cap", "switch_bias",
              "switch_bias_mirror")


def resistor_deck(kit, corner, parts):
    """Each resistor of parts with 1 V across it, at one corner."""
    lines = [f"* resistors of the kit at {corner.name}"] + spice.corner_header(kit, corner.process, corner.res)
    lines.append(f".temp {corner.temp:g}")
    for index, (width, length, count) in enumerate(parts):
        mult = f" mult={count}" if kit.mult_follows_m else ""
        lines.append(f"v{index} r{index} 0 1")
        lines.append(f"x{index} r{index} 0 0 {kit.resistor} w={width:g} l={length:g} m={count}{mult}")
    lines += [".control", "op"]
    lines += echo_lines({f"r{index}": f"-1/i(v{index})" for index in range(len(parts))})
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def echo_lines(expressions):
    """Control lines that print each expression as 'name = value'."""
    lines = []
    for name, expression in expressions.items():
        lines += [f"let {name}_out = {expression}", f'echo "{name} = $&{name}_out"']
    return lines


FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

def figures(output, folder):
    found = {}
    for name, value in FIGURE_LINE.findall(output):
        try:
            found[name] = float(value)
        except ValueError:
            raise SizerError(f"ngspice in {folder} printed {name} = {value}, not a number") from None
    return found


def reference_ratio(sizes, code):
    """Trim mirror's output over the reference branch, and the pair's area ratio K."""
    mirror = (sizes["trim_fixed"].m + code * sizes["trim_unit"].m) / sizes["ref_p"].m
    area = sizes["ref_n2"].m / sizes["ref_n1"].m
    return mirror, area


def trim_bits(code):
    return [(code >> bit) & 1 for bit in range(netlist.TRIM_BITS)]


def corner_deck(kit, design, sizes, plan, corner, netlist_path):
    """Bias, LO coupling and source-node capacitance of the sized block at one corner."""
    vdd = corner.vdd
    bias_devices = [device for device in netlist.devices(sizes) if device.role in BIAS_ROLES]
    trims = " ".join(f"trim{bit}" for bit in range(netlist.TRIM_BITS))
    lines = [f"* {design.name} operating points at {corner.name}, written by nickel-sizer size"]
    lines += spice.corner_header(kit, corner.process, corner.res)
    lines += [f".temp {corner.temp:g}", f".include {Path(netlist_path).resolve()}", "",
              f".subckt {design.name}_bias vdd vss {trims}"]
    lines += [netlist.device_line(device, kit) for device in bias_devices]
    lines += [f".ends {design.name}_bias", ""]
    lines += [f"vdd vdd 0 {vdd:g}", f"vddb vddb 0 {vdd:g}"]
    for bit, level in enumerate(trim_bits(plan.trim_code)):
        lines.append(f"vt{bit} trim{bit} 0 {vdd * level:g}")
    common = plan.targets.rf_common_v
    lines += [f"vrfp rf_p 0 dc {common:g} ac 0.5", f"vrfn rf_n 0 dc {common:g} ac 0.5 180"]
    phases = {"lo_ip": 0, "lo_in": 180, "lo_qp": -90, "lo_qn": 90}
    for pin, phase in phases.items():
        lines.append(f"v{pin} {pin} 0 dc {vdd / 2:g} ac 1 {phase}")
    pins = "rf_p rf_n lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn " + trims
    lines.append(f"xdut vdd 0 {pins} {design.name}")
    lines.append(f"xbias vddb 0 {trims} {design.name}_bias")
    for name, role in (("rl", "load"), ("rr", "ref_res"), ("rk", "lo_bias_res"), ("rb", "bias_res")):
        size = sizes[role]
        mult = f" mult={size.m}" if kit.mult_follows_m else ""
        lines += [f"v{name} n{name} 0 1",
                  f"x{name} n{name} 0 0 {kit.resistor} w={size.w:g} l={size.l:g} m={size.m}{mult}"]
    prints = {"vb": "v(xdut.vb)", "vsw": "v(xdut.vsw)", "sr": "v(xdut.sr)",
              "nr": "v(xbias.nr)", "bias_current": "-i(vddb)", "block_current": "-i(vdd)",
              "rl": "-1/i(vrl)", "rr": "-1/i(vrr)", "rk": "-1/i(vrk)", "rb": "-1/i(vrb)",
              "supply": "v(vdd)"}
    prints["lo_cap"] = gate_capacitance(kit, "xdut.xmkia")
    prints["rf_cap"] = gate_capacitance(kit, "xdut.xmcp")
    lines += [".control", "op"] + echo_lines(prints)
    lines += [f"ac lin 1 {plan.targets.f_lo:.9g} {plan.targets.f_lo:.9g}"]
    lines += echo_lines({"gate_ratio": "mag(v(xdut.gia))",
                         "rf_ratio": "mag(v(xdut.gp) - v(xdut.gn))"})
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_capacitance(kit, name):
    """Expression of a PMOS capacitor's whole gate capacitance at its operating point."""
    terms = []
    for vector in kit.spice.vectors["cgg"]:
        sign = "-" if vector.startswith("-") else "+"
        terms.append(f"{sign} {spice.probe(kit, name, 'pmos', vector.lstrip('-'))}")
    return " ".join(terms).lstrip("+ ")


@dataclass
class Bias:
    vb: float
    vsw: float
    sr: float
    nr: float
    bias_current: float
    block_current: float
    rl: float
    rr: float
    rk: float
    rb: float
    gate_ratio: float
    rf_ratio: float
    lo_cap: float
    rf_cap: float


def corner_bias(kit, design, sizes, plan, corner, netlist_path, folder):
    output = spice.run(kit, folder, corner_deck(kit, design, sizes, plan, corner, netlist_path))
    values = figures(output, folder)
    names = [name for name in Bias.__dataclass_fields__]
    missing = [name for name in names if name not in values]
    if missing:
        raise SizerError(f"ngspice in {folder} printed no {', '.join(missing)}")
    if abs(values.get("supply", math.nan) - corner.vdd) > 1e-6:
        raise SizerError(f"ngspice in {folder} ran at {values.get('supply')} V, not {corner.vdd:g} V")
    bias = Bias(**{name: values[name] for name in names})
    check_generator(corner, bias, reference_ratio(sizes, plan.trim_code)[1], folder)
    return bias


GENERATOR_GUARD = (0.5, 2.0)

def reference_regime(corner, bias, area):
    """Voltage across the reference resistor over UT ln K."""
    return bias.nr / (float(thermal_voltage(corner.temp)) * math.log(area))


def check_generator(corner, bias, area, folder):
    """A generator found outside its normal state gives no prediction at all."""
    ratio = reference_regime(corner, bias, area)
    if not GENERATOR_GUARD[0] <= ratio <= GENERATOR_GUARD[1]:
        raise SizerError(f"reference band at {corner.name}: the generator's operating point "
                         f"in {folder} puts "
                         f"{ratio:.3g} of UT ln K across the reference resistor, outside "
                         f"{GENERATOR_GUARD[0]} to {GENERATOR_GUARD[1]}, so it is not in "
                         f"its normal state")

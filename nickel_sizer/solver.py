# ----------------------------------------------------------------------
# solver.py  Weak-inversion sizing and running-current prediction
# ----------------------------------------------------------------------
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy

from . import files, matching, netlist, spice, tomlfile
from .design import ROLES, SOLVED, load_design
from .errors import SizerError
from .kits import load_kit
from .sweep import TABLE_ROOT
from .table import Table, thermal_voltage

SOURCE_NODE_MAX_V = 0.3
BISECTIONS = 48
LEG_PASSES = 12
REFERENCE_BAND = 0.10

# Roles of the bias generator, the replica and the switch-gate bias
BIAS_ROLES = ("ref_n1", "ref_n2", "ref_res", "ref_p", "ref_p_out", "startup_pull", "startup_kick",
              "startup_sense", "trim_fixed", "trim_unit", "trim_switch", "inverter_n",
              "inverter_p", "tail", "replica_switch", "bias_cap", "switch_bias",
              "switch_bias_mirror")


# ---- Design targets ---------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str


@dataclass(frozen=True)
class Targets:
    gm_id: float
    device_current: float
    if_load_ohm: float
    if_cap: float
    gate_margin: float
    vds_floor_ut: float
    f_lo: float
    f_if: float
    lo_steps: int
    lift_ut: float
    iq_imbalance_db: float
    matching_temp_c: float


@dataclass(frozen=True)
class Stack:
    load_v: float
    transconductor_v: float
    switch_v: float
    tail_v: float


@dataclass(frozen=True)
class Plan:
    targets: Targets
    stack: Stack
    corners: tuple
    vdd: float
    trim_code: int
    core_current_max: float
    gain_min: float


def read_plan(design, kit):
    """Targets, stack shares, corners and the core-current limit of a design file."""
    path, text, data = design.path, design.text, design.data

    def fail(table, key, reason):
        line = tomlfile.key_line(text, key, table=table)
        raise SizerError(f"{path}: line {line}: {table}.{key} {reason}")

    def number(table, key, low=None, whole=False):
        section = data.get(table)
        if not isinstance(section, dict):
            raise SizerError(f"{path}: line ?: no [{table}] table")
        value = section.get(key)
        if value is None:
            fail(table, key, "is missing")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(table, key, "must be a number")
        if whole and value != int(value):
            fail(table, key, "must be a whole number")
        if low is not None and value < low:
            fail(table, key, f"must be at least {low:g}")
        return int(value) if whole else float(value)

    targets = Targets(
        gm_id=number("targets", "gm_id", 1.0),
        device_current=number("targets", "device_current_ua", 1e-6) * 1e-6,
        if_load_ohm=number("targets", "if_load_ohm", 1.0),
        if_cap=number("targets", "if_cap_pf", 0.0) * 1e-12,
        gate_margin=number("targets", "gate_margin_v", 0.0),
        vds_floor_ut=number("targets", "vds_floor_ut", 0.0),
        f_lo=number("targets", "lo_mhz", 1e-3) * 1e6,
        f_if=number("targets", "if_mhz", 1e-6) * 1e6,
        lo_steps=number("targets", "lo_steps", 8, whole=True),
        lift_ut=number("targets", "lift_ut", 0.0),
        iq_imbalance_db=number("targets", "iq_imbalance_db", 1e-3),
        matching_temp_c=number("targets", "matching_temp_c"),
    )
    if targets.lo_steps % 4:
        fail("targets", "lo_steps", "must be a multiple of 4, so that both pairs and both "
             "channels fall on steps")
    stack = Stack(*(number("stack", key, 0.0) for key in
                    ("load_v", "transconductor_v", "switch_v", "tail_v")))

    corners = []
    entries = data.get("range", {}).get("corner")
    if not isinstance(entries, list) or not entries:
        raise SizerError(f"{path}: line ?: no [[range.corner]] entries")
    for entry in entries:
        keys = ("name", "process", "vdd_v", "temp_c", "res")
        if not isinstance(entry, dict) or any(key not in entry for key in keys):
            raise SizerError(f"{path}: line {tomlfile.key_line(text, 'range.corner')}: "
                             f"each [[range.corner]] needs {', '.join(keys)}")
        numbers = [entry[key] for key in ("vdd_v", "temp_c")]
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in numbers):
            raise SizerError(f"{path}: corner {entry['name']}: vdd_v and temp_c must be numbers")
        if entry["process"] not in kit.corners:
            raise SizerError(f"{path}: corner {entry['name']}: process '{entry['process']}' "
                             f"is not a corner of {kit.name} ({', '.join(kit.corners)})")
        corners.append(Corner(str(entry["name"]), entry["process"], float(entry["vdd_v"]),
                              float(entry["temp_c"]), str(entry["res"])))
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise SizerError(f"{path}: corner names repeat: {', '.join(names)}")
    if not any(abs(corner.temp - targets.matching_temp_c) < 1e-9 for corner in corners):
        fail("targets", "matching_temp_c", "names no temperature of the [[range.corner]] entries")

    limits_path = Path(str(data.get("range", {}).get("limits", "")).format(kit=kit.name))
    limits, _ = tomlfile.load(limits_path)

    def bound(name, key):
        rows = [row for row in limits.get("spec", []) if row.get("name") == name]
        if len(rows) != 1 or key not in rows[0]:
            raise SizerError(f"{limits_path}: no {name} row with a {key}")
        return float(rows[0][key])

    return Plan(targets, stack, tuple(corners), number("range", "vdd_v", 0.1),
                number("range", "trim_code", 0, whole=True),
                bound("core_current", "max") * 1e-6, bound("conversion_gain", "min"))


# ---- Device currents from the tables ------------------------------------------
class Devices:
    """Table currents of sized devices, per corner, with two guarded edges.

    Below the grid's first VDS the current follows 1 - exp(-VDS/UT) from
    that point, and below its first VGS it falls by gm/ID from there."""

    def __init__(self, kit, root):
        self.kit = kit
        self.tables = {"n": Table(kit, "nmos", root), "p": Table(kit, "pmos", root)}

    def evaluate(self, size, polarity, corner, vgs, vds, vsb):
        table = self.tables[polarity]
        data = table.corner(corner.process)
        vgs, vds, vsb = numpy.broadcast_arrays(*(numpy.asarray(value, dtype=float)
                                                 for value in (vgs, vds, vsb)))
        low_gate, low_drain = data.vgs[0], data.vds[0]
        gate = numpy.maximum(vgs, low_gate)
        drain = numpy.maximum(vds, low_drain)
        values = table.lookup(gate, drain, vsb, size.l, corner.temp, corner.process)
        ut = thermal_voltage(corner.temp)
        scale = size.m * size.w / data.finger_w_um
        shrink = (-numpy.expm1(-numpy.maximum(vds, 0.0) / ut)) / (-numpy.expm1(-drain / ut))
        shrink = shrink * numpy.exp(numpy.minimum(vgs - gate, 0.0) * values["gm_id"])
        return {"id": values["id"] * scale * shrink, "gm": values["gm"] * scale * shrink,
                "gm_id": values["gm_id"], "cdd": values["cdd"] * scale,
                "cgg": values["cgg"] * scale, "cgd": values["cgd"] * scale,
                "cgs": values["cgs"] * scale, "gds": values["gds"] * scale * shrink}

    def current(self, size, corner, vgs, vds, vsb):
        return self.evaluate(size, "n", corner, vgs, vds, vsb)["id"]


# ---- Sizing at the typical corner -----------------------------------------------
def gate_for_gm_id(devices, size, corner, target, vds, vsb):
    """VGS at which one finger of size reaches gm/ID = target."""
    data = devices.tables["n"].corner(corner.process)
    vgs = data.vgs
    values = devices.tables["n"].lookup(vgs, vds, vsb, size.l, corner.temp, corner.process)
    ratio = values["gm_id"]
    inside = numpy.nonzero((ratio[:-1] - target) * (ratio[1:] - target) <= 0)[0]
    if len(inside) == 0:
        raise SizerError(f"transconductor: gm/ID = {target:g} /V lies outside the tables at "
                         f"L = {size.l:g} um, {corner.name} ({ratio.min():.1f} to {ratio.max():.1f} /V)")
    first = inside[-1]
    share = (target - ratio[first]) / (ratio[first + 1] - ratio[first])
    return float(vgs[first] + share * (vgs[first + 1] - vgs[first]))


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


def resistor_length(kit, corner, width, count, ohms, folder):
    """Length of count parallel segments of width that gives ohms at corner."""
    probes = ((width, 10.0, 1), (width, 30.0, 1))
    output = spice.run(kit, folder, resistor_deck(kit, corner, probes))
    values = figures(output, folder)
    short, long = values.get("r0"), values.get("r1")
    if short is None or long is None or not long > short > 0:
        raise SizerError(f"ngspice in {folder} gave no resistances of {kit.resistor}")
    per_um = (long - short) / 20.0
    length = (ohms * count - (short - 10.0 * per_um)) / per_um
    if length < 2 * width:
        raise SizerError(f"{kit.resistor}: {ohms:.0f} ohm needs {length:.2f} um at w = {width:g} um "
                         f"and {count} segments, shorter than two squares")
    return round(length, 2)


def reference_ratio(sizes, code):
    """Trim mirror's output over the reference branch, and the pair's area ratio K."""
    mirror = (sizes["trim_fixed"].m + code * sizes["trim_unit"].m) / sizes["ref_p"].m
    area = sizes["ref_n2"].m / sizes["ref_n1"].m
    return mirror, area


@dataclass
class Sizing:
    sizes: dict
    gate_tt: float
    density: float
    reference_current: float
    notes: list = field(default_factory=list)


def transconductor_fingers(devices, plan, unit):
    """Gate bias, current a finger and fingers of the transconductor at the
    typical corner, where it meets the gm/ID and current targets at unit's length."""
    typical = plan.corners[0]
    targets, stack = plan.targets, plan.stack
    vds = typical.vdd - stack.load_v - stack.switch_v - stack.tail_v
    gate = gate_for_gm_id(devices, unit, typical, targets.gm_id, vds, stack.tail_v)
    density = float(devices.current(unit, typical, gate, vds, stack.tail_v))
    return gate, density, max(1, int(round(targets.device_current / density)))


def size_devices(design, kit, plan, devices, folder, length=None, least=1):
    """Transconductor fingers and the two resistor lengths, at the typical corner,
    with the transconductor at length (the kit's shortest without it) and at
    least least fingers."""
    typical = plan.corners[0]
    if typical.name != "tt":
        raise SizerError(f"{design.path}: the first [[range.corner]] must be tt, not {typical.name}")
    targets = plan.targets
    draft = design.sizes(kit)
    unit = replace(draft["transconductor"], m=1, l=length or draft["transconductor"].l)
    gate, density, fingers = transconductor_fingers(devices, plan, unit)
    fingers = max(fingers, least)

    mirror, area = reference_ratio(draft, plan.trim_code)
    per_finger = targets.device_current / fingers
    reference = per_finger * draft["tail"].m / mirror
    ut = float(thermal_voltage(typical.temp))
    reference_ohm = ut * math.log(area) / reference

    ref_length = resistor_length(kit, typical, draft["ref_res"].w, draft["ref_res"].m,
                                 reference_ohm, Path(folder) / "ref_res")
    load_length = resistor_length(kit, typical, draft["load"].w, draft["load"].m,
                                  targets.if_load_ohm, Path(folder) / "load")
    lift = LIFT_START * draft["switch"].m
    sizes = design.sizes(kit, {"transconductor": {"m": fingers, "l": unit.l},
                               "lift": lift, "load": load_length, "ref_res": ref_length})
    notes = [f"gm/ID {targets.gm_id:g} /V at tt and L {unit.l:g} um needs VGS {gate:.3f} V "
             f"and gives {density * 1e6:.3f} uA a finger, so {targets.device_current * 1e6:g} uA "
             f"takes {int(round(targets.device_current / density))} finger(s); "
             f"{fingers} are drawn",
             f"reference {reference * 1e6:.3f} uA = UT ln {area:g} / {reference_ohm / 1e3:.1f} kohm "
             f"at tt, mirrored by {mirror:g} into the tail"]
    return Sizing(sizes, gate, density, reference, notes)


# ---- Operating points of the sized block ------------------------------------------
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
    lines += ["vrfp rf_p 0 dc 0.05 ac 0.5", "vrfn rf_n 0 dc 0.05 ac 0.5 180"]
    phases = {"lo_ip": 0, "lo_in": 180, "lo_qp": -90, "lo_qn": 90}
    for pin, phase in phases.items():
        lines.append(f"v{pin} {pin} 0 dc {vdd / 2:g} ac 1 {phase}")
    pins = "rf_p rf_n lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn " + trims
    lines.append(f"xdut vdd 0 {pins} {design.name}")
    lines.append(f"xbias vddb 0 {trims} {design.name}_bias")
    for name, role in (("rl", "load"), ("rr", "ref_res")):
        size = sizes[role]
        mult = f" mult={size.m}" if kit.mult_follows_m else ""
        lines += [f"v{name} n{name} 0 1",
                  f"x{name} n{name} 0 0 {kit.resistor} w={size.w:g} l={size.l:g} m={size.m}{mult}"]
    prints = {"vb": "v(xdut.vb)", "vsw": "v(xdut.vsw)", "sr": "v(xdut.sr)",
              "nr": "v(xbias.nr)", "bias_current": "-i(vddb)", "block_current": "-i(vdd)",
              "rl": "-1/i(vrl)", "rr": "-1/i(vrr)", "supply": "v(vdd)"}
    lines += [".control", "op"] + echo_lines(prints)
    lines += [f"ac lin 1 {plan.targets.f_lo:.9g} {plan.targets.f_lo:.9g}"]
    lines += echo_lines({"gate_ratio": "mag(v(xdut.gia))",
                         "rf_ratio": "mag(v(xdut.gp) - v(xdut.gn))"})
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    gate_ratio: float
    rf_ratio: float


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
        raise SizerError(f"{corner.name}: the generator's operating point in {folder} puts "
                         f"{ratio:.3g} of UT ln K across the reference resistor, outside "
                         f"{GENERATOR_GUARD[0]} to {GENERATOR_GUARD[1]}, so it is not in "
                         f"its normal state")


# ---- Running current, stepped through one LO cycle ----------------------------------
@dataclass
class Prediction:
    corner: str
    core_current: float
    bias_current: float
    channel_current: float
    transconductor_current: float
    on_current: float
    source_on: float
    lift: float
    leg_current: float
    load_drop: float
    gain_db: float
    if_pole: float
    on_drop: float
    switch_drop: float
    gate_needed: float
    reference_voltage: float
    reference_ratio: float
    replica_current: float
    device_current: float
    imbalance: float = math.nan


# The node dips a few mV below ground where the lift device hands its charge
# back, so the grid starts below zero. There the switch conducts the other
# way, and the devices' VSB is taken as zero, the start of the tables' axis.
NODE_GRID = numpy.linspace(-0.05, SOURCE_NODE_MAX_V, 176)


def terminals(role, corner, bias, node, switch_gate=0.0, lift_gate=0.0, drain=0.0):
    """VGS, VDS and VSB of a source node's device with the node at node (at or
    above ground)."""
    if role == "transconductor":
        return bias.vb - node, drain - node, node
    if role == "switch":
        return switch_gate + 0 * node, node, 0 * node
    if role == "lift":
        return lift_gate - node, LIFT_VDS + 0 * node, node
    raise SizerError(f"no terminals for role {role}")


# The lift device has its drain and source on one net. The tables start at
# 2 mV of VDS, which stands for zero.
LIFT_VDS = 0.002


def top_gate(devices, corner, vgs):
    """VGS held inside the tables' grid; beyond it the device is fully on."""
    return numpy.minimum(vgs, devices.tables["n"].corner(corner.process).vgs[-1])


def junction(devices, size, corner, node):
    """A diffusion's junction and overlap capacitance to the device's bulk and
    gate with the device off: cdd less cgd at VGS = 0, reverse-biased by node."""
    off = devices.evaluate(size, "n", corner, 0 * node, node + LIFT_VDS, 0 * node)
    return off["cdd"] - off["cgd"]


def node_tables(devices, sizes, corner, bias, switch_gate, lift_gate, shift=None):
    """Switch and lift device at one source node, at each step (rows) and at
    each node voltage of NODE_GRID (columns).

    own is their part of the node's capacitance, switch and lift the
    couplings to the switch's gate and to the lift device's gate (the
    opposite switch gate). shift raises a role's threshold by so many volts,
    which the tables see as a gate that much lower."""
    shift = shift or {}
    switch_gate = switch_gate - shift.get("switch", 0.0)
    lift_gate = lift_gate - shift.get("lift", 0.0)
    node = NODE_GRID[None, :]
    above = node >= 0
    level = numpy.maximum(node, 0.0)
    gate = switch_gate[:, None]
    forward = devices.evaluate(sizes["switch"], "n", corner, top_gate(devices, corner, gate + 0 * node),
                               level, 0 * node)
    reverse = devices.evaluate(sizes["switch"], "n", corner, top_gate(devices, corner, gate - node),
                               numpy.maximum(-node, 0.0), 0 * node)
    lift = devices.evaluate(sizes["lift"], "n", corner,
                            top_gate(devices, corner, lift_gate[:, None] - node),
                            LIFT_VDS + 0 * node, level)

    # Both of the lift device's diffusions move with the node, so its own
    # part is its gate-to-channel capacitance and two junctions.
    coupling = lift["cgs"] + lift["cgd"]
    return {"sink": numpy.where(above, forward["id"], -reverse["id"]),
            "switch_own": numpy.where(above, forward["cdd"], reverse["cdd"]),
            "switch": numpy.where(above, forward["cgd"], reverse["cgs"]),
            "lift_own": coupling + 2 * junction(devices, sizes["lift"], corner, level),
            "lift": coupling}


def lift_scaled(fixed, factor):
    """Node tables with the lift device's fingers multiplied by factor; its
    capacitances scale with its fingers."""
    return dict(fixed, lift_own=fixed["lift_own"] * factor, lift=fixed["lift"] * factor)


def pair_tables(devices, sizes, corner, bias, drain, shift=None):
    """The pair's two transconductors with their drains at drain, on NODE_GRID."""
    node = NODE_GRID
    level = numpy.maximum(node, 0.0)
    size = sizes["transconductor"]
    gate = bias.vb - (shift or {}).get("transconductor", 0.0)
    device = devices.evaluate(size, "n", corner, gate - node, drain - node, level)
    own = 2 * (device["cgs"] + junction(devices, size, corner, level))
    return {"pair": 2 * device["id"], "pair_gm": device["gm"], "device": device["id"],
            "pair_own": own}


def step_nodes(tables, gates, lift_gates, step, cycles):
    """Source-node voltage at each step of the last of cycles LO cycles.

    The node's charge is carried from step to step by backward Euler: its own
    capacitance times its change equals the switch's gate-drain capacitance
    times the switch gate's step, plus the lift device's gate-to-channel
    capacitance times the opposite gate's step, plus the pair's current less
    the switch's over the step. The first step must be the lift gate's lowest
    point, where the node starts at ground."""
    steps = len(gates)
    nodes = numpy.zeros(steps)
    node = 0.0
    for cycle in range(cycles):
        for index in range(steps):
            before = index - 1 if index else steps - 1
            own = tables["switch_own"][index] + tables["lift_own"][index] + tables["pair_own"]
            balance = (own * (NODE_GRID - node)
                       - tables["switch"][index] * (gates[index] - gates[before])
                       - tables["lift"][index] * (lift_gates[index] - lift_gates[before])
                       - step * (tables["pair"] - tables["sink"][index]))
            if balance[-1] < 0:
                raise SizerError(f"a source node rises above {SOURCE_NODE_MAX_V} V, "
                                 f"the top of the tables' VSB axis")
            if balance[0] > 0:
                raise SizerError(f"a source node falls below {NODE_GRID[0] * 1e3:.0f} mV, "
                                 f"where the tables no longer hold the switch")
            upper = max(1, int(numpy.argmax(balance >= 0)))
            fraction = -balance[upper - 1] / (balance[upper] - balance[upper - 1])
            node = NODE_GRID[upper - 1] + fraction * (NODE_GRID[upper] - NODE_GRID[upper - 1])
            if cycle == cycles - 1:
                nodes[index] = node
    return nodes


def at_nodes(table, nodes):
    """Values of a node table (one row, or one row a step) at each step's node voltage."""
    if numpy.ndim(table) == 1:
        return numpy.interp(nodes, NODE_GRID, table)
    return numpy.array([numpy.interp(node, NODE_GRID, row) for node, row in zip(nodes, table)])


LO_CYCLES = 6


@dataclass
class RunningState:
    phase: numpy.ndarray
    gates: dict
    nodes: dict
    drain: float
    leg: float
    tables: dict
    pair: dict
    device: numpy.ndarray


def lo_steps(plan, corner, bias):
    """LO phase of each step and the two switch gates; side a's switch gate
    is at its top in the first step, so its lift gate is at its lowest."""
    steps = plan.targets.lo_steps
    phase = 2 * math.pi * numpy.arange(steps) / steps + math.pi / 2
    swing = numpy.sin(phase)
    amplitude = bias.gate_ratio * corner.vdd / 2
    return phase, {"a": bias.vsw + amplitude * swing, "b": bias.vsw - amplitude * swing}


def side_a(devices, sizes, plan, corner, bias, drain, fixed=None, shift=None):
    """Tables and node of side a's source node at one drain level; fixed holds
    the switch and lift tables of an earlier call, which the drain does not move."""
    phase, gates = lo_steps(plan, corner, bias)
    step = 1 / (plan.targets.f_lo * len(phase))
    if fixed is None:
        fixed = node_tables(devices, sizes, corner, bias, gates["a"], gates["b"], shift)
    tables = {**fixed, **pair_tables(devices, sizes, corner, bias, drain, shift)}
    nodes = step_nodes(tables, gates["a"], gates["b"], step, LO_CYCLES)
    return tables, nodes


def running_state(devices, sizes, plan, corner, bias, shift=None):
    """Switch gates and source nodes of one channel over one LO cycle, with
    the leg current that the loads carry. Side b is side a half a cycle on.
    shift raises the thresholds of a role's devices in the channel."""
    phase, gates = lo_steps(plan, corner, bias)
    half = len(phase) // 2
    fixed = node_tables(devices, sizes, corner, bias, gates["a"], gates["b"], shift)

    def run(leg):
        drain = corner.vdd - bias.rl * leg
        tables, nodes = side_a(devices, sizes, plan, corner, bias, drain, fixed, shift)
        device = at_nodes(tables["device"], nodes)
        return 2 * float(numpy.mean(device)), drain, tables, nodes, device

    # Each leg carries one device of each pair, and its mean current sets its
    # drop, which lowers the current again, so the leg current is bisected
    # between none and the current with no drop.
    low, high = 0.0, run(0.0)[0]
    for _ in range(LEG_PASSES):
        middle = 0.5 * (low + high)
        if run(middle)[0] > middle:
            low = middle
        else:
            high = middle
    leg = 0.5 * (low + high)
    leg, drain, tables, node_a, device = run(leg)
    nodes = {"a": node_a, "b": numpy.roll(node_a, -half)}
    pair_a = at_nodes(tables["pair"], node_a)
    pair = {"a": pair_a, "b": numpy.roll(pair_a, -half)}
    return RunningState(phase, gates, nodes, drain, leg, tables, pair, device)


def fundamental(state):
    """Fundamental of gm_a - gm_b at the LO, which sets the IF over the RF at
    the transconductor gates."""
    half = len(state.phase) // 2
    gm_a = at_nodes(state.tables["pair_gm"], state.nodes["a"])
    gm_b = numpy.roll(gm_a, -half)
    return 2 * abs(numpy.mean((gm_a - gm_b) * numpy.exp(-1j * state.phase)))


def predict(devices, sizes, plan, corner, bias):
    targets, stack = plan.targets, plan.stack
    state = running_state(devices, sizes, plan, corner, bias)
    phase, nodes, drain, tables, pair = state.phase, state.nodes, state.drain, state.tables, state.pair
    swing = numpy.sin(phase)
    leg = state.leg
    tc = sizes["transconductor"]

    # Every transconductor follows the same waveform, a quarter or half a
    # cycle apart, so one device's mean stands for all eight.
    transconductor = float(numpy.mean(state.device))
    channel = 4 * transconductor
    core = 2 * channel + bias.bias_current
    lift = float(nodes["a"].max() - nodes["a"].min())

    # The switch's drop is the on phase's mean source voltage weighted by the
    # pair's current, so the lift's run-down counts where it costs current.
    on = swing > 0
    on_current = float(numpy.mean(pair["a"][on]) / 2)
    source_on = float(numpy.mean(nodes["a"][on]))
    switch_drop = float(numpy.sum(nodes["a"][on] * pair["a"][on]) / numpy.sum(pair["a"][on]))

    # The PMOS coupling capacitors pass rf_ratio of the RF to the gates.
    drains = 2 * devices.evaluate(tc, "n", corner, bias.vb - max(source_on, 0.0),
                                  drain - max(source_on, 0.0), max(source_on, 0.0))["cdd"]
    pole = 1 / (2 * math.pi * bias.rl * (targets.if_cap + float(drains)))
    gain = (bias.rl * fundamental(state) / 2 * bias.rf_ratio
            / math.sqrt(1 + (targets.f_if / pole) ** 2))

    tail = sizes["tail"]
    replica = float(devices.current(tail, corner, bias.vb - bias.sr, bias.vb - bias.sr, bias.sr))
    device_current = replica * tc.m / tail.m
    on_drop = stack.tail_v + max(switch_drop, 0.0)
    needed = gate_needed(devices, tc, corner, device_current, drain - on_drop, on_drop)
    _, area = reference_ratio(sizes, plan.trim_code)
    return Prediction(
        corner=corner.name, core_current=core, bias_current=bias.bias_current,
        channel_current=channel, transconductor_current=transconductor, on_current=on_current,
        source_on=source_on, lift=lift, leg_current=leg, load_drop=bias.rl * leg,
        gain_db=20 * math.log10(gain) if gain > 0 else -math.inf, if_pole=pole,
        on_drop=on_drop, switch_drop=switch_drop, gate_needed=needed,
        reference_voltage=bias.nr, reference_ratio=reference_regime(corner, bias, area),
        replica_current=replica, device_current=device_current)


def gate_needed(devices, size, corner, current, vds, source):
    """Gate voltage at which size carries current with its source at source."""
    low, high = 0.0, devices.tables["n"].corner(corner.process).vgs[-1]
    if devices.current(size, corner, high, vds, source) < current:
        return math.inf
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if devices.current(size, corner, middle, vds, source) < current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high) + source


# ---- Checks ---------------------------------------------------------------------
@dataclass(frozen=True)
class Check:
    name: str
    device: str
    corner: str
    value: float
    limit: float
    margin: float
    unit: str
    refuses: bool = True


def corner_checks(plan, corner, bias, prediction):
    """Every check of one corner; margin is how far the value lies inside its limit."""
    targets, stack = plan.targets, plan.stack
    ut = float(thermal_voltage(corner.temp))
    top = corner.vdd - targets.gate_margin
    floor = targets.vds_floor_ut * ut
    transconductor_vds = corner.vdd - prediction.load_drop - prediction.on_drop
    checks = [
        Check("gate bias", "replica (vb)", corner.name, bias.vb, top, top - bias.vb, "V"),
        Check("gate bias", "switch replica (vsw)", corner.name, bias.vsw, top, top - bias.vsw, "V"),
        Check("gate drive", "transconductor", corner.name, prediction.gate_needed, top,
              top - prediction.gate_needed, "V"),
        Check("vds floor", "transconductor", corner.name, transconductor_vds, floor,
              transconductor_vds - floor, "V"),
        Check("vds share", "transconductor", corner.name, transconductor_vds,
              stack.transconductor_v, transconductor_vds - stack.transconductor_v, "V"),
        Check("load drop", "load", corner.name, prediction.load_drop, stack.load_v,
              stack.load_v - prediction.load_drop, "V"),
        Check("switch drop", "switch", corner.name, prediction.switch_drop, stack.switch_v,
              stack.switch_v - prediction.switch_drop, "V"),
        Check("lift", "lift", corner.name, prediction.lift, targets.lift_ut * ut,
              prediction.lift - targets.lift_ut * ut, "V"),
        Check("if pole", "transconductor drains and load", corner.name, prediction.if_pole,
              targets.f_if, prediction.if_pole - targets.f_if, "Hz"),
        Check("core current", "block", corner.name, prediction.core_current,
              plan.core_current_max, plan.core_current_max - prediction.core_current, "A"),
        Check("conversion gain", "block", corner.name, prediction.gain_db, plan.gain_min,
              prediction.gain_db - plan.gain_min, "dB", refuses=False),
        Check("reference regime", "ref_res", corner.name, prediction.reference_ratio,
              1 - REFERENCE_BAND, REFERENCE_BAND - abs(prediction.reference_ratio - 1), "",
              refuses=False),
    ]
    if stack.tail_v > 0:
        checks.append(Check("vds floor", "tail", corner.name, stack.tail_v, floor,
                            stack.tail_v - floor, "V"))
    return checks


def worst(checks):
    """The least margin of each check and device, in order of first appearance.
    A margin that is not a number counts as the least."""
    def rank(check):
        return check.margin if check.margin == check.margin else -math.inf

    out = {}
    for check in checks:
        key = (check.name, check.device)
        if key not in out or rank(check) < rank(out[key]):
            out[key] = check
    return list(out.values())


def refusals(checks):
    return [check for check in worst(checks) if check.refuses and not check.margin >= 0]


# ---- Views ----------------------------------------------------------------------
PREDICTION_COLUMNS = (
    ("corner", None, "{}"),
    ("core_current_ua", "core_current", "{:.4g}"),
    ("bias_current_ua", "bias_current", "{:.4g}"),
    ("transconductor_ua", "transconductor_current", "{:.4g}"),
    ("reference_mv", "reference_voltage", "{:.4g}"),
    ("lift_mv", "lift", "{:.4g}"),
    ("source_on_mv", "source_on", "{:.4g}"),
    ("gain_db", "gain_db", "{:.4g}"),
    ("iq_imbalance_3s_db", "imbalance", "{:.4g}"),
)
SCALES = {"core_current": 1e6, "bias_current": 1e6, "transconductor_current": 1e6,
          "reference_voltage": 1e3, "lift": 1e3, "source_on": 1e3, "gain_db": 1.0,
          "imbalance": 1.0}


def prediction_text(design, kit, predictions):
    lines = [f"# {design.name}_prediction.csv  written by nickel-sizer size from "
             f"{design.path.as_posix()}, kit {kit.name}",
             ",".join(name for name, _, _ in PREDICTION_COLUMNS)]
    for prediction in predictions:
        cells = []
        for name, attribute, form in PREDICTION_COLUMNS:
            if attribute is None:
                cells.append(prediction.corner)
            else:
                cells.append(form.format(getattr(prediction, attribute) * SCALES[attribute]))
        lines.append(",".join(cells))
    return "\n".join(lines) + "\n"


def sizes_document(design, kit, sizing, plan, biases, predictions, checks, balance=None):
    return {
        "generator": f"nickel-sizer size {design.path.as_posix()} --kit {kit.name}",
        "design": design.path.as_posix(),
        "name": design.name,
        "kit": kit.name,
        "ports": list(design.ports),
        "sizes": {role: {"w": size.w, "l": size.l, "m": size.m,
                         "set_by": ("solver (" + ", ".join(SOLVED[role]) + ")"
                                    if role in SOLVED else "design file")}
                  for role, size in sizing.sizes.items()},
        "notes": sizing.notes,
        "corners": [asdict(corner) for corner in plan.corners],
        "bias": {corner.name: asdict(bias) for corner, bias in zip(plan.corners, biases)},
        "prediction": [asdict(prediction) for prediction in predictions],
        "checks": [asdict(check) for check in checks],
        "matching": balance or {},
    }


def read_sizes(path, kit=None):
    """Sizes document written by size, with each role's Size; with kit, the
    sizes must be that kit's."""
    from .design import Size
    text = files.read_text(path)
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizerError(f"{path}: not a sizes file: {error.msg} at line {error.lineno}") from None
    if not isinstance(document, dict) or not isinstance(document.get("sizes"), dict):
        raise SizerError(f"{path}: not a sizes file; write it with nickel-sizer size")
    sizes = {}
    for role in ROLES:
        entry = document["sizes"].get(role)
        if not isinstance(entry, dict) or any(not isinstance(entry.get(key), (int, float))
                                              for key in ("w", "l", "m")):
            raise SizerError(f"{path}: role {role} has no w, l and m")
        sizes[role] = Size(float(entry["w"]), float(entry["l"]), int(entry["m"]))
    for key in ("name", "kit", "ports", "design"):
        if key not in document:
            raise SizerError(f"{path}: no {key}")
    if kit is not None and document["kit"] != kit.name:
        raise SizerError(f"{path}: sizes are for kit {document['kit']}, not {kit.name}")
    return document, sizes


# ---- Command ----------------------------------------------------------------------
def format_value(value, unit):
    if unit == "A":
        return f"{value * 1e6:.2f} uA"
    if unit == "Hz":
        return f"{value / 1e6:.2f} MHz"
    if unit == "V":
        return f"{value * 1e3:.1f} mV"
    if unit == "dB":
        return f"{value:.3f} dB"
    return f"{value:.3f}"


def report_lines(checks):
    lines = [f"{'check':<17} {'device':<31} {'corner':<8} {'value':>11} {'limit':>11} {'margin':>11}"]
    for check in worst(checks):
        note = "" if check.refuses else "  (reported, not refused)"
        lines.append(f"{check.name:<17} {check.device:<31} {check.corner:<8} "
                     f"{format_value(check.value, check.unit):>11} "
                     f"{format_value(check.limit, check.unit):>11} "
                     f"{format_value(check.margin, check.unit):>11}{note}")
    return lines


# ---- I/Q matching -----------------------------------------------------------------
MATCHING_PASSES = 4

# Fingers added for matching come in pairs. The layout's quad islands hold
# two transconductors' fingers in pairs, and an odd count ends an island,
# which widened the block from 147.8 um to 174.5 um at 17 fingers.
FINGER_STEP = 2


def mismatch_coefficients(kit):
    """Pelgrom coefficients of the roles that set the I/Q balance: NMOS, and
    the kit's resistor for the loads. Only the current factor's own part adds
    to the threshold's."""
    device = kit.mismatch_of("nmos")
    found = matching.Coefficients(device.a_vt_mv_um, device.a_beta_own_pct_um)
    coefficients = {role: found for role in matching.MOS_ROLES}
    coefficients["load"] = matching.Relative(kit.mismatch_of("resistor").a_r_pct_um)
    return coefficients


def matching_groups(devices, sizes, plan, corner, bias, prediction):
    """Each channel role's slope of log gain against one device's threshold
    (a load leg's relative resistance), its gm/ID in the on phase and its
    area, at one corner."""
    def gain_of(shift):
        return fundamental(running_state(devices, sizes, plan, corner, bias, shift))

    source = max(prediction.source_on, 0.0)
    drain = corner.vdd - prediction.load_drop
    top = float(top_gate(devices, corner, bias.vsw + bias.gate_ratio * corner.vdd / 2))
    points = {"transconductor": (bias.vb - source, drain - source, source),
              "switch": (top, max(source, LIFT_VDS), 0.0),
              "lift": (bias.vsw - source, LIFT_VDS, source)}
    groups = []
    for role in matching.MOS_ROLES:
        size = sizes[role]
        gm_id = float(devices.evaluate(size, "n", corner, *points[role])["gm_id"])
        groups.append(matching.Group(role, matching.CHANNEL_COUNTS[role],
                                     matching.common_shift_gain(gain_of, role),
                                     gm_id, size.w * size.l * size.m))

    # Each leg carries half the differential gain, and the IF pole takes back
    # the part of a longer leg's gain that its slower pole loses.
    pole = (plan.targets.f_if / prediction.if_pole) ** 2
    load = sizes["load"]
    groups.append(matching.Group("load", matching.CHANNEL_COUNTS["load"], 0.5 / (1 + pole),
                                 math.nan, load.w * load.l * load.m))
    return groups


def matching_corners(plan):
    return [index for index, corner in enumerate(plan.corners)
            if abs(corner.temp - plan.targets.matching_temp_c) < 1e-9]


def balance_at_corners(devices, sizes, plan, biases, predictions, coefficients, found=None,
                       indices=None):
    """Groups and predicted 3 sigma imbalance of the corners at indices (every
    corner without them), kept in found; sets each prediction's imbalance."""
    found = found or [None] * len(plan.corners)
    for index in range(len(plan.corners)) if indices is None else indices:
        if found[index] is not None:
            continue
        groups = matching_groups(devices, sizes, plan, plan.corners[index], biases[index],
                                 predictions[index])
        predictions[index].imbalance = matching.SIGMAS * matching.sigma_db(groups, coefficients)
        found[index] = groups
    return found


def matching_length(devices, plan, kit, sizes, corner_groups, coefficients):
    """Gate areas that the imbalance target needs at its corners, and the
    transconductor's shortest tabulated length that gives that area."""
    needed = {}
    for index in matching_corners(plan):
        areas = matching.target_areas(corner_groups[index], coefficients,
                                      plan.targets.iq_imbalance_db)
        for role, area in areas.items():
            needed[role] = max(needed.get(role, 0.0), area)
    switch = sizes["switch"]
    if needed["switch"] > switch.w * switch.l * switch.m * (1 + 1e-9):
        raise SizerError(f"iq imbalance: the switch needs {needed['switch']:.1f} um2 of gate for "
                         f"{plan.targets.iq_imbalance_db:g} dB, and the design file gives "
                         f"{switch.w * switch.l * switch.m:.1f} um2")
    width = sizes["transconductor"].w
    lengths = [float(length) for length in devices.tables["n"].corner(plan.corners[0].process).l_um
               if length >= kit.min_l_um - 1e-9]

    def fingers_of(length):
        return transconductor_fingers(devices, plan, replace(sizes["transconductor"], l=length, m=1))[2]

    return needed, matching.length_and_fingers(lengths, fingers_of, width, needed["transconductor"],
                                               FINGER_STEP)


def balance_document(plan, corner_groups, predictions, needed, coefficients):
    return {
        "target_3s_db": plan.targets.iq_imbalance_db,
        "temp_c": plan.targets.matching_temp_c,
        "needed_area_um2": needed,
        "corners": {corner.name: {
            "sigma_db": prediction.imbalance / matching.SIGMAS,
            "groups": {group.role: {
                "count": group.count, "slope": group.sensitivity,
                "gm_id": group.gm_id if math.isfinite(group.gm_id) else None,
                "area_um2": group.area,
                "sigma_db": matching.sigma_db([group], coefficients)} for group in groups}}
            for corner, groups, prediction in zip(plan.corners, corner_groups, predictions)},
    }


def matching_checks(plan, predictions):
    target = plan.targets.iq_imbalance_db
    return [Check("iq imbalance", "transconductors and switches", predictions[index].corner,
                  predictions[index].imbalance, target, target - predictions[index].imbalance, "dB")
            for index in matching_corners(plan)]


# ---- Lift device ----------------------------------------------------------------
# The search starts at twice the switch, steps by whole pairs of fingers and
# ends at 16 times the switch.
LIFT_START = 2
LIFT_STEP = 4
LIFT_LIMIT = 16
LIFT_PASSES = 6


def lift_tables(devices, sizes, plan, corners, biases):
    """Each corner's node tables at the sizes in place, for lift_met."""
    out = []
    for corner, bias in zip(corners, biases):
        _, gates = lo_steps(plan, corner, bias)
        out.append(node_tables(devices, sizes, corner, bias, gates["a"], gates["b"]))
    return out


def lift_shortfalls(devices, sizes, plan, corners, biases, predictions, fingers, fixed=None):
    """Corners where fingers of the lift device fall short of lift_ut, with
    the lift they give, at the gate swing and drain level of the last
    operating points."""
    fixed = fixed or lift_tables(devices, sizes, plan, corners, biases)
    factor = fingers / sizes["lift"].m
    short = {}
    for corner, bias, prediction, tables in zip(corners, biases, predictions, fixed):
        _, nodes = side_a(devices, sizes, plan, corner, bias, corner.vdd - prediction.load_drop,
                          lift_scaled(tables, factor))
        lift = nodes.max() - nodes.min()
        if lift < plan.targets.lift_ut * float(thermal_voltage(corner.temp)):
            short[corner.name] = lift
    return short


def lift_met(devices, sizes, plan, corners, biases, predictions, fingers, fixed=None):
    return not lift_shortfalls(devices, sizes, plan, corners, biases, predictions, fingers, fixed)


def lift_needed(devices, sizes, plan, biases, predictions):
    """Fewest lift fingers, a multiple of LIFT_STEP, that meet lift_ut at every corner."""
    fixed = lift_tables(devices, sizes, plan, plan.corners, biases)

    def met(count):
        return lift_met(devices, sizes, plan, plan.corners, biases, predictions,
                        count * LIFT_STEP, fixed)

    low, high = 0, LIFT_LIMIT * sizes["switch"].m // LIFT_STEP
    short = lift_shortfalls(devices, sizes, plan, plan.corners, biases, predictions,
                            high * LIFT_STEP, fixed)
    if short:
        raise SizerError(f"lift: {high * LIFT_STEP} fingers of the lift device do not lift an "
                         f"opened source node by {plan.targets.lift_ut:g} UT at "
                         + ", ".join(f"{name} ({lift * 1e3:.0f} mV)" for name, lift in short.items()))
    while high - low > 1:
        middle = (low + high) // 2
        if met(middle):
            high = middle
        else:
            low = middle
    return high * LIFT_STEP


def solve(design, kit, tables=TABLE_ROOT, folder=None, netlist_path=None, jobs=None):
    """Size the design on kit and predict it at every corner; return the document."""
    plan = read_plan(design, kit)
    folder = Path(folder or f"build/{kit.name}/{design.name}/size")
    devices = Devices(kit, tables)
    coefficients = mismatch_coefficients(kit)
    netlist_path = Path(netlist_path or f"views/{kit.name}/{design.name}.spice")
    draft = folder / f"{design.name}.spice"

    # The transconductor's length grows from the kit's shortest until its gate
    # area meets the imbalance target at the matching temperature; each length
    # sizes the rest of the block again.
    length, least, passes = None, 1, []
    for _ in range(MATCHING_PASSES):
        sizing = size_devices(design, kit, plan, devices, folder, length, least)
        biases, predictions = size_lift(design, kit, plan, devices, sizing, draft, folder, jobs)
        # Each slope takes six stepped LO cycles, so the other corners wait
        # until the sizes have settled.
        corner_groups = balance_at_corners(devices, sizing.sizes, plan, biases, predictions,
                                           coefficients, indices=matching_corners(plan))
        needed, (length, least) = matching_length(devices, plan, kit, sizing.sizes,
                                                  corner_groups, coefficients)
        tc = sizing.sizes["transconductor"]
        passes.append((tc.l, tc.m, needed["transconductor"]))
        if tc.w * tc.l * tc.m >= needed["transconductor"] * (1 - 1e-9):
            break
    else:
        raise SizerError(f"iq imbalance: the transconductor's gate did not settle in "
                         f"{MATCHING_PASSES} passes (" + ", ".join(
                             f"{fingers} fingers at {have:g} um for {area:.1f} um2"
                             for have, fingers, area in passes) + ")")
    corner_groups = balance_at_corners(devices, sizing.sizes, plan, biases, predictions,
                                       coefficients, corner_groups)
    tc, switch = sizing.sizes["transconductor"], sizing.sizes["switch"]
    sizing.notes.append(
        f"transconductor {tc.m} fingers at L {tc.l:g} um: {tc.w * tc.l * tc.m:.1f} um2 of gate, "
        f"for the {needed['transconductor']:.1f} um2 that {plan.targets.iq_imbalance_db:g} dB of "
        f"3 sigma I/Q imbalance needs at {plan.targets.matching_temp_c:g} C with the switch at "
        f"{needed['switch']:.1f} um2 ({switch.w * switch.l * switch.m:.1f} um2 drawn)")
    checks = [check for corner, bias, prediction in zip(plan.corners, biases, predictions)
              for check in corner_checks(plan, corner, bias, prediction)]
    checks += matching_checks(plan, predictions)
    balance = balance_document(plan, corner_groups, predictions, needed, coefficients)
    document = sizes_document(design, kit, sizing, plan, biases, predictions, checks, balance)
    return document, sizing, predictions, checks, draft


def size_lift(design, kit, plan, devices, sizing, draft, folder, jobs):
    """Lift fingers and the corners' bias and prediction with them in place.

    The lift device loads the switch gates, so its fingers and the gate
    swing are found together, from below: a pass ends when the fingers in
    place already lift every corner at their own swing."""
    def run(corner):
        return corner_bias(kit, design, sizing.sizes, plan, corner, draft, folder / corner.name)

    passes = []
    for _ in range(LIFT_PASSES):
        files.write_text(draft, netlist.render_sizes(design.name, design.ports, design.path,
                                                     kit, sizing.sizes))
        with ThreadPoolExecutor(max_workers=jobs or len(plan.corners)) as pool:
            biases = list(pool.map(run, plan.corners))
        predictions = [predict(devices, sizing.sizes, plan, corner, bias)
                       for corner, bias in zip(plan.corners, biases)]
        fingers = lift_needed(devices, sizing.sizes, plan, biases, predictions)
        passes.append((sizing.sizes["lift"].m, fingers,
                       min(bias.gate_ratio for bias in biases)))
        if fingers <= sizing.sizes["lift"].m:
            break
        sizing.sizes["lift"] = replace(sizing.sizes["lift"], m=fingers)
    else:
        raise SizerError(f"lift: the lift device's fingers did not settle in {LIFT_PASSES} passes ("
                         + ", ".join(f"{have} fingers, gate ratio {ratio:.3f}, {need} needed"
                                     for have, need, ratio in passes) + ")")
    sizing.notes.append(f"lift device {sizing.sizes['lift'].m} fingers: the fewest that lift an "
                        f"opened source node by {plan.targets.lift_ut:g} UT at every corner")
    return biases, predictions


def command(args):
    design = load_design(args.design)
    kit = load_kit(args.kit)
    out = Path(args.out or f"build/{kit.name}/{design.name}")
    netlist_path = Path(args.netlist or f"views/{kit.name}/{design.name}.spice")
    document, sizing, predictions, checks, draft = solve(
        design, kit, tables=args.tables, folder=out / "size", netlist_path=netlist_path)
    for note in sizing.notes:
        print(note)
    for line in report_lines(checks):
        print(line)
    refused = refusals(checks)
    if refused:
        reasons = "; ".join(f"{check.name} of the {check.device} at {check.corner} "
                            f"({format_value(check.value, check.unit)} against "
                            f"{format_value(check.limit, check.unit)})" for check in refused)
        raise SizerError(f"{design.path}: no margin: {reasons}")
    files.write_text(out / "sizes.json", json.dumps(document, indent=1) + "\n")
    files.write_text(out / f"{design.name}_prediction.csv", prediction_text(design, kit, predictions))
    files.write_text(netlist_path, files.read_text(draft))
    print(f"wrote {out / 'sizes.json'}, {out / f'{design.name}_prediction.csv'} and {netlist_path}")

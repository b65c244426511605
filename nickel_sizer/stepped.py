# ----------------------------------------------------------------------
# stepped.py  Running state stepped through one LO cycle
# ----------------------------------------------------------------------
import math
from dataclasses import dataclass, replace

import numpy

from .errors import SizerError
from .operating import reference_ratio, reference_regime
from .table import Table, thermal_voltage


SOURCE_NODE_MAX_V = 0.6

BISECTIONS = 48

LEG_PASSES = 12
LEG_TOLERANCE = 1e-4

class Devices:
    """Table currents of sized devices, per corner, with two guarded edges.

    Below the grid's first VDS the current follows 1 - exp(-VDS/UT) from
    that point, and below its first VGS it falls by gm/ID from there."""

    def __init__(self, kit, root):
        self.kit = kit
        self.tables = {"n": Table(kit, "nmos", root), "p": Table(kit, "pmos", root)}
        self.node_cache = {}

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
# Steps of 2 mV up to 0.2 V, where the nodes run, and of 4 mV above it up to
# the highest node that a lift can give below the supply.
NODE_GRID = numpy.concatenate([numpy.linspace(-0.05, 0.2, 126),
                               numpy.linspace(0.204, SOURCE_NODE_MAX_V, 100)])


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
    """node_unit_tables scaled to the switch's and the lift device's fingers;
    every part of either device grows with its fingers."""
    shift = shift or {}
    switch, lift = sizes["switch"], sizes["lift"]
    key = (replace(switch, m=1), replace(lift, m=1), corner, tuple(sorted(shift.items())),
           numpy.asarray(switch_gate, dtype=float).tobytes(),
           numpy.asarray(lift_gate, dtype=float).tobytes())
    unit = devices.node_cache.get(key)
    if unit is None:
        if len(devices.node_cache) > NODE_CACHE:
            devices.node_cache.clear()
        unit = node_unit_tables(devices, {"switch": key[0], "lift": key[1]}, corner, bias,
                                switch_gate, lift_gate, shift)
        devices.node_cache[key] = unit
    return {"sink": unit["sink"] * switch.m, "switch_own": unit["switch_own"] * switch.m,
            "switch": unit["switch"] * switch.m, "lift_own": unit["lift_own"] * lift.m,
            "lift": unit["lift"] * lift.m}


NODE_CACHE = 64


def node_unit_tables(devices, sizes, corner, bias, switch_gate, lift_gate, shift=None):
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
                                 f"the top of the solver's node grid")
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


def running_state(devices, sizes, plan, corner, bias, shift=None, fixed=None):
    """Switch gates and source nodes of one channel over one LO cycle, with
    the leg current that the loads carry. Side b is side a half a cycle on.
    shift raises the thresholds of a role's devices in the channel; fixed
    holds node tables already found for the same switch and lift gates."""
    phase, gates = lo_steps(plan, corner, bias)
    half = len(phase) // 2
    if fixed is None:
        fixed = node_tables(devices, sizes, corner, bias, gates["a"], gates["b"], shift)

    def run(leg):
        drain = corner.vdd - bias.rl * leg
        tables, nodes = side_a(devices, sizes, plan, corner, bias, drain, fixed, shift)
        device = at_nodes(tables["device"], nodes)
        return 2 * float(numpy.mean(device)), drain, tables, nodes, device

    # Each leg carries one device of each pair, and its mean current sets its
    # drop, which lowers the current again. The leg current is found by
    # regula falsi (Illinois) between none and the current with no drop; it
    # stops once the bracket is within LEG_TOLERANCE of that current.
    low, high = 0.0, run(0.0)[0]
    excess_low, excess_high = high, run(high)[0] - high
    for _ in range(LEG_PASSES):
        if high - low <= LEG_TOLERANCE * max(high, 1e-30) or excess_low == excess_high:
            break
        leg = high - excess_high * (high - low) / (excess_high - excess_low)
        excess = run(leg)[0] - leg
        if excess > 0:
            low, excess_low = leg, excess
            excess_high *= 0.5
        else:
            high, excess_high = leg, excess
            excess_low *= 0.5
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

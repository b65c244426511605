# ----------------------------------------------------------------------
# rules.py  Sizing rules of the mixer core
# ----------------------------------------------------------------------
import math
from dataclasses import dataclass, field, replace

import numpy

from . import matching, spice
from .errors import SizerError
from .checks import Check
from .design import Size
from .operating import figures, resistor_deck
from .stepped import (LIFT_VDS, at_nodes, fundamental, gate_needed, lift_scaled, lo_steps,
                      node_tables, running_state, side_a, top_gate)
from .table import thermal_voltage
from .targets import matching_corners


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


# ---- Resistors --------------------------------------------------------------
# Parallel segments are tried up to this count. Any value from a few hundred
# ohms to the longest segment's fits well inside it.
MOST_SEGMENTS = 64


def resistor_rates(kit, corner, folder):
    """Resistance a um and of both heads of one segment at each listed width."""
    if not kit.resistor_widths_um or kit.resistor_max_l_um is None:
        raise SizerError(f"kit {kit.name}: rules.resistor_widths_um and rules.resistor_max_l_um "
                         f"are needed to size its resistors")
    probes = [(width, length, 1) for width in kit.resistor_widths_um for length in (10.0, 30.0)]
    output = spice.run(kit, folder, resistor_deck(kit, corner, probes))
    values = figures(output, folder)
    rates = {}
    for index, width in enumerate(kit.resistor_widths_um):
        short, long = values.get(f"r{2 * index}"), values.get(f"r{2 * index + 1}")
        if short is None or long is None or not long > short > 0:
            raise SizerError(f"ngspice in {folder} gave no resistances of {kit.resistor} "
                             f"at w = {width:g} um")
        per_um = (long - short) / 20.0
        rates[width] = (per_um, short - 10.0 * per_um)
    return rates


def resistor_size(kit, rates, ohms, least_area=0.0, name="resistor"):
    """Narrowest strip and fewest parallel segments that give ohms, with each
    segment between two squares and the kit's longest, and a body of at least
    least_area um2. Candidates go by width times segments, which orders the
    area at a fixed value."""
    if not ohms > 0:
        raise SizerError(f"{name}: {ohms:g} ohm is not a resistance")
    candidates = sorted((width * count, count, width) for width in rates
                        for count in range(1, MOST_SEGMENTS + 1))
    for _, count, width in candidates:
        per_um, heads = rates[width]
        length = round((ohms * count - heads) / per_um, 2)
        if 2 * width <= length <= kit.resistor_max_l_um and width * length * count >= least_area:
            return Size(width, length, count)
    raise SizerError(f"{name}: no listed width of {kit.resistor} with up to {MOST_SEGMENTS} "
                     f"segments gives {ohms:.0f} ohm and {least_area:.1f} um2")


# ---- Coupling capacitors ---------------------------------------------------------
def coupling_fingers(count, ratios, fraction, name):
    """Fingers that put fraction of the swing on the gate, from the ratios that
    count fingers gave. The gate side's capacitance is C (1/ratio - 1) with C
    the capacitor's own, which grows with its fingers."""
    if not 0 < fraction < 1:
        raise SizerError(f"{name}: a swing fraction of {fraction:g} cannot be met")
    need = 0.0
    for ratio in ratios:
        if not 0 < ratio < 1:
            raise SizerError(f"{name}: the AC run gave a swing ratio of {ratio:g}")
        need = max(need, count * fraction / (1 - fraction) * (1 / ratio - 1))
    return max(count, math.ceil(need * (1 - 1e-9)))


# ---- Bias resistors -------------------------------------------------------------
SETTLE_SHARE = 0.2
SETTLE_ERROR = 0.01


def node_capacitance(bias, role):
    """Whole capacitance of a coupled gate node at one corner: the capacitor's
    own over the share of the swing that reaches the gate."""
    if role == "lo_bias_res":
        return bias.lo_cap / bias.gate_ratio
    return bias.rf_cap / bias.rf_ratio


def bias_frequency(plan, role):
    return plan.targets.f_lo if role == "lo_bias_res" else plan.targets.f_lo + plan.targets.f_if


def bias_resistor_range(plan, biases, role):
    """Least and greatest value of a bias resistor at tt: the high-pass corner
    at most corner_ratio below the signal, and its node settled to
    SETTLE_ERROR within SETTLE_SHARE of the benches' settling, at every corner
    with the resistor at that corner's value."""
    targets = plan.targets
    typical = biases[0].rl
    time_constants = math.log(1 / SETTLE_ERROR)
    least, greatest = 0.0, math.inf
    for bias in biases:
        capacitance = node_capacitance(bias, role)
        factor = bias.rl / typical
        greatest = min(greatest, SETTLE_SHARE * targets.settle / (time_constants * capacitance * factor))
        least = max(least, targets.corner_ratio / (2 * math.pi * bias_frequency(plan, role)
                                                    * capacitance * factor))
    return least, greatest


def bias_checks(plan, biases, sizes_ohm):
    """Settling and high-pass corner of both coupled gate nodes at every corner;
    sizes_ohm holds each bias resistor's value at tt."""
    targets = plan.targets
    time_constants = math.log(1 / SETTLE_ERROR)
    devices = {"lo_bias_res": "switch gates (rk)", "bias_res": "rf gates (rb)"}
    out = []
    for corner, bias in zip(plan.corners, biases):
        for role, device in devices.items():
            capacitance = node_capacitance(bias, role)
            ohms = sizes_ohm[role] * bias.rl / biases[0].rl
            settle = time_constants * ohms * capacitance
            limit = SETTLE_SHARE * targets.settle
            out.append(Check("settling", device, corner.name, settle, limit, limit - settle, "s"))
            pole = 1 / (2 * math.pi * ohms * capacitance)
            most = bias_frequency(plan, role) / targets.corner_ratio
            out.append(Check("bias corner", device, corner.name, pole, most, most - pole, "Hz"))
    return out


@dataclass
class Sizing:
    sizes: dict
    gate_tt: float
    density: float
    reference_current: float
    notes: list = field(default_factory=list)
    generator: object = None


# ---- Transconductor ------------------------------------------------------------
def transconductor_density(devices, plan, unit):
    """Gate bias and current a finger of the transconductor at the typical
    corner, where it meets the gm/ID target at unit's length with its source
    at ground."""
    typical = plan.corners[0]
    stack = plan.stack
    vds = typical.vdd - stack.load_v - stack.switch_v - stack.tail_v
    gate = gate_for_gm_id(devices, unit, typical, plan.targets.gm_id, vds, stack.tail_v)
    return gate, float(devices.current(unit, typical, gate, vds, stack.tail_v))


def even_fingers(count):
    """Whole pairs of fingers, at least one pair."""
    return max(FINGER_STEP, FINGER_STEP * int(round(count / FINGER_STEP)))


def first_fingers(devices, plan, unit):
    """First guess of the transconductor's fingers for the core current: each
    of the eight conducts for half the LO cycle at its on current."""
    _, density = transconductor_density(devices, plan, unit)
    per_device = plan.targets.core_current / 8
    return even_fingers(2 * per_device / density)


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
    # A transconductor's shift leaves the switch and lift tables as they are.
    _, gates = lo_steps(plan, corner, bias)
    fixed = node_tables(devices, sizes, corner, bias, gates["a"], gates["b"])

    def gain_of(shift):
        reuse = fixed if set(shift) == {"transconductor"} else None
        return fundamental(running_state(devices, sizes, plan, corner, bias, shift, reuse))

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


def matching_needs(plan, corner_groups, coefficients, floors):
    """Least area of each sized group (um2) that puts the imbalance at its
    target at the matching corners, no group below its floor."""
    needed = {}
    for index in matching_corners(plan):
        groups = [replace(group, area=floors[group.role]) if group.role in floors else group
                  for group in corner_groups[index]]
        areas = matching.target_areas(groups, coefficients, plan.targets.iq_imbalance_db,
                                      floors=tuple(floors), sized_roles=tuple(floors))
        for role, area in areas.items():
            needed[role] = max(needed.get(role, 0.0), area)
    return needed


def tabulated_lengths(devices, plan, kit, longest=math.inf):
    return [float(length) for length in devices.tables["n"].corner(plan.corners[0].process).l_um
            if kit.min_l_um - 1e-9 <= length <= longest + 1e-9]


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


# ---- Switch and lift device --------------------------------------------------
LIFT_STEP = 4


def node_fixed(devices, sizes, plan, corners, biases):
    """Each corner's switch and lift tables at the sizes in place."""
    out = []
    for corner, bias in zip(corners, biases):
        _, gates = lo_steps(plan, corner, bias)
        out.append(node_tables(devices, sizes, corner, bias, gates["a"], gates["b"]))
    return out


def switch_scaled(fixed, factor):
    """Node tables with the switch's fingers multiplied by factor."""
    return dict(fixed, sink=fixed["sink"] * factor, switch_own=fixed["switch_own"] * factor,
                switch=fixed["switch"] * factor)


def on_drop(plan, corner, bias, tables, nodes):
    """On phase's mean source voltage weighted by the pair's current."""
    phase, _ = lo_steps(plan, corner, bias)
    on = numpy.sin(phase) > 0
    pair = at_nodes(tables["pair"], nodes)
    return float(numpy.sum(nodes[on] * pair[on]) / numpy.sum(pair[on]))


def device_current(devices, sizes, corner, bias):
    """On current of one transconductor that the replica sets."""
    tail = sizes["tail"]
    replica = float(devices.current(tail, corner, bias.vb - bias.sr, bias.vb - bias.sr, bias.sr))
    return replica * sizes["transconductor"].m / tail.m


def node_state(devices, sizes, plan, corner, bias, drain, tables):
    """Source node of side a, or None where it leaves the tables, which a
    search counts as not met."""
    try:
        return side_a(devices, sizes, plan, corner, bias, drain, tables)
    except SizerError:
        return None


def switch_shortfalls(devices, sizes, plan, biases, drains, fingers, fixed):
    """Corners where fingers of the switch leave more than the stack's switch
    share on the on-phase source node, or leave the transconductor too little
    gate drive with its source there."""
    factor = fingers / sizes["switch"].m
    stack, short = plan.stack, {}
    for corner, bias, drain, tables in zip(plan.corners, biases, drains, fixed):
        found = node_state(devices, sizes, plan, corner, bias, drain, switch_scaled(tables, factor))
        if found is None:
            short[corner.name] = "the source node leaves the tables"
            continue
        drop = on_drop(plan, corner, bias, *found)
        source = stack.tail_v + max(drop, 0.0)
        gate = gate_needed(devices, sizes["transconductor"], corner,
                           device_current(devices, sizes, corner, bias), drain - source, source)
        if drop > stack.switch_v:
            short[corner.name] = f"{drop * 1e3:.1f} mV of drop"
        elif gate > corner.vdd - plan.targets.gate_margin:
            short[corner.name] = f"{gate * 1e3:.0f} mV of gate needed"
    return short


def lift_shortfalls(devices, sizes, plan, biases, drains, fingers, fixed):
    """Corners where fingers of the lift device fall short of lift_ut, with
    the lift they give."""
    factor = fingers / sizes["lift"].m
    short = {}
    for corner, bias, drain, tables in zip(plan.corners, biases, drains, fixed):
        found = node_state(devices, sizes, plan, corner, bias, drain, lift_scaled(tables, factor))
        lift = math.nan if found is None else float(found[1].max() - found[1].min())
        if not lift >= plan.targets.lift_ut * float(thermal_voltage(corner.temp)):
            short[corner.name] = f"{lift * 1e3:.0f} mV of lift"
    return short


def fewest(shortfalls, step, most, role, limit_reason):
    """Fewest fingers, a multiple of step up to most, with no shortfall.

    The count doubles from one step until it is met and is then bisected,
    because far past the need a device can leave the tables again (a huge
    switch kicks its node below ground with a small lift device)."""
    low, high = 0, 1
    while True:
        if high * step > most:
            high = most // step
            short = shortfalls(high * step) if high > low else {"every corner": "no room"}
            if short:
                raise Refusal(f"area: {role} needs more than the {most} fingers that fit "
                              f"{limit_reason} (" + ", ".join(f"{name}: {text}" for name, text
                                                               in short.items()) + ")")
            break
        if not shortfalls(high * step):
            break
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if shortfalls(middle * step):
            low = middle
        else:
            high = middle
    return high * step


class Refusal(SizerError):
    """A block limit met before the block is fully sized; checks holds the
    checks found so far."""

    def __init__(self, message, checks=()):
        super().__init__(message)
        self.checks = list(checks)

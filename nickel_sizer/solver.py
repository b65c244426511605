# ----------------------------------------------------------------------
# solver.py  Weak-inversion sizing of the mixer
# ----------------------------------------------------------------------
import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

from . import area, files, matching, netlist
from .checks import (Check, corner_checks, format_value, gate_bias_checks, matching_checks,
                     refusals, report_lines, worst)
from .design import SOLVED, Size, load_design
from .errors import SizerError
from .generator_rules import (GENERATOR_ROLES, Sizer, bias_cap, capacitor_farads, replica,
                              resistor_ohms)
from .kits import load_kit
from .operating import corner_bias, reference_ratio
from .rules import (FINGER_STEP, LIFT_STEP, Refusal, Sizing, balance_at_corners, balance_document,
                    bias_checks, bias_resistor_range, coupling_fingers, even_fingers, fewest,
                    first_fingers, lift_shortfalls, matching_needs, mismatch_coefficients,
                    node_fixed, resistor_rates, resistor_size,
                    switch_shortfalls, tabulated_lengths, transconductor_density)
from .stepped import Devices, predict
from .sweep import TABLE_ROOT
from .targets import matching_corners, read_plan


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


# ---- Solver state -------------------------------------------------------------
@dataclass(frozen=True)
class Point:
    """A point of the design space: the transconductor's gm/ID at tt and its length."""
    gm_id: float
    length: float


# The coupling capacitors and their bias resistors start small; the first
# AC run then sets the capacitors and the loop grows every core device from
# below, so a pass that grows nothing ends it.
FIRST_CAPACITOR = 4
FIRST_BIAS_OHM = 10e3


@dataclass
class Context:
    design: object
    kit: object
    plan: object
    devices: object
    rates: dict
    folder: Path
    draft: Path
    jobs: int
    farads: dict = field(default_factory=dict)


# Generator sizings of this process, by kit and plan
GENERATORS = {}


def generator_for(context):
    """The bias generator's sizing. It depends on the kit and the plan alone,
    so every solve of a design shares it."""
    plan = context.plan
    key = (context.kit.name, plan.corners, plan.generator, plan.trim_code,
           plan.targets.vds_floor_ut, plan.targets.gate_margin)
    if key not in GENERATORS:
        folder = context.folder / "generator"
        sizer = Sizer(context.kit, plan, context.design.sizes(context.kit), context.rates,
                      folder, context.jobs)
        sizer.size()
        GENERATORS[key] = sizer
    return GENERATORS[key]


def vb_capacitor(context, gate, core):
    """The vb capacitor for the RF gate resistor, its finger measured at the
    replica's gate voltage."""
    kit = context.kit
    if gate not in context.farads:
        folder = context.folder / "bias_cap" / f"{len(context.farads):02d}"
        finger = Size(*kit.capacitor_finger_um["bias_cap"], 1)
        context.farads[gate] = capacitor_farads(kit, context.plan.corners[0], "nmos", finger,
                                                gate, folder)
    farads = context.farads[gate]
    return bias_cap(kit, context.plan, farads, resistor_ohms(context.rates, core["bias_res"])), farads


def compose(context, core):
    """Every role's size from the core's solved sizes and the bias generator's,
    with the tail at the transconductor's length."""
    design, kit, plan = context.design, context.kit, context.plan
    unit = replace(core["transconductor"], m=1)
    gate, density = transconductor_density(context.devices, plan, unit)
    sizer = generator_for(context)
    solved = {role: asdict(sizer.sizes[role]) for role in GENERATOR_ROLES}
    solved.update({role: asdict(size) for role, size in core.items()})
    tail, switch = replica(kit, plan, density, unit.l)
    solved["tail"], solved["replica_switch"] = asdict(tail), asdict(switch)
    capacitor, farads = vb_capacitor(context, gate, core)
    solved["bias_cap"] = asdict(capacitor)
    sizes = design.sizes(kit, solved)
    mirror, area = reference_ratio(sizes, plan.trim_code)
    reference = plan.generator.reference
    notes = [f"gm/ID {plan.targets.gm_id:g} /V at tt and L {unit.l:g} um needs VGS {gate:.3f} V "
             f"and gives {density * 1e6:.3f} uA a finger",
             f"reference {reference * 1e6:.3f} uA = UT ln {area:g} / {sizer.ohms / 1e3:.1f} kohm "
             f"at tt, mirrored by {mirror:g} into the tail",
             f"replica: {tail.m} fingers of {tail.w:g} um carry {plan.generator.replica_ratio:g} "
             f"times the reference at the transconductor's density"] + sizer.notes + [
             f"bias capacitor: {capacitor.m} fingers of {farads * 1e15:.0f} fF hold vb "
             f"under rb/{plan.targets.corner_ratio:g} at f_LO"]
    return Sizing(sizes, gate, density, reference, notes, sizer)


def corner_runs(context, sizes):
    def run(corner):
        return corner_bias(context.kit, context.design, sizes, context.plan, corner,
                           context.draft, context.folder / corner.name)

    files.write_text(context.draft, netlist.render_sizes(context.design.name, context.design.ports,
                                                         context.design.path, context.kit, sizes))
    with ThreadPoolExecutor(max_workers=context.jobs or len(context.plan.corners)) as pool:
        return list(pool.map(run, context.plan.corners))


def block_area(context, sizes):
    """Area estimate of the block with its ring, and the area row's limit."""
    found = area.estimate(sizes, context.kit)
    ring = context.plan.targets.ring_um
    width = found.area_um2 / found.height_um
    return (width + 2 * ring) * (found.height_um + 2 * ring), context.plan.area_max, found


def area_check(context, sizes):
    estimate, limit, _ = block_area(context, sizes)
    return Check("area", "block with its ring", "layout", estimate, limit, limit - estimate, "um2")


def most_fingers(context, core, role, step):
    """Most fingers of role, in steps, whose block still fits the area row."""
    def fits(count):
        trial = dict(core, **{role: replace(core[role], m=count * step)})
        return area_check(context, compose(context, trial).sizes).margin >= 0

    low, high = 0, 1
    while fits(high):
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if fits(middle):
            low = middle
        else:
            high = middle
    return low * step


def refuse_area(context, sizes, what):
    check = area_check(context, sizes)
    if check.margin < 0:
        raise Refusal(f"area: {what} takes the block with its ring to {check.value:.0f} um2, "
                      f"past the {check.limit:.0f} um2 row", [check])


def gate_bias_refusal(context, biases):
    """Gate bias depends only on the replica and the reference, so a point
    past that limit is refused at its first run."""
    plan = context.plan
    checks = [check for corner, bias in zip(plan.corners, biases)
              for check in gate_bias_checks(plan, corner, bias)]
    refused = refusals(checks)
    if refused:
        raise Refusal("; ".join(f"gate bias of the {check.device} at {check.corner} "
                                f"({format_value(check.value, check.unit)} against "
                                f"{format_value(check.limit, check.unit)})" for check in refused),
                      checks)


def size_core(context, core, floors):
    """Couplings, switch and lift grown from below until a pass grows none;
    returns the sizing, the corners' bias and their predictions."""
    plan, devices, targets = context.plan, context.devices, context.plan.targets
    first, tried = True, {core["transconductor"].m}
    while True:
        sizing = compose(context, core)
        biases = corner_runs(context, sizing.sizes)
        if first:
            gate_bias_refusal(context, biases)
            first = False
        grown = {}
        for role, ratios, fraction in (
                ("lo_coupling", [bias.gate_ratio for bias in biases], targets.lo_swing_fraction),
                ("coupling", [bias.rf_ratio for bias in biases], targets.rf_swing_fraction)):
            count = coupling_fingers(core[role].m, ratios, fraction, role)
            if count > core[role].m:
                grown[role] = replace(core[role], m=count)
        if not grown:
            # The gates now swing as far as their fractions ask, so the switch
            # and the lift are sized against that swing.
            predictions = [predict(devices, sizing.sizes, plan, corner, bias)
                           for corner, bias in zip(plan.corners, biases)]
            fingers = current_fingers(core["transconductor"], predictions[0], targets)
            if fingers not in tried:
                tried.add(fingers)
                core["transconductor"] = replace(core["transconductor"], m=fingers)
                continue
            drains = [corner.vdd - prediction.load_drop
                      for corner, prediction in zip(plan.corners, predictions)]
            sizes = sizing.sizes
            fixed = node_fixed(devices, sizes, plan, plan.corners, biases)
            switch = fewest(lambda count: switch_shortfalls(devices, sizes, plan, biases, drains,
                                                            count, fixed),
                            FINGER_STEP, most_fingers(context, core, "switch", FINGER_STEP),
                            "the switch", "the area row")
            switch = max(switch, floors.get("switch", 0))
            if switch > core["switch"].m:
                grown["switch"] = replace(core["switch"], m=switch)
                sizes = compose(context, dict(core, **grown)).sizes
                fixed = node_fixed(devices, sizes, plan, plan.corners, biases)
            lift = fewest(lambda count: lift_shortfalls(devices, sizes, plan, biases, drains,
                                                        count, fixed),
                          LIFT_STEP, most_fingers(context, dict(core, **grown), "lift", LIFT_STEP),
                          "the lift device", "the area row")
            if lift > core["lift"].m:
                grown["lift"] = replace(core["lift"], m=lift)
        core.update(grown)
        refuse_area(context, compose(context, core).sizes,
                    ", ".join(sorted(grown)) or "the core")
        if not grown:
            return sizing, biases, predictions


def matching_length(context, core, lengths, fingers_of, needed):
    """Transconductor length and fingers for needed um2 of gate, among the
    lengths whose block still fits the area row."""
    def fits(length):
        trial = dict(core, transconductor=replace(core["transconductor"], l=length,
                                                  m=fingers_of(length)))
        return area_check(context, compose(context, trial).sizes).margin >= 0

    fitting = [length for length in lengths if fits(length)]
    if not fitting:
        raise Refusal(f"area: no transconductor length fits the area row at "
                      f"{core['transconductor'].m} fingers")
    try:
        return matching.length_and_fingers(fitting, fingers_of, context.kit.grid.finger_w_um,
                                           needed, FINGER_STEP)
    except SizerError:
        if len(fitting) == len(lengths):
            raise
        longest = max(fitting)
        area = fingers_of(longest) * context.kit.grid.finger_w_um * longest
        raise Refusal(f"area: the imbalance target needs {needed:.1f} um2 of transconductor "
                      f"gate, and the longest length whose block fits the area row, "
                      f"{longest:g} um, gives {area:.1f} um2") from None


def current_fingers(transconductor, typical, targets):
    """Transconductor fingers that bring the predicted core current at tt to
    its target; the bias branches do not scale with them."""
    scale = ((targets.core_current - typical.bias_current)
             / (typical.core_current - typical.bias_current))
    return even_fingers(transconductor.m * scale)


def size_bias_resistors(context, core, biases):
    """Largest switch-gate and RF-gate bias resistors whose nodes settle in
    time; returns the roles whose size changed."""
    changed = []
    for role in ("lo_bias_res", "bias_res"):
        least, greatest = bias_resistor_range(context.plan, biases, role)
        if greatest < least:
            raise Refusal(f"settling: the {role} node needs at most {greatest / 1e3:.2f} kohm to "
                          f"settle and at least {least / 1e3:.2f} kohm for its high-pass corner")
        size = resistor_size(context.kit, context.rates, greatest, name=role)
        if size != core[role]:
            core[role] = size
            changed.append(role)
    return changed


def solve(design, kit, tables=TABLE_ROOT, folder=None, netlist_path=None, jobs=None, point=None):
    """Size the design on kit, at point if one is given, and predict it at every corner."""
    plan = read_plan(design, kit)
    if point is not None:
        plan = replace(plan, targets=replace(plan.targets, gm_id=point.gm_id))
    typical = plan.corners[0]
    if typical.name != "tt":
        raise SizerError(f"{design.path}: the first [[range.corner]] must be tt, not {typical.name}")
    design.sizes(kit)
    if kit.capacitor_finger_um is None:
        raise SizerError(f"kit {kit.name}: rules.capacitor_finger_um is needed to size the "
                         f"coupling capacitors")
    folder = Path(folder or f"build/{kit.name}/{design.name}/size")
    devices = Devices(kit, tables)
    coefficients = mismatch_coefficients(kit)
    netlist_path = Path(netlist_path or f"views/{kit.name}/{design.name}.spice")
    context = Context(design, kit, plan, devices, resistor_rates(kit, typical, folder / "resistors"),
                      folder, folder / f"{design.name}.spice", jobs)
    lengths = tabulated_lengths(devices, plan, kit)
    if point is not None and not any(abs(point.length - length) < 1e-9 for length in lengths):
        raise SizerError(f"transconductor: L = {point.length:g} um is not a tabulated length "
                         f"({', '.join(f'{length:g}' for length in lengths)})")

    finger = kit.grid.finger_w_um
    capacitor = {role: Size(*sides, FIRST_CAPACITOR)
                 for role, sides in kit.capacitor_finger_um.items()}
    length = point.length if point is not None else kit.min_l_um
    core = {
        "transconductor": Size(finger, length, first_fingers(devices, plan, Size(finger, length, 1))),
        "switch": Size(finger, kit.min_l_um, FINGER_STEP),
        "lift": Size(finger, kit.min_l_um, LIFT_STEP),
        "load": resistor_size(kit, context.rates, plan.targets.if_load_ohm, name="load"),
        "lo_coupling": capacitor["lo_coupling"],
        "coupling": capacitor["coupling"],
        "lo_bias_res": resistor_size(kit, context.rates, FIRST_BIAS_OHM, name="lo_bias_res"),
        "bias_res": resistor_size(kit, context.rates, FIRST_BIAS_OHM, name="bias_res"),
    }

    # The transconductor's fingers follow the core current, its length and
    # the switch and load areas follow the imbalance target, and each change
    # sizes the rest of the core again until nothing moves.
    floors, seen, passes = {}, [], []
    while True:
        sizing, biases, predictions = size_core(context, core, floors)
        tc = core["transconductor"]
        typical_prediction = predictions[0]
        _, density = transconductor_density(devices, plan, replace(tc, m=1))

        def fingers_of(length):
            unit = replace(tc, l=length, m=1)
            return even_fingers(tc.m * density / transconductor_density(devices, plan, unit)[1])

        corner_groups = balance_at_corners(devices, sizing.sizes, plan, biases, predictions,
                                           coefficients, indices=matching_corners(plan))
        switch = core["switch"]
        shortest = min(lengths)
        floor_areas = {"transconductor": finger * shortest * fingers_of(shortest),
                       "switch": switch.w * switch.l * switch.m, "load": 0.0}
        needed = matching_needs(plan, corner_groups, coefficients, floor_areas)
        if point is not None:
            length, fingers = point.length, fingers_of(point.length)
        else:
            length, fingers = matching_length(context, core, lengths, fingers_of,
                                              needed["transconductor"])
        switch_floor = math.ceil(needed["switch"] / (switch.w * switch.l) / FINGER_STEP
                                 * (1 - 1e-9)) * FINGER_STEP
        load = resistor_size(kit, context.rates, plan.targets.if_load_ohm,
                             least_area=needed["load"], name="load")
        passes.append((tc.l, tc.m, typical_prediction.core_current))
        # The load's geometry moves only its own matching share, because its
        # value stays if_load_ohm, so it changes no other size.
        core["load"] = load
        state = (length, fingers, switch_floor)
        if ((length, fingers) == (tc.l, tc.m) and switch_floor <= switch.m) or state in seen:
            break
        seen.append(state)
        core["transconductor"] = replace(tc, l=length, m=fingers)
        floors["switch"] = switch_floor

    if size_bias_resistors(context, core, biases) or core["load"] != sizing.sizes["load"]:
        sizing = compose(context, core)
        biases = corner_runs(context, sizing.sizes)
        predictions = [predict(devices, sizing.sizes, plan, corner, bias)
                       for corner, bias in zip(plan.corners, biases)]
        corner_groups = balance_at_corners(devices, sizing.sizes, plan, biases, predictions,
                                           coefficients, indices=matching_corners(plan))
    corner_groups = balance_at_corners(devices, sizing.sizes, plan, biases, predictions,
                                       coefficients, corner_groups)
    sizing.notes += core_notes(plan, sizing.sizes, needed, floor_areas, passes, predictions)
    checks = [check for corner, bias, prediction in zip(plan.corners, biases, predictions)
              for check in corner_checks(plan, corner, bias, prediction)]
    checks += matching_checks(plan, predictions)
    checks += bias_checks(plan, biases, {role: biases[0].rk if role == "lo_bias_res" else biases[0].rb
                                         for role in ("lo_bias_res", "bias_res")})
    supply = sizing.generator.supply(sizing.sizes, folder / "supply")
    checks += sizing.generator.checks()
    checks.append(area_check(context, sizing.sizes))
    balance = balance_document(plan, corner_groups, predictions, needed, coefficients)
    document = sizes_document(design, kit, sizing, plan, biases, predictions, checks, balance)
    estimate, limit, found = block_area(context, sizing.sizes)
    document["bias_generator"] = sizing.generator.document(supply)
    document["area"] = {"estimate_um2": estimate, "limit_um2": limit,
                        "block_um2": found.area_um2, "width_um": found.area_um2 / found.height_um,
                        "height_um": found.height_um, "ring_um": plan.targets.ring_um}
    return document, sizing, predictions, checks, context.draft


def core_notes(plan, sizes, needed, floors, passes, predictions):
    tc, switch, lift = sizes["transconductor"], sizes["switch"], sizes["lift"]
    if needed["transconductor"] <= floors["transconductor"] * (1 + 1e-9):
        matched = (f"the current sets the gate, and {plan.targets.iq_imbalance_db:g} dB of 3 sigma "
                   f"I/Q imbalance at {plan.targets.matching_temp_c:g} C needs no more of it")
    else:
        matched = (f"for the {needed['transconductor']:.1f} um2 that {plan.targets.iq_imbalance_db:g} "
                   f"dB of 3 sigma I/Q imbalance needs at {plan.targets.matching_temp_c:g} C")
    return [
        f"transconductor {tc.m} fingers at L {tc.l:g} um for {plan.targets.core_current * 1e6:g} uA "
        f"of core current at tt ({predictions[0].core_current * 1e6:.2f} uA predicted): "
        f"{tc.w * tc.l * tc.m:.1f} um2 of gate; {matched}",
        f"switch {switch.m} fingers: the fewest that hold the on-phase drop to "
        f"{plan.stack.switch_v * 1e3:g} mV and leave the transconductor its gate drive at every "
        f"corner, and at least the {needed['switch']:.1f} um2 of its imbalance share",
        f"lift device {lift.m} fingers at L {lift.l:g} um: the fewest that lift an opened source "
        f"node by {plan.targets.lift_ut:g} UT at every corner",
        f"loads {sizes['load'].m} x {sizes['load'].w:g} um by {sizes['load'].l:g} um, for at "
        f"least the {needed['load']:.1f} um2 of their imbalance share",
        f"LO coupling {sizes['lo_coupling'].m} and RF coupling {sizes['coupling'].m} capacitor "
        f"fingers, for {plan.targets.lo_swing_fraction:g} and {plan.targets.rf_swing_fraction:g} "
        f"of the swing at every corner",
        "passes: " + ", ".join(f"{fingers} at {length:g} um gave {current * 1e6:.2f} uA"
                               for length, fingers, current in passes),
    ]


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
    # The netlist is written from the sizes file, as the layout is, so the two
    # always draw the same block.
    files.write_text(out / "sizes.json", json.dumps(document, indent=1) + "\n")
    files.write_text(out / f"{design.name}_prediction.csv", prediction_text(design, kit, predictions))
    netlist.write(out / "sizes.json", kit, netlist_path)
    print(f"wrote {out / 'sizes.json'}, {out / f'{design.name}_prediction.csv'} and {netlist_path}")

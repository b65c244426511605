# ----------------------------------------------------------------------
# checks.py  Corner checks of a sized block
# ----------------------------------------------------------------------
import math
from dataclasses import dataclass

from .targets import matching_corners
from .table import thermal_voltage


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


def gate_bias_checks(plan, corner, bias):
    top = corner.vdd - plan.targets.gate_margin
    return [Check("gate bias", "replica (vb)", corner.name, bias.vb, top, top - bias.vb, "V"),
            Check("gate bias", "switch replica (vsw)", corner.name, bias.vsw, top, top - bias.vsw, "V")]


def corner_checks(plan, corner, bias, prediction):
    """Every check of one corner; margin is how far the value lies inside its limit."""
    targets, stack = plan.targets, plan.stack
    ut = float(thermal_voltage(corner.temp))
    top = corner.vdd - targets.gate_margin
    floor = targets.vds_floor_ut * ut
    band = plan.generator.band
    transconductor_vds = corner.vdd - prediction.load_drop - prediction.on_drop
    checks = gate_bias_checks(plan, corner, bias) + [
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
        Check("reference band", "ref_res", corner.name, prediction.reference_ratio,
              1 - band, band - abs(prediction.reference_ratio - 1), ""),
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


def format_value(value, unit):
    if unit == "A":
        return f"{value * 1e6:.2f} uA"
    if unit == "Hz":
        return f"{value / 1e6:.2f} MHz"
    if unit == "V":
        return f"{value * 1e3:.1f} mV"
    if unit == "dB":
        return f"{value:.3f} dB"
    if unit == "s":
        return f"{value * 1e9:.2f} ns"
    if unit == "us":
        return f"{value * 1e6:.2f} us"
    if unit == "um2":
        return f"{value:.0f} um2"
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


def matching_checks(plan, predictions):
    target = plan.targets.iq_imbalance_db
    return [Check("iq imbalance", "transconductors and switches", predictions[index].corner,
                  predictions[index].imbalance, target, target - predictions[index].imbalance, "dB")
            for index in matching_corners(plan)]

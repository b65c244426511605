# ----------------------------------------------------------------------
# targets.py  Design targets, corners and stack shares
# ----------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

from . import tomlfile
from .errors import SizerError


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
    core_current: float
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
    lo_swing_fraction: float
    rf_swing_fraction: float
    rf_common_v: float
    settle: float
    corner_ratio: float
    ring_um: float


@dataclass(frozen=True)
class GeneratorTargets:
    reference: float
    k: int
    band: float
    band_sigmas: float
    trim_step: float
    trim_range: float
    switch_share: float
    startup: float
    pair_l: float
    mirror_l: float
    replica_ratio: float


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
    area_max: float
    generator: GeneratorTargets = None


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
        core_current=number("targets", "core_current_ua", 1e-6) * 1e-6,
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
        lo_swing_fraction=number("targets", "lo_swing_fraction", 0.01),
        rf_swing_fraction=number("targets", "rf_swing_fraction", 0.01),
        rf_common_v=number("targets", "rf_common_v", 0.0),
        settle=number("targets", "settle_ns", 1e-3) * 1e-9,
        corner_ratio=number("targets", "corner_ratio", 1.0),
        ring_um=number("targets", "ring_um", 0.0),
    )
    for key in ("lo_swing_fraction", "rf_swing_fraction"):
        if not getattr(targets, key) < 1:
            fail("targets", key, "must lie below 1, which no capacitor reaches")
    if targets.lo_steps % 4:
        fail("targets", "lo_steps", "must be a multiple of 4, so that both pairs and both "
             "channels fall on steps")
    generator = GeneratorTargets(
        reference=number("generator", "reference_ua", 1e-6) * 1e-6,
        k=number("generator", "k", 2, whole=True),
        band=number("generator", "band", 1e-3),
        band_sigmas=number("generator", "band_sigmas", 1.0),
        trim_step=number("generator", "trim_step", 1e-3),
        trim_range=number("generator", "trim_range", 0.0),
        switch_share=number("generator", "switch_share", 1e-3),
        startup=number("generator", "startup_us", 1e-3) * 1e-6,
        pair_l=number("generator", "pair_l_um", 1e-3),
        mirror_l=number("generator", "mirror_l_um", 1e-3),
        replica_ratio=number("generator", "replica_ratio", 1e-3),
    )
    if not generator.band < 1:
        fail("generator", "band", "must lie below 1")
    if not generator.trim_step * 8 < 1:
        fail("generator", "trim_step", "must lie below 1/8, or code 0 would need a negative device")
    if generator.trim_range > 7 * generator.trim_step * (1 + 1e-9):
        fail("generator", "trim_range", f"must be at most 7 steps ({7 * generator.trim_step:g}), "
             f"the reach of code 15 above code 8")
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
                bound("core_current", "max") * 1e-6, bound("conversion_gain", "min"),
                bound("area", "max"), generator)

def matching_corners(plan):
    return [index for index, corner in enumerate(plan.corners)
            if abs(corner.temp - plan.targets.matching_temp_c) < 1e-9]

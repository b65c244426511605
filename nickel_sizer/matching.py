# ----------------------------------------------------------------------
# matching.py  I/Q imbalance from the kit's mismatch, and its gate area
# ----------------------------------------------------------------------
import math
from dataclasses import dataclass

from .errors import SizerError

DB_PER_NEPER = 20 / math.log(10)
SIGMAS = 3
SHIFT_V = 1e-3

# Devices of one role in one channel. The RF coupling, the gate bias and the
# bias generator are shared by I and Q, so they move both gains alike.
CHANNEL_COUNTS = {"transconductor": 4, "switch": 2, "lift": 2, "load": 2}
MOS_ROLES = ("transconductor", "switch", "lift")
SIZED = ("transconductor", "switch")


@dataclass(frozen=True)
class Group:
    role: str
    count: int
    sensitivity: float
    gm_id: float
    area: float


@dataclass(frozen=True)
class Coefficients:
    a_vt: float
    a_beta: float


@dataclass(frozen=True)
class Relative:
    a_r: float


def unit_variance(coefficients, gm_id):
    """Variance of one device times its area (um2): gate-referred in V2 for a
    MOS device, relative for a resistor.

    The Pelgrom coefficients are for a pair's difference, so one device has
    half the variance, and a MOS current factor's part is referred to the
    gate through the device's own gm/ID."""
    if isinstance(coefficients, Relative):
        return (coefficients.a_r * 1e-2) ** 2 / 2
    a_vt = coefficients.a_vt * 1e-3
    a_beta = coefficients.a_beta * 1e-2
    return (a_vt ** 2 + (a_beta / gm_id) ** 2) / 2


def weight(group, coefficients):
    """Variance of the I minus Q log gain that one group adds, times its
    device's gate area: two channels, count devices each."""
    return 2 * group.count * group.sensitivity ** 2 * unit_variance(coefficients, group.gm_id)


def sigma_db(groups, coefficients, areas=None):
    """Standard deviation of the I/Q gain imbalance in dB, each group at its
    own gate area unless areas gives another."""
    areas = areas or {}
    total = 0.0
    for group in groups:
        area = areas.get(group.role, group.area)
        if not area > 0:
            raise SizerError(f"{group.role}: gate area {area:g} um2 is not positive")
        total += weight(group, coefficients[group.role]) / area
    return DB_PER_NEPER * math.sqrt(total)


def target_areas(groups, coefficients, target_db, floors=("switch",), sized_roles=SIZED):
    """Least total gate area of the sized groups that puts 3 sigma of the
    imbalance at target_db, the other groups at their own areas. A sized
    group named in floors keeps its own area where its share falls below it.

    With the budget B for the sized groups and weights k, the least area
    sum n A subject to sum k / A = B puts A = sqrt(k / n) sum sqrt(k n) / B.
    A group held at its own area leaves the others what is left."""
    if not target_db > 0:
        raise SizerError(f"iq imbalance target {target_db:g} dB must be positive")
    budget = (target_db / SIGMAS / DB_PER_NEPER) ** 2
    sized = {group.role: group for group in groups if group.role in sized_roles}
    missing = [role for role in sized_roles if role not in sized]
    if missing:
        raise SizerError(f"iq imbalance: no {', '.join(missing)} group to size")
    for group in groups:
        if group.role not in sized_roles:
            budget -= weight(group, coefficients[group.role]) / group.area
    if not budget > 0:
        raise SizerError(f"iq imbalance: the devices that are not sized for matching spend "
                         f"the whole {target_db:g} dB on their own")

    free = dict(sized)
    areas = {}
    while True:
        left = budget - sum(weight(sized[role], coefficients[role]) / areas[role]
                            for role in areas)
        if not left > 0:
            raise SizerError("iq imbalance: the groups held at their own area spend "
                             f"the whole {target_db:g} dB")
        total = sum(math.sqrt(weight(group, coefficients[role]) * 2 * group.count)
                    for role, group in free.items())
        share = {role: math.sqrt(weight(group, coefficients[role]) / (2 * group.count))
                 * total / left for role, group in free.items()}
        held = [role for role in free if role in floors and share[role] < free[role].area]
        if not held:
            areas.update(share)
            return areas
        for role in held:
            areas[role] = free.pop(role).area
        if not free:
            return areas


def length_and_fingers(lengths, fingers_of, width, needed, step=1):
    """Transconductor length and fingers for a gate area of needed um2.

    The shortest tabulated length whose area, at the fingers that its current
    needs (fingers_of), reaches needed is taken, unless the length below it
    with fingers added up to needed, in whole steps, gives less area, so the
    grid's step costs at most one length's worth of extra fingers."""
    ordered = sorted(lengths)
    for index, length in enumerate(ordered):
        fingers = fingers_of(length)
        if fingers * width * length >= needed * (1 - 1e-9):
            break
    else:
        longest = ordered[-1]
        raise SizerError(f"iq imbalance: the transconductor needs {needed:.1f} um2 of gate, "
                         f"more than {fingers_of(longest) * width * longest:.1f} um2 at the "
                         f"tables' longest length, {longest:g} um")
    if index == 0:
        return length, fingers
    shorter = ordered[index - 1]
    added = math.ceil(needed / (width * shorter) * (1 - 1e-9) / step) * step
    added = max(fingers_of(shorter), added)
    if added * width * shorter < fingers * width * length:
        return shorter, added
    return length, fingers


def common_shift_gain(gain_of, role):
    """Per-device slope of the channel's log gain against one device's
    threshold, from a shift of every device of role in the channel.

    The devices of a role in a channel are alike, so to first order each
    carries an equal part of the common shift's slope."""
    up = gain_of({role: SHIFT_V})
    down = gain_of({role: -SHIFT_V})
    if not (up > 0 and down > 0):
        raise SizerError(f"{role}: the channel gain is not positive with its threshold "
                         f"shifted by {SHIFT_V * 1e3:g} mV")
    return (math.log(up) - math.log(down)) / (2 * SHIFT_V) / CHANNEL_COUNTS[role]

# ----------------------------------------------------------------------
# generator_rules.py  Sizing rules of the bias generator
# ----------------------------------------------------------------------
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from . import generator, spice
from .checks import Check
from .design import Size
from .errors import SizerError
from .operating import echo_lines, figures
from .rules import resistor_size
from .table import thermal_voltage

# Roles that this module sizes
GENERATOR_ROLES = ("bias_cap", "switch_bias", "switch_bias_mirror",
                   "ref_n1", "ref_n2", "ref_res", "ref_p", "ref_p_out", "trim_fixed", "trim_unit",
                   "trim_switch", "inverter_n", "inverter_p", "startup_pull", "startup_kick",
                   "startup_sense")

KICK_RATIO  = 10.0     # kick current over the reference current, gate and drain at VDD
HOLD_SHARE  = 0.01     # kick current over the reference current in the normal state
SIGMAS_PULL = 3.0      # pull-up threshold offset in the hold and start-up runs

# Slopes of v(nr) on each threshold before the first run, V/V: the pair's
# threshold over n, the mirror's ratio times UT, as SKY130 gives them at tt
HAND_SLOPES = {"mn1": 0.85, "mn2": -0.87, "mp1": -0.6, "mp2": 0.59}

# The kick's gate 1 V below su, so the start-up branch cannot disturb the
# runs that size the reference before the sense device is sized
QUIET = {"msu2": -1.0}
# Bounds of the searches: the pair's fingers and the trim unit's, and any
# other device's, far past what the area row holds
MOST_FINGERS = 64
MOST_UNITS   = 8
MOST_DEVICE  = 4096


def ut(corner):
    return float(thermal_voltage(corner.temp))


def mirror_counts(unit, targets, ratio):
    """Fingers of mp2, the fixed trim device, the code-8 trim total and mwp for
    a trim unit of unit fingers, the code-8 mirror ratio and the mwp share."""
    total = round(unit / targets.trim_step)
    fixed = total - 8 * unit
    if fixed < 1:
        raise SizerError(f"trim: a step of {targets.trim_step:g} leaves no fixed trim device")
    diode = max(1, round(total / ratio))
    return diode, fixed, total, max(1, round(targets.switch_share * diode))


class Runner:
    """ngspice runs of the generator at every corner of the plan."""

    def __init__(self, kit, plan, folder, jobs):
        self.kit, self.plan, self.folder, self.jobs = kit, plan, Path(folder), jobs
        self.count = 0

    def _next(self, label):
        self.count += 1
        return self.folder / f"{self.count:03d}_{label}"

    def each_corner(self, work, label):
        base = self._next(label)
        with ThreadPoolExecutor(max_workers=self.jobs or len(self.plan.corners)) as pool:
            return list(pool.map(lambda corner: work(corner, base / corner.name),
                                 self.plan.corners))

    def states(self, cases, label, quiet=True):
        """Operating points of every case at every corner; cases are (sizes,
        shifts), run with the kick held off unless quiet is False."""
        if quiet:
            cases = [(sizes, dict(QUIET, **shifts)) for sizes, shifts in cases]
        return self.each_corner(lambda corner, folder: generator.operating_points(
            self.kit, cases, corner, self.plan.trim_code, folder), label)

    def startup(self, sizes, shifts, label):
        return self.each_corner(lambda corner, folder: generator.startup_time(
            self.kit, sizes, corner, self.plan.trim_code, shifts, folder), label)


def finger_current(kit, corner, kind, size, vgs, vds, folder):
    """Drain current of one finger, gate and drain at the given voltages."""
    polarity = kit.polarity(kind)
    sign = 1 if polarity == "n" else -1
    lines = [f"* one {kind} finger at {corner.name}, written by nickel-sizer size"]
    lines += spice.corner_header(kit, corner.process, corner.res) + [f".temp {corner.temp:g}"]
    lines += [f"vg g 0 {sign * vgs:g}", f"vd d 0 {sign * vds:g}",
              spice.instance_line(kit, "xm", kind, ("d", "g", "0", "0"), size.l).replace(
                  f"w={kit.grid.finger_w_um:g}", f"w={size.w:g}")]
    lines += [".control", "op"] + echo_lines({"current": f"{-sign}*i(vd)"}) + [".endc", ".end"]
    values = figures(spice.run(kit, folder, "\n".join(lines) + "\n"), folder)
    if "current" not in values or not values["current"] > 0:
        raise SizerError(f"ngspice in {folder} gave no current for one {kind} finger")
    return values["current"]


def capacitor_farads(kit, corner, kind, size, gate_v, folder):
    """Gate capacitance of one capacitor finger, source and drain at ground."""
    lines = [f"* one {kind} capacitor finger at {corner.name}, written by nickel-sizer size"]
    lines += spice.corner_header(kit, corner.process, corner.res) + [f".temp {corner.temp:g}"]
    lines += [f"vg g 0 {gate_v:g}",
              spice.instance_line(kit, "xc", kind, ("0", "g", "0", "0"), size.l).replace(
                  f"w={kit.grid.finger_w_um:g}", f"w={size.w:g}")]
    terms = []
    for vector in kit.spice.vectors["cgg"]:
        sign = "-" if vector.startswith("-") else "+"
        terms.append(f"{sign} {spice.probe(kit, 'xc', kind, vector.lstrip('-'))}")
    lines += [".control", "op"] + echo_lines({"cap": " ".join(terms).lstrip("+ ")})
    lines += [".endc", ".end"]
    values = figures(spice.run(kit, folder, "\n".join(lines) + "\n"), folder)
    if "cap" not in values or not values["cap"] > 0:
        raise SizerError(f"ngspice in {folder} gave no capacitance for one {kind} finger")
    return values["cap"]


def bias_cap(kit, plan, farads, rb_ohms):
    """Fewest capacitor fingers of farads each that hold vb's impedance at
    f_LO under the RF gate resistor's over the corner ratio, since vb is
    their AC ground."""
    targets = plan.targets
    cap_w, cap_l = kit.capacitor_finger_um["bias_cap"]
    needed = targets.corner_ratio / (2 * math.pi * targets.f_lo * rb_ohms)
    return Size(cap_w, cap_l, max(1, math.ceil(needed / farads * (1 - 1e-9))))


def replica(kit, plan, density, length):
    """The tail and its switch: the width that carries replica_ratio times the
    reference at the transconductor's density, in fingers of about the
    transconductor's width, and one switch finger a tail finger."""
    finger, shortest = kit.grid.finger_w_um, kit.min_l_um
    width = plan.generator.replica_ratio * plan.generator.reference / density * finger
    count = max(1, round(width / finger))
    each = round(width / count, 2)
    if each < kit.min_finger_w_um:
        raise SizerError(f"gate bias: the replica needs {width:.3f} um of width, less than one "
                         f"{kit.min_finger_w_um:g} um finger, so it cannot set the "
                         f"transconductor's bias")
    return Size(each, length, count), Size(finger, shortest, count)


def resistor_ohms(rates, size):
    """Value of a resistor of size at the rates' corner."""
    per_um, heads = rates[size.w]
    return (per_um * size.l + heads) / size.m


def fewest_count(short, most, name):
    """Fewest count from 1 up to most for which short(count) is empty."""
    low, high = 0, 1
    while True:
        if high > most:
            found = short(most)
            if found:
                raise SizerError(f"{name}: {most} fingers still leave {found}")
            high = most
            break
        if not short(high):
            break
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if short(middle):
            low = middle
        else:
            high = middle
    return high


# ---- Sizing ---------------------------------------------------------------------
class Sizer:
    """The generator's sizes from the plan's generator targets. The replica
    takes replica_ratio times the reference at code 8 whatever its size, so
    the generator does not depend on the core."""

    def __init__(self, kit, plan, base, rates, folder, jobs=None):
        self.kit, self.plan, self.targets = kit, plan, plan.generator
        self.typical = plan.corners[0]
        self.runner = Runner(kit, plan, folder, jobs)
        self.sizes = dict(base)
        self.notes = []
        finger, shortest = kit.grid.finger_w_um, kit.min_l_um
        targets = self.targets

        # Switch-gate replica and the minimum devices
        self.ratio = targets.replica_ratio
        self.sizes["switch_bias"] = Size(finger, shortest, 1)
        minimum = Size(kit.min_finger_w_um, shortest, 1)
        for role in ("trim_switch", "inverter_n", "inverter_p"):
            self.sizes[role] = minimum

        # Reference resistor
        self.ohms = ut(self.typical) * math.log(targets.k) / targets.reference
        self.sizes["ref_res"] = resistor_size(kit, rates, self.ohms, name="ref_res")

        # Kick and bias capacitor
        vdd_finger = Size(finger, shortest, 1)
        currents = self.runner.each_corner(lambda corner, where: finger_current(
            kit, corner, "nmos", vdd_finger, corner.vdd, corner.vdd, where), "kick")
        kick = max(1, math.ceil(KICK_RATIO * targets.reference / min(currents) * (1 - 1e-9)))
        self.sizes["startup_kick"] = Size(finger, shortest, kick)
        self.sizes["bias_cap"] = Size(*kit.capacitor_finger_um["bias_cap"], 1)
        self.notes.append(f"kick: {kick} fingers sink {KICK_RATIO:g} times the reference with gate "
                          f"and drain at VDD ({min(currents) * 1e6:.3g} uA a finger at the weakest "
                          f"corner)")

    # ---- Group sizes --------------------------------------------------------
    def with_pair(self, sizes, fingers):
        pair = Size(self.kit.grid.finger_w_um, self.targets.pair_l, fingers)
        return dict(sizes, ref_n1=pair, ref_n2=replace(pair, m=self.targets.k * fingers))

    def with_mirror(self, sizes, unit, out):
        diode, fixed, total, switch = mirror_counts(unit, self.targets, self.ratio)
        finger = Size(self.kit.grid.finger_w_um, self.targets.mirror_l, 1)
        return dict(sizes, ref_p=replace(finger, m=diode), ref_p_out=replace(finger, m=out),
                    trim_fixed=replace(finger, m=fixed), trim_unit=replace(finger, m=unit),
                    switch_bias_mirror=replace(finger, m=switch))

    # ---- Checks on operating points ---------------------------------------------
    def floor(self, corner):
        return self.plan.targets.vds_floor_ut * ut(corner)

    def level(self, corner):
        return ut(corner) * math.log(self.targets.k)

    def deviations(self, states_by_corner, index):
        return [generator.regime(corner, states[index].nodes["nr"], self.targets.k) - 1
                for corner, states in zip(self.plan.corners, states_by_corner)]

    def shortfalls(self, states_by_corner, index, sigma=0.0):
        """Headroom of mp1 and mn2, nb's gate bias, the nominal band at every
        corner and, with sigma (relative) given, the band under mismatch at tt."""
        short = []
        margin = self.plan.targets.gate_margin
        for corner, states in zip(self.plan.corners, states_by_corner):
            nodes = states[index].nodes
            if corner.vdd - nodes["nb"] < self.floor(corner) or nodes["nb"] > corner.vdd - margin:
                short.append(f"{corner.name} nb {nodes['nb'] * 1e3:.0f} mV")
            if nodes["pb"] - nodes["nr"] < self.floor(corner):
                short.append(f"{corner.name} mn2 VDS {(nodes['pb'] - nodes['nr']) * 1e3:.0f} mV")
        values = self.deviations(states_by_corner, index)
        worst = max(range(len(values)), key=lambda place: abs(values[place]))
        if abs(values[worst]) > self.targets.band:
            short.append(f"band {1 + values[worst]:.3f} at {self.plan.corners[worst].name}")
        spread = abs(values[0]) + self.targets.band_sigmas * sigma
        if spread > self.targets.band:
            short.append(f"band at {self.typical.name} under mismatch {spread:.3f}")
        return ", ".join(short)

    # ---- Steps ------------------------------------------------------------------
    def slopes(self, sizes):
        cases = [(trial, dict(QUIET, **shifts)) for trial, shifts in generator.shift_cases(sizes)]
        states = generator.operating_points(self.kit, cases, self.typical, self.plan.trim_code,
                                            self.runner._next("slopes"))
        return generator.slopes_of(states)

    def sigma(self, sizes, slopes, nr):
        return generator.predicted_sigma(self.kit, sizes, slopes) / nr

    def centred(self, trials, label):
        """The mp1 count that centres the band of each trial, from operating points
        at two counts; v(nr) moves with the log of the count at every corner.
        Returns, a trial each, the count and its predicted deviations."""
        cases = []
        for trial in trials:
            diode = trial["ref_p"].m
            low = max(1, round(0.6 * diode))
            cases += [(dict(trial, ref_p_out=replace(trial["ref_p"], m=low)), {}),
                      (dict(trial, ref_p_out=replace(trial["ref_p"], m=diode)), {})]
        states = self.runner.states(cases, label)
        found = []
        for index, trial in enumerate(trials):
            diode = trial["ref_p"].m
            low = max(1, round(0.6 * diode))
            first = self.deviations(states, 2 * index)
            second = self.deviations(states, 2 * index + 1)
            best = None
            for out in range(max(1, round(0.5 * diode)), diode + 1):
                share = math.log(out / low) / math.log(diode / low) if diode > low else 0.0
                guess = [a + share * (b - a) for a, b in zip(first, second)]
                worst = max(abs(value) for value in guess)
                if best is None or worst < best[1]:
                    best = (out, worst, guess)
            found.append(best)
        return found

    def passes(self, trial, found, slopes):
        """Whether the predicted band of a centred trial holds, nominally at
        every corner and under mismatch at tt."""
        out, worst, guess = found
        trial = dict(trial, ref_p_out=replace(trial["ref_p"], m=out))
        nr = (1 + guess[0]) * self.level(self.typical)
        spread = abs(guess[0]) + self.targets.band_sigmas * self.sigma(trial, slopes, nr)
        return worst <= self.targets.band and spread <= self.targets.band

    def fewest_pair(self, mirrored, slopes):
        """Fewest pair fingers whose predicted band holds with the mirror given,
        by doubling and then bisection; None if MOST_FINGERS do not hold it."""
        found = {}

        def short(fingers):
            trial = self.with_pair(mirrored, fingers)
            (result,) = self.centred([trial], "reference")
            found[fingers] = result
            return "" if self.passes(trial, result, slopes) else "band"

        try:
            fingers = fewest_count(short, MOST_FINGERS, "reference pair")
        except SizerError:
            return None
        return fingers, found[fingers]

    def reference(self, sizes):
        """Fewest trim units, and at that the fewest pair fingers, that hold the
        pair's and the mirror's headroom and the band, nominally at every corner
        and under mismatch at tt; mp1 takes the count that centres the band."""
        slopes = dict(HAND_SLOPES)
        last = "the band unmet"
        for unit in range(1, MOST_UNITS + 1):
            mirrored = self.with_mirror(sizes, unit, 1)
            for _ in range(3):
                chosen = self.fewest_pair(mirrored, slopes)
                if chosen is None:
                    break
                fingers, (out, _, _) = chosen
                trial = self.with_pair(mirrored, fingers)
                outs = [count for count in (out, out - 1, out + 1) if 1 <= count <= trial["ref_p"].m]
                cases = [(dict(trial, ref_p_out=replace(trial["ref_p"], m=count)), {})
                         for count in outs]
                states = self.runner.states(cases, "reference_check")
                best = min(range(len(outs)), key=lambda index: max(
                    abs(value) for value in self.deviations(states, index)))
                trial["ref_p_out"] = replace(trial["ref_p"], m=outs[best])
                measured = self.slopes(trial)
                nr = states[0][best].nodes["nr"]
                last = self.shortfalls(states, best, self.sigma(trial, measured, nr))
                if not last:
                    return trial, measured
                if measured == slopes:
                    break
                slopes = measured
        raise SizerError(f"reference band: {MOST_UNITS} trim units and {MOST_FINGERS} pair "
                         f"fingers leave {last}")

    def switch_fingers(self, sizes):
        """Fewest trim-switch fingers a unit that drop at most 1 UT at every corner."""
        def short(fingers):
            trial = dict(sizes, trim_switch=replace(sizes["trim_switch"], m=fingers))
            states = self.runner.states([(trial, {})], "trim_switch")
            return ", ".join(f"{corner.name} {(corner.vdd - state.nodes['ts3']) * 1e3:.1f} mV"
                             for corner, (state,) in zip(self.plan.corners, states)
                             if corner.vdd - state.nodes["ts3"] > ut(corner))
        return fewest_count(short, MOST_DEVICE, "trim switch")

    def sense_fingers(self, sizes):
        """Fewest sense fingers that hold the kick under its share of the
        reference at every corner with the pull-up 3 sigma strong: powers of
        two in one run, then every count between the last two."""
        strong = {"msu1": -SIGMAS_PULL * generator.sigma_vt(self.kit, sizes["startup_pull"], "pmos")}
        limit = HOLD_SHARE * self.targets.reference

        def holding(counts):
            cases = [(dict(sizes, startup_sense=replace(sizes["startup_sense"], m=count)), strong)
                     for count in counts]
            states = self.runner.states(cases, "sense", quiet=False)
            return [all(corner_states[index].kick <= limit for corner_states in states)
                    for index in range(len(counts))]

        powers = [1 << power for power in range(MOST_DEVICE.bit_length())]
        low = 0
        for start in range(0, len(powers), 7):
            batch = powers[start:start + 7]
            held = holding(batch)
            if any(held):
                high = batch[held.index(True)]
                low = high // 2 if high > 1 else 0
                break
        else:
            raise SizerError(f"start-up sense: {MOST_DEVICE} fingers do not hold the kick under "
                             f"{limit * 1e9:.1f} nA")
        between = list(range(low + 1, high))
        for start in range(0, len(between), 16):
            batch = between[start:start + 16]
            held = holding(batch)
            if any(held):
                return batch[held.index(True)]
        return high

    def startup(self, sizes, sigmas=SIGMAS_PULL):
        weak = {"msu1": sigmas * generator.sigma_vt(self.kit, sizes["startup_pull"], "pmos")}
        return self.runner.startup(sizes, weak, "startup")

    def size(self):
        kit, targets = self.kit, self.targets
        sizes = dict(self.sizes,
                     startup_pull=Size(kit.min_finger_w_um, kit.min_l_um, 1),
                     startup_sense=Size(kit.grid.finger_w_um, kit.min_l_um, 1))
        sizes, _ = self.reference(sizes)
        sizes["trim_switch"] = replace(sizes["trim_switch"], m=self.switch_fingers(sizes))
        while True:
            sizes["startup_sense"] = replace(sizes["startup_sense"], m=self.sense_fingers(sizes))
            times = self.startup(sizes)
            if all(time is not None and time <= targets.startup for time, _ in times):
                break
            pull = sizes["startup_pull"]
            if pull.m >= 64:
                raise SizerError(f"start-up: 64 pull-up fingers still miss "
                                 f"{targets.startup * 1e6:g} us")
            sizes["startup_pull"] = replace(pull, m=pull.m + 1)
        self.sizes = sizes
        self.figures = self.report()
        return sizes

    # ---- Report -------------------------------------------------------------------
    def report(self):
        """Figures of the sized generator at every corner: the band and its
        predicted sigma, the slopes, the headroom, the kick's hold and the
        start-up times, nominal and with the pull-up 3 sigma weak."""
        sizes, k = self.sizes, self.targets.k
        states = self.runner.states(generator.shift_cases(sizes), "report")
        strong = {"msu1": -SIGMAS_PULL * generator.sigma_vt(self.kit, sizes["startup_pull"], "pmos")}
        held = self.runner.states([(sizes, strong)], "hold", quiet=False)
        weak = self.startup(sizes)
        nominal = self.startup(sizes, sigmas=0.0)
        out = {}
        for corner, corner_states, (hold,), slow, usual in zip(
                self.plan.corners, states, held, weak, nominal):
            nodes = corner_states[0].nodes
            slopes = generator.slopes_of(corner_states)
            out[corner.name] = {
                "ratio": generator.regime(corner, nodes["nr"], k),
                "sigma": generator.predicted_sigma(self.kit, sizes, slopes) / nodes["nr"],
                "slopes": slopes,
                "nodes": nodes,
                "kick_a": hold.kick,
                "startup_s": usual[0],
                "startup_weak_s": slow[0],
            }
        return out

    def supply(self, sizes, folder):
        """Share of a supply tone at f_IF on pb, vb and vsw at every corner, for
        the block's own sizes, whose vb capacitor the core sets."""
        runner = Runner(self.kit, self.plan, folder, self.runner.jobs)
        tones = runner.each_corner(lambda corner, where: generator.supply_transfer(
            self.kit, sizes, corner, self.plan.trim_code, self.plan.targets.f_if, QUIET, where),
            "supply")
        return {corner.name: tone for corner, tone in zip(self.plan.corners, tones)}

    def checks(self):
        """Checks of the generator at every corner; the band under mismatch
        refuses at tt only, where sign-off samples it."""
        plan, targets, found = self.plan, self.targets, []
        for corner in plan.corners:
            figures_ = self.figures[corner.name]
            nodes = figures_["nodes"]
            floor = self.floor(corner)
            spread = abs(figures_["ratio"] - 1) + targets.band_sigmas * figures_["sigma"]
            found += [
                Check("band, mismatch", "reference, 3 sigma at tt" if corner is self.typical
                      else "reference, 3 sigma elsewhere", corner.name, spread, targets.band,
                      targets.band - spread, "", refuses=corner is self.typical),
                Check("vds floor", "reference mn2", corner.name, nodes["pb"] - nodes["nr"], floor,
                      nodes["pb"] - nodes["nr"] - floor, "V"),
                Check("vds floor", "reference mp1", corner.name, corner.vdd - nodes["nb"], floor,
                      corner.vdd - nodes["nb"] - floor, "V"),
                Check("trim switch drop", "trim switch", corner.name, corner.vdd - nodes["ts3"],
                      ut(corner), ut(corner) - corner.vdd + nodes["ts3"], "V"),
                Check("kick, running", "start-up kick", corner.name, figures_["kick_a"],
                      HOLD_SHARE * targets.reference,
                      HOLD_SHARE * targets.reference - figures_["kick_a"], "A"),
            ]
            time = figures_["startup_weak_s"]
            found.append(Check("start-up", "generator, pull-up 3 sigma weak", corner.name,
                               math.inf if time is None else time, targets.startup,
                               -math.inf if time is None else targets.startup - time, "us"))
        return found

    def document(self, supply):
        corners = {name: dict(figures_, supply_share=supply[name])
                   for name, figures_ in self.figures.items()}
        return {"notes": self.notes, "corners": corners}

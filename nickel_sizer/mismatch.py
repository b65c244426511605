# ----------------------------------------------------------------------
# mismatch.py  Pelgrom coefficients from unit-pair Monte Carlo
# ----------------------------------------------------------------------
import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import files, rawfile, spice
from .errors import SizerError
from .kits import GENERATED_BEGIN, GENERATED_END, KINDS, KIT_FOLDER, generated_span, load_kit
from .sweep import combine

RUN_ROOT          = Path("build/mismatch")
DEFAULT_PAIRS     = 250
DEFAULT_SEED      = 1
LEVEL             = 0.95
Z_LEVEL           = 1.959964
TOLERANCE         = 0.10
OVERDRIVE_V       = 0.3
OVERDRIVE_SLACK_V = 0.05
READ_QUANTITIES   = ("id", "gm", "vth")
RESISTANCE_SLACK  = 0.25
VERSION_LINE      = re.compile(r"^(ngspice-\S+) done", re.MULTILINE)


# ----------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------

def chi_square_quantile(z, freedom):
    """Quantile of the chi-square distribution at the normal quantile z.

    The Wilson-Hilferty cube is used, so that NumPy alone will do. It is
    within 0.1 % of the exact value from 30 degrees of freedom up."""
    if not freedom > 0:
        raise SizerError(f"a chi-square quantile needs degrees of freedom above 0, not {freedom}")
    spread = 2.0 / (9.0 * freedom)
    return freedom * max(1.0 - spread + z * math.sqrt(spread), 0.0) ** 3


def sigma_bounds(freedom):
    """Factors on an estimated sigma that give its 95 % interval."""
    upper_quantile = chi_square_quantile(Z_LEVEL, freedom)
    lower_quantile = chi_square_quantile(-Z_LEVEL, freedom)
    if lower_quantile <= 0:
        return math.sqrt(freedom / upper_quantile), math.inf
    return math.sqrt(freedom / upper_quantile), math.sqrt(freedom / lower_quantile)


def check_interval(value, low, high, tolerance=TOLERANCE):
    """Refuse an interval that reaches further than tolerance from its value."""
    values = (value, low, high)
    if any(isinstance(item, bool) or not isinstance(item, (int, float)) or math.isnan(item)
           for item in values):
        raise SizerError(f"interval [{low}, {high}] of {value} is not made of numbers")
    if not low <= value <= high:
        raise SizerError(f"interval [{low:g}, {high:g}] does not hold its value {value:g}")
    if low < value * (1 - tolerance) or high > value * (1 + tolerance):
        below = (low / value - 1) * 100 if value else -math.inf
        above = (high / value - 1) * 100 if value else math.inf
        raise SizerError(f"95 % interval of {below:+.1f} % to {above:+.1f} % "
                         f"reaches past the {tolerance * 100:g} % allowed")


def fewest_pairs(tolerance=TOLERANCE):
    count = 2
    while True:
        low, high = sigma_bounds(count - 1)
        if low >= 1 - tolerance and high <= 1 + tolerance:
            return count
        count += 1


def check_pairs(pairs):
    if isinstance(pairs, bool) or not isinstance(pairs, int) or pairs < 2:
        raise SizerError(f"the pair count must be a whole number of at least 2, not {pairs!r}")
    low, high = sigma_bounds(pairs - 1)
    try:
        check_interval(1.0, low, high)
    except SizerError as error:
        raise SizerError(f"{pairs} pairs give a sigma whose {error}; "
                         f"at least {fewest_pairs()} pairs are needed") from None


@dataclass(frozen=True)
class Geometry:
    width_um: float
    length_um: float
    pairs: int
    sigma: float
    coefficient: float


@dataclass(frozen=True)
class Fit:
    geometries: tuple
    coefficient: float
    interval: tuple


def fit(samples, part="gate"):
    """Pelgrom coefficient through the origin from (width_um, length_um, differences).

    Each geometry gives sigma of its pair differences. The coefficient is the
    least-squares slope of sigma against 1/sqrt(WL), and its interval takes
    the degrees of freedom that the slope's variance works out to."""
    samples = list(samples)
    geometries = []
    for index, sample in enumerate(samples):
        try:
            width, length, differences = sample
        except (TypeError, ValueError):
            raise SizerError(f"geometry {index}: needs a width, a length and the differences") from None
        if any(isinstance(item, bool) or not isinstance(item, (int, float))
               or not math.isfinite(item) or item <= 0 for item in (width, length)):
            raise SizerError(f"geometry {index}: W {width!r} and L {length!r} um "
                             f"must be positive numbers")
        try:
            values = numpy.asarray(differences, dtype=float)
        except (TypeError, ValueError):
            raise SizerError(f"geometry {index}: the differences are not numbers") from None
        if values.ndim != 1 or len(values) < 2:
            raise SizerError(f"geometry {index}: needs at least 2 pair differences, "
                             f"not {values.size}")
        if not numpy.all(numpy.isfinite(values)):
            raise SizerError(f"geometry {index}: {int(numpy.sum(~numpy.isfinite(values)))} "
                             f"pair differences are not finite")
        sigma = float(numpy.std(values, ddof=1))
        geometries.append(Geometry(float(width), float(length), len(values), sigma,
                                   sigma * math.sqrt(width * length)))

    areas = {round(geometry.width_um * geometry.length_um, 9) for geometry in geometries}
    if len(areas) < 2:
        raise SizerError(f"a Pelgrom fit needs at least 2 {part} areas, not {len(areas)}")

    scale = numpy.array([1 / math.sqrt(g.width_um * g.length_um) for g in geometries])
    sigmas = numpy.array([g.sigma for g in geometries])
    freedoms = numpy.array([g.pairs - 1 for g in geometries], dtype=float)
    coefficient = float(numpy.sum(scale * sigmas) / numpy.sum(scale ** 2))
    freedom = float(numpy.sum(scale ** 2) ** 2 / numpy.sum(scale ** 4 / freedoms))
    low, high = sigma_bounds(freedom)
    return Fit(tuple(geometries), coefficient, (coefficient * low, coefficient * high))


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def bench_of(kit):
    if kit.spice.mismatch is None:
        raise SizerError(f"kit {kit.name}: the kit file has no spice.mismatch table, "
                         f"so its pairs cannot be run")
    return kit.spice.mismatch


def instance_name(kind, l_index, pair, side):
    return f"x{kind[0]}{l_index}_{pair}{side}"


def saved_terms(kit):
    terms = []
    for quantity in READ_QUANTITIES:
        for term in kit.spice.vectors[quantity]:
            if term.lstrip("-") not in terms:
                terms.append(term.lstrip("-"))
    return terms


def deck(kit, pairs, seed):
    """Every pair of every device and length in one operating point.

    All fingers of one length share their gate and drain nodes, and each
    draws its own mismatch from the seeded generator."""
    bench = bench_of(kit)
    lines = [f"* unit pairs of kit {kit.name}, {pairs} pairs at each length, seed {seed}",
             f".lib {kit.spice.library_path()} {bench.section}",
             f".option seed={seed}",
             f".temp {bench.temperature_c:g}"]
    saves = []
    for kind in KINDS:
        tag = kind[0]
        drain = f"d{tag}"
        lines.append(f"vd{tag} {drain} 0 {bench.drain_v:g}" if kind == "nmos"
                     else f"vd{tag} 0 {drain} {bench.drain_v:g}")
        for l_index, (length, gate_v) in enumerate(zip(bench.lengths_um, bench.gate_v[kind])):
            gate = f"g{tag}{l_index}"
            lines.append(f"vg{tag}{l_index} {gate} 0 {gate_v:g}" if kind == "nmos"
                         else f"vg{tag}{l_index} 0 {gate} {gate_v:g}")
            for pair in range(pairs):
                for side in "ab":
                    name = instance_name(kind, l_index, pair, side)
                    line = spice.instance_line(kit, name, kind, (drain, gate, "0", "0"), length)

                    # A unit finger passes mult=1, as the netlist does for m=1, because the
                    # SKY130 mismatch term divides by sqrt(l*w*mult).
                    if kit.mult_follows_m:
                        line += " mult=1"
                    lines.append(line)
                    probes = [spice.probe(kit, name, kind, term) for term in saved_terms(kit)]
                    saves.append("save " + " ".join(probes))

    # One save line a finger, because ngspice drops a save line that is too long.
    lines += [".control"] + saves + ["op", "write pairs.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Run and checks
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    kit: str
    pairs: int
    seed: int
    ngspice: str
    devices: dict
    resistor: "ResistorResult"


@dataclass(frozen=True)
class DeviceResult:
    kind: str
    device: str
    vt_mv: tuple
    correlation: tuple
    vt_fit: Fit
    beta_fit: Fit


def collect(kit, pairs, folder):
    """Arrays [length, pair, side] of id, gm and vth magnitudes for each kind."""
    bench = bench_of(kit)
    path = Path(folder) / "pairs.raw"
    plot = rawfile.read(path)[-1]
    shape = (len(bench.lengths_um), pairs, 2)
    arrays = {}
    for kind in KINDS:
        values = {quantity: numpy.empty(shape) for quantity in READ_QUANTITIES}
        for l_index in range(shape[0]):
            for pair in range(pairs):
                for s_index, side in enumerate("ab"):
                    name = instance_name(kind, l_index, pair, side)
                    for quantity in READ_QUANTITIES:
                        value = combine(kit, kind, plot, path, name, quantity)
                        if len(value) != 1:
                            raise SizerError(f"{path}: {len(value)} points, one expected")
                        values[quantity][l_index, pair, s_index] = value[0]
        values["id"] = numpy.abs(values["id"])
        values["vth"] = numpy.abs(values["vth"])
        arrays[kind] = values
    return arrays


def check_draws(kit, arrays, folder):
    """Every finger must have drawn its own mismatch, and VT must follow it."""
    bench = bench_of(kit)
    for kind, values in arrays.items():
        device = kit.device_name(kind)
        for quantity, array in values.items():
            if not numpy.all(numpy.isfinite(array)):
                raise SizerError(f"{folder}: {device} has non-finite {quantity}")
        if numpy.any(values["id"] <= 0) or numpy.any(values["gm"] <= 0):
            raise SizerError(f"{folder}: {device} has fingers without drain current or gm")
        for l_index, length in enumerate(bench.lengths_um):
            vth = values["vth"][l_index]
            if numpy.ptp(vth) == 0:
                raise SizerError(f"{folder}: {device} at L {length:g} um has one vth for every "
                                 f"finger, so vth does not follow the mismatch draw of "
                                 f"section {bench.section}")
            overdrive = bench.gate_v[kind][l_index] - float(numpy.mean(vth))
            if abs(overdrive - OVERDRIVE_V) > OVERDRIVE_SLACK_V:
                raise SizerError(f"kit {kit.name}: {device} at L {length:g} um runs "
                                 f"{overdrive * 1e3:.0f} mV above its mean VT, not "
                                 f"{OVERDRIVE_V * 1e3:.0f} +- {OVERDRIVE_SLACK_V * 1e3:.0f} mV; "
                                 f"set spice.mismatch.gate_v again")
        for quantity in ("id", "vth"):
            count = len(numpy.unique(values[quantity]))
            if count != values[quantity].size:
                raise SizerError(f"{folder}: {device} mismatch draws repeat, "
                                 f"{count} distinct {quantity} among {values[quantity].size} fingers")


def differences(values, l_index):
    """Pair differences of VT in mV and of the current factor in %."""
    current, gm, vth = (values[quantity][l_index] for quantity in READ_QUANTITIES)
    delta_vt = vth[:, 0] - vth[:, 1]
    delta_id = (current[:, 0] - current[:, 1]) / current.mean(axis=1)
    gm_over_id = (gm / current).mean(axis=1)
    return delta_vt * 1e3, (delta_id + gm_over_id * delta_vt) * 100


def check_seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise SizerError(f"the seed must be a whole number above 0, not {seed!r}")


def run_deck(kit, folder, text):
    """Run one deck in a fresh folder; return the ngspice version it names."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    output = spice.run(kit, folder, text)
    spice.check_temperatures(output, [bench_of(kit).temperature_c], folder)
    version = VERSION_LINE.search(output)
    if version is None:
        raise SizerError(f"{folder}: ngspice did not name its version")
    return version.group(1)


def measure(kit, pairs, seed, folder):
    """The MOS and resistor runs of the kit, fitted into a Result."""
    check_pairs(pairs)
    check_seed(seed)
    bench_of(kit)
    folder = Path(folder)
    version, devices = measure_devices(kit, pairs, seed, folder)
    resistor_version, resistor = measure_resistor(kit, pairs, seed, folder / "resistor")
    if resistor_version != version:
        raise SizerError(f"{folder}: the MOS run named {version} and the resistor run "
                         f"{resistor_version}")
    return Result(kit.name, pairs, seed, version, devices, resistor)


def measure_devices(kit, pairs, seed, folder):
    """One ngspice run of all MOS pairs; the version and a DeviceResult of each kind."""
    check_pairs(pairs)
    check_seed(seed)
    bench = bench_of(kit)
    folder = Path(folder)
    version = run_deck(kit, folder, deck(kit, pairs, seed))

    arrays = collect(kit, pairs, folder)
    check_draws(kit, arrays, folder)
    width = kit.grid.finger_w_um
    devices = {}
    for kind, values in arrays.items():
        vt_samples, beta_samples, correlation = [], [], []
        for l_index, length in enumerate(bench.lengths_um):
            delta_vt, delta_beta = differences(values, l_index)
            vt_samples.append((width, length, delta_vt))
            beta_samples.append((width, length, delta_beta))
            correlation.append(float(numpy.corrcoef(delta_vt, delta_beta)[0, 1]))
        vt_mv = tuple(float(numpy.mean(values["vth"][l_index])) * 1e3
                      for l_index in range(len(bench.lengths_um)))
        devices[kind] = DeviceResult(kind, kit.device_name(kind), vt_mv, tuple(correlation),
                                     fit(vt_samples), fit(beta_samples))
    (folder / "pairs.raw").unlink()
    return version, devices


# ----------------------------------------------------------------------
# Resistor pairs
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class ResistorResult:
    device: str
    resistance_ohm: tuple
    fit: Fit


def resistor_bench(kit):
    return bench_of(kit).resistor


def resistor_names(size, pair, side):
    """Instance, top node and source of one resistor."""
    stem = f"r{size}_{pair}{side}"
    return f"x{stem}", f"t{stem}", f"v{stem}"


def resistor_deck(kit, pairs, seed):
    """Every resistor pair of every size in one operating point.

    Each resistor has its own source, whose branch current gives its
    resistance, and draws its own mismatch from the seeded generator."""
    bench = bench_of(kit)
    resistor = resistor_bench(kit)
    lines = [f"* resistor pairs of kit {kit.name}, {pairs} pairs at each size, seed {seed}",
             f".lib {resistor.library_path()} {resistor.section}",
             f".option seed={seed}",
             f".temp {bench.temperature_c:g}"]
    saves = []
    for size, (width, length) in enumerate(zip(resistor.widths_um, resistor.lengths_um)):
        for pair in range(pairs):
            for side in "ab":
                name, top, source = resistor_names(size, pair, side)
                lines.append(f"{source} {top} 0 {resistor.voltage_v:g}")
                lines.append(resistor.instance.format(name=name, top=top, bottom="0", bulk="0",
                                                      device=kit.resistor, w=f"{width:g}",
                                                      l=f"{length:g}"))
                saves.append(f"save {source}#branch")
    lines += [".control"] + saves + ["op", "write pairs.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def collect_resistors(kit, pairs, folder):
    """Array [size, pair, side] of resistances in ohms."""
    resistor = resistor_bench(kit)
    path = Path(folder) / "pairs.raw"
    plot = rawfile.read(path)[-1]
    resistance = numpy.empty((len(resistor.widths_um), pairs, 2))
    for size in range(resistance.shape[0]):
        for pair in range(pairs):
            for s_index, side in enumerate("ab"):
                vector = f"i({resistor_names(size, pair, side)[2]})"
                if vector not in plot:
                    raise SizerError(f"{path}: ngspice wrote no vector {vector}")
                if len(plot[vector]) != 1:
                    raise SizerError(f"{path}: {len(plot[vector])} points, one expected")

                # The source's branch current flows into its positive node, so it is negative.
                with numpy.errstate(divide="ignore"):
                    resistance[size, pair, s_index] = -resistor.voltage_v / plot[vector][0]
    return resistance


def check_resistor_draws(kit, resistance, folder):
    """Every resistor must have drawn its own mismatch, near its nominal value."""
    resistor = resistor_bench(kit)
    if not numpy.all(numpy.isfinite(resistance)) or numpy.any(resistance <= 0):
        raise SizerError(f"{folder}: {kit.resistor} has resistors without a finite, "
                         f"positive resistance")
    for size, (width, length) in enumerate(zip(resistor.widths_um, resistor.lengths_um)):
        values = resistance[size]
        if numpy.ptp(values) == 0:
            raise SizerError(f"{folder}: {kit.resistor} at {width:g} x {length:g} um has one "
                             f"resistance for every resistor, so nothing follows the mismatch "
                             f"draw of section {resistor.section}")

        # Held to the sheet value, because a width in the wrong unit still runs cleanly.
        nominal = kit.resistor_sheet_ohm * length / width
        mean = float(numpy.mean(values))
        if abs(mean / nominal - 1) > RESISTANCE_SLACK:
            raise SizerError(f"kit {kit.name}: {kit.resistor} at {width:g} x {length:g} um "
                             f"averages {mean:.4g} ohm, more than {RESISTANCE_SLACK * 100:g} % "
                             f"from the {nominal:.4g} ohm of its sheet resistance; check "
                             f"spice.mismatch.resistor_line")
    count = len(numpy.unique(resistance))
    if count != resistance.size:
        raise SizerError(f"{folder}: {kit.resistor} mismatch draws repeat, {count} distinct "
                         f"resistances among {resistance.size} resistors")


def resistor_differences(resistance, size):
    """Pair differences of R in % of the pair's mean."""
    values = resistance[size]
    return (values[:, 0] - values[:, 1]) / values.mean(axis=1) * 100


def measure_resistor(kit, pairs, seed, folder):
    """One ngspice run of all resistor pairs; the version and a ResistorResult."""
    check_pairs(pairs)
    check_seed(seed)
    resistor = resistor_bench(kit)
    version = run_deck(kit, folder, resistor_deck(kit, pairs, seed))

    resistance = collect_resistors(kit, pairs, folder)
    check_resistor_draws(kit, resistance, folder)
    samples = [(width, length, resistor_differences(resistance, size))
               for size, (width, length) in enumerate(zip(resistor.widths_um, resistor.lengths_um))]
    means = tuple(float(numpy.mean(resistance[size])) for size in range(len(samples)))
    (Path(folder) / "pairs.raw").unlink()
    return version, ResistorResult(kit.resistor, means, fit(samples, part="resistor"))


# ----------------------------------------------------------------------
# Kit file section
# ----------------------------------------------------------------------

def command_line(kit_name, pairs, seed):
    return f"nickel-sizer mismatch --kit {kit_name} --pairs {pairs} --seed {seed}"


def listing(values, digits):
    return "[" + ", ".join(f"{value:.{digits}f}" for value in values) + "]"


def lengths_text(lengths):
    words = [f"{length:g}" for length in lengths]
    return ", ".join(words[:-1]) + f" and {words[-1]}" if len(words) > 1 else words[0]


def section(kit, result):
    """Text of the generated section, markers included, for one Result."""
    bench = bench_of(kit)
    command = command_line(kit.name, result.pairs, result.seed)
    lines = [
        GENERATED_BEGIN,
        "# Generated by `nickel-sizer mismatch`. Must not be edited by hand.",
        f"# Run: {command}",
        f"# Seed {result.seed}, {result.pairs} pairs at each length, W {kit.grid.finger_w_um:g} um, "
        f"L {lengths_text(bench.lengths_um)} um,",
        f"# {bench.temperature_c:g} C, model section {bench.section}, {result.ngspice}.",
        "# A_VT is in mV um and A_beta in % um, each fitted through the origin",
        "# against 1/sqrt(WL) with its 95 % interval. The sigmas and the",
        "# correlation of the two differences are given at each length.",
        "[mismatch]",
        f'command       = "{command}"',
        f"seed          = {result.seed}",
        f"pairs         = {result.pairs}",
        f'section       = "{bench.section}"',
        f"temperature_c = {bench.temperature_c!r}",
        f"drain_v       = {bench.drain_v!r}",
        f"width_um      = {kit.grid.finger_w_um!r}",
        f'ngspice       = "{result.ngspice}"',
    ]
    for kind in KINDS:
        device = result.devices[kind]
        vt, beta = device.vt_fit, device.beta_fit
        lines += [
            "",
            f"[mismatch.{kind}]",
            f'device          = "{device.device}"',
            f"lengths_um      = {listing(bench.lengths_um, 2)}",
            f"gate_v          = {listing(bench.gate_v[kind], 2)}",
            f"vt_mv           = {listing(device.vt_mv, 1)}",
            f"sigma_vt_mv     = {listing([g.sigma for g in vt.geometries], 3)}",
            f"sigma_beta_pct  = {listing([g.sigma for g in beta.geometries], 4)}",
            f"a_vt_each       = {listing([g.coefficient for g in vt.geometries], 3)}",
            f"a_beta_each     = {listing([g.coefficient for g in beta.geometries], 4)}",
            f"correlation     = {listing(device.correlation, 3)}",
            f"a_vt_mv_um      = {vt.coefficient:.3f}",
            f"a_vt_interval   = {listing(vt.interval, 3)}",
            f"a_beta_pct_um   = {beta.coefficient:.4f}",
            f"a_beta_interval = {listing(beta.interval, 4)}",
        ]
    lines += resistor_block(kit, result.resistor).splitlines()
    lines.append(GENERATED_END)
    return "\n".join(lines) + "\n"


def exact_listing(values):
    return "[" + ", ".join(repr(float(value)) for value in values) + "]"


def resistor_block(kit, resistor_result):
    """Lines of the [mismatch.resistor] table, from the blank line before it."""
    resistor = resistor_bench(kit)
    found = resistor_result.fit
    lines = [
        "",
        f"# The resistor pairs run in a deck of their own, with {resistor.voltage_v:g} V across",
        f"# each resistor and model section {resistor.section}. dR/R is taken against",
        "# the mean of the pair, and A_R is in % um, fitted through the origin",
        "# against 1/sqrt(WL) with its 95 % interval.",
        "[mismatch.resistor]",
        f'device         = "{resistor_result.device}"',
        f'section        = "{resistor.section}"',
        f"voltage_v      = {resistor.voltage_v!r}",
        f"widths_um      = {exact_listing(resistor.widths_um)}",
        f"lengths_um     = {exact_listing(resistor.lengths_um)}",
        f"resistance_ohm = {listing(resistor_result.resistance_ohm, 1)}",
        f"sigma_pct      = {listing([g.sigma for g in found.geometries], 4)}",
        f"a_r_each       = {listing([g.coefficient for g in found.geometries], 4)}",
        f"a_r_pct_um     = {found.coefficient:.4f}",
        f"a_r_interval   = {listing(found.interval, 4)}",
    ]
    return "\n".join(lines) + "\n"


def recorded_section(path):
    """The generated section of a kit file, markers included, or None."""
    text = files.read_text(path)
    span = generated_span(path, text)
    if span is None:
        return None
    return "\n".join(text.splitlines()[span[0] - 1:span[1]]) + "\n"


def replace_section(text, path, block):
    """Kit file text with its generated section replaced by block, or block appended."""
    span = generated_span(path, text)
    lines = text.splitlines(keepends=True)
    if span is None:
        return text.rstrip("\n") + "\n\n" + block
    return "".join(lines[:span[0] - 1]) + block + "".join(lines[span[1]:])


def write_section(kit, result, folder=KIT_FOLDER, check_folder=None):
    """Rewrite the generated section of the kit file; return its path.

    The new text is loaded from a copy first, so a section that the loader
    would refuse never reaches the kit file."""
    path = Path(folder) / f"{kit.name}.toml"
    text = replace_section(files.read_text(path), path, section(kit, result))
    check_folder = Path(check_folder or RUN_ROOT / kit.name / "check")
    files.write_text(check_folder / path.name, text)
    load_kit(kit.name, folder=check_folder)
    return files.write_text(path, text)


def summary(kit, result):
    bench = bench_of(kit)
    lines = []
    for kind in KINDS:
        device = result.devices[kind]
        vt, beta = device.vt_fit, device.beta_fit
        lines.append(f"{kit.name} {device.device}: A_VT {vt.coefficient:.3f} mV um "
                     f"[{vt.interval[0]:.3f}, {vt.interval[1]:.3f}] (model "
                     f"{bench.model_a_vt_mv_um[kind]:g}), A_beta {beta.coefficient:.4f} % um "
                     f"[{beta.interval[0]:.4f}, {beta.interval[1]:.4f}]")
    found = result.resistor.fit
    lines.append(f"{kit.name} {kit.resistor}: A_R {found.coefficient:.4f} % um "
                 f"[{found.interval[0]:.4f}, {found.interval[1]:.4f}] (model "
                 f"{bench.resistor.model_a_r_pct_um:g})")
    return lines


def command(args):
    # A stale or garbled section must not stop its own renewal, so it is left unread.
    kit = load_kit(args.kit, generated=False)
    bench_of(kit)
    check_pairs(args.pairs)
    result = measure(kit, args.pairs, args.seed, RUN_ROOT / kit.name)
    path = write_section(kit, result)
    for line in summary(kit, result):
        print(line)
    print(f"wrote the mismatch section of {path}")

# ----------------------------------------------------------------------
# generator_mc.py  Mismatch Monte Carlo of the bias generator
# ----------------------------------------------------------------------
import csv
import io
import math
import os
import shutil
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import files, generator, spice
from .design import load_design
from .errors import SizerError
from .kits import load_kit
from .mismatch import check_seed
from .operating import GENERATOR_GUARD, echo_lines, figures
from .sizes_file import read_sizes
from .table import thermal_voltage
from .targets import read_plan

DEFAULT_SAMPLES = 64
DEFAULT_SEED    = 1
DEFAULT_CORNERS = ("tt", "ss_cold", "ff_hot")

# The operating point slows with the square of the copies in a deck: 16
# copies ran in 5 s and 64 in 47 s at ss_cold, so larger samples are split.
# A copy's draw also depends on the copies beside it, so a new deck size
# gives new samples and the committed table must be renewed with it.
COPIES_PER_DECK = 16
SEED_STRIDE     = 1000
KICK_OFF_V      = -1.0
PRINT_DIGITS    = 12
SUPPLY_SLACK_V  = 1e-6

COLUMNS = ("corner", "process", "vdd_v", "temp_c", "samples", "mean", "sigma",
           "sigma_relative", "min", "max", "outside_band", "reach", "band", "within_band",
           "predicted_sigma_relative")


# ---- Statistics -------------------------------------------------------------
@dataclass(frozen=True)
class Spread:
    """Spread of v(nr)/(UT ln K) over the copies of one corner."""
    samples: int
    mean: float
    sigma: float
    least: float
    greatest: float
    outside: int
    reach: float
    band: float

    @property
    def within(self):
        return self.reach <= self.band


def spread(ratios, band, sigmas=3.0):
    """Mean, sample sigma, extremes and copies past 1 +- band; reach is
    sigmas times sigma plus the mean's distance from 1."""
    values = numpy.asarray(ratios, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise SizerError(f"a spread needs at least 2 copies, not {values.size}")
    if not numpy.all(numpy.isfinite(values)):
        raise SizerError(f"{int(numpy.sum(~numpy.isfinite(values)))} of {values.size} "
                         f"ratios are not finite")
    mean = float(numpy.mean(values))
    sigma = float(numpy.std(values, ddof=1))
    outside = int(numpy.sum(numpy.abs(values - 1.0) > band))
    return Spread(int(values.size), mean, sigma, float(numpy.min(values)),
                  float(numpy.max(values)), outside, sigmas * sigma + abs(mean - 1.0), band)


# ---- Checks ---------------------------------------------------------------------
def check_states(ratios, labels, corner_name):
    """Every copy must sit in the generator's normal state, never its dead one."""
    low, high = GENERATOR_GUARD
    wrong = [(label, ratio) for label, ratio in zip(labels, ratios) if not low <= ratio <= high]
    if wrong:
        shown = ", ".join(f"{label} at {ratio:.3g}" for label, ratio in wrong[:5])
        more = f" and {len(wrong) - 5} more" if len(wrong) > 5 else ""
        raise SizerError(f"generator Monte Carlo at {corner_name}: {len(wrong)} of {len(ratios)} "
                         f"copies put a v(nr)/(UT ln K) outside {low:g} to {high:g}, so they "
                         f"are not in the normal state ({shown}{more}); the run gives no figures")


def check_draws(levels, corner_name):
    """Each copy must have drawn its own mismatch."""
    levels = numpy.asarray(levels, dtype=float)
    distinct = len(numpy.unique(levels))
    if distinct == 1:
        raise SizerError(f"generator Monte Carlo at {corner_name}: all {levels.size} copies have "
                         f"v(nr) = {levels[0]:.12g} V, so no mismatch was drawn")
    if distinct != levels.size:
        raise SizerError(f"generator Monte Carlo at {corner_name}: mismatch draws repeat, "
                         f"{distinct} distinct v(nr) among {levels.size} copies")


def check_pair(sizes, k):
    """The pair's area ratio must be the design's K, or the regime is mislabelled."""
    small, large = sizes["ref_n1"], sizes["ref_n2"]
    ratio = (large.w * large.l * large.m) / (small.w * small.l * small.m)
    if abs(ratio / k - 1.0) > 1e-6:
        raise SizerError(f"the sizes give the reference pair an area ratio of {ratio:.6g}, "
                         f"not the design's K of {k}")


def kick_device(sizes):
    names = [device.name for device in generator.devices(sizes) if device.role == "startup_kick"]
    if len(names) != 1:
        raise SizerError(f"the generator holds {len(names)} start-up kick devices, not one")
    return names[0]


def pick_corners(plan, names):
    known = {corner.name: corner for corner in plan.corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SizerError(f"--corners: {', '.join(unknown)} is no corner of the design "
                         f"({', '.join(known)})")
    if len(set(names)) != len(names):
        raise SizerError(f"--corners: {' '.join(names)} names a corner twice")
    if not names:
        raise SizerError("--corners: at least one corner is needed")
    return [known[name] for name in names]


def check_counts(samples, jobs):
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise SizerError(f"--samples {samples}: at least 2 copies are needed for a sigma")
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise SizerError(f"--jobs {jobs}: at least one job is needed")


# ---- Prediction ------------------------------------------------------------------
def predicted_sigmas(document, path):
    """The solver's relative sigma of v(nr), by corner name; empty without one."""
    entry = document.get("bias_generator")
    if not isinstance(entry, dict) or "corners" not in entry:
        return {}
    corners = entry["corners"]
    if not isinstance(corners, dict) or not all(isinstance(value, dict)
                                                for value in corners.values()):
        raise SizerError(f"{path}: bias_generator.corners must map corner names to tables")
    table = {name: value["sigma"] for name, value in corners.items() if "sigma" in value}
    key = "bias_generator.corners.{}.sigma"
    sigmas = {}
    for name, value in table.items():
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value) or value < 0):
            raise SizerError(f"{path}: {key.format(name)} = {value!r} is not a relative sigma")
        sigmas[str(name)] = float(value)
    return sigmas


# ---- Decks ----------------------------------------------------------------------
def split(samples, seed, copies=COPIES_PER_DECK):
    """(seed, copies) of each deck of one corner."""
    counts = [min(copies, samples - start) for start in range(0, samples, copies)]
    return [(seed + SEED_STRIDE * index, count) for index, count in enumerate(counts)]


def deck(kit, sizes, corner, code, seed, copies, kick, level):
    lines = [f"* bias generator Monte Carlo at {corner.name}, {copies} copies, seed {seed}, "
             f"written by nickel-sizer generator-mc"]
    lines += generator.header(kit, corner, mismatch=True, seed=seed)
    lines += generator.subckt_lines(kit, sizes)
    lines += generator.supplies(corner.vdd)
    for index in range(copies):
        lines.append(generator.instance(index, "vdd", code, "gen", {kick: KICK_OFF_V}))

    # Each copy's nr starts at UT ln K. Without it, the operating point put two
    # of 64 ss_cold copies' nr near 1e9 UT ln K, where the resistor model's
    # voltage coefficients open the resistor, as the conv bench once found.
    lines += [f".nodeset v(xg{index}.nr)={level:.6g}" for index in range(copies)]

    # v(nr) is printed, not echoed: echo keeps six digits, at which two of 64
    # copies would share a value about one run in ten and fail the repeat check.
    lines += [".control", f"set numdgt={PRINT_DIGITS}", "op"]
    lines += echo_lines({"supply": "v(vdd)"})
    for index in range(copies):
        lines += [f"let nr_{index} = v(xg{index}.nr)", f"print nr_{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_levels(output, copies, corner, folder):
    """v(nr) of each copy of one run, in V."""
    values = figures(output, folder)
    supply = values.get("supply")
    if supply is None or not abs(supply - corner.vdd) <= SUPPLY_SLACK_V:
        raise SizerError(f"ngspice in {folder} ran at {supply} V, not {corner.vdd:g} V")
    names = [f"nr_{index}" for index in range(copies)]
    missing = [name for name in names if name not in values]
    if missing:
        raise SizerError(f"ngspice in {folder} printed no {', '.join(missing)}")
    levels = numpy.array([values[name] for name in names])
    if not numpy.all(numpy.isfinite(levels)):
        bad = [name for name, level in zip(names, levels) if not math.isfinite(level)]
        raise SizerError(f"ngspice in {folder} printed {', '.join(bad)} as no finite voltage")
    return levels


# ---- Runs -----------------------------------------------------------------------
@dataclass
class Run:
    corner: object
    index: int
    seed: int
    copies: int
    folder: Path
    k: int = 4
    levels: numpy.ndarray = None
    seconds: float = 0.0

    def labels(self):
        return [f"xg{copy} of {self.folder}" for copy in range(self.copies)]


def run_deck(kit, sizes, code, kick, run):
    started = time.monotonic()
    shutil.rmtree(run.folder, ignore_errors=True)
    level = float(thermal_voltage(run.corner.temp)) * math.log(run.k)
    output = spice.run(kit, run.folder, deck(kit, sizes, run.corner, code, run.seed,
                                             run.copies, kick, level))
    run.levels = read_levels(output, run.copies, run.corner, run.folder)
    run.seconds = time.monotonic() - started
    return run


def simulate(kit, sizes, code, kick, runs, jobs):
    """Run every deck, jobs at a time; the wall time in s."""
    started = time.monotonic()
    failures = []
    with ThreadPoolExecutor(max_workers=min(jobs, len(runs))) as pool:
        futures = {pool.submit(run_deck, kit, sizes, code, kick, run): run for run in runs}
        for future in as_completed(futures):
            run = futures[future]
            try:
                future.result()
            except SizerError as error:
                failures.append(str(error))
                print(f"{run.corner.name} deck {run.index} (seed {run.seed}): failed", flush=True)
                continue
            print(f"{run.corner.name} deck {run.index} (seed {run.seed}): {run.copies} copies "
                  f"in {run.seconds:.1f} s", flush=True)
    if failures:
        raise SizerError(f"{len(failures)} of {len(runs)} decks failed: " + "; ".join(failures))
    return time.monotonic() - started


@dataclass(frozen=True)
class CornerResult:
    corner: object
    levels: numpy.ndarray
    ratios: numpy.ndarray
    spread: Spread
    predicted: float = None


def corner_result(corner, runs, generator_targets, predicted):
    levels = numpy.concatenate([run.levels for run in runs])
    labels = [label for run in runs for label in run.labels()]
    ratios = numpy.array([generator.regime(corner, level, generator_targets.k)
                          for level in levels])
    check_states(ratios, labels, corner.name)
    check_draws(levels, corner.name)
    found = spread(ratios, generator_targets.band, generator_targets.band_sigmas)
    return CornerResult(corner, levels, ratios, found, predicted)


# ---- Report ------------------------------------------------------------------------
def summary_line(result, sigmas):
    found = result.spread
    line = (f"{result.corner.name}: v(nr)/(UT ln K) mean {found.mean:.4f}, sigma {found.sigma:.4f} "
            f"({found.sigma / found.mean * 100:.2f} % of the mean), min {found.least:.4f}, "
            f"max {found.greatest:.4f}; {found.outside} of {found.samples} outside "
            f"1 +- {found.band:g}; {sigmas:g} sigma + |mean - 1| = {found.reach:.4f}, "
            f"{'within' if found.within else 'past'} the band")
    if result.predicted is None:
        return line + "; no prediction"
    return line + f"; predicted sigma {result.predicted * 100:.2f} % of the mean"


def number(value, form):
    return "no prediction" if value is None else format(value, form)


def report_text(results, command, note):
    stream = io.StringIO()
    stream.write(f"# generated by {command}\n")
    stream.write(f"# {note}\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(COLUMNS)
    for result in results:
        corner, found = result.corner, result.spread
        writer.writerow([corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}",
                         found.samples, f"{found.mean:.5f}", f"{found.sigma:.5f}",
                         f"{found.sigma / found.mean:.5f}", f"{found.least:.5f}",
                         f"{found.greatest:.5f}", found.outside, f"{found.reach:.5f}",
                         f"{found.band:g}", "yes" if found.within else "no",
                         number(result.predicted, ".5f")])
    return stream.getvalue()


def copies_text(results, runs):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(("corner", "deck", "seed", "copy", "v_nr", "ratio"))
    for result in results:
        mine = [run for run in runs if run.corner is result.corner]
        rows = [(run, copy) for run in mine for copy in range(run.copies)]
        for (run, copy), level, ratio in zip(rows, result.levels, result.ratios):
            writer.writerow([result.corner.name, run.index, run.seed, f"xg{copy}",
                             f"{level:.12g}", f"{ratio:.8f}"])
    return stream.getvalue()


def run_note(samples, seed, corners, jobs, wall, code, k):
    decks = split(samples, seed)
    sizes = sorted({copies for _, copies in decks}, reverse=True)
    return (f"{samples} copies at each of {len(corners)} corners in {len(decks)} "
            f"deck{'s' if len(decks) > 1 else ''} of {' or '.join(str(size) for size in sizes)}, "
            f"seeds {' '.join(str(deck_seed) for deck_seed, _ in decks)}; "
            f"trim code {code}, K {k}, start-up kick held off; {wall:.1f} s wall on {jobs} jobs")


def command_line(sizes_path, kit, design, samples, seed, names, out, report, jobs):
    return (f"nickel-sizer generator-mc --sizes {Path(sizes_path).as_posix()} --kit {kit.name} "
            f"--design {design.path.as_posix()} --samples {samples} --seed {seed} "
            f"--corners {' '.join(names)} --out {Path(out).as_posix()} "
            f"--report {Path(report).as_posix()} --jobs {jobs}")


# ---- Study -------------------------------------------------------------------------
def study(kit, design, sizes_path, names, samples, seed, jobs, out, report):
    check_counts(samples, jobs)
    check_seed(seed)
    plan = read_plan(design, kit)
    corners = pick_corners(plan, names)
    document, sizes = read_sizes(sizes_path, kit)
    check_pair(sizes, plan.generator.k)
    kick = kick_device(sizes)
    sigmas = predicted_sigmas(document, sizes_path)
    out = Path(out)

    runs = [Run(corner, index, deck_seed, copies, out / corner.name / f"deck{index}",
                plan.generator.k)
            for corner in corners
            for index, (deck_seed, copies) in enumerate(split(samples, seed))]
    wall = simulate(kit, sizes, plan.trim_code, kick, runs, jobs)

    results = [corner_result(corner, [run for run in runs if run.corner is corner],
                             plan.generator, sigmas.get(corner.name))
               for corner in corners]
    for result in results:
        print(summary_line(result, plan.generator.band_sigmas))

    command = command_line(sizes_path, kit, design, samples, seed, names, out, report, jobs)
    note = run_note(samples, seed, corners, jobs, wall, plan.trim_code, plan.generator.k)
    table = files.write_text(report, report_text(results, command, note))
    copies = files.write_text(out / "copies.csv", copies_text(results, runs))
    return results, table, copies, wall


def command(args):
    kit = load_kit(args.kit)
    design = load_design(args.design)
    sizes = args.sizes or f"build/{kit.name}/{design.name}/sizes.json"
    out = args.out or f"build/{kit.name}/{design.name}/generator_mc"
    report = args.report or f"doc/generator_mc/{design.name}_{kit.name}.csv"
    jobs = args.jobs if args.jobs is not None else os.cpu_count() or 1
    results, table, copies, wall = study(kit, design, sizes, list(args.corners), args.samples,
                                         args.seed, jobs, out, report)
    print(f"wrote {table} and {copies} ({wall:.1f} s wall)")

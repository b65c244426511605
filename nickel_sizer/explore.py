# ----------------------------------------------------------------------
# explore.py  Mixer core over gm/ID and L at constant current
# ----------------------------------------------------------------------
import csv
import io
import math
import multiprocessing
import os
import re
import shutil
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import files, tomlfile
from .design import load_design
from .errors import SizerError
from .kits import load_kit
from .sweep import TABLE_ROOT

GM_IDS        = (8.0, 11.0, 14.0, 17.0, 20.0, 22.0, 24.0, 26.0)
LONGEST_L_UM  = 1.0
DRAWN_AREA    = 29439.0
LENGTH_MATCH  = 1e-6

# Margins are written and drawn in these units, from the solver's own
DISPLAY_UNITS = {"V": ("mV", 1e3), "A": ("uA", 1e6), "Hz": ("MHz", 1e-6),
                 "dB": ("dB", 1.0), "um2": ("um2", 1.0), "": ("", 1.0)}

FIXED_COLUMNS = ("gm_id", "l_um", "status", "reason", "gain_db_tt", "core_current_ua_tt",
                 "area_um2")


# ---- Grid -----------------------------------------------------------------------
def values_of(option, texts):
    """Numbers of one grid option; each text may hold several, split by commas or spaces."""
    words = [word for text in texts for word in re.split(r"[\s,]+", str(text)) if word]
    if not words:
        raise SizerError(f"{option} names no value")
    values = []
    for word in words:
        try:
            value = float(word)
        except ValueError:
            raise SizerError(f"{option}: '{word}' is not a number") from None
        if not math.isfinite(value):
            raise SizerError(f"{option}: '{word}' is not a finite number")
        if any(abs(value - other) <= LENGTH_MATCH for other in values):
            raise SizerError(f"{option}: {word} is given twice")
        values.append(value)
    return sorted(values)


def table_lengths(kit):
    return kit.grid_of("nmos").l_um


def default_lengths(kit):
    return tuple(length for length in table_lengths(kit)
                 if kit.min_l_um - LENGTH_MATCH <= length <= LONGEST_L_UM + LENGTH_MATCH)


def grid(kit, gm_texts=None, length_texts=None):
    """The gm/ID values and the transconductor lengths of the sweep, each in rising order."""
    gm_ids = list(GM_IDS) if gm_texts is None else values_of("--gm-id", gm_texts)
    for gm_id in gm_ids:
        if gm_id <= 0:
            raise SizerError(f"--gm-id: {gm_id:g} /V must be above 0")

    if length_texts is None:
        return gm_ids, list(default_lengths(kit))
    tabulated = table_lengths(kit)
    lengths = []
    for length in values_of("--lengths", length_texts):
        match = [table for table in tabulated if abs(table - length) <= LENGTH_MATCH]
        if not match:
            raise SizerError(f"--lengths: {length:g} um is not a length of the {kit.name} "
                             f"tables ({', '.join(f'{table:g}' for table in tabulated)} um)")
        lengths.append(match[0])
    return gm_ids, lengths


def point_name(gm_id, length):
    return f"gm{gm_id:g}_l{length:g}"


# ---- One point --------------------------------------------------------------------
@dataclass
class Result:
    index: int
    gm_id: float
    length: float
    status: str = "crashed"
    reason: str = ""
    gain_db: float = None
    core_current: float = None
    area: float = None
    area_limit: float = None
    checks: list = field(default_factory=list)
    seconds: float = 0.0


def margins(checks):
    """The worst margin of each check and device as plain tuples, so they pickle."""
    from .solver import worst
    return [(check.name, check.device, check.corner, float(check.margin), check.unit,
             bool(check.refuses)) for check in worst(checks)]


def failed(checks):
    refused = [check for check in checks if check[5] and not check[3] >= 0]
    return "; ".join(f"{name} of the {device} at {corner}, margin "
                     f"{margin * display(unit)[1]:.4g} {display(unit)[0]}".rstrip()
                     for name, device, corner, margin, unit, _ in refused)


def run_point(index, gm_id, length, design, kit, folder, tables):
    """Size the core at one point; every outcome comes back as a Result."""
    result = Result(index, gm_id, length)
    started = time.monotonic()
    try:
        from .solver import Point, Refusal, solve
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        try:
            document, _, predictions, checks, _ = solve(
                design, kit, tables=tables, folder=folder,
                netlist_path=folder / f"{design.name}.spice", jobs=1,
                point=Point(gm_id=gm_id, length=length))
        except Refusal as refusal:
            result.status, result.reason = "refused", str(refusal)
            result.checks = margins(refusal.checks or [])
        except SizerError as error:
            result.status, result.reason = "refused", str(error)
        else:
            result.checks = margins(checks)
            typical = predictions[0]
            result.gain_db = float(typical.gain_db)
            result.core_current = float(typical.core_current)
            result.area = float(document["area"]["estimate_um2"])
            result.area_limit = float(document["area"]["limit_um2"])
            result.reason = failed(result.checks)
            result.status = "refused" if result.reason else "accepted"
    except Exception as error:
        result = Result(index, gm_id, length, "crashed", f"{type(error).__name__}: {error}")
        try:
            files.write_text(folder / "crash.txt", traceback.format_exc())
        except SizerError:
            pass
    result.seconds = time.monotonic() - started
    return result


# ---- Sweep ------------------------------------------------------------------------
def sweep(design, kit, gm_ids, lengths, jobs, work, tables=TABLE_ROOT):
    """Every point's Result in grid order (L outer, gm/ID inner), and the wall time."""
    points = [(gm_id, length) for length in lengths for gm_id in gm_ids]
    results = [None] * len(points)
    started = time.monotonic()

    # Jobs are forked, so a worker sees the parent's modules as they stand,
    # a stand-in solver included.
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=min(jobs, len(points)), mp_context=context) as pool:
        futures = {pool.submit(run_point, index, gm_id, length, design, kit,
                               work / point_name(gm_id, length), tables): index
                   for index, (gm_id, length) in enumerate(points)}
        for future in as_completed(futures):
            index = futures[future]
            try:
                result = future.result()
            except Exception as error:
                gm_id, length = points[index]
                result = Result(index, gm_id, length, "crashed",
                                f"{type(error).__name__}: {error}")
            results[index] = result
            print(progress_line(result), flush=True)
    return results, time.monotonic() - started


def progress_line(result):
    line = f"gm/ID {result.gm_id:g} /V, L {result.length:g} um: {result.status}"
    if result.gain_db is not None and result.area is not None:
        line += f", gain {result.gain_db:.2f} dB, area {result.area:.0f} um2"
    if result.reason:
        line += f" ({result.reason})"
    return line + f" [{result.seconds:.1f} s]"


# ---- Table ------------------------------------------------------------------------
def check_keys(results):
    """(name, device, unit) of every check, in order of first appearance over the grid."""
    keys = {}
    for result in results:
        for name, device, _, _, unit, _ in result.checks:
            keys.setdefault((name, device), unit)
    return [(name, device, unit) for (name, device), unit in keys.items()]


def display(unit):
    return DISPLAY_UNITS.get(unit, (unit, 1.0))


def check_columns(key):
    name, device, unit = key
    shown = display(unit)[0]
    return (f"{name} / {device} margin" + (f" ({shown})" if shown else ""),
            f"{name} / {device} corner")


def number(value, form):
    return "" if value is None or value != value else format(value, form)


def run_note(results, jobs, wall):
    return f"{len(results)} points on {jobs} jobs, {wall:.1f} s wall"


def table_text(results, command, jobs, wall):
    keys = check_keys(results)
    stream = io.StringIO()
    stream.write(f"# {command}\n")
    stream.write(f"# {run_note(results, jobs, wall)}\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(list(FIXED_COLUMNS) + [column for key in keys for column in check_columns(key)])
    for result in results:
        worst = {(name, device): (corner, margin)
                 for name, device, corner, margin, _, _ in result.checks}
        row = [f"{result.gm_id:g}", f"{result.length:g}", result.status,
               " ".join(result.reason.split()),
               number(result.gain_db, ".4f"),
               number(None if result.core_current is None else result.core_current * 1e6, ".4f"),
               number(result.area, ".1f")]
        for name, device, unit in keys:
            corner, margin = worst.get((name, device), ("", None))
            row += [number(None if margin is None else margin * display(unit)[1], ".6g"), corner]
        writer.writerow(row)
    return stream.getvalue()


def read_table(path):
    """The comment lines and the rows of a table written by explore."""
    lines = files.read_text(path).splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows:
        raise SizerError(f"{path}: no points")
    return comments, rows


# ---- Plot -------------------------------------------------------------------------
def plot(results, path, command, gain_min, drawn_area, drawn_gm_id, title, note=""):
    from matplotlib import colormaps
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.lines import Line2D

    keys = check_keys(results)
    lengths = sorted({result.length for result in results})
    columns = 4
    rows = 1 + math.ceil(len(keys) / columns)
    figure = Figure(figsize=(4.0 * columns, 3.0 * rows + 1.0))
    FigureCanvasAgg(figure)
    top = 1.0 - 0.9 / figure.get_figheight()
    bottom = 0.75 / figure.get_figheight()
    layout = figure.add_gridspec(rows, columns, hspace=0.6, wspace=0.35, left=0.05, right=0.98,
                                 top=top, bottom=bottom)
    palette = colormaps["viridis"]
    colour = {length: palette(index / max(1, len(lengths) - 1)) for index, length in
              enumerate(lengths)}

    def curves(axes, value_of):
        for length in lengths:
            points = [(result.gm_id, value_of(result), result.status) for result in results
                      if result.length == length]
            points = [point for point in points if point[1] is not None and point[1] == point[1]]
            if not points:
                continue
            axes.plot([x for x, _, _ in points], [y for _, y, _ in points], "-",
                      color=colour[length], linewidth=1.0)
            for marker, status in (("o", "accepted"), ("x", "refused")):
                chosen = [(x, y) for x, y, kind in points if kind == status]
                if chosen:
                    axes.plot([x for x, _ in chosen], [y for _, y in chosen], marker,
                              color=colour[length], markersize=5 if marker == "o" else 7,
                              markeredgewidth=1.5)
        axes.set_xlabel("gm/ID (1/V)")
        axes.grid(True, linewidth=0.3)

    # Gain and area
    gain = figure.add_subplot(layout[0, 0:2])
    curves(gain, lambda result: result.gain_db)
    if gain_min is not None:
        gain.axhline(gain_min, color="red", linestyle="--", linewidth=1.0)
        gain.annotate(f"gain row, {gain_min:g} dB min", (0.01, gain_min), color="red",
                      xycoords=("axes fraction", "data"), va="bottom", fontsize=8)
    gain.set_ylabel("gain at tt (dB)")
    gain.set_title("Predicted conversion gain", fontsize=10)

    area = figure.add_subplot(layout[0, 2:4])
    curves(area, lambda result: result.area)
    limits = sorted({result.area_limit for result in results if result.area_limit is not None})
    for limit in limits:
        area.axhline(limit, color="red", linestyle="--", linewidth=1.0)
        area.annotate(f"area limit, {limit:.0f} um2", (0.01, limit), color="red",
                      xycoords=("axes fraction", "data"), va="bottom", fontsize=8)
    if drawn_area is not None and drawn_gm_id is not None:
        area.plot([drawn_gm_id], [drawn_area], "*", color="black", markersize=12)
        area.annotate(f"drawn block, {drawn_area:.0f} um2", (drawn_gm_id, drawn_area),
                      textcoords="offset points", xytext=(-8, 8), ha="right", fontsize=8)
    area.set_ylabel("area estimate (um2)")
    area.set_title("Area estimate", fontsize=10)

    # Worst margin of each check
    for place, key in enumerate(keys):
        name, device, unit = key
        shown, scale = display(unit)
        axes = figure.add_subplot(layout[1 + place // columns, place % columns])

        def margin_of(result, key=key, scale=scale):
            for check in result.checks:
                if (check[0], check[1]) == key[:2]:
                    return check[3] * scale
            return None

        curves(axes, margin_of)
        axes.axhline(0.0, color="red", linewidth=1.0)
        axes.set_title(f"{name}, {device}", fontsize=9)
        axes.set_ylabel(f"margin ({shown})" if shown else "margin", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.xaxis.label.set_size(8)

    # Legend and the command
    handles = [Line2D([], [], color=colour[length], marker="o", label=f"L {length:g} um")
               for length in lengths]
    handles.append(Line2D([], [], color="grey", marker="x", linestyle="", markeredgewidth=1.5,
                          label="refused"))
    figure.legend(handles=handles, loc="upper right", ncol=min(len(handles), 6), fontsize=8)
    crashed = sum(result.status == "crashed" for result in results)
    if crashed:
        note += f", {crashed} crashed"
    figure.suptitle(title, x=0.02, ha="left", fontsize=12)
    figure.text(0.02, 0.005, command + (f"   ({note})" if note else ""), fontsize=8,
                family="monospace")

    # Written beside its place and moved, so an error leaves no partial plot
    path = Path(path)
    temporary = path.with_name(path.stem + ".tmp.png")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(temporary, dpi=110)
        os.replace(temporary, path)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        raise SizerError(f"{path}: cannot write: {error.strerror}") from None
    return path


# ---- Command ----------------------------------------------------------------------
def gain_row(design, kit):
    """The conversion gain row's minimum from the design's limits file."""
    pattern = design.data.get("range", {}).get("limits")
    if not isinstance(pattern, str):
        raise SizerError(f"{design.path}: range.limits names no limits file")
    path = Path(pattern.format(kit=kit.name))
    limits, _ = tomlfile.load(path)
    rows = [row for row in limits.get("spec", []) if row.get("name") == "conversion_gain"]
    if len(rows) != 1 or not isinstance(rows[0].get("min"), (int, float)):
        raise SizerError(f"{path}: no conversion_gain row with a min")
    return float(rows[0]["min"])


def command_line(design, kit, gm_ids, lengths, jobs, drawn_area, out):
    return (f"nickel-sizer explore {design.path.as_posix()} --kit {kit.name} "
            f"--gm-id {' '.join(f'{value:g}' for value in gm_ids)} "
            f"--lengths {' '.join(f'{value:g}' for value in lengths)} "
            f"--jobs {jobs} --drawn-um2 {drawn_area:g} -o {Path(out).as_posix()}")


def explore(design, kit, gm_ids, lengths, jobs, out, drawn_area=DRAWN_AREA, build=Path("build"),
            tables=TABLE_ROOT):
    """Sweep the grid and write the table and the plot; return the results and both paths."""
    if jobs < 1:
        raise SizerError(f"--jobs {jobs}: at least one job is needed")
    if not drawn_area > 0 or not math.isfinite(drawn_area):
        raise SizerError(f"--drawn-um2 {drawn_area:g}: the drawn area must be above 0")
    gain_min = gain_row(design, kit)
    drawn_gm_id = design.data.get("targets", {}).get("gm_id")
    if isinstance(drawn_gm_id, bool) or not isinstance(drawn_gm_id, (int, float)):
        drawn_gm_id = None
    work = Path(build) / kit.name / design.name / "explore"
    out = Path(out) if out is not None else work
    command = command_line(design, kit, gm_ids, lengths, jobs, drawn_area, out)

    results, wall = sweep(design, kit, gm_ids, lengths, jobs, work, tables)

    stem = f"{design.name}_{kit.name}"
    table = files.write_text(out / f"{stem}.csv", table_text(results, command, jobs, wall))
    title = (f"{design.name} on {kit.name}: core sized at constant current over "
             f"the transconductor's gm/ID and L")
    picture = plot(results, out / f"{stem}.png", command, gain_min, drawn_area, drawn_gm_id, title,
                   run_note(results, jobs, wall))
    return results, table, picture


def command(args):
    design = load_design(args.design)
    kit = load_kit(args.kit)
    gm_ids, lengths = grid(kit, args.gm_id, args.lengths)
    jobs = args.jobs if args.jobs is not None else os.cpu_count() or 1
    results, table, picture = explore(design, kit, gm_ids, lengths, jobs, args.output,
                                      args.drawn_um2)
    counts = {status: sum(result.status == status for result in results)
              for status in ("accepted", "refused", "crashed")}
    print(f"wrote {table} and {picture}: " + ", ".join(f"{count} {status}"
                                                       for status, count in counts.items()))
    crashed = [result for result in results if result.status == "crashed"]
    if crashed:
        raise SizerError(f"{len(crashed)} of {len(results)} points crashed: " + "; ".join(
            f"gm/ID {result.gm_id:g} at L {result.length:g} um ({result.reason})"
            for result in crashed))

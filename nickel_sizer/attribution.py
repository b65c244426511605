# ----------------------------------------------------------------------
# attribution.py  I/Q imbalance variance split by device group
# ----------------------------------------------------------------------
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import files, tomlfile
from .errors import SizerError
from .extract import INLINE_COMMENT, number
from .kits import load_kit

GROUPS = ("transconductor", "switch", "lift", "load", "lo_coupling", "bias")
ALL = "all"

# The SKY130 lvt and res_xhigh_po models divide every mismatch term by
# sqrt(l*w*mult) and use mult nowhere else, so this mult leaves a device at
# its nominal point with its draws still taken in order.
HUGE_MULT = "1e12"

BENCH    = "conv"
ROW      = "iq_imbalance"
FIGURE   = "iq_imbalance_db"
CORNER   = "tt"
NETLISTS = ("schematic", "extracted")
CELL     = "qmixer"

# ---- Nets of the mixer ---------------------------------------------------
GROUND       = "vss"
RF_GATES     = {"gp", "gn"}
SWITCH_GATES = {"gia", "gib", "gqa", "gqb"}
SOURCE_NODES = {"sia", "sib", "sqa", "sqb"}
IF_NETS      = {"if_ip", "if_in", "if_qp", "if_qn"}
CHANNEL_NETS = SWITCH_GATES | SOURCE_NODES | IF_NETS

# ---- Patterns -----------------------------------------------------------
ROW_STATUS = re.compile(r"^row \w+, (met|missed)\b")
PRINTED    = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
MULT       = re.compile(r"(?<![\w.])mult\s*=\s*(\S+)", re.IGNORECASE)


# ---- Netlist model ------------------------------------------------------

@dataclass
class Device:
    name: str
    kind: str
    model: str
    nets: list
    params: dict
    line: int
    rows: list
    group: str = ""


@dataclass
class Netlist:
    path: Path
    lines: list
    name: str = ""
    devices: list = field(default_factory=list)
    parasitics: int = 0

    def count(self, group):
        return sum(device.group == group for device in self.devices)


def fail(path, line, reason):
    raise SizerError(f"{path}: line {line}: {reason}")


def cards(path, lines):
    """Logical lines as [first row, rows, text]; rows index lines."""
    out = []
    for row, raw in enumerate(lines):
        stripped = INLINE_COMMENT.sub("", raw).strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                fail(path, row + 1, "continuation line with nothing to continue")
            out[-1][1].append(row)
            out[-1][2] += " " + stripped[1:].strip()
            continue
        out.append([row, [row], stripped])
    return [(first, rows, re.sub(r"\s*=\s*", "=", text)) for first, rows, text in out]


def device_kind(model, kit):
    if model == kit.nmos:
        return "nmos"
    if model == kit.pmos:
        return "pmos"
    if model == kit.resistor or model.startswith(kit.resistor + "_"):
        return "resistor"
    return None


def read_device(tokens, kit, path, line, rows):
    first_param = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    if first_param < 3:
        fail(path, line, f"device {tokens[0]} has no nets or no model")
    model = tokens[first_param - 1]
    nets = [net.lower() for net in tokens[1:first_param - 1]]

    kind = device_kind(model, kit)
    if kind is None:
        fail(path, line, f"device {tokens[0]}: model {model} is none of {kit.nmos}, "
                         f"{kit.pmos} or {kit.resistor}, whose mismatch follows mult")
    expected = 3 if kind == "resistor" else 4
    if len(nets) != expected:
        fail(path, line, f"{model} {tokens[0]} has {len(nets)} nets, not {expected}")

    params = {}
    for token in tokens[first_param:]:
        key, sign, value = token.partition("=")
        if not sign or not key or not value:
            fail(path, line, f"'{token}' is not a name=value parameter")
        if key.lower() in params:
            fail(path, line, f"device {tokens[0]} sets {key.lower()} twice")
        number(value, path, line)
        params[key.lower()] = value
    return Device(tokens[0], kind, model, nets, params, line, rows)


def read_netlist(path, kit):
    """The one subcircuit of a sized or extracted netlist, every card checked."""
    path = Path(path)
    lines = files.read_text(path).splitlines(keepends=True)
    netlist = Netlist(path, lines)
    inside = False
    ended = False

    for first, rows, text in cards(path, lines):
        line = first + 1
        tokens = text.split()
        head = tokens[0].lower()

        if ended:
            fail(path, line, f"'{tokens[0]}' after .end")
        if head == ".subckt":
            if netlist.name:
                fail(path, line, "a second .subckt")
            if len(tokens) < 2:
                fail(path, line, ".subckt without a name")
            netlist.name = tokens[1]
            inside = True
            continue
        if head == ".ends":
            if not inside:
                fail(path, line, ".ends without .subckt")
            inside = False
            continue
        if head == ".end":
            ended = True
            continue
        if head.startswith("."):
            fail(path, line, f"unexpected control line {tokens[0]}")
        if not inside:
            fail(path, line, f"element {tokens[0]} outside the .subckt")

        if head.startswith("x"):
            netlist.devices.append(read_device(tokens, kit, path, line, rows))
        elif head[0] in "cr":
            # Magic marks a capacitor to a floating substrate with a bare
            # **FLOATING after its value.
            values = [token for token in tokens[3:] if not token.startswith("**")]
            if len(tokens) < 4 or len(values) != 1:
                fail(path, line, f"parasitic {tokens[0]} is not 'name net net value'")
            number(values[0], path, line)
            netlist.parasitics += 1
        else:
            fail(path, line, f"unexpected element {tokens[0]}")

    if not netlist.name:
        raise SizerError(f"{path}: no .subckt")
    if inside:
        raise SizerError(f"{path}: .subckt {netlist.name} has no .ends")
    if not netlist.devices:
        raise SizerError(f"{path}: .subckt {netlist.name} holds no device")
    names = [device.name.lower() for device in netlist.devices]
    if len(set(names)) != len(names):
        repeated = sorted({name for name in names if names.count(name) > 1})
        raise SizerError(f"{path}: device names repeat: {', '.join(repeated)}")
    return netlist


# ---- Groups ---------------------------------------------------------------

def matching_groups(device):
    nets = set(device.nets)
    found = []
    if device.kind == "nmos":
        drain, gate, source, _ = device.nets
        other = {drain, source} - {GROUND}
        if gate in RF_GATES:
            found.append("transconductor")
        if gate in SWITCH_GATES and GROUND in (drain, source) and len(other) == 1 \
                and other <= SOURCE_NODES:
            found.append("switch")
        if drain in SOURCE_NODES and source in SOURCE_NODES:
            found.append("lift")
    elif device.kind == "pmos":
        if device.nets[1] in SWITCH_GATES:
            found.append("lo_coupling")
    else:
        ends = set(device.nets[:2])
        if ends & IF_NETS:
            found.append("load")
        if ends & SWITCH_GATES:
            found.append("lo_coupling")

    # A device on a channel net that fits no channel rule is refused, not
    # put in bias, because bias is shared by I and Q.
    if not found and not nets & CHANNEL_NETS:
        found.append("bias")
    return found


def classify(netlist):
    problems = []
    for device in netlist.devices:
        found = matching_groups(device)
        if len(found) == 1:
            device.group = found[0]
            continue
        nets = " ".join(device.nets)
        if found:
            problems.append(f"line {device.line}: {device.name} ({device.kind}, {nets}) "
                            f"fits {' and '.join(found)}")
        else:
            problems.append(f"line {device.line}: {device.name} ({device.kind}, {nets}) "
                            f"touches a channel net and fits no group")
    if problems:
        raise SizerError(f"{netlist.path}: {len(problems)} devices not in exactly one group: "
                         + "; ".join(problems))
    return netlist


# ---- Variants -----------------------------------------------------------

def with_huge_mult(device, lines):
    hits = []
    for row in device.rows:
        body = INLINE_COMMENT.sub("", lines[row].rstrip("\r\n"))
        hits += [(row, match) for match in MULT.finditer(body)]

    if hits:
        row, match = hits[0]
        text = lines[row]
        lines[row] = text[:match.start(1)] + HUGE_MULT + text[match.end(1):]
        return

    row = device.rows[-1]
    text = lines[row]
    ending = text[len(text.rstrip("\r\n")):]
    body = text[:len(text) - len(ending)]
    comment = INLINE_COMMENT.search(body)
    cut = comment.start() if comment else len(body.rstrip())
    lines[row] = body[:cut].rstrip() + f" mult={HUGE_MULT}" + body[cut:] + ending


def variant_text(netlist, group):
    """The netlist with every device outside group at the huge mult."""
    lines = list(netlist.lines)
    for device in netlist.devices:
        if group != ALL and device.group != group:
            with_huge_mult(device, lines)
    return "".join(lines)


def check_variant(netlist, group, path, kit):
    """Read a written variant back: the group as it was, every other device
    at the huge mult with its other parameters untouched."""
    variant = read_netlist(path, kit)
    if [device.name for device in variant.devices] != [device.name for device in netlist.devices]:
        raise SizerError(f"{path}: devices differ from {netlist.path}")
    for before, after in zip(netlist.devices, variant.devices):
        kept = group == ALL or before.group == group
        expected = dict(before.params)
        if not kept:
            expected["mult"] = HUGE_MULT
        if after.params != expected or after.nets != before.nets or after.model != before.model:
            raise SizerError(f"{path}: line {after.line}: {after.name} was rewritten wrongly")


# ---- Statistics -----------------------------------------------------------

def mean(values):
    return sum(values) / len(values)


def variance(values):
    """Sample variance, as signoff's sigma of the samples uses."""
    if len(values) < 2:
        raise SizerError(f"a variance needs two samples or more, not {len(values)}")
    centre = mean(values)
    return sum((value - centre) ** 2 for value in values) / (len(values) - 1)


def split(samples):
    """samples: group name to its values, with ALL among them."""
    if ALL not in samples:
        raise SizerError("no all-group run to split")
    total = variance(samples[ALL])
    if total <= 0:
        raise SizerError("the all-group run has no spread to split")
    rows = {}
    for group, values in samples.items():
        spread = variance(values)
        rows[group] = {"sigma": math.sqrt(spread), "variance": spread,
                       "share": spread / total, "mean": mean(values)}
    parts = sum(rows[group]["variance"] for group in samples if group != ALL)
    return rows, {"sum": parts, "all": total, "difference": parts - total,
                  "ratio": parts / total}


def cross_terms(samples, nominal):
    """The covariance of the groups' shifts over these samples, as the variance
    of their sum less the sum of their variances, and the sigma of what the
    all-group run holds beyond that sum."""
    groups = [values for group, values in samples.items() if group != ALL]
    summed = [sum(values[index] - nominal for values in groups)
              for index in range(len(samples[ALL]))]
    covariance = variance(summed) - sum(variance(values) for values in groups)
    residuals = [value - nominal - shift for value, shift in zip(samples[ALL], summed)]
    return covariance, math.sqrt(variance(residuals))


def three_sigma(values):
    centre = mean(values)
    spread = 3 * math.sqrt(variance(values))
    return centre - spread, centre + spread


# ---- signoff configuration -------------------------------------------------

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise SizerError(f"cannot write {value!r} to TOML")


def toml_table(header, table):
    width = max((len(key) for key in table), default=0)
    lines = [header] if header else []
    lines += [f"{key:<{width}} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def project_parts(config_path):
    config, _ = tomlfile.load(config_path)
    include = config.get("include")
    cells = [cell for cell in config.get("cell", []) if cell.get("name") == CELL]
    benches = [bench for bench in config.get("bench", []) if bench.get("name") == BENCH]
    if not include:
        raise SizerError(f"{config_path}: no include of the limits file")
    if len(cells) != 1:
        raise SizerError(f"{config_path}: {len(cells)} cells named {CELL}, not one")
    if len(benches) != 1:
        raise SizerError(f"{config_path}: {len(benches)} benches named {BENCH}, not one")
    for key in ("schematic", "extracted"):
        if key not in cells[0]:
            raise SizerError(f"{config_path}: cell {CELL} has no {key} netlist")
    return include, cells[0], benches[0], config.get("spice", {})


def variant_config(config_path, group, schematic, extracted):
    include, cell, bench, spice = project_parts(config_path)
    cell = dict(cell, schematic=str(schematic), extracted=str(extracted))
    text = ("# ----------------------------------------------------------------------\n"
            f"# {group}.toml  Attribution run, mismatch in {group}\n"
            "# ----------------------------------------------------------------------\n")
    text += toml_table("", {"include": include, "name": f"attribution_{group}"})
    text += "\n" + toml_table("[[cell]]", cell)
    if spice:
        text += "\n" + toml_table("[spice]", spice)
    text += "\n" + toml_table("[[bench]]", bench)
    return text


# ---- Runs -------------------------------------------------------------------

@dataclass
class Run:
    netlist: str
    group: str
    config: Path
    out: Path
    seconds: float = 0.0
    values: list = field(default_factory=list)
    signoff_span: tuple = ()
    nominal: dict = field(default_factory=dict)


def signoff_command(run, cores, samples):
    command = ["signoff", "sim", str(run.config), BENCH, "--corner", CORNER,
               "--samples", str(samples), "-j", str(cores), "--out", str(run.out)]
    if run.netlist == "schematic":
        command.append("--schematic")
    return command


def simulate(run, cores, samples):
    # The conv post script calls python3, which must be this interpreter's.
    environment = dict(os.environ)
    environment["PATH"] = str(Path(sys.executable).parent) + os.pathsep + environment.get("PATH", "")
    log = run.out.with_suffix(".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    with open(log, "w") as stream:
        result = subprocess.run(signoff_command(run, cores, samples), stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    run.seconds = time.monotonic() - started
    check_exit(run, result.returncode, files.read_text(log), log)
    run.values = sample_values(run.out, samples)
    run.signoff_span = signoff_span(run.out, samples)
    run.nominal = nominal_figures(run.out)
    return run


def nominal_figures(out):
    """Every figure of the run without mismatch, as printed."""
    folder = out / "spec" / BENCH / CORNER
    figures = {}
    for name in ("run.log", "post.log"):
        for key, value in PRINTED.findall(files.read_text(folder / name)):
            figures[key] = value
    if FIGURE not in figures:
        raise SizerError(f"{folder}: the run without mismatch printed no {FIGURE}")
    return figures


def check_exit(run, code, output, log):
    """signoff sim exits 1 when a row is missed, which a group's spread may
    well do, so exit 1 passes only when every row line reads met or missed."""
    rows = [line for line in output.splitlines() if line.startswith("row ")]
    unread = [line for line in rows if not ROW_STATUS.match(line)]
    missed = [line for line in rows if ROW_STATUS.match(line) and
              ROW_STATUS.match(line).group(1) == "missed"]
    if code == 0 and not unread:
        return
    if code == 1 and rows and missed and not unread:
        return
    tail = (unread or output.strip().splitlines()[-3:]) or ["no output"]
    raise SizerError(f"signoff sim of {run.netlist} {run.group} exited {code} "
                     f"(log {log}): " + " / ".join(tail[:3]))


def sample_values(out, samples):
    values = []
    pattern = re.compile(rf"^\s*{FIGURE}\s*=\s*(\S+)\s*$", re.MULTILINE)
    for sample in range(1, samples + 1):
        path = out / "spec" / BENCH / f"{CORNER}_sample_{sample}" / "post.log"
        found = pattern.findall(files.read_text(path))
        if len(found) != 1:
            raise SizerError(f"{path}: {len(found)} lines of {FIGURE}, not one")
        values.append(number(found[0], path, "?"))
    extra = out / "spec" / BENCH / f"{CORNER}_sample_{samples + 1}"
    if extra.exists():
        raise SizerError(f"{extra}: more samples than the {samples} asked for")
    return values


def signoff_span(out, samples):
    """The 3 sigma span that signoff itself wrote for the row."""
    path = out / "spec" / "values.csv"
    with open(path, newline="") as stream:
        rows = [row for row in csv.DictReader(stream) if row.get("row") == ROW]
    where = f"{CORNER}, 3sigma of {samples} samples"
    values = sorted(float(row["value"]) for row in rows if row.get("where") == where)
    if len(values) != 2:
        raise SizerError(f"{path}: {len(values)} values of {ROW} at '{where}', not two")
    return tuple(values)


def agrees(first, second, tolerance=1e-6):
    return len(first) == len(second) and all(abs(a - b) <= tolerance
                                             for a, b in zip(first, second))


# ---- Report -----------------------------------------------------------------

DESIGN_PATHS = ("designs", "layout", "views")


def git(*args):
    try:
        result = subprocess.run(["git", *args], capture_output=True, text=True)
    except OSError as error:
        raise SizerError(f"git could not start: {error.strerror}") from None
    if result.returncode != 0:
        raise SizerError(f"git {' '.join(args)} exited {result.returncode}: "
                         + result.stderr.strip())
    return result.stdout.strip()


def design_commit():
    """The last commit that changed the design, and whether the tree differs."""
    commit = git("log", "-1", "--format=%h", "--", *DESIGN_PATHS)
    if not commit:
        raise SizerError(f"git names no commit of {', '.join(DESIGN_PATHS)}")
    if git("status", "--porcelain", "--", *DESIGN_PATHS):
        return f"{commit} with uncommitted changes"
    return commit


def netlist_table(label, netlist, runs, reference):
    samples = {run.group: run.values for run in runs}
    rows, total = split(samples)
    study = three_sigma(samples[ALL])
    nominal = float(next(run for run in runs if run.group == ALL).nominal[FIGURE])
    covariance, residual = cross_terms(samples, nominal)
    seconds = sum(run.seconds for run in runs) + reference.seconds
    lines = [f"## {label.capitalize()} ({netlist.path})", "",
             f"The {len(netlist.devices)} devices were split into the groups below, "
             f"and each row is a run with mismatch in its group only.", "",
             "| Group          | Devices | Sigma (dB) | Share of variance | Mean (dB) |",
             "| -------------- | ------: | ---------: | ----------------: | --------: |"]
    for group in GROUPS:
        row = rows[group]
        lines.append(f"| {group:<14} | {netlist.count(group):>7} | {row['sigma']:>10.4f} | "
                     f"{row['share'] * 100:>15.1f} % | {row['mean']:>+9.4f} |")
    lines.append(f"| {'sum of groups':<14} | {len(netlist.devices):>7} | "
                 f"{math.sqrt(total['sum']):>10.4f} | {total['ratio'] * 100:>15.1f} % | "
                 f"{'':>9} |")
    row = rows[ALL]
    lines.append(f"| {'all groups':<14} | {len(netlist.devices):>7} | {row['sigma']:>10.4f} | "
                 f"{100.0:>15.1f} % | {row['mean']:>+9.4f} |")
    lines += ["",
              f"Sum of the group variances {total['sum']:.5f} dB², all groups "
              f"{total['all']:.5f} dB², difference {total['difference']:+.5f} dB² "
              f"({(total['ratio'] - 1) * 100:+.1f} %). The groups' draws covary by "
              f"{covariance:+.5f} dB² over these samples, and the all-group value less "
              f"the nominal {nominal:+.5f} dB and the sum of the groups' shifts has a "
              f"sigma of {residual:.5f} dB, which bounds the interaction.", "",
              f"3 sigma span of all groups: {study[0]:+.5f} dB to {study[1]:+.5f} dB "
              f"(this study), {reference.signoff_span[0]:+.5f} dB to "
              f"{reference.signoff_span[1]:+.5f} dB (signoff sim of the project's "
              f"configuration), {'equal' if agrees(study, reference.signoff_span) else 'NOT EQUAL'}.",
              "",
              f"Run time {seconds / 60:.1f} core-minutes in {len(runs) + 1} runs of "
              f"signoff sim with {len(samples[ALL])} samples each.", ""]
    return "\n".join(lines)


# ---- Command ------------------------------------------------------------------

def prepare(config_path, out, kit, labels):
    _, cell, _, _ = project_parts(config_path)
    netlists = {}
    for label in NETLISTS:
        source = Path(cell[label])
        if not source.is_file():
            raise SizerError(f"{source}: no {label} netlist; build it first (make all)")
        if label in labels:
            netlists[label] = classify(read_netlist(source, kit))

    configs = {}
    for group in GROUPS + (ALL,):
        paths = {}
        for label in NETLISTS:
            source = Path(cell[label])
            if label in netlists:
                path = out / group / source.name
                files.write_text(path, variant_text(netlists[label], group))
                check_variant(netlists[label], group, path, kit)
                paths[label] = path
            else:
                paths[label] = source
        if group == ALL:
            for label, netlist in netlists.items():
                if files.read_text(paths[label]) != "".join(netlist.lines):
                    raise SizerError(f"{paths[label]}: the all-group copy differs from "
                                     f"{netlist.path}")
        configs[group] = files.write_text(
            out / f"{group}.toml",
            variant_config(config_path, group, paths["schematic"], paths["extracted"]))
    return netlists, configs


def validate(config):
    result = subprocess.run(["signoff", "validate", str(config)], capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise SizerError(f"signoff validate {config} exited {result.returncode}: "
                         + (result.stdout + result.stderr).strip()[-400:])


def study(config_path, out, cores, samples, labels):
    if shutil.which("signoff") is None:
        raise SizerError("signoff is not installed or not on PATH")
    if cores < 1:
        raise SizerError(f"--cores {cores}: at least one core is needed")
    kit = load_kit("sky130")
    commit = design_commit()
    out = Path(out)
    netlists, configs = prepare(config_path, out, kit, labels)
    for config in configs.values():
        validate(config)

    runs = []
    for label in labels:
        for group in GROUPS + (ALL,):
            runs.append(Run(label, group, configs[group], out / "runs" / label / group))
        runs.append(Run(label, "reference", Path(config_path), out / "runs" / label / "reference"))

    # Every signoff sim gets one core, and as many sims run at once as there
    # are cores. A sim spreads its runs over its own cores, and at -j 4 the
    # last of its 17 runs would run alone on four cores.
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=cores) as pool:
        futures = [pool.submit(simulate, run, 1, samples) for run in runs]
        try:
            done = [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    wall = time.monotonic() - started

    parts = ["# I/Q imbalance by device group", "",
             f"Each group kept its mismatch while every other device ran at mult={HUGE_MULT}, "
             f"with the same {samples} samples at {CORNER} that signoff sim draws "
             f"(design of commit {commit}, {cores} cores, {wall / 60:.1f} min).", ""]
    mismatched = []
    for label in labels:
        group_runs = [run for run in done if run.netlist == label and run.group != "reference"]
        reference = next(run for run in done if run.netlist == label and run.group == "reference")
        for run in group_runs:
            if not agrees(three_sigma(run.values), run.signoff_span):
                raise SizerError(f"{run.out}: the samples read give a 3 sigma span of "
                                 f"{three_sigma(run.values)}, signoff wrote {run.signoff_span}")
        all_run = next(run for run in group_runs if run.group == ALL)
        for run in group_runs + [reference]:
            if run.nominal != all_run.nominal:
                changed = sorted(key for key in set(run.nominal) | set(all_run.nominal)
                                 if run.nominal.get(key) != all_run.nominal.get(key))
                raise SizerError(f"{run.out}: the run without mismatch differs from the "
                                 f"all-group run in {', '.join(changed[:6])}")
        if not agrees(three_sigma(all_run.values), reference.signoff_span):
            mismatched.append(label)
        parts.append(netlist_table(label, netlists[label], group_runs, reference))

    report = "\n".join(parts)
    files.write_text(out / "attribution.md", report)
    print(report)
    print(f"wrote {out / 'attribution.md'}")
    if mismatched:
        raise SizerError(f"the all-group span differs from signoff's own on the "
                         f"{' and '.join(mismatched)} netlist")


def command(args):
    labels = NETLISTS if args.netlist == "both" else (args.netlist,)
    study(args.config, args.out, args.cores, args.samples, labels)

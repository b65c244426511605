# ----------------------------------------------------------------------
# area_trials.py  Trial layouts drawn by Magic against the area estimate
# ----------------------------------------------------------------------
import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import files, layout, netlist, tomlfile
from .area import check_sizes, estimate
from .design import ROLES, load_design
from .errors import SizerError
from .kits import expand, load_kit

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "qmixer.toml"
SCRIPT = ROOT / "layout" / "magic" / "qmixer.tcl"
MAGICRC = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
OUTLINE = re.compile(r"^qmixer: ([0-9.]+) x ([0-9.]+) um$", re.M)
KIT = "sky130"


@dataclass(frozen=True)
class Trial:
    name: str
    about: str
    sizes: dict
    drawn_um: tuple
    area_um2: float
    tolerance_pct: float
    miss: str


# ---- Case file --------------------------------------------------------------
def load_cases(path):
    path = Path(path)
    data, text = tomlfile.load(path)

    def refuse(key, reason, table=None):
        raise SizerError(f"{path}: line {tomlfile.key_line(text, key, table=table)}: {reason}")

    base = data.get("base")
    if not isinstance(base, dict):
        refuse("base", "needs a [base] table of every role's size")
    trials = data.get("trial")
    if not isinstance(trials, list) or not trials:
        refuse("trial", "needs at least one [[trial]]")
    out = []
    for entry in trials:
        name = entry.get("name")
        if not isinstance(name, str) or not name.isidentifier():
            refuse("name", "every trial needs a plain name")
        extra = entry.get("sizes", {})
        if not isinstance(extra, dict) or any(role not in ROLES for role in extra):
            refuse("sizes", f"trial {name} sizes must map roles to sizes")
        sizes = check_sizes({**base, **extra})
        drawn = entry.get("drawn_um")
        if not isinstance(drawn, list) or len(drawn) != 2 \
                or any(isinstance(x, bool) or not isinstance(x, (int, float)) for x in drawn):
            refuse("drawn_um", f"trial {name} needs drawn_um = [width, height]")
        for key in ("area_um2", "tolerance_pct"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                refuse(key, f"trial {name} needs a number {key}")
        out.append(Trial(name, entry.get("about", ""), sizes, (float(drawn[0]), float(drawn[1])),
                         float(entry["area_um2"]), float(entry["tolerance_pct"]),
                         entry.get("miss", "")))
    names = [trial.name for trial in out]
    if len(set(names)) != len(names):
        refuse("name", "trial names must differ")
    return out


def errors_pct(trial, result):
    """Estimate against the drawn trial, as percentages of the drawn figures."""
    width, height = trial.drawn_um
    return ((result.width_um - width) / width * 100,
            (result.height_um - height) / height * 100,
            (result.area_um2 - trial.area_um2) / trial.area_um2 * 100)


# ---- Drawing ----------------------------------------------------------------
def document(trial, cases):
    design = load_design(DESIGN)
    return {
        "generator": f"nickel_sizer.area_trials {Path(cases).as_posix()}, trial {trial.name}",
        "design": DESIGN.relative_to(ROOT).as_posix(),
        "name": design.name,
        "kit": KIT,
        "ports": list(design.ports),
        "sizes": {role: {"w": size.w, "l": size.l, "m": size.m} for role, size in trial.sizes.items()},
    }


def write_trial(trial, cases, folder):
    """sizes.json, sizes.tcl and the sized netlist of one trial in folder."""
    kit = load_kit(KIT)
    folder = Path(folder)
    sizes_doc = document(trial, cases)
    files.write_text(folder / "sizes.json", json.dumps(sizes_doc, indent=1) + "\n")
    files.write_text(folder / "sizes.tcl", layout.render(sizes_doc, trial.sizes, kit))
    files.write_text(folder / "qmixer.spice",
                     netlist.render_sizes(sizes_doc["name"], sizes_doc["ports"], sizes_doc["design"],
                                          kit, trial.sizes))


def draw(folder):
    """Runs the layout script in folder and returns the outline it prints."""
    magic = shutil.which("magic")
    if magic is None:
        raise SizerError("magic is not installed or not on PATH")
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(expand(MAGICRC)), str(SCRIPT)]
    result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    match = OUTLINE.search(result.stdout)
    if result.returncode != 0 or match is None:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise SizerError(f"{folder}: Magic drew no outline (exit {result.returncode}):\n{tail}")
    return float(match.group(1)), float(match.group(2))


# ---- Command ----------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nickel_sizer.area_trials",
                                     description="draw the trials of a case file and set each "
                                                 "beside the area estimate")
    parser.add_argument("cases", help="case file of trials")
    parser.add_argument("--out", default="build/trials", help="folder of the trial folders")
    parser.add_argument("names", nargs="*", help="trials to draw (default all)")
    args = parser.parse_args(argv)
    try:
        trials = load_cases(args.cases)
        unknown = sorted(set(args.names) - {trial.name for trial in trials})
        if unknown:
            raise SizerError(f"{args.cases}: no trial {', '.join(unknown)}")
        print(f"{'trial':<10} {'drawn um':>16} {'estimate um':>16} {'estimate um2':>12}")
        for trial in trials:
            if args.names and trial.name not in args.names:
                continue
            folder = Path(args.out) / trial.name
            write_trial(trial, args.cases, folder)
            width, height = draw(folder)
            result = estimate(trial.sizes, KIT)
            print(f"{trial.name:<10} {width:>7.2f} x {height:>6.2f} "
                  f"{result.width_um:>7.2f} x {result.height_um:>6.2f} {result.area_um2:>12.0f}")
    except SizerError as error:
        print(f"area_trials: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------
# spice.py  Batch ngspice runs in a run folder
# ----------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import files
from .errors import SizerError
from .kits import expand

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|^\s*ERROR\b", re.IGNORECASE)
TEMPERATURE_LINE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.MULTILINE)


def library_line(kit, corner):
    if corner not in kit.corners:
        raise SizerError(f"kit {kit.name}: unknown corner '{corner}'; "
                         f"the corners are {', '.join(kit.corners)}")
    return f".lib {kit.spice.library_path()} {kit.spice.corners[corner]}"


def corner_header(kit, process, res):
    """Model lines of one process corner with its resistors and capacitors at res."""
    if not kit.spice.corner_header:
        raise SizerError(f"kit {kit.name}: the kit file has no spice.corner header, "
                         f"so its corners cannot be run apart")
    if process not in kit.corners:
        raise SizerError(f"kit {kit.name}: unknown corner '{process}'; "
                         f"the corners are {', '.join(kit.corners)}")
    if res not in kit.spice.rescap:
        raise SizerError(f"kit {kit.name}: unknown resistor level '{res}'; "
                         f"the levels are {', '.join(kit.spice.rescap)}")
    return [str(expand(line.format(process=kit.spice.corners[process], res=res,
                                   rescap=kit.spice.rescap[res])))
            for line in kit.spice.corner_header]


def instance_line(kit, name, device, nets, l_um):
    """One unit finger of a kit device, at length l_um."""
    drain, gate, source, bulk = nets
    width = kit.grid.finger_w_um
    diffusion = kit.spice.diffusion_um
    return kit.spice.instance.format(
        name=name, drain=drain, gate=gate, source=source, bulk=bulk,
        device=kit.device_name(device), w=f"{width:g}", l=f"{l_um:g}",
        area=f"{width * diffusion:.6g}", perimeter=f"{2 * (width + diffusion):.6g}")


def probe(kit, name, device, vector):
    return kit.spice.probe.format(name=name.lower(), device=kit.device_name(device).lower(),
                                  vector=vector)


def run(kit, folder, deck):
    """Run deck in batch mode in folder with the kit's set-up; return the output.

    Any run that ngspice cannot finish cleanly raises SizerError with its message."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files.write_text(folder / "run.sp", deck)

    init = ""
    spiceinit = kit.spice.spiceinit_path()
    if spiceinit is not None:
        init = files.read_text(spiceinit)

    # One solver thread a run, because the pool already keeps every core busy.
    files.write_text(folder / ".spiceinit", init + "\nset num_threads=1\n")

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SizerError("ngspice is not installed or not on PATH")
    environment = dict(os.environ, **kit.spice.environment)
    try:
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise SizerError(f"ngspice could not start: {error.strerror}") from None
    output = result.stdout + result.stderr
    files.write_text(folder / "run.out", output)

    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        lines = errors or output.strip().splitlines()[-3:] or ["no output"]
        raise SizerError(f"ngspice failed in {folder} (exit {result.returncode}): "
                         + "; ".join(lines[:5]))
    return output


def check_temperatures(output, expected, folder):
    """Each analysis must have run at its temperature, or a table would be mislabelled."""
    found = [float(value) for value in TEMPERATURE_LINE.findall(output)]
    if len(found) != len(expected) or any(abs(a - b) > 1e-6 for a, b in zip(found, expected)):
        raise SizerError(f"ngspice in {folder} ran {len(found)} analyses at "
                         f"{', '.join(f'{value:g}' for value in dict.fromkeys(found)) or 'no temperature'} C, "
                         f"not the {len(expected)} the deck asks for")

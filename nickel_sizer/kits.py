# ----------------------------------------------------------------------
# kits.py  Kit files and the known kits
# ----------------------------------------------------------------------
import math
import os
from dataclasses import dataclass, replace
from pathlib import Path

from . import tomlfile
from .errors import SizerError

KNOWN_KITS = ("sky130", "sg13g2")
KIT_FOLDER = Path(__file__).resolve().parent.parent / "kits"
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdd")


@dataclass(frozen=True)
class Grid:
    finger_w_um: float
    vgs_ranges: tuple
    vds_ranges: tuple
    vsb: tuple
    l_um: tuple
    temp_c: tuple

    @property
    def vgs(self):
        return sweep_points(self.vgs_ranges)

    @property
    def vds(self):
        return sweep_points(self.vds_ranges)


@dataclass(frozen=True)
class Spice:
    library: str
    spiceinit: str
    environment: dict
    instance: str
    probe: str
    diffusion_um: float
    corners: dict
    vectors: dict
    corner_header: tuple = ()
    rescap: dict = None

    def library_path(self):
        return expand(self.library)

    def spiceinit_path(self):
        return expand(self.spiceinit) if self.spiceinit else None


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    nmos: str
    pmos: str
    resistor: str
    min_l_um: float
    min_finger_w_um: float
    mult_follows_m: bool
    resistor_sheet_ohm: float
    corners: tuple = ()
    spice: Spice = None
    grid: Grid = None
    device_grids: tuple = ()

    def polarity(self, device):
        """'n' or 'p' for one of the kit's MOS devices, by name or by kind."""
        if device in (self.nmos, "nmos"):
            return "n"
        if device in (self.pmos, "pmos"):
            return "p"
        raise SizerError(f"kit {self.name}: unknown device '{device}'; "
                         f"the devices are {self.nmos} and {self.pmos}")

    def device_name(self, device):
        return self.nmos if self.polarity(device) == "n" else self.pmos

    def grid_of(self, device):
        """The device's own grid where the kit file gives it one, else the kit's."""
        polarity = self.polarity(device)
        for name, grid in self.device_grids:
            if name == polarity:
                return grid
        return self.grid


RESISTOR_LEVELS = ("nom", "high", "low")


def expand(text):
    """Replace $PDK_ROOT, refusing a path when it is not set."""
    if "$PDK_ROOT" in text and not os.environ.get("PDK_ROOT"):
        raise SizerError(f"PDK_ROOT is not set, so '{text}' cannot be found")
    return Path(os.path.expandvars(text))


def sweep_points(ranges):
    """Points of a list of (start, stop, step) sweeps, in volts, rounded to 1 uV."""
    points = []
    for start, stop, step in ranges:
        count = int(round((stop - start) / step)) + 1
        points += [round(start + index * step, 6) for index in range(count)]
    return tuple(points)


def check_name(name):
    if name not in KNOWN_KITS:
        raise SizerError(f"unknown kit '{name}'; the known kits are {', '.join(KNOWN_KITS)}")


def load_kit(name, folder=KIT_FOLDER):
    check_name(name)
    path = Path(folder) / f"{name}.toml"
    data, text = tomlfile.load(path)

    def refuse(key, reason):
        table, _, last = key.rpartition(".")
        line = tomlfile.key_line(text, last, table=table or None)
        raise SizerError(f"{path}: line {line}: {key} {reason}")

    def need(key, kind=None):
        value = data
        for part in key.split("."):
            if not isinstance(value, dict) or part not in value:
                raise SizerError(f"{path}: missing key {key}")
            value = value[part]
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                refuse(key, "must be a number")
            return float(value)
        if kind is not None and not isinstance(value, kind):
            refuse(key, f"must be a {kind.__name__ if kind is not dict else 'table'}")
        return value

    def numbers(key):
        value = need(key, list)
        if not value or any(isinstance(item, bool) or not isinstance(item, (int, float))
                            or not math.isfinite(item) for item in value):
            refuse(key, "must be a list of numbers")
        if any(b <= a for a, b in zip(value, value[1:])):
            refuse(key, "must rise")
        return tuple(float(item) for item in value)

    def ranges(key):
        value = need(key, list)
        if not value or not all(isinstance(item, list) for item in value):
            refuse(key, "must be a list of [start, stop, step] sweeps")
        out = []
        for item in value:
            if len(item) != 3 or any(isinstance(x, bool) or not isinstance(x, (int, float)) for x in item):
                refuse(key, "must be a list of [start, stop, step] sweeps")
            start, stop, step = (float(x) for x in item)
            count = (stop - start) / step if step > 0 else -1
            if count < 0 or abs(count - round(count)) > 1e-6:
                refuse(key, f"sweep [{start:g}, {stop:g}, {step:g}] does not step evenly from start to stop")
            out.append((start, stop, step))
        points = sweep_points(out)
        if any(b <= a for a, b in zip(points, points[1:])):
            refuse(key, "sweeps must follow each other upwards")
        return tuple(out)

    def strings(key):
        value = need(key, dict)
        if any(not isinstance(item, str) for item in value.values()):
            refuse(key, "must map names to strings")
        return dict(value)

    corners = need("kit.corners", list)
    if not corners or any(not isinstance(corner, str) for corner in corners):
        refuse("kit.corners", "must be a list of corner names")
    sections = strings("spice.corners")
    for corner in corners:
        if corner not in sections:
            raise SizerError(f"{path}: missing key spice.corners.{corner}")

    vector_table = need("spice.vectors", dict)
    vectors = {}
    for quantity in QUANTITIES:
        terms = need(f"spice.vectors.{quantity}", list)
        if not terms or any(not isinstance(term, str) or not term.lstrip("-").isidentifier()
                            for term in terms):
            refuse(f"spice.vectors.{quantity}", "must be a list of vector names")
        vectors[quantity] = tuple(terms)
    for extra in vector_table:
        if extra not in QUANTITIES:
            refuse(f"spice.vectors.{extra}", f"is not one of {', '.join(QUANTITIES)}")

    spice = Spice(
        library=need("spice.library", str),
        spiceinit=need("spice.spiceinit", str),
        environment=strings("spice.environment"),
        instance=need("spice.instance", str),
        probe=need("spice.probe", str),
        diffusion_um=need("spice.diffusion_um", float),
        corners=sections,
        vectors=vectors,
    )
    corner_table = data["spice"].get("corner")
    if corner_table is not None:
        header = need("spice.corner.header", list)
        if not header or any(not isinstance(line, str) for line in header):
            refuse("spice.corner.header", "must be a list of deck lines")
        rescap = strings("spice.corner.rescap")
        if set(rescap) != set(RESISTOR_LEVELS):
            refuse("spice.corner.rescap", f"must name each of {', '.join(RESISTOR_LEVELS)}")
        spice = replace(spice, corner_header=tuple(header), rescap=rescap)

    grid = Grid(
        finger_w_um=need("grid.finger_w_um", float),
        vgs_ranges=ranges("grid.vgs_v"),
        vds_ranges=ranges("grid.vds_v"),
        vsb=numbers("grid.vsb_v"),
        l_um=numbers("grid.l_um"),
        temp_c=numbers("grid.temp_c"),
    )
    device_grids = []
    for polarity in ("n", "p"):
        key = f"grid.{polarity}mos"
        override = data["grid"].get(f"{polarity}mos")
        if override is None:
            continue
        if not isinstance(override, dict) or set(override) != {"vgs_v"}:
            refuse(key, "may only hold vgs_v")
        device_grids.append((polarity, replace(grid, vgs_ranges=ranges(f"{key}.vgs_v"))))

    if grid.vds[0] <= 0:
        refuse("grid.vds_v", "must start above 0 V, where the drain current changes sign")
    for device_grid in [grid] + [override for _, override in device_grids]:
        if len(device_grid.vgs) < 4 or len(device_grid.vds) < 4 or len(device_grid.vsb) < 4:
            refuse("grid", "needs at least 4 points on vgs_v, vds_v and vsb_v for cubic interpolation")
    if len(grid.temp_c) < 2 or grid.temp_c[0] <= -273.15:
        refuse("grid.temp_c", "needs at least 2 temperatures above absolute zero")

    kit = Kit(
        name=need("kit.name", str),
        signoff_kit=need("kit.signoff_kit", str),
        nmos=need("devices.nmos", str),
        pmos=need("devices.pmos", str),
        resistor=need("devices.resistor", str),
        min_l_um=need("rules.min_l_um", float),
        min_finger_w_um=need("rules.min_finger_w_um", float),
        mult_follows_m=need("rules.mult_follows_m", bool),
        resistor_sheet_ohm=need("rules.resistor_sheet_ohm", float),
        corners=tuple(corners),
        spice=spice,
        grid=grid,
        device_grids=tuple(device_grids),
    )
    if grid.finger_w_um < kit.min_finger_w_um:
        refuse("grid.finger_w_um", f"is below the {kit.min_finger_w_um} um minimum finger")
    if grid.l_um[0] < kit.min_l_um - 1e-9:
        refuse("grid.l_um", f"starts below the {kit.min_l_um} um minimum length")
    return kit

# ----------------------------------------------------------------------
# design.py  Design file reading and checks
# ----------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

from . import tomlfile
from .errors import SizerError
from .kits import check_name

ROLES = {
    "transconductor": "nmos", "switch": "nmos", "lift": "nmos",
    "load": "res", "coupling": "pmos", "bias_res": "res",
    "lo_coupling": "pmos", "lo_bias_res": "res",
    "switch_bias": "nmos", "switch_bias_mirror": "pmos",
    "tail": "nmos", "replica_switch": "nmos", "bias_cap": "nmos",
    "ref_n1": "nmos", "ref_n2": "nmos", "ref_res": "res", "ref_p": "pmos", "ref_p_out": "pmos",
    "trim_fixed": "pmos", "trim_unit": "pmos", "trim_switch": "pmos",
    "inverter_n": "nmos", "inverter_p": "pmos",
    "startup_pull": "pmos", "startup_kick": "nmos", "startup_sense": "nmos",
}


# The solver sets every key of every role, so a design file gives no size.
WHOLE = ("w", "l", "m")
SOLVED = {role: WHOLE for role in ROLES}


@dataclass(frozen=True)
class Size:
    w: float
    l: float
    m: int


def draft_value(kit, kind, key):
    """A solved key's value before the solver has set it."""
    if key == "m":
        return 1
    if kind == "res":
        return kit.resistor_widths_um[0] * (2 if key == "l" else 1) if kit.resistor_widths_um else 1.0
    return kit.min_l_um if key == "l" else kit.grid.finger_w_um


@dataclass
class Design:
    path: Path
    name: str
    ports: list
    data: dict
    text: str

    def sizes(self, kit, solved=None):
        """Every role's size from the solver's values; without solved, each
        takes a draft value."""
        check_name(kit.name)
        if "sizes" in self.data:
            line = next((str(number) for number, text in enumerate(self.text.splitlines(), start=1)
                         if re.match(r"\s*\[\s*sizes\s*[.\]]", text)), "?")
            raise SizerError(f"{self.path}: line {line}: the solver sets every size, so the "
                             f"design file must hold no [sizes] table")
        sizes = {}
        for role, kind in ROLES.items():
            if solved is None:
                entry = {key: draft_value(kit, kind, key) for key in WHOLE}
            elif not isinstance(solved.get(role), dict) or any(key not in solved[role] for key in WHOLE):
                raise SizerError(f"{role}: the solver sets w, l and m, so it needs a value for each")
            else:
                entry = solved[role]
            numbers = [entry.get(key) for key in WHOLE]
            if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in numbers):
                raise SizerError(f"{role}: needs numbers w, l and m")
            size = Size(float(entry["w"]), float(entry["l"]), int(entry["m"]))
            if size.m < 1 or size.m != entry["m"]:
                raise SizerError(f"{role}: m must be a whole number of at least 1")
            if kind != "res":
                if size.l < kit.min_l_um - 1e-9:
                    raise SizerError(f"{role}: l = {size.l} um is below the {kit.min_l_um} um "
                                     f"minimum on {kit.name}")
                if size.w < kit.min_finger_w_um - 1e-9:
                    raise SizerError(f"{role}: w = {size.w} um is below the {kit.min_finger_w_um} um "
                                     f"finger on {kit.name}")
            elif size.w <= 0 or size.l <= 0:
                raise SizerError(f"{role}: needs a positive w and l")
            sizes[role] = size
        return sizes


PORTS = ("vdd", "vss", "rf_p", "rf_n", "lo_ip", "lo_in", "lo_qp", "lo_qn",
         "if_ip", "if_in", "if_qp", "if_qn", "trim0", "trim1", "trim2", "trim3")


def load_design(path):
    path = Path(path)
    data, text = tomlfile.load(path)
    section = data.get("design")
    if not isinstance(section, dict):
        raise SizerError(f"{path}: line ?: no [design] table")
    for key in ("name", "ports"):
        if key not in section:
            raise SizerError(f"{path}: line {tomlfile.key_line(text, 'design')}: design.{key} is missing")
    ports = section["ports"]
    if not isinstance(ports, list) or sorted(ports) != sorted(PORTS) or len(set(ports)) != len(ports):
        missing = sorted(set(PORTS) - set(ports if isinstance(ports, list) else []))
        raise SizerError(f"{path}: line {tomlfile.key_line(text, 'ports', table='design')}: "
                         f"design.ports must hold each of {', '.join(PORTS)} once"
                         + (f" (missing {', '.join(missing)})" if missing else ""))
    return Design(path=path, name=section["name"], ports=list(ports), data=data, text=text)

# ----------------------------------------------------------------------
# design.py  Design file reading and checks
# ----------------------------------------------------------------------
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


# Keys that the solver sets; the design file gives the others of each role,
# and no entry at all for a role whose every key is solved.
CORE_ROLES = ("transconductor", "switch", "lift", "load", "lo_coupling", "lo_bias_res",
              "coupling", "bias_res")
WHOLE = ("w", "l", "m")
SOLVED = {**{role: WHOLE for role in CORE_ROLES}, "ref_res": WHOLE, "tail": ("l",)}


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
        """Every role's size: the design file's fixed keys, with the solver's
        values in the keys of SOLVED. solved maps a role to a dict of its
        solved keys; without it each solved key takes a draft value."""
        check_name(kit.name)
        table = self.data.get("sizes", {}).get(kit.name)
        if table is None:
            raise SizerError(f"{self.path}: no [sizes.{kit.name}] table; "
                             f"{kit.name} has no sizes yet")
        sizes = {}
        for role, kind in ROLES.items():
            keys = SOLVED.get(role, ())
            entry = table.get(role)
            line = tomlfile.key_line(self.text, role, table=f"sizes.{kit.name}")
            if keys == WHOLE:
                if entry is not None:
                    raise SizerError(f"{self.path}: line {line}: every size of {role} is set by "
                                     f"the solver, so the design file must not give it")
                entry = {}
            elif not isinstance(entry, dict):
                raise SizerError(f"{self.path}: line {line}: sizes.{kit.name}.{role} is missing")
            entry = dict(entry)
            for key in keys:
                if key in entry:
                    raise SizerError(f"{self.path}: line {line}: {role} {key} is set by the "
                                     f"solver, so the design file must not give it")
                if solved is None:
                    entry[key] = draft_value(kit, kind, key)
                elif not isinstance(solved.get(role), dict) or key not in solved[role]:
                    raise SizerError(f"{role}: the solver sets {' and '.join(keys)}, "
                                     f"so it needs a value for each")
                else:
                    entry[key] = solved[role][key]
            if isinstance(entry.get("m"), bool):
                raise SizerError(f"{self.path}: line {line}: {role} m must be a whole number of at least 1")
            numbers = [entry.get(key) for key in WHOLE]
            if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in numbers):
                raise SizerError(f"{self.path}: line {line}: {role} needs numbers w, l and m")
            size = Size(float(entry["w"]), float(entry["l"]), int(entry["m"]))
            if size.m < 1 or size.m != entry["m"]:
                raise SizerError(f"{self.path}: line {line}: {role} m must be a whole number of at least 1")
            if kind != "res":
                if size.l < kit.min_l_um - 1e-9:
                    raise SizerError(f"{self.path}: line {line}: {role} l = {size.l} um is below "
                                     f"the {kit.min_l_um} um minimum on {kit.name}")
                if size.w < kit.min_finger_w_um - 1e-9:
                    raise SizerError(f"{self.path}: line {line}: {role} w = {size.w} um is below "
                                     f"the {kit.min_finger_w_um} um finger on {kit.name}")
            elif size.w <= 0 or size.l <= 0:
                raise SizerError(f"{self.path}: line {line}: {role} needs a positive w and l")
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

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


# Keys that the solver sets; the design file gives the others of each role.
SOLVED = {"transconductor": ("m", "l"), "lift": ("m",), "load": ("l",), "ref_res": ("l",)}


@dataclass(frozen=True)
class Size:
    w: float
    l: float
    m: int


@dataclass
class Design:
    path: Path
    name: str
    ports: list
    data: dict
    text: str

    def sizes(self, kit, solved=None):
        """Every role's size: the design file's fixed sizes, with the solver's values
        in the keys of SOLVED. solved maps a role to its value, or to a dict of
        values where the solver sets two keys. Without it, a solved length is the
        kit's shortest and a solved count is 1."""
        check_name(kit.name)
        table = self.data.get("sizes", {}).get(kit.name)
        if table is None:
            raise SizerError(f"{self.path}: no [sizes.{kit.name}] table; "
                             f"{kit.name} has no sizes yet")
        sizes = {}
        for role, kind in ROLES.items():
            entry = table.get(role)
            line = tomlfile.key_line(self.text, role, table=f"sizes.{kit.name}")
            if not isinstance(entry, dict):
                raise SizerError(f"{self.path}: line {line}: sizes.{kit.name}.{role} is missing")
            entry = dict(entry)
            for key in SOLVED.get(role, ()):
                if key in entry:
                    raise SizerError(f"{self.path}: line {line}: {role} {key} is set by the "
                                     f"solver, so the design file must not give it")
                if solved is None:
                    entry[key] = kit.min_l_um if key == "l" and kind != "res" else 1
                elif isinstance(solved[role], dict):
                    entry[key] = solved[role][key]
                elif len(SOLVED[role]) == 1:
                    entry[key] = solved[role]
                else:
                    raise SizerError(f"{role}: the solver sets {' and '.join(SOLVED[role])}, "
                                     f"so it needs a value for each")
            if isinstance(entry.get("m"), bool):
                raise SizerError(f"{self.path}: line {line}: {role} m must be a whole number of at least 1")
            numbers = [entry.get(key) for key in ("w", "l", "m")]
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

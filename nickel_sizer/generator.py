# ----------------------------------------------------------------------
# generator.py  Bias generator decks: operating points, start-up, mismatch
# ----------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import netlist, spice
from .errors import SizerError
from .operating import BIAS_ROLES, echo_lines, figures, trim_bits
from .table import thermal_voltage

# Devices whose threshold sets v(nr): the pair and the mirror that feeds it
REFERENCE_DEVICES = ("mn1", "mn2", "mp1", "mp2")

# Nodes printed by every operating point
NODES = ("nr", "nb", "pb", "su", "vb", "vsw", "sr", "ts3")

RAMP_US     = 1.0
STOP_US     = 20.0
STEP_NS     = 20.0
SETTLE_BAND = 0.05


def devices(sizes):
    return [device for device in netlist.devices(sizes) if device.role in BIAS_ROLES]


def subckt_lines(kit, sizes, name="gen"):
    """The generator as a subcircuit whose parameter s_DEVICE puts a source of
    that many volts in series with the device's gate."""
    parts = list(devices(sizes))
    trims = " ".join(f"trim{bit}" for bit in range(netlist.TRIM_BITS))
    params = " ".join(f"s_{device.name}=0" for device in parts if device.kind != "res")
    lines = [f".subckt {name} vdd vss {trims} params: {params}"]
    for device in parts:
        if device.kind == "res":
            lines.append(netlist.device_line(device, kit))
            continue
        drain, gate, *rest = device.nets
        shifted = f"{gate}_{device.name}"
        lines.append(f"vs{device.name} {shifted} {gate} {{s_{device.name}}}")
        moved = netlist.Device(device.name, device.role, device.kind,
                               (drain, shifted, *rest), device.w, device.l, device.m)
        lines.append(netlist.device_line(moved, kit))
    lines.append(f".ends {name}")
    return lines


def header(kit, corner, mismatch=False, seed=None):
    lines = spice.corner_header(kit, corner.process, corner.res)
    if mismatch:
        switch = [index for index, line in enumerate(lines) if "MC_MM_SWITCH" in line.upper()]
        if not switch:
            raise SizerError(f"kit {kit.name}: the corner header has no MC_MM_SWITCH line, "
                             f"so the generator's mismatch cannot be drawn")
        lines[switch[0]] = ".param MC_MM_SWITCH=1"
        lines.append(f".option seed={seed}")
    return lines + [f".temp {corner.temp:g}"]


def instance(index, vdd_node, code, subckt="gen", shifts=None):
    bits = " ".join(f"t{'hl'[1 - level]}" for level in trim_bits(code))
    params = " ".join(f"s_{name}={value:.6g}" for name, value in (shifts or {}).items())
    return f"xg{index} {vdd_node} 0 {bits} {subckt} {params}".rstrip()


def supplies(vdd, ramp=False):
    if ramp:
        level = f"pwl(0 0 {RAMP_US:g}u {vdd:g})"
        return [f"vdd vdd 0 {level}", f"vth th 0 {level}", "vtl tl 0 0"]
    return [f"vdd vdd 0 {vdd:g}", f"vth th 0 {vdd:g}", "vtl tl 0 0"]


@dataclass(frozen=True)
class State:
    """One generator's operating point: node voltages in V and the kick's
    drain current in A."""
    nodes: dict
    kick: float


def op_deck(kit, cases, corner, code):
    """One generator a case in one operating point; each case is its sizes and
    a map of device names to gate shifts in volts."""
    lines = [f"* bias generator at {corner.name}, {len(cases)} cases, written by nickel-sizer size"]
    lines += header(kit, corner)
    for index, (sizes, _) in enumerate(cases):
        lines += subckt_lines(kit, sizes, name=f"gen{index}")
    lines += supplies(corner.vdd)
    prints = {"supply": "v(vdd)"}
    for index, (_, shifts) in enumerate(cases):
        lines.append(instance(index, "vdd", code, f"gen{index}", shifts))
        for node in NODES:
            prints[f"{node}_{index}"] = f"v(xg{index}.{node})"
        prints[f"kick_{index}"] = spice.probe(kit, f"xg{index}.xmsu2", "nmos", "id")
    lines += [".control", "op"] + echo_lines(prints) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_points(kit, cases, corner, code, folder):
    output = spice.run(kit, folder, op_deck(kit, cases, corner, code))
    values = figures(output, folder)
    if abs(values.get("supply", math.nan) - corner.vdd) > 1e-6:
        raise SizerError(f"ngspice in {folder} ran at {values.get('supply')} V, not {corner.vdd:g} V")
    states = []
    for index in range(len(cases)):
        names = [f"{node}_{index}" for node in NODES] + [f"kick_{index}"]
        missing = [name for name in names if name not in values]
        if missing:
            raise SizerError(f"ngspice in {folder} printed no {', '.join(missing)}")
        states.append(State({node: values[f"{node}_{index}"] for node in NODES},
                            values[f"kick_{index}"]))
    return states


def supply_deck(kit, sizes, corner, code, frequency, shifts):
    """AC transfer from the supply to the mirror's gate and the two bias
    outputs; the trim bits ride on the supply."""
    lines = [f"* bias generator supply transfer at {corner.name}, written by nickel-sizer size"]
    lines += header(kit, corner)
    lines += subckt_lines(kit, sizes)
    lines += [f"vdd vdd 0 dc {corner.vdd:g} ac 1", f"vth th 0 dc {corner.vdd:g} ac 1", "vtl tl 0 0"]
    lines.append(instance(0, "vdd", code, "gen", shifts))
    prints = {name: f"mag(v(xg0.{name}))" for name in ("pb", "vb", "vsw")}
    prints["supply"] = "mag(v(vdd))"
    lines += [".control", "op", f"ac lin 1 {frequency:.9g} {frequency:.9g}"] + echo_lines(prints)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def supply_transfer(kit, sizes, corner, code, frequency, shifts, folder):
    """Share of a supply tone at pb, vb and vsw."""
    values = figures(spice.run(kit, folder, supply_deck(kit, sizes, corner, code, frequency,
                                                        shifts)), folder)
    missing = [name for name in ("pb", "vb", "vsw", "supply") if name not in values]
    if missing:
        raise SizerError(f"ngspice in {folder} printed no {', '.join(missing)}")
    if abs(values["supply"] - 1) > 1e-6:
        raise SizerError(f"ngspice in {folder} drove the supply with {values['supply']:g}, not 1")
    return {name: values[name] for name in ("pb", "vb", "vsw")}


def regime(corner, nr, k):
    """Voltage across the reference resistor over UT ln K."""
    return nr / (float(thermal_voltage(corner.temp)) * math.log(k))


# ---- Sensitivities ------------------------------------------------------------
SHIFT_V = 1e-3

def shift_cases(sizes, names=REFERENCE_DEVICES, volts=SHIFT_V):
    """The generator as it is, then once with each device's threshold
    magnitude raised by volts: an NMOS gate lowered, a PMOS gate raised."""
    signs = {device.name: (-1.0 if device.kind == "nmos" else 1.0) for device in devices(sizes)}
    return [(sizes, {})] + [(sizes, {name: signs[name] * volts}) for name in names]


def slopes_of(states, names=REFERENCE_DEVICES, volts=SHIFT_V):
    """Change of v(nr) a volt of each device's threshold, from shift_cases' states."""
    base = states[0].nodes["nr"]
    return {name: (state.nodes["nr"] - base) / volts for name, state in zip(names, states[1:])}


def sigma_vt(kit, size, kind):
    """Threshold sigma of one device of size, in V. The kit's coefficient is
    fitted to pair differences, so one device has 1/sqrt(2) of it."""
    coefficient = kit.mismatch_of(kind).a_vt_mv_um * 1e-3 / math.sqrt(2)
    return coefficient / math.sqrt(size.w * size.l * size.m)


def predicted_sigma(kit, sizes, slopes):
    """Sigma of v(nr) in V from each device's slope and threshold sigma."""
    parts = {device.name: device for device in devices(sizes)}
    total = 0.0
    for name, slope in slopes.items():
        device = parts[name]
        total += (slope * sigma_vt(kit, device, device.kind)) ** 2
    return math.sqrt(total)


# ---- Start-up -------------------------------------------------------------------
def startup_deck(kit, sizes, corner, code, shifts, wave):
    lines = [f"* bias generator start-up at {corner.name}, written by nickel-sizer size"]
    lines += header(kit, corner)
    lines += subckt_lines(kit, sizes)
    lines += supplies(corner.vdd, ramp=True)
    lines.append(instance(0, "vdd", code, "gen", shifts))
    lines += [".control", f"tran {STEP_NS:g}n {STOP_US:g}u 0 {STEP_NS:g}n",
              f"wrdata {wave} v(xg0.nr)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_time(time, values, band=SETTLE_BAND):
    """First time after which values stay within band of their final value."""
    final = values[-1]
    if not final > 0:
        return None
    outside = numpy.nonzero(numpy.abs(values / final - 1) > band)[0]
    if len(outside) == 0:
        return float(time[0])
    if outside[-1] == len(values) - 1:
        return None
    return float(time[outside[-1] + 1])


def read_wave(path):
    """Time and v(nr) of a start-up run that reached its stop time."""
    try:
        data = numpy.loadtxt(path)
    except (OSError, ValueError) as error:
        raise SizerError(f"{path}: the start-up wave could not be read ({error})") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] < 2:
        raise SizerError(f"{path}: the start-up wave holds no samples")
    time, values = data[:, 0], data[:, 1]
    if time[-1] < STOP_US * 1e-6 * (1 - 1e-6):
        raise SizerError(f"{path}: the start-up run stopped at {time[-1] * 1e6:.3g} us")
    return time, values


def startup_time(kit, sizes, corner, code, shifts, folder):
    """Settling of v(nr) after the supply ramp, in s (None if it never
    settles), and its final value."""
    folder = Path(folder)
    spice.run(kit, folder, startup_deck(kit, sizes, corner, code, shifts, "wave.txt"))
    time, values = read_wave(folder / "wave.txt")
    return settle_time(time, values), float(values[-1])

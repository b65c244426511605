# ----------------------------------------------------------------------
# table.py  Interpolation in the swept lookup tables
# ----------------------------------------------------------------------
import zipfile
from pathlib import Path

import numpy

from .errors import SizerError
from .kits import QUANTITIES, load_kit
from .sweep import LOG_QUANTITIES, TABLE_ROOT, check_tables, table_path

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
CHUNK = 4096
LENGTH_TOLERANCE_UM = 1e-6

# Quantities divided by 1 - exp(-VDS/UT) before their logarithm is taken,
# which takes out their fall to zero at VDS = 0.
DRAIN_FACTOR = ("id", "gm", "gmb")


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (numpy.asarray(temp_c, dtype=float) + KELVIN)


def drain_factor(vds, temp_c):
    return -numpy.expm1(-numpy.asarray(vds, dtype=float) / thermal_voltage(temp_c))


def cubic_stencil(axis, x):
    """First index and Lagrange weights of the four nodes around each x."""
    count = len(axis)
    cell = numpy.clip(numpy.searchsorted(axis, x, side="right") - 1, 0, count - 2)
    first = numpy.clip(cell - 1, 0, count - 4)
    nodes = axis[first[:, None] + numpy.arange(4)]
    weights = numpy.ones((len(x), 4))
    for j in range(4):
        for k in range(4):
            if k != j:
                weights[:, j] *= (x - nodes[:, k]) / (nodes[:, j] - nodes[:, k])
    return first, weights


def inverse_temperature_stencil(temps, temp):
    """Index and weights of the two temperatures around each point, linear in 1/T."""
    cell = numpy.clip(numpy.searchsorted(temps, temp, side="right") - 1, 0, len(temps) - 2)
    inverse = 1.0 / (temps + KELVIN)
    upper = (1.0 / (temp + KELVIN) - inverse[cell]) / (inverse[cell + 1] - inverse[cell])
    return cell, numpy.stack([1.0 - upper, upper], axis=1)


def axis_names(polarity):
    return ("VGS", "VDS", "VSB") if polarity == "n" else ("VSG", "VSD", "VBS")


class CornerTable:
    """One device at one corner, with its values ready for interpolation."""

    def __init__(self, path, kit, device, corner):
        try:
            with numpy.load(path) as data:
                arrays = {name: data[name] for name in data.files}
        except FileNotFoundError:
            raise SizerError(f"{path}: no table; build it with "
                             f"nickel-sizer sweep --kit {kit.name}") from None
        except (OSError, ValueError, zipfile.BadZipFile) as error:
            raise SizerError(f"{path}: unreadable table: {error}") from None

        grid = kit.grid_of(device)
        expected = {"l_um": grid.l_um, "temp_c": grid.temp_c, "vsb": grid.vsb,
                    "vds": grid.vds, "vgs": grid.vgs}
        for name, axis in expected.items():
            if name not in arrays or arrays[name].shape != (len(axis),) \
                    or not numpy.allclose(arrays[name], axis, rtol=0, atol=1e-9):
                raise SizerError(f"{path}: axis {name} differs from the grid of kit "
                                 f"{kit.name}; sweep the kit again")
        for name in ("kit", "device", "corner"):
            found = str(arrays.get(name, ""))
            wanted = {"kit": kit.name, "device": kit.device_name(device), "corner": corner}[name]
            if found != wanted:
                raise SizerError(f"{path}: table is for {name} '{found}', not '{wanted}'")
        shape = (len(grid.l_um), len(grid.temp_c), len(grid.vsb), len(grid.vds), len(grid.vgs))
        for quantity in QUANTITIES:
            if quantity not in arrays or arrays[quantity].shape != shape:
                raise SizerError(f"{path}: table lacks {quantity} on the full grid")
        check_tables(kit, device, corner, arrays)

        self.path = Path(path)
        self.finger_w_um = float(arrays["finger_w_um"])
        self.l_um = numpy.array(grid.l_um)
        self.temp_c = numpy.array(grid.temp_c)
        self.vsb = numpy.array(grid.vsb)
        self.vds = numpy.array(grid.vds)
        self.vgs = numpy.array(grid.vgs)
        factor = drain_factor(self.vds[None, :, None], self.temp_c[:, None, None])
        layers = []
        for quantity in QUANTITIES:
            values = arrays[quantity]
            if quantity in LOG_QUANTITIES:
                if quantity in DRAIN_FACTOR:
                    values = values / factor[None, :, None, :, :]
                values = numpy.log(values)
            layers.append(values)
        self.values = numpy.stack(layers, axis=-1)


class Table:
    """Lookup of one device of one kit, per unit finger, at any corner."""

    def __init__(self, kit, device, root=TABLE_ROOT):
        self.kit = load_kit(kit) if isinstance(kit, str) else kit
        self.device = self.kit.device_name(device)
        self.root = Path(root)
        self.corners = {}

    def corner(self, corner):
        if corner not in self.kit.corners:
            raise SizerError(f"corner '{corner}' is not tabulated; the corners of "
                             f"{self.kit.name} are {', '.join(self.kit.corners)}")
        if corner not in self.corners:
            path = table_path(self.root, self.kit, self.device, corner)
            self.corners[corner] = CornerTable(path, self.kit, self.device, corner)
        return self.corners[corner]

    def lookup(self, vgs, vds, vsb, l, temp, corner):
        """Every quantity of one unit finger at each point, with gm/ID.

        Voltages are magnitudes on a PMOS. Any point outside the grid is refused."""
        data = self.corner(corner)
        arrays = numpy.broadcast_arrays(*(numpy.asarray(value, dtype=float)
                                          for value in (vgs, vds, vsb, l, temp)))
        shape = arrays[0].shape
        vgs, vds, vsb, l, temp = (array.ravel() for array in arrays)

        gate, drain, bulk = axis_names(self.kit.polarity(self.device))
        for name, unit, values, axis in ((gate, "V", vgs, data.vgs), (drain, "V", vds, data.vds),
                                         (bulk, "V", vsb, data.vsb),
                                         ("temperature", "C", temp, data.temp_c)):
            outside = ~numpy.isfinite(values) | (values < axis[0]) | (values > axis[-1])
            if outside.any():
                value = values[numpy.argmax(outside)]
                raise SizerError(f"{self.device}: {name} = {value:g} {unit} is outside the "
                                 f"table's grid, {axis[0]:g} {unit} to {axis[-1]:g} {unit}")
        distance = numpy.abs(l[:, None] - data.l_um[None, :])
        l_index = numpy.argmin(distance, axis=1)
        missed = distance[numpy.arange(len(l)), l_index] > LENGTH_TOLERANCE_UM
        if missed.any():
            value = l[numpy.argmax(missed)]
            raise SizerError(f"{self.device}: L = {value:g} um is not a tabulated length; "
                             f"the lengths are {', '.join(f'{x:g}' for x in data.l_um)} um")

        result = numpy.empty((len(vgs), len(QUANTITIES)))
        for start in range(0, len(vgs), CHUNK):
            part = slice(start, start + CHUNK)
            result[part] = self.interpolate(data, vgs[part], vds[part], vsb[part],
                                            l_index[part], temp[part])

        out = {}
        factor = drain_factor(vds, temp)
        for column, quantity in enumerate(QUANTITIES):
            values = result[:, column]
            if quantity in LOG_QUANTITIES:
                values = numpy.exp(values)
                if quantity in DRAIN_FACTOR:
                    values = values * factor
            out[quantity] = values.reshape(shape)
        out["gm_id"] = out["gm"] / out["id"]
        return out

    @staticmethod
    def interpolate(data, vgs, vds, vsb, l_index, temp):
        g_first, g_weights = cubic_stencil(data.vgs, vgs)
        d_first, d_weights = cubic_stencil(data.vds, vds)
        b_first, b_weights = cubic_stencil(data.vsb, vsb)
        t_cell, t_weights = inverse_temperature_stencil(data.temp_c, temp)
        _, temps, vsbs, vdss, vgss, quantities = data.values.shape
        four = numpy.arange(4)
        two = numpy.arange(2)

        # Flat index of the 2 x 4 x 4 x 4 nodes around each point
        index = l_index[:, None, None, None, None] * temps + (t_cell[:, None] + two)[:, :, None, None, None]
        index = index * vsbs + (b_first[:, None] + four)[:, None, :, None, None]
        index = index * vdss + (d_first[:, None] + four)[:, None, None, :, None]
        index = index * vgss + (g_first[:, None] + four)[:, None, None, None, :]
        nodes = data.values.reshape(-1, quantities)[index.reshape(len(vgs), -1)]

        weights = (t_weights[:, :, None, None, None] * b_weights[:, None, :, None, None]
                   * d_weights[:, None, None, :, None] * g_weights[:, None, None, None, :])
        return numpy.einsum("nk,nkq->nq", weights.reshape(len(vgs), -1), nodes)


def command(args):
    table = Table(args.kit, args.device, root=args.tables)
    values = table.lookup(args.vgs, args.vds, args.vsb, args.l, args.temp, args.corner)
    data = table.corner(args.corner)
    names = axis_names(table.kit.polarity(table.device))
    print(f"{table.device}  kit {table.kit.name}  corner {args.corner}  "
          f"one finger W {data.finger_w_um:g} um  L {args.l:g} um  {args.temp:g} C")
    print(f"{names[0]} {args.vgs:g} V  {names[1]} {args.vds:g} V  {names[2]} {args.vsb:g} V")
    rows = (("ID", values["id"], 1e6, "uA"), ("gm", values["gm"], 1e6, "uS"),
            ("gds", values["gds"], 1e6, "uS"), ("gm/ID", values["gm_id"], 1.0, "1/V"),
            ("gmb", values["gmb"], 1e6, "uS"), ("VTH", values["vth"], 1.0, "V"),
            ("Cgg", values["cgg"], 1e15, "fF"), ("Cgs", values["cgs"], 1e15, "fF"),
            ("Cgd", values["cgd"], 1e15, "fF"), ("Cdd", values["cdd"], 1e15, "fF"))
    for name, value, scale, unit in rows:
        print(f"{name:<6} {float(value) * scale:12.6g} {unit}")

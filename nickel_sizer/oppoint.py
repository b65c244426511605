# ----------------------------------------------------------------------
# oppoint.py  ngspice operating points of single unit fingers
# ----------------------------------------------------------------------
from pathlib import Path

import numpy

from . import rawfile, spice
from .kits import QUANTITIES
from .sweep import MAGNITUDES, combine, raw_vectors


def deck(kit, device, corner, points):
    """Each point its own finger and sources; one op for each temperature."""
    polarity = kit.polarity(device)
    lines = [f"* operating points of {kit.device_name(device)}, kit {kit.name}, corner {corner}",
             spice.library_line(kit, corner)]
    saves = [".control"]
    for index, (vgs, vds, vsb, l_um) in enumerate(zip(points["vgs"], points["vds"],
                                                       points["vsb"], points["l"])):
        gate, drain, bulk = f"g{index}", f"d{index}", f"b{index}"
        if polarity == "n":
            lines += [f"vg{index} {gate} 0 {vgs:.9g}", f"vd{index} {drain} 0 {vds:.9g}",
                      f"vb{index} 0 {bulk} {vsb:.9g}"]
        else:
            lines += [f"vg{index} 0 {gate} {vgs:.9g}", f"vd{index} 0 {drain} {vds:.9g}",
                      f"vb{index} {bulk} 0 {vsb:.9g}"]
        name = f"x{index}"
        lines.append(spice.instance_line(kit, name, device, (drain, gate, "0", bulk), l_um))
        probes = [spice.probe(kit, name, device, vector) for vector in raw_vectors(kit)]
        saves.append("save " + " ".join(probes))

    # One save line a finger, because ngspice drops a save line that is too long.
    lines += saves
    for index, temp in enumerate(temperatures(points)):
        lines += [f"option temp={temp:.9g}", "op", f"write op{index}.raw"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def temperatures(points):
    return sorted(set(float(temp) for temp in points["temp"]))


def measure(kit, device, corner, points, folder):
    """Every quantity of one unit finger at each point, from fresh ngspice operating points.

    points holds arrays vgs, vds, vsb (magnitudes on a PMOS), l in um and temp in C."""
    points = {key: numpy.atleast_1d(numpy.asarray(points[key], dtype=float))
              for key in ("vgs", "vds", "vsb", "l", "temp")}
    output = spice.run(kit, folder, deck(kit, device, corner, points))
    spice.check_temperatures(output, temperatures(points), folder)
    out = {quantity: numpy.full(len(points["vgs"]), numpy.nan) for quantity in QUANTITIES}
    for index, temp in enumerate(temperatures(points)):
        path = Path(folder) / f"op{index}.raw"
        plot = rawfile.read(path)[-1]
        for point in numpy.nonzero(points["temp"] == temp)[0]:
            for quantity in QUANTITIES:
                value = combine(kit, device, plot, path, f"x{point}", quantity)
                out[quantity][point] = float(value[0])
    for quantity in MAGNITUDES:
        out[quantity] = numpy.abs(out[quantity])
    return out

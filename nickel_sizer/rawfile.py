# ----------------------------------------------------------------------
# rawfile.py  Reader of ngspice raw files
# ----------------------------------------------------------------------
from pathlib import Path

import numpy

from .errors import SizerError


def read(path):
    """Plots of a binary ngspice raw file, as a list of dicts of arrays."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SizerError(f"{path}: cannot read: {error.strerror}") from None
    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = read_plot(path, data, position)
        plots.append(plot)
    if not plots:
        raise SizerError(f"{path}: holds no plot")
    return plots


def vector_name(text):
    """Lower-case name, with the v() or i() that ngspice wraps round a device vector removed."""
    text = text.lower()
    if text[:2] in ("v(", "i(") and text[2:3] == "@" and text.endswith(")"):
        return text[2:-1]
    return text


def read_plot(path, data, position):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise SizerError(f"{path}: header ends early")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise SizerError(f"{path}: garbled variable line '{' '.join(fields)}'")
                names.append(vector_name(fields[1]))
            continue
        if line == "Binary:":
            break
        if line == "Values:":
            raise SizerError(f"{path}: ASCII raw file; the reader needs filetype=binary")
        key, colon, value = line.partition(":")
        if not colon:
            raise SizerError(f"{path}: unexpected header line '{line}'")
        header[key.strip()] = value.strip()

    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise SizerError(f"{path}: header lacks its variable or point count") from None
    if len(names) != count:
        raise SizerError(f"{path}: {len(names)} variables listed, {count} announced")
    complex_data = "complex" in header.get("Flags", "")
    width = 2 if complex_data else 1

    size = points * count * width * 8
    block = data[position:position + size]
    if len(block) != size:
        raise SizerError(f"{path}: binary block holds {len(block)} of {size} bytes")
    values = numpy.frombuffer(block, dtype="<f8").reshape(points, count * width)
    position += size

    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    plot = {name: values[:, index].copy() for index, name in enumerate(names)}
    plot["__name__"] = header.get("Plotname", "")
    return plot, position

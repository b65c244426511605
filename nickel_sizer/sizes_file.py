# ----------------------------------------------------------------------
# sizes_file.py  Sizes file written by nickel-sizer size
# ----------------------------------------------------------------------
import json

from . import files
from .design import ROLES, Size
from .errors import SizerError


def read_sizes(path, kit=None):
    """Sizes document written by size, with each role's Size; with kit, the
    sizes must be that kit's."""
    text = files.read_text(path)
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizerError(f"{path}: not a sizes file: {error.msg} at line {error.lineno}") from None
    if not isinstance(document, dict) or not isinstance(document.get("sizes"), dict):
        raise SizerError(f"{path}: not a sizes file; write it with nickel-sizer size")
    sizes = {}
    for role in ROLES:
        entry = document["sizes"].get(role)
        if not isinstance(entry, dict) or any(not isinstance(entry.get(key), (int, float))
                                              for key in ("w", "l", "m")):
            raise SizerError(f"{path}: role {role} has no w, l and m")
        sizes[role] = Size(float(entry["w"]), float(entry["l"]), int(entry["m"]))
    for key in ("name", "kit", "ports", "design"):
        if key not in document:
            raise SizerError(f"{path}: no {key}")
    if kit is not None and document["kit"] != kit.name:
        raise SizerError(f"{path}: sizes are for kit {document['kit']}, not {kit.name}")
    return document, sizes

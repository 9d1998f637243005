"""Kit tables and design choices per kit, with the model lines, ngspice start-up and device lines they give."""

import os
from pathlib import Path

from . import sg13g2, sky130

CORNERS = ("tt", "ss", "ff")

# one module per kit, each with its kit table and its design choices
MODULES = {"sky130": sky130, "sg13g2": sg13g2}
KITS = {name: module.TABLE for name, module in MODULES.items()}


class KitError(ValueError):
    pass


def kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; this tool knows: {', '.join(sorted(KITS))}")
    return KITS[name]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root).is_dir():
        raise KitError("PDK_ROOT is not set to a folder; the kits' models are read from there")
    return Path(root)


def model_lines(name, corner, mismatch=False):
    """The lines that load a kit's MOS models at corner tt, ss or ff, with per-device mismatch if asked."""
    table = kit(name)
    if corner not in CORNERS:
        raise KitError(f"unknown corner {corner!r}; the corners are {', '.join(CORNERS)}")
    section = table["mismatch_sections" if mismatch else "sections"][corner]
    lines = [f".lib {path} {section}" for path in kit_files(table["models"], "model library")]
    passive = table.get("passive_models")
    if passive:
        (path,) = kit_files([passive["path"]], "model library")
        lines.append(f".lib {path} {passive['sections'][corner]}")
    return lines


def startup_lines(name):
    """The kit's lines for the run folder's .spiceinit, with the compiled models at absolute paths."""
    table = kit(name)
    return list(table["spiceinit"]) + [f"osdi '{path}'" for path in kit_files(table["osdi"], "compiled model")]


def kit_files(relatives, what):
    """Files under PDK_ROOT, each refused if it is missing."""
    paths = [pdk_root() / relative for relative in relatives]
    for path in paths:
        if not path.is_file():
            raise KitError(f"{what} {path} is missing")
    return paths


def device_line(name, instance, nets, model, width_um, length_um, fingers=1):
    """One MOS subcircuit instance with the kit's size units and finger parameter."""
    table = kit(name)
    suffix = table["size_suffix"]
    line = f"X{instance} {nets} {model} w={width_um:.3f}{suffix} l={length_um:.3f}{suffix}"
    if table["junction_um"]:
        area, perimeter = width_um * table["junction_um"], 2 * (width_um + table["junction_um"])
        line += f" ad={area:.4f} as={area:.4f} pd={perimeter:.3f} ps={perimeter:.3f}"
    if fingers != 1:
        if table["fingers_parameter"] is None:
            raise KitError(f"kit {name} has no finger parameter here; draw {model} as one finger")
        line += f" {table['fingers_parameter']}={fingers}"
    return line


def data_file(name):
    return Path(__file__).parent / name

"""Kit tables: model files, device names and the few process facts the sizing needs."""

import os
from pathlib import Path

KITS = {
    "sky130": {
        "models": "sky130A/libs.tech/combined/sky130.lib.spice",
        "spiceinit": ["set ngbehavior=hsa"],
        "nmos": "sky130_fd_pr__nfet_01v8",
        "pmos": "sky130_fd_pr__pfet_01v8",
        "mismatch_section": "tt_mm",
        "length_min_um": {"sky130_fd_pr__nfet_01v8": 0.15, "sky130_fd_pr__pfet_01v8": 0.15},
    },
}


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


def model_lines(name, section):
    """The lines that load a kit's models at one process section (tt, ss, ff, tt_mm)."""
    table = kit(name)
    path = pdk_root() / table["models"]
    if not path.is_file():
        raise KitError(f"model library {path} is missing")
    return [f".lib {path} {section}"]


def data_file(name):
    return Path(__file__).parent / name

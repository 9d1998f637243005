"""Kit tables: model files, device names, ngspice start-up and the few process facts the sizing and probes need."""

import math
import os
from pathlib import Path

CORNERS = ("tt", "ss", "ff")

KITS = {
    "sky130": {
        "models": ["sky130A/libs.tech/combined/sky130.lib.spice"],
        "sections": {"tt": "tt", "ss": "ss", "ff": "ff"},
        "mismatch_sections": {"tt": "tt_mm", "ss": "ss_mm", "ff": "ff_mm"},
        "spiceinit": ["set ngbehavior=hsa"],
        "osdi": [],
        "nmos": "sky130_fd_pr__nfet_01v8",
        "pmos": "sky130_fd_pr__pfet_01v8",
        "pmos_lvt": "sky130_fd_pr__pfet_01v8_lvt",
        "length_min_um": {"sky130_fd_pr__nfet_01v8": 0.15, "sky130_fd_pr__pfet_01v8": 0.15,
                          "sky130_fd_pr__pfet_01v8_lvt": 0.35},
        "width_min_um": {"sky130_fd_pr__nfet_01v8": 0.42, "sky130_fd_pr__pfet_01v8": 0.42,
                         "sky130_fd_pr__pfet_01v8_lvt": 0.42},
        # The library sets a 1 um scale, and w and l are written in um without a suffix.
        "size_suffix": "",
        # Source and drain of one finger reach this far from the gate, as Magic extracts them (licon and its
        # spacing, shared with the next finger). The models take no junction area by themselves.
        "junction_um": 0.29,
        "fingers_parameter": None,
        # The combined model library bins the 1.8 V MOS lengths up to 20.2 um (the per-device libraries
        # reach 100 um, but ngspice reads the combined one).
        "length_max_um": 20.0,
        "finger_max_um": None,
        "probe": {
            "current_a": 70e-9,
            "area_um2": 256.0,
            # The loop's largest current at this bias over the sizing's density per square. These values
            # give the committed sky130_mismatch.csv geometry (nfet 29.415 by 8.703 um, pfet 256.026 by 1 um).
            # The low-threshold pfet of the sense diodes is probed at their aspect ratio.
            "aspect": {"nmos": 70e-9 * (1 + math.sqrt(2)) / 50e-9, "pmos": 70e-9 * (1 + math.sqrt(2)) / 0.66e-9,
                       "pmos_lvt": 75 / 8},
            "fingers": {"nmos": 1, "pmos": 1, "pmos_lvt": 1},
        },
    },
    "sg13g2": {
        # thin-oxide and thick-oxide MOS share their section names
        "models": ["ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
                   "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib"],
        "sections": {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"},
        # The mismatch sections draw delvto, factuo, w and l with agauss inside the subcircuit, one sample
        # per instance.
        "mismatch_sections": {"tt": "mos_tt_mismatch", "ss": "mos_ss_mismatch", "ff": "mos_ff_mismatch"},
        # cap_cmim sits in its own library, at the specification's passive corner of each process corner:
        # high capacitance with the slow devices and low with the fast ones
        "passive_models": {"path": "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib",
                           "sections": {"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs"}},
        "spiceinit": [],
        "osdi": [
            "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",
            "ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi",
            "ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi",
            "ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi",
        ],
        "nmos": "sg13_lv_nmos",
        "pmos": "sg13_lv_pmos",
        "nmos_thick": "sg13_hv_nmos",
        "pmos_thick": "sg13_hv_pmos",
        "length_min_um": {"sg13_lv_nmos": 0.13, "sg13_lv_pmos": 0.13, "sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.4},
        "width_min_um": {"sg13_lv_nmos": 0.15, "sg13_lv_pmos": 0.15, "sg13_hv_nmos": 0.3, "sg13_hv_pmos": 0.3},
        "size_suffix": "u",
        # PSP computes the junction areas from w and ng when as and ad are left at 0
        "junction_um": None,
        "fingers_parameter": "ng",
        # valid range of the PSP model card, per finger
        "length_max_um": 10.0,
        "finger_max_um": 10.0,
        "probe": {
            "current_a": 70e-9,
            "area_um2": 256.0,
            # We keep the sky130 reference area and pick aspect ratios that hold 70 nA deep in weak inversion
            # on mos_tt (gm Vt / Id within 2 % of its value at 1 nA). Both devices use 8 um fingers to stay
            # inside the 10 um limit: nmos 32 by 8 um in 4 fingers, pmos 64 by 4 um in 8 fingers. The gate is
            # found with the device as a diode (nmos drain at 81 mV), and the nmos current still rises with
            # drain voltage at 8 um. At the probe's 0.5 V drain it carries about 93 nA, and its figure moves
            # by 0.5 % between 93 nA and 72 nA. The thick-oxide nmos of the loop is probed at the thin-oxide
            # nmos's geometry, and the thick-oxide pmos of the filter at the thin-oxide nmos's.
            "aspect": {"nmos": 4.0, "pmos": 16.0, "nmos_thick": 4.0, "pmos_thick": 4.0},
            "fingers": {"nmos": 4, "pmos": 8, "nmos_thick": 4, "pmos_thick": 4},
        },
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

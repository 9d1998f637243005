"""Operating points of the squarer cell with its summed sense path, for the sizing's drain-voltage checks.

Both loops hang from one sense diode PS, and the copy PC reaches the summing diode Ns through the cascode
PCk, whose gate VCL comes from the replica PL over PLk, sunk by Nl, a copy of Ns. One deck per corner holds
the two loops, the sense path and the summing diode, with IB from the supply into each loop and the input
into x and out of y, and prints every node at each bias.
"""

import math

from .. import kits, netlist, spice
from . import circuit
from .loop import HEADROOM_EXTRA_V, thermal_voltage

LOOP_NODES = ("A", "X", "S", "mid1", "mid2")
NODES = ("s", "pc_m", "sum", "pl_m", "vcl", "nsm", "in_a", "in_mid2", "out_a", "out_mid2", "in_x", "out_x")


def loop_lines(kit, devices, side, a, x, d2):
    """The loop cell inline, its internal nodes named for the side."""
    names = {"A": a, "X": x, "D2": d2, "D3": "0", "D4": "0", "G": "0", "VSS": "0"}
    lines = []
    for name, item in devices.items():
        nets = " ".join(names.get(item[key], f"{side}_{item[key]}".lower()) for key in ("d", "g", "s", "b"))
        lines.append(netlist.device(kit, f"{side}{name}", nets, item))
    return lines


def sense_devices(groups, sense, units, table):
    """Entries of the sense path and the summing diode with its replica sink, as the netlist draws them."""
    square, _ = circuit.squarer(table, groups, sense)
    cascode_w, cascode_l = table["cascode_nmos_unit"]
    n = table["nmos"]
    delivery = groups["delivery"]
    if not table["summing_cascode"]:
        return {**square, "Ns": circuit.unit(delivery, "SUM", "SUM", "VSS", "VSS", units["sum"]),
                "Nl": circuit.unit(delivery, "VCL", "SUM", "VSS", "VSS", sense["replica_units"])}
    filter_side = {
        "Nsc": circuit.item(n, cascode_w, cascode_l, "SUM", "SUM", "NSM", "VSS", units["sum"],
                            fingers=circuit.fingers_for(cascode_w, table)),
        "Ns": circuit.unit(delivery, "NSM", "NSM", "VSS", "VSS", units["sum"]),
        "Nl": circuit.unit(delivery, "VCL", "NSM", "VSS", "VSS", sense["replica_units"]),
    }
    return {**square, **filter_side}


def deck(kit, corner, celsius, supply, loop_devices, entries, biases):
    """biases: [(IB, Iin)] run one after another, each printing every node."""
    nodes = present(entries)
    lines = ["* squarer cell operating points", *kits.model_lines(kit, corner), f".temp {celsius}",
             ".option gmin=1e-15", f"Vdd vdd 0 {supply}", "Ibi vdd in_a 0", "Ibo vdd out_a 0",
             "Iin 0 nx 0", "Vx nx in_x 0", "Fy out_x 0 Vx 1"]
    lines += loop_lines(kit, loop_devices, "in", "in_a", "in_x", "s")
    lines += loop_lines(kit, loop_devices, "out", "out_a", "out_x", "s")
    rename = {"VDD": "vdd", "VSS": "0", "S": "s", "PC_m": "pc_m", "SUM": "sum", "PL_m": "pl_m", "VCL": "vcl",
              "NSM": "nsm"}
    for name, entry in entries.items():
        mapped = dict(entry, **{key: rename[entry[key]] for key in ("d", "g", "s", "b")})
        lines.append(netlist.array_line(kit, name, mapped))
    lines.append(".control")
    for index, (bias, current) in enumerate(biases):
        lines += [f"alter ibi dc = {bias:.6e}", f"alter ibo dc = {bias:.6e}", f"alter iin dc = {current:.6e}", "op"]
        lines += [f"let n{node}{index} = v({node})" for node in nodes]
        lines += [f"print n{node}{index}" for node in nodes]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def voltages(kit, corner, celsius, supply, loop_devices, entries, biases):
    """[{node: volts}] for each bias, with vdd added."""
    found = spice.run(kit, deck(kit, corner, celsius, supply, loop_devices, entries, biases))
    return [dict({node: spice.last(found, f"n{node}{index}") for node in present(entries)}, vdd=supply)
            for index in range(len(biases))]


def present(entries):
    """The printed nodes; a plain summing diode has no node between it and its cascode."""
    return [node for node in NODES if node != "nsm" or "Nsc" in entries]


def drain_voltages(volts, cascoded=True):
    """|Vds| of each device of the sense path and of the loops' cascodes M2C under it."""
    needed = {"vdd", "s", "pc_m", "sum", "pl_m", "vcl", "in_mid2", "out_mid2"} | ({"nsm"} if cascoded else set())
    missing = sorted(needed - set(volts))
    if missing:
        raise ValueError(f"the operating point gave no voltage for {', '.join(missing)}")
    if not cascoded:
        volts = dict(volts, nsm=volts["sum"])
    found = {
        "PS": volts["vdd"] - volts["s"],
        "PC": volts["vdd"] - volts["pc_m"],
        "PCk": volts["pc_m"] - volts["sum"],
        "PL": volts["vdd"] - volts["pl_m"],
        "PLk": volts["pl_m"] - volts["vcl"],
        "Nl": volts["vcl"],
        "Nsc": volts["sum"] - volts["nsm"],
        "Ns": volts["nsm"],
        "M2C in": volts["s"] - volts["in_mid2"],
        "M2C out": volts["s"] - volts["out_mid2"],
    }
    if not cascoded:
        del found["Nsc"]
    return found


def least_drain_voltages(runs, cascoded=True):
    """The least |Vds| of each device over the runs."""
    if not runs:
        raise ValueError("no operating point to read the drain voltages from")
    least = {}
    for volts in runs:
        for name, value in drain_voltages(volts, cascoded).items():
            least[name] = min(least.get(name, math.inf), value)
    return least


def copy_offset(runs):
    """The copy's drain against the diode's, the largest in magnitude over the runs, sign kept."""
    if not runs:
        raise ValueError("no operating point to read the copy's drain from")
    missing = [node for node in ("pc_m", "s") if any(node not in volts for volts in runs)]
    if missing:
        raise ValueError(f"an operating point gave no voltage for {', '.join(missing)}")
    offsets = [volts["pc_m"] - volts["s"] for volts in runs]
    return max(offsets, key=abs)


def check(spec, sizing_loop, groups, sense, units, conditions, ib_low, ib_high, rows):
    """Every device of the sense path at ss, 0 C and low supply, and the copy's drain at every corner."""
    table = circuit.SENSE[spec.kit]
    loop_devices = sizing_loop["cells"]["tl_loop"]["devices"]
    entries = sense_devices(groups, sense, units, table)
    low_peak, high_peak = spec.input_peak_a
    biases = [(ib_low, -low_peak), (ib_low, 0.0), (ib_low, low_peak),
              (ib_high, -high_peak), (ib_high, 0.0), (ib_high, high_peak)]
    found = {}
    for corner in ("tt", "ss", "ff"):
        celsius, supply = conditions[corner]
        found[corner] = voltages(spec.kit, corner, celsius, supply, loop_devices, entries, biases)

    celsius, supply = conditions["ss"]
    floor = 4 * thermal_voltage(celsius) + HEADROOM_EXTRA_V
    where = {"corner": ("ss", ""), "T": (celsius, "C"), "VDD": (supply, "V"), "I_pk": (high_peak, "A")}
    least = least_drain_voltages(found["ss"][3:], table["summing_cascode"])
    for name, value in least.items():
        rows.add(f"Vds {name}, squarer", "least |V_DS| over -I_pk, 0, +I_pk >= 4 V_T + 50 mV, summed sense path",
                 where, value, "V", limit=(">=", floor))

    offsets = {}
    for corner, runs in found.items():
        thermal = thermal_voltage(conditions[corner][0])
        offsets[corner] = copy_offset(runs)
        rows.add(f"copy drain, {corner}", "V(PC drain) - V(S), worst over 20 and 100 nA peak, |.| <= V_T",
                 {"V_T": (thermal * 1e3, "mV")}, offsets[corner] * 1e3, "mV", limit=("abs <=", thermal * 1e3))
    return {"least_vds_v": {name: round(value, 4) for name, value in least.items()},
            "copy_offset_v": {corner: round(value, 4) for corner, value in offsets.items()}}

"""Device tables of the converter's cells around tl_loop, from the converter sizing.

The matched groups keep the sizing's units. Every mirror of the input conveyor is a low-voltage cascode
mirror: the diode and its copies each have a cascode on a common bias, so that the lower devices of a
mirror sit at one drain voltage. Both loops' D2 ports share one sense diode, whose copy is cascoded from a
replica branch that the filter sinks with a copy of the sum, so that the copy sits at the diode's drain
voltage at every current. The followers, bias stacks, trickle sources and MIM units are sized here from the
kit's design choices in CIRCUIT.
"""

import math

from .. import kits
from .loop import PORTS as LOOP_PORTS

# design choices per kit
CIRCUIT = {name: module.CIRCUIT for name, module in kits.MODULES.items()}
SENSE = {name: module.SENSE for name, module in kits.MODULES.items()}

CELLS = ("input_stage", "squarer", "lp_filter", "rms_converter")

PORTS = {
    "input_stage": ["IIN", "XI", "YI", "IBIAS", "VCL", "VREF", "VDD", "VSS"],
    "squarer": ["XI", "YI", "BI", "BO", "VCL", "SUM", "IBIAS", "VDD", "VSS"],
    "lp_filter": ["SUM", "VCL", "BI", "BO", "IOUT", "IBIAS", "VDD", "VSS"],
    "rms_converter": ["IIN", "IOUT", "IBIAS", "VREF", "VDD", "VSS"],
}


def item(model, width, length, d, g, s, b, count=1, segments=1, fingers=1):
    if count < 1 or count != int(count):
        raise ValueError(f"a device needs a whole count of one or more units, not {count}")
    entry = {"model": model, "w": round(width, 3), "l": round(length, 3), "count": int(count), "d": d, "g": g, "s": s,
             "b": b}
    if segments != 1:
        entry["segments"] = int(segments)
    if fingers != 1:
        entry["fingers"] = int(fingers)
    return entry


def unit(group, d, g, s, b, count=1, scale=1.0):
    return item(group["model"], group["w"] * scale, group["l"], d, g, s, b, count, group.get("segments", 1),
                group.get("fingers", 1))


def fingers_for(width, table):
    """Fingers of at most the kit's widest finger."""
    widest = table.get("finger_max_um") or math.inf
    return max(1, math.ceil(width / widest - 1e-9))


def nmos_cascode_bias(table, bottom, iq):
    """VCN for the nmos cascodes, the sink of the pmos cascode bias, and the replica's start-up pull.

    "stacked": a diode of the bottom unit under a wide diode, so that the mirrors' lower devices sit near
    their own V_GS less n V_T ln 16. "wide_swing": a cascode replica at the cascodes' current density over a
    narrow device in triode whose gate is on VCN, so that the lower devices sit near V_T ln(1 + K) above VSS
    whatever their threshold, K being the replica's W/L over the narrow device's. On SG13G2 at ff the
    thin-oxide replica sits at a few mV of V_GS and leaves saturation, and VCNM falls to about 50 mV. The
    pmos bias branch then takes its sink from a diode of its own.
    """
    n, p = table["nmos"], table["pmos"]
    bias_w, bias_l = table["bias_diode"]
    share = table["bias_share"]
    cascode = table["cascode_l"]
    if table["nmos_cascode_bias"] == "stacked":
        devices = {"Nb2": item(n, bottom["w"], cascode, "VCN", "VCN", "VCNM", "VSS"),
                   "Nb1": unit(bottom, "VCNM", "VCNM", "VSS", "VSS"),
                   "Nbs": unit(bottom, "VCP", "VCNM", "VSS", "VSS")}
        diode = "VCNM"
    elif table["nmos_cascode_bias"] == "wide_swing":
        replica_w = bottom["w"] / share
        narrow_w = table["wide_swing_width"]
        narrow_l = narrow_w * table["wide_swing_ratio"] * cascode / replica_w
        devices = {"Nb2": item(n, replica_w, cascode, "VCN", "VCN", "VCNM", "VSS",
                               fingers=fingers_for(replica_w, table)),
                   "Nb1": item(n, narrow_w, narrow_l, "VCNM", "VCN", "VSS", "VSS"),
                   "Pbq": item(p, bias_w / share, bias_l, "NQ", "IBIAS", "VDD", "VDD"),
                   "Nbq": unit(bottom, "NQ", "NQ", "VSS", "VSS", scale=1 / share),
                   "Nbs": unit(bottom, "VCP", "NQ", "VSS", "VSS", scale=1 / share)}
        diode = "NQ"
    else:
        raise ValueError(f"unknown nmos cascode bias {table['nmos_cascode_bias']!r}")
    # About 0.1 nA out of the sense replica's VCL. Without it the replica can rest with VCL at VDD and
    # the sense copy off, since the replica's sink is a copy of the sum that the copy delivers.
    devices["Nsu"] = item(n, *table["startup_pull"], "VCL", diode, "VSS", "VSS")
    return devices


def input_stage(table, groups, iq):
    n, p, lvt, follower = table["nmos"], table["pmos"], table["pmos_lvt"], table["follower_pmos"]
    top, bottom = groups["conveyor_top"], groups["conveyor_bottom"]
    flip_n, flip_p = groups["conveyor_flip_n"], groups["conveyor_flip_p"]
    cascode = table["cascode_l"]
    share = table["bias_share"]
    bias_w, bias_l = table["bias_diode"]
    devices = {
        # bias stack and followers
        "Pq": item(p, bias_w, bias_l, "IBIAS", "IBIAS", "VDD", "VDD"),
        "Pq1": item(p, bias_w, bias_l, "GN", "IBIAS", "VDD", "VDD"),
        "Qn": item(n, *table["follower_n"], "GN", "GN", "M", "VSS"),
        "Qp": item(follower, *table["follower_p"], "VSS", "VSS", "M", "M"),
        "Mn": item(n, *table["follower_n"], "TOP", "GN", "IIN", "VSS"),
        "Mp": item(follower, *table["follower_p"], "BOT", "VSS", "IIN", "IIN"),
        # VREF, an unloaded replica of the input pin
        "Mnr": item(n, *table["follower_n"], "VDD", "GN", "VREF", "VSS"),
        "Mpr": item(follower, *table["follower_p"], "VSS", "VSS", "VREF", "VREF"),
        # cascode bias
        "Pbn": item(p, bias_w / share, bias_l, "VCN", "IBIAS", "VDD", "VDD"),
        "Pb1": item(lvt, *table["pmos_bias_diode"], "VCPM", "VCPM", "VDD", "VDD"),
        "Pb2": item(lvt, top["w"], cascode, "VCP", "VCP", "VCPM", "VDD", fingers=fingers_for(top["w"], table)),
    }
    devices.update(nmos_cascode_bias(table, bottom, iq))

    # low-voltage cascode mirrors: (name, group, input, output, polarity)
    mirrors = [("Ptn", top, "TOP", "TOP", -1), ("Pxn", top, "TOP", "XI", -1), ("Pyn", top, "TOP", "FN", -1),
               ("Nbp", bottom, "BOT", "BOT", 1), ("Nxp", bottom, "BOT", "XI", 1), ("Nyp", bottom, "BOT", "FP", 1),
               ("Nfn", flip_n, "FN", "FN", 1), ("Nyn", flip_n, "FN", "YI", 1),
               ("Pfp", flip_p, "FP", "FP", -1), ("Pyp", flip_p, "FP", "YI", -1)]
    for name, group, gate, drain, polarity in mirrors:
        rail, bias, model = ("VSS", "VCN", n) if polarity > 0 else ("VDD", "VCP", lvt)
        inner = f"{name}_m"
        devices[name] = unit(group, inner, gate, rail, rail)
        devices[f"{name}k"] = item(model, group["w"], cascode, drain, bias, inner, rail,
                                   fingers=fingers_for(group["w"], table))
    return devices


def level_servo(table, replica):
    """Devices that hold the loops' pmos gates G, so that x sits at least a few V_T above VSS.

    Mr copies the loops' M4 with its source at R. Mb carries Ma's current only when R sits at a floor above
    VSS, V_T ln(K) for ideal long devices (K the ratio of their current densities); the narrow-width and
    length effects of the drawn pair put it higher on SG13G2 (197 mV at tt and ff in one-off operating
    points). Mb's current, mirrored by Pd and Pg, lifts G against the sink Ng. Where x already sits higher,
    Mb is off and Ng holds G on VSS.
    """
    n, p = table["nmos"], table["pmos"]
    bias_w, bias_l = table["bias_diode"]
    share = table["bias_share"]
    return {
        "Pa": item(p, bias_w / share, bias_l, "P", "IBIAS", "VDD", "VDD"),
        "Pr": item(p, bias_w / share, bias_l, "R", "IBIAS", "VDD", "VDD"),
        "Ma": item(n, *table["floor_diode"], "P", "P", "VSS", "VSS"),
        "Ng": item(n, *table["floor_diode"], "G", "P", "VSS", "VSS"),
        "Mb": item(n, *table["floor_sense"], "D", "P", "R", "VSS", fingers=fingers_for(table["floor_sense"][0], table)),
        "Pd": item(p, bias_w / share, bias_l, "D", "D", "VDD", "VDD"),
        "Pg": item(p, bias_w / share, bias_l, "G", "D", "VDD", "VDD"),
        "Mr": item(replica["model"], replica["w"], replica["l"], "VSS", "G", "R", "R",
                   fingers=replica.get("fingers", 1)),
    }


def squarer(table, groups, sense, loop_ports=LOOP_PORTS, gate="G"):
    """Both loops on one sense diode PS; its copy PC drives SUM through the cascode PCk, whose gate VCL is set
    by the replica PL over PLk that the filter sinks with a copy of the sum. Both loops share their pmos
    gates, on the net gate."""
    unit_group = groups["sense"]
    cascode_w, cascode_l = sense["cascode_w"], sense["cascode_l"]
    share = sense["replica_share"]
    devices = {
        "PS": unit(unit_group, "S", "S", "VDD", "VDD"),
        "PC": unit(unit_group, "PC_m", "S", "VDD", "VDD"),
        "PCk": item(unit_group["model"], cascode_w, cascode_l, "SUM", "VCL", "PC_m", "VDD",
                    fingers=fingers_for(cascode_w, table)),
        "PL": unit(unit_group, "PL_m", "PL_m", "VDD", "VDD", scale=share),
        "PLk": item(unit_group["model"], cascode_w * share, cascode_l, "VCL", "VCL", "PL_m", "VDD",
                    fingers=fingers_for(cascode_w * share, table)),
    }
    nets = {"D2": "S", "D3": "VSS", "D4": "VSS", "G": gate, "VSS": "VSS"}
    unknown = [port for port in loop_ports if port not in nets and port not in ("A", "X")]
    if unknown:
        raise ValueError(f"the squarer has no net for tl_loop port {', '.join(unknown)}")
    instances = {name: ("tl_loop", [{**nets, "A": a, "X": x}[port] for port in loop_ports])
                 for name, a, x in (("Xin", "BI", "XI"), ("Xout", "BO", "YI"))}
    return devices, instances


def lp_filter(table, groups, units, iq, trickle, k, mim, sense):
    n = table["nmos"]
    delivery, array = groups["delivery"], groups["filter"]
    cascode_w, cascode_l = table["cascode_nmos_unit"]
    bias_w, bias_l = table["bias_diode"]
    per_square = iq / (bias_w / bias_l)
    devices = {
        # squarer sum into F at k, both mirrors cascoded
        "Nsc": item(n, cascode_w, cascode_l, "SUM", "SUM", "NSM", "VSS", units["sum"]),
        "Ns": unit(delivery, "NSM", "NSM", "VSS", "VSS", units["sum"]),
        "Nfc": item(n, cascode_w, cascode_l, "F", "SUM", "NFM", "VSS", units["delivery"]),
        "Nf": unit(delivery, "NFM", "NSM", "VSS", "VSS", units["delivery"]),
        # The sense replica's sink, a copy of the sum. It sets a gate voltage only, so it needs no cascode.
        "Nl": unit(delivery, "VCL", "NSM", "VSS", "VSS", sense["replica_units"]),
        # F array: Mf1 and the subtraction as diodes, the IB copies and the trimmed output
        "Mf1": unit(array, "F", "F", "VDD", "VDD", units["mf1"]),
        "Msub": unit(array, "F", "F", "VDD", "VDD", units["subtraction"]),
        "Mib_in": unit(array, "BI", "F", "VDD", "VDD", units["ib"]),
        "Mib_out": unit(array, "BO", "F", "VDD", "VDD", units["ib"]),
        "Mout": unit(array, "IOUT", "F", "VDD", "VDD", units["output"]),
    }

    # trickle from IBIAS: I_t into each loop and 2 k I_t into F, each a chain of long pfets in series
    for name, drain, current in (("Pt_in", "BI", trickle), ("Pt_out", "BO", trickle), ("Pt_f", "F", 2 * k * trickle)):
        devices.update(chain(table, name, drain, current, per_square))
    if table["start_kick"]:
        devices.update(start_kick(table, array, per_square, trickle))
    if not mim["area_um2"] >= 0:
        raise ValueError(f"the MIM area must be 0 or more, not {mim['area_um2']}")
    side = math.sqrt(mim["area_um2"] / table["mim_units"])
    for index in range(table["mim_units"] if mim["area_um2"] > 0 else 0):
        devices[f"C{index}"] = {"model": mim["model"], "w": round(side, 2), "l": round(side, 2), "c0": "F", "c1": "VDD"}
    return devices


def chain(table, name, drain, current, per_square):
    """A small current from IBIAS: narrow pfets in series, long enough for the current at the bias diode's
    current per square."""
    width = table["trickle_width"]
    length = width * per_square / current * table["trickle_narrow"]
    segments = math.ceil(length / table["length_max"])
    nodes = ["VDD"] + [f"{name}_{index}" for index in range(1, segments)] + [drain]
    return {f"{name}_{index}": item(table["pmos"], width, length / segments, nodes[index + 1], "IBIAS",
                                    nodes[index], "VDD")
            for index in range(segments)}


def start_kick(table, array, per_square, trickle):
    """A sink that pulls F down while the F array carries almost nothing, as after power-up with an empty
    averaging capacitor.

    Pks copies the F array into the mirror Nkd and Nkc, which holds K low against a reference of
    kick_reference times the trickle. Once the copy falls below the reference, K rises and Nkick pulls F
    down. At the least operating current the copy carries several times the reference, and K sits within a
    few tens of mV of VSS. The mirror and the kick are thick-oxide, whose leakage at Vgs = 0 stays far under
    the reference at ff and 85 C.
    """
    n = table["kick_nmos"]
    devices = {
        "Pks": unit(array, "K1", "F", "VDD", "VDD", table["kick_units"]),
        "Nkd": item(n, *table["kick_mirror"], "K1", "K1", "VSS", "VSS"),
        "Nkc": item(n, *table["kick_mirror"], "K", "K1", "VSS", "VSS"),
        "Nkick": item(n, *table["kick_sink"], "F", "K", "VSS", "VSS"),
    }
    devices.update(chain(table, "Pkr", "K", table["kick_reference"] * trickle, per_square))
    return devices


def build(kit, converter, loop):
    """{cell: {"ports", "devices", "instances"}} of the cells around tl_loop, or None for a kit not drawn yet."""
    if kit not in CIRCUIT:
        return None
    table = CIRCUIT[kit]
    groups, units = converter["groups"], converter["units"]
    iq, trickle, k = converter["iq_a"], converter["trickle_a"], converter["k"]
    sense = converter["sense"]
    square_devices, square_instances = squarer(table, groups, sense, loop["ports"],
                                               "G" if table["level_servo"] else "VSS")
    if table["level_servo"]:
        square_devices.update(level_servo(table, loop["devices"]["M4"]))
    cells = {
        "input_stage": {"devices": input_stage(table, groups, iq), "instances": {}},
        "squarer": {"devices": square_devices, "instances": square_instances},
        "lp_filter": {"devices": lp_filter(table, groups, units, iq, trickle, k, converter["mim"], sense),
                      "instances": {}},
        "rms_converter": {"devices": {}, "instances": {
            "Xinput": ("input_stage", ["IIN", "XI", "YI", "IBIAS", "VCL", "VREF", "VDD", "VSS"]),
            "Xsquarer": ("squarer", ["XI", "YI", "BI", "BO", "VCL", "SUM", "IBIAS", "VDD", "VSS"]),
            "Xfilter": ("lp_filter", ["SUM", "VCL", "BI", "BO", "IOUT", "IBIAS", "VDD", "VSS"])}},
    }
    for name, cell in cells.items():
        cell["ports"] = PORTS[name]
        for instance, (child, nets) in cell["instances"].items():
            wanted = loop["ports"] if child == "tl_loop" else PORTS.get(child)
            if wanted is None or len(nets) != len(wanted):
                raise ValueError(f"{name}: instance {instance} of {child} has {len(nets)} nets")
    return cells

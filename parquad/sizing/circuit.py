"""Device tables of the converter's cells around tl_loop, from the converter sizing.

The matched groups keep the sizing's units. Every mirror of the input conveyor is a low-voltage cascode
mirror: the diode and its copies each have a cascode on a common bias, so that the lower devices of a
mirror sit at one drain voltage. The sense copies are cascoded from a bias set at the loop's middle current,
and the followers, bias stacks, trickle sources and MIM units are sized here from the design choices below.
"""

import math

# Design choices per kit. Sizes are W and L in um.
CIRCUIT = {
    "sky130": {
        "nmos": "sky130_fd_pr__nfet_01v8",
        "pmos": "sky130_fd_pr__pfet_01v8",
        "pmos_lvt": "sky130_fd_pr__pfet_01v8_lvt",
        # followers and their bias stack: the input pin sits one pfet Vsg above VSS
        "follower_n": (2.4, 2.0),
        "follower_p": (100.0, 1.0),
        "bias_diode": (40.0, 1.0),
        "cascode_l": 0.5,
        "sense_cascode_l": 1.0,
        # The cascode bias branches carry Iq / 16. The pmos bias stack has a long low-threshold diode, because two
        # pfet_01v8 diodes in series leave the cascodes no headroom at ss.
        "bias_share": 16,
        "pmos_bias_diode": (0.42, 20.0),
        # the sense cascodes' bias matches D2 at this loop current
        "sense_centre_a": 35e-9,
        "trickle_width": 0.42,
        # A 0.42 um wide pfet_01v8 carries about ten times the current that its W/L over the 40/1 bias diode
        # gives (0.95 to 1.5 nA for 0.1 nA in the schematic runs), so the trickle chains are ten times longer.
        "trickle_narrow": 10.0,
        "length_max": 20.0,
        "mim_units": 4,
        "cascode_nmos_unit": (10.0, 1.0),
    },
}

CELLS = ("input_stage", "squarer", "lp_filter", "rms_converter")

PORTS = {
    "input_stage": ["IIN", "XI", "YI", "IBIAS", "VCL", "VREF", "VDD", "VSS"],
    "squarer": ["XI", "YI", "BI", "BO", "VCL", "S2", "S5", "VDD", "VSS"],
    "lp_filter": ["SUM", "BI", "BO", "IOUT", "IBIAS", "VDD", "VSS"],
    "rms_converter": ["IIN", "IOUT", "IBIAS", "VREF", "VDD", "VSS"],
}


def item(model, width, length, d, g, s, b, count=1):
    if count < 1 or count != int(count):
        raise ValueError(f"a device needs a whole count of one or more units, not {count}")
    return {"model": model, "w": round(width, 3), "l": round(length, 3), "count": int(count), "d": d, "g": g, "s": s,
            "b": b}


def unit(group, d, g, s, b, count=1):
    return item(group["model"], group["w"], group["l"], d, g, s, b, count)


def input_stage(table, groups, iq):
    n, p, lvt = table["nmos"], table["pmos"], table["pmos_lvt"]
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
        "Qp": item(p, *table["follower_p"], "VSS", "VSS", "M", "M"),
        "Mn": item(n, *table["follower_n"], "TOP", "GN", "IIN", "VSS"),
        "Mp": item(p, *table["follower_p"], "BOT", "VSS", "IIN", "IIN"),
        # VREF, an unloaded replica of the input pin
        "Mnr": item(n, *table["follower_n"], "VDD", "GN", "VREF", "VSS"),
        "Mpr": item(p, *table["follower_p"], "VSS", "VSS", "VREF", "VREF"),
        # cascode bias
        "Pbn": item(p, bias_w / share, bias_l, "VCN", "IBIAS", "VDD", "VDD"),
        "Nb2": item(n, bottom["w"], cascode, "VCN", "VCN", "VCNM", "VSS"),
        "Nb1": unit(bottom, "VCNM", "VCNM", "VSS", "VSS"),
        "Nbs": unit(bottom, "VCP", "VCNM", "VSS", "VSS"),
        "Nbl": unit(bottom, "VCL", "VCNM", "VSS", "VSS"),
        "Pb1": item(lvt, *table["pmos_bias_diode"], "VCPM", "VCPM", "VDD", "VDD"),
        "Pb2": item(lvt, top["w"], cascode, "VCP", "VCP", "VCPM", "VDD"),
    }

    # sense cascode bias: a diode of the sense unit scaled to the bias current, over a scaled cascode
    sense = groups["sense"]
    scale = iq / share / table["sense_centre_a"]
    devices["Pl1"] = item(sense["model"], sense["w"] * scale, sense["l"], "VCLM", "VCLM", "VDD", "VDD")
    devices["Pl2"] = item(sense["model"], sense["w"] * scale, table["sense_cascode_l"], "VCL", "VCL", "VCLM", "VDD")

    # low-voltage cascode mirrors: (name, group, input, output, polarity)
    mirrors = [("Ptn", top, "TOP", "TOP", -1), ("Pxn", top, "TOP", "XI", -1), ("Pyn", top, "TOP", "FN", -1),
               ("Nbp", bottom, "BOT", "BOT", 1), ("Nxp", bottom, "BOT", "XI", 1), ("Nyp", bottom, "BOT", "FP", 1),
               ("Nfn", flip_n, "FN", "FN", 1), ("Nyn", flip_n, "FN", "YI", 1),
               ("Pfp", flip_p, "FP", "FP", -1), ("Pyp", flip_p, "FP", "YI", -1)]
    for name, group, gate, drain, polarity in mirrors:
        rail, bias, model = ("VSS", "VCN", n) if polarity > 0 else ("VDD", "VCP", lvt)
        inner = f"{name}_m"
        devices[name] = unit(group, inner, gate, rail, rail)
        devices[f"{name}k"] = item(model, group["w"], cascode, drain, bias, inner, rail)
    return devices


def squarer(table, groups):
    sense = groups["sense"]
    length = table["sense_cascode_l"]
    devices = {
        "P2": unit(sense, "D2I", "D2I", "VDD", "VDD"),
        "P5": unit(sense, "D2O", "D2O", "VDD", "VDD"),
        "P2c": unit(sense, "P2c_m", "D2I", "VDD", "VDD"),
        "P2ck": item(sense["model"], sense["w"], length, "S2", "VCL", "P2c_m", "VDD"),
        "P5c": unit(sense, "P5c_m", "D2O", "VDD", "VDD"),
        "P5ck": item(sense["model"], sense["w"], length, "S5", "VCL", "P5c_m", "VDD"),
    }
    instances = {"Xin": ("tl_loop", ["BI", "XI", "D2I", "VSS", "VSS", "VSS"]),
                 "Xout": ("tl_loop", ["BO", "YI", "D2O", "VSS", "VSS", "VSS"])}
    return devices, instances


def lp_filter(table, groups, units, iq, trickle, k, mim):
    n = table["nmos"]
    delivery, array = groups["delivery"], groups["filter"]
    cascode_w, cascode_l = table["cascode_nmos_unit"]
    bias_w, bias_l = table["bias_diode"]
    per_square = iq / (bias_w / bias_l)
    width = table["trickle_width"]
    devices = {
        # squarer sum into F at k, both mirrors cascoded
        "Nsc": item(n, cascode_w, cascode_l, "SUM", "SUM", "NSM", "VSS", units["sum"]),
        "Ns": unit(delivery, "NSM", "NSM", "VSS", "VSS", units["sum"]),
        "Nfc": item(n, cascode_w, cascode_l, "F", "SUM", "NFM", "VSS", units["delivery"]),
        "Nf": unit(delivery, "NFM", "NSM", "VSS", "VSS", units["delivery"]),
        # F array: Mf1 and the subtraction as diodes, the IB copies and the trimmed output
        "Mf1": unit(array, "F", "F", "VDD", "VDD", units["mf1"]),
        "Msub": unit(array, "F", "F", "VDD", "VDD", units["subtraction"]),
        "Mib_in": unit(array, "BI", "F", "VDD", "VDD", units["ib"]),
        "Mib_out": unit(array, "BO", "F", "VDD", "VDD", units["ib"]),
        "Mout": unit(array, "IOUT", "F", "VDD", "VDD", units["output"]),
    }

    # trickle from IBIAS: I_t into each loop and 2 k I_t into F, each a chain of long pfets in series
    for name, drain, current in (("Pt_in", "BI", trickle), ("Pt_out", "BO", trickle), ("Pt_f", "F", 2 * k * trickle)):
        length = width * per_square / current * table["trickle_narrow"]
        segments = math.ceil(length / table["length_max"])
        nodes = ["VDD"] + [f"{name}_{index}" for index in range(1, segments)] + [drain]
        for index in range(segments):
            devices[f"{name}_{index}"] = item(table["pmos"], width, length / segments, nodes[index + 1], "IBIAS",
                                              nodes[index], "VDD")
    side = math.sqrt(mim["area_um2"] / table["mim_units"])
    for index in range(table["mim_units"]):
        devices[f"C{index}"] = {"model": mim["model"], "w": round(side, 2), "l": round(side, 2), "c0": "F", "c1": "VDD"}
    return devices


def build(kit, converter, loop_ports):
    """{cell: {"ports", "devices", "instances"}} of the cells around tl_loop, or None for a kit not drawn yet."""
    if kit not in CIRCUIT:
        return None
    table = CIRCUIT[kit]
    groups, units = converter["groups"], converter["units"]
    iq, trickle, k = converter["iq_a"], converter["trickle_a"], converter["k"]
    square_devices, square_instances = squarer(table, groups)
    cells = {
        "input_stage": {"devices": input_stage(table, groups, iq), "instances": {}},
        "squarer": {"devices": square_devices, "instances": square_instances},
        "lp_filter": {"devices": lp_filter(table, groups, units, iq, trickle, k, converter["mim"]), "instances": {}},
        "rms_converter": {"devices": {}, "instances": {
            "Xinput": ("input_stage", ["IIN", "XI", "YI", "IBIAS", "VCL", "VREF", "VDD", "VSS"]),
            "Xsquarer": ("squarer", ["XI", "YI", "BI", "BO", "VCL", "SUM", "SUM", "VDD", "VSS"]),
            "Xfilter": ("lp_filter", ["SUM", "BI", "BO", "IOUT", "IBIAS", "VDD", "VSS"])}},
    }
    for name, cell in cells.items():
        cell["ports"] = PORTS[name]
        for instance, (child, nets) in cell["instances"].items():
            wanted = loop_ports if child == "tl_loop" else PORTS.get(child)
            if wanted is None or len(nets) != len(wanted):
                raise ValueError(f"{name}: instance {instance} of {child} has {len(nets)} nets")
    return cells

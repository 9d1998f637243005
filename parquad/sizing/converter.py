"""Sizing of the whole converter around the loop cell, and the design study behind its binding rows.

The squarer's sum I2 + I5 reaches the capacitor node F through an nmos mirror at k = 4 m / N, and the 2 IB
subtraction is the part of F's pmos diode array beyond Mf1. Device areas come from one Monte Carlo budget,
shared over the mirrors by each device's gain into the output (found by perturbing the closed-loop model)
so that the total gate area is least. The capacitor follows eq. 17, the trim the centre of the loop's
measured deviation, and every prediction is made at tt, ss and ff with the slope factors of the devices as
they are used.
"""

import csv
import math
from dataclasses import replace

from .. import kits, netlist, spice
from ..probes import mismatch
from . import loop, model, poles, report, slope, statistics
from .loop import thermal_voltage

TYPICAL_C = 27.0

# Design choices per kit. Densities are per square at the largest current of the device. The F array's
# unit count sets the output trim's step, 1 / (N a).
DESIGN = {
    "sky130": {
        "n": 20,
        "margin": 1.25,
        "trickle_a": 0.1e-9,
        "mux_farad": 1.5e-12,
        "trim_units": 200,
        "filter_role": "pmos",
        "conveyor_pmos_role": "pmos",
        "filter_density_a": 1.32e-9,
        "nmos_density_a": 50e-9,
        "pmos_density_a": 1.32e-9,
        "conveyor_loss": 0.004,
        "layout_factor": 2.0,
        "mim": {"model": "sky130_fd_pr__cap_mim_m3_1", "farad_um2": 2.0e-15, "corner": {"tt": 1.0, "ss": 1.115,
                                                                                      "ff": 0.89}},
    },
    "sg13g2": {
        "n": 30,
        "margin": 1.25,
        "trickle_a": 0.1e-9,
        "mux_farad": 1.5e-12,
        "trim_units": 200,
        "filter_role": "pmos_thick",
        "conveyor_pmos_role": "pmos_thick",
        "filter_density_a": 0.5e-9,
        "nmos_density_a": 8.5e-9,
        "pmos_density_a": 5e-9,
        "conveyor_loss": 0.004,
        "layout_factor": 2.0,
        "mim": {"model": "cap_cmim", "farad_um2": 1.5e-15, "corner": {"tt": 1.0, "ss": 1.1, "ff": 0.9}},
    },
}

M = 1.0
RIPPLE_FREQUENCY_SHAPES = model.SHAPES
POLE_HOLD = 0.01
ZERO_HOLD_PCT = 0.3
SETTLE_BAND = 0.01
AREA_ROUTING = 1.15
START_ERROR = 0.015
RUN_SETTLE = 0.001


def corners(spec):
    """corner: (temperature, supply)"""
    return {"tt": (TYPICAL_C, spec.supply_v), "ss": (spec.temp_range_c[0], spec.supply_low_v),
            "ff": (spec.temp_range_c[1], spec.supply_high_v)}


def peaks(spec):
    return sorted({spec.input_peak_a[0], spec.mismatch_peak_a, spec.input_peak_a[1]})


# loop deviation from the committed loop-accuracy table

def loop_deviation(kit, path=None):
    """{corner: {shape: [(ib, fraction)]}} of the mean-Isq deviation the squarer bench measured, extracted
    where the table has it and schematic otherwise."""
    path = path or kits.data_file("loop_deviation.csv")
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run make loop-table")
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = list(csv.DictReader(rows))
    needed = {"kit", "netlist", "corner", "ib_na", "sine_dev_pct", "tri_dev_pct", "i2_zero_pct", "i4_zero_pct"}
    if not reader or set(reader[0]) != needed:
        raise ValueError(f"{path}: the header is not {', '.join(sorted(needed))}")
    mine = [row for row in reader if row["kit"] == kit]
    netlists = {row["netlist"] for row in mine}
    chosen = "extracted" if "extracted" in netlists else "schematic"
    table = {}
    for row in mine:
        if row["netlist"] != chosen:
            continue
        try:
            ib = float(row["ib_na"]) * 1e-9
            zero = max((float(row["i2_zero_pct"]), float(row["i4_zero_pct"])), key=abs)
            figures = {"sine": float(row["sine_dev_pct"]) / 100, "triangle": float(row["tri_dev_pct"]) / 100,
                       "zero": zero}
        except (TypeError, ValueError):
            raise ValueError(f"{path}: a figure of {kit} is not a number") from None
        for name, value in figures.items():
            table.setdefault(row["corner"], {}).setdefault(name, []).append((ib, value))
    for corner in kits.CORNERS:
        if corner not in table or any(len(table[corner].get(name, [])) != 3 for name in ("sine", "triangle", "zero")):
            raise ValueError(f"{path}: {kit} needs three loop currents at {corner}")
    return {corner: {name: sorted(points) for name, points in shapes.items()} for corner, shapes in table.items()}, chosen


def interpolate(points, ib):
    """Linear in ln IB between the measured loop currents, held flat outside them."""
    points = sorted(points)
    if ib <= points[0][0]:
        return points[0][1]
    if ib >= points[-1][0]:
        return points[-1][1]
    for (low, first), (high, second) in zip(points, points[1:]):
        if low <= ib <= high:
            share = math.log(ib / low) / math.log(high / low)
            return first + share * (second - first)
    raise ValueError(f"no loop deviation at IB = {ib}")


# devices and their gains

def device_list(n, units):
    """(name, role, unit count, {error term: coefficient}) of every matched device of the converter."""
    devices = []
    for side, term in (("in", "loop_in"), ("out", "loop_out")):
        for name, sign in (("M1", 1), ("M3", 1), ("M2", -1), ("M4", -1)):
            devices.append((f"{name}_{side}", "loop", 1, {term: sign}))
    for name, sign, term in (("P2", -1, "sense_in"), ("P2c", 1, "sense_in"), ("P5", -1, "sense_out"),
                             ("P5c", 1, "sense_out")):
        devices.append((name, "sense", 1, {term: sign}))
    devices += [("Ns", "delivery", units["sum"], {"delivery": -1}),
                ("Nf", "delivery", units["delivery"], {"delivery": 1})]
    devices += [("Mf1", "filter", units["mf1"], {"filter_diode": 1}),
                ("Msub", "filter", units["subtraction"], {"subtraction": 1}),
                ("Mib_in", "filter", units["ib"], {"ib_in": 1}), ("Mib_out", "filter", units["ib"], {"ib_out": 1}),
                ("Mout", "filter", units["output"], {"output": 1})]
    devices += [("Ptn", "conveyor_top", 1, {"conveyor_xn": -1, "conveyor_yn": -1}),
                ("Pxn", "conveyor_top", 1, {"conveyor_xn": 1}), ("Pyn", "conveyor_top", 1, {"conveyor_yn": 1}),
                ("Nfn", "conveyor_flip_n", 1, {"conveyor_yn": -1}), ("Nyn", "conveyor_flip_n", 1, {"conveyor_yn": 1}),
                ("Nbp", "conveyor_bottom", 1, {"conveyor_xp": -1, "conveyor_yp": -1}),
                ("Nxp", "conveyor_bottom", 1, {"conveyor_xp": 1}), ("Nyp", "conveyor_bottom", 1, {"conveyor_yp": 1}),
                ("Pfp", "conveyor_flip_p", 1, {"conveyor_yp": -1}), ("Pyp", "conveyor_flip_p", 1, {"conveyor_yp": 1})]
    return devices


def term_gains(converter, shape, peak, step=1e-3):
    """d(output) / d(error) of each error term at the fixed point, by central differences."""
    gains = {}
    for term in model.ERRORS:
        plus = model.relative_error(replace(converter, errors={term: step}), shape, peak)
        minus = model.relative_error(replace(converter, errors={term: -step}), shape, peak)
        gains[term] = -(plus - minus) / (2 * step)
    return gains


def device_gains(devices, gains):
    return {name: sum(coefficient * gains[term] for term, coefficient in terms.items())
            for name, _, _, terms in devices}


def allocate(groups, budget, caps=None):
    """Unit area of each group that meets the variance budget with the least total gate area.

    groups: {group: (K, M)} where the group's variance is K / unit area and its area M x unit area. A group
    whose best unit area passes its cap is held at the cap, and the others share what is left.
    """
    caps = caps or {}
    fixed = {}
    while True:
        left = budget - sum(groups[group][0] / area for group, area in fixed.items())
        free = {group: value for group, value in groups.items() if group not in fixed and value[0] > 0}
        idle = {group: 0.0 for group, value in groups.items() if group not in fixed and value[0] <= 0}
        if left <= 0:
            raise ValueError("no variance is left for the mirrors once the loops and the capped groups take theirs")
        total = sum(math.sqrt(k * m) for k, m in free.values())
        areas = {group: math.sqrt(k / m) * total / left for group, (k, m) in free.items()}
        over = [group for group, area in areas.items() if area > caps.get(group, math.inf)]
        if not over:
            return {**areas, **idle, **fixed}
        for group in over:
            fixed[group] = caps[group]


def sigma_output(devices, gains, areas, figures):
    """Output sigma from every device: gain times A / sqrt(area)."""
    terms = {}
    for name, role, _, _ in devices:
        terms[name] = (gains[name] * figures[name] / 100 / math.sqrt(areas[name])) ** 2
    return math.sqrt(sum(terms.values())), terms


# geometry

def unit_geometry(role_model, table, unit_area, aspect):
    """W and L of one unit of a given gate area and W/L, with L held inside the model's range."""
    low = table["length_min_um"][role_model]
    high = table["length_max_um"] or math.inf
    length = min(max(math.sqrt(unit_area / aspect), low), high)
    width = max(unit_area / length, table["width_min_um"][role_model])
    widest = table["finger_max_um"] or math.inf
    fingers = max(1, math.ceil(width / widest - 1e-9))
    finger = loop.round_up(width / fingers, 0.01)
    return {"model": role_model, "w": round(finger * fingers, 3), "l": round(loop.round_up(length, 0.01), 3),
            "fingers": fingers}


def area_of(unit):
    return unit["w"] * unit["l"]


# ngspice probes of the sized devices

def capacitance_deck(spec, corner, celsius, supply, node_volts, devices):
    """AC current into one node that the given devices touch, every other terminal held at DC."""
    lines = ["* node capacitance", *kits.model_lines(spec.kit, corner), f".temp {celsius}",
             f"Vn node 0 dc {node_volts} ac 1"]
    held = {}
    for name, item, nets, volts in devices:
        for net, value in volts.items():
            if held.setdefault(net, value) != value:
                raise ValueError(f"net {net} is held at {held[net]} and at {value} V")
        lines.append(netlist.device(spec.kit, name, nets, item))
    lines += [f"V{net} {net} 0 {value}" for net, value in held.items()]
    frequency = 20e3
    lines += [".control", f"ac lin 1 {frequency} {frequency}", f"let cnode = -imag(i(vn)) / (2 * pi * {frequency})",
              "print cnode", ".endc", ".end", ""]
    return "\n".join(lines)


def node_capacitance(spec, corner, celsius, supply, node_volts, devices):
    found = spice.run(spec.kit, capacitance_deck(spec, corner, celsius, supply, node_volts, devices))
    value = spice.last(found, "cnode")
    if not value > 0:
        raise spice.SpiceError(f"the capacitance probe read {value} F")
    return value


# the sizing

def delivery_units(k):
    """k as a ratio of unit counts, Nf : Ns, with at most 30 units in Ns."""
    from fractions import Fraction
    ratio = Fraction(k).limit_denominator(30)
    if abs(float(ratio) / k - 1) > 1e-9:
        raise ValueError(f"k = {k} is no ratio of small unit counts")
    return ratio.numerator, ratio.denominator


def centre_gain(errors):
    """The output gain that puts the least and greatest error the same distance from zero."""
    readings = [1 - error for error in errors]
    return 2 / (min(readings) + max(readings))


def converter_at(design, corner_data, capacitance, gain, iq, deviation, shape, n):
    points = deviation[shape]
    return model.Converter(m=M, n=n, gain=gain, trickle=design["trickle_a"], capacitance=capacitance,
                           xi_vt=corner_data["xi_vt"], conveyor_iq=iq,
                           deviation=lambda ib, points=points: interpolate(points, ib))


def size(spec, sizing, rows, design=None, sigma_scale=1.0):
    """Extend the loop's sizing with the converter: sizes, capacitor, trim, predictions and bench start points."""
    if design is None:
        if spec.kit not in DESIGN:
            raise ValueError(f"no converter design for kit {spec.kit!r}")
        design = DESIGN[spec.kit]
    table = kits.kit(spec.kit)
    loop_design = loop.DESIGN[spec.kit]
    n, m = design["n"], M
    k = 4 * m / n
    conditions = corners(spec)
    amplitudes = peaks(spec)
    low_peak, high_peak = spec.input_peak_a
    largest_rms = high_peak / model.crest("sine")
    smallest_rms = low_peak / model.crest("triangle")
    deviation, source = loop_deviation(spec.kit)

    # divider, filter scaling and units
    mf1_units = math.ceil(design["trim_units"] / n)
    delivery, summing = delivery_units(k)
    units = {"mf1": mf1_units, "subtraction": round(2 * k * m * n * mf1_units), "ib": round(m * n * mf1_units),
             "sum": summing, "delivery": delivery}
    rows.add("m", "I_B = m I_u", {}, m, "")
    rows.add("N", "I_Mf1 = I_u / N", {}, n, "")
    rows.add("k", "k = 4 m / N, as Nf : Ns", {"Nf": (delivery, "units"), "Ns": (summing, "units")}, k, "")
    rows.add("F array units", "Mf1 : subtraction : each IB copy = a : 2 k m N a : m N a",
             {"a": (mf1_units, "")}, f"{units['mf1']} : {units['subtraction']} : {units['ib']}", "")

    # exact loops without trim
    plain = model.Converter(m=m, n=n)
    for shape in model.SHAPES:
        error = model.relative_error(plain, shape, high_peak)
        rows.add(f"error, exact loops, {shape}", "eq. 28 at the fixed point of I_u = 4 m <I_sq(m I_u)>, eq. 8 and eq. 14",
                 {"m": (m, "")}, 100 * error, "%")

    # slope factors of the loop devices for the first pole estimate
    devices_loop = sizing["cells"]["tl_loop"]["devices"]
    ib_low = model.fixed_point(plain, "triangle", low_peak) * m
    ff_celsius, ff_supply = conditions["ff"]
    probes = [dict(name="M2", polarity=1, current=ib_low, vds=0.1, bulk="rail", vsb=0.3, **pick(devices_loop["M2"])),
              dict(name="M4", polarity=-1, current=ib_low, vds=0.3, bulk="source", **pick(devices_loop["M4"]))]
    loop_slopes = slope.slope_factors(spec.kit, "ff", ff_celsius, ff_supply, probes)
    xi_loop = (loop_slopes["M2"]["xi"] + loop_slopes["M4"]["xi"]) / 2
    xi_vt_ff = xi_loop * thermal_voltage(ff_celsius)
    rows.add("xi loop, ff", "1 / (V_T d ln I_D / dV_GS), M2 and M4 as used", {"I_B": (ib_low, "A"),
             "T": (ff_celsius, "C")}, xi_loop, "")

    # conveyor bias from its share of the pole hold
    def conveyor_loss(iq):
        return poles.output_loss("triangle", low_peak, spec.f_min_hz, ib_low, iq, xi_vt_ff, design["mux_farad"], 0.0)
    low, high = 1e-9, 1e-6
    if conveyor_loss(high) > design["conveyor_loss"]:
        raise ValueError("no conveyor bias up to 1 uA meets its share of the pole hold")
    for _ in range(40):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if conveyor_loss(middle) > design["conveyor_loss"] else (low, middle)
    iq = loop.round_up(high * 1e9, 1) * 1e-9
    rows.add("Iq", "conveyor pole loss, 20 nA peak triangle at ff, <= its share", {
        "C_in": (design["mux_farad"] * 1e12, "pF"), "share": (100 * design["conveyor_loss"], "%")}, iq, "A")

    # trim at the centre of the spread over corners, shapes and amplitudes
    untrimmed = []
    for corner in kits.CORNERS:
        for shape in model.SHAPES:
            converter = converter_at(design, {"xi_vt": 0.04}, 1e-10, 1.0, iq, deviation[corner], shape, n)
            untrimmed += [model.relative_error(converter, shape, peak) for peak in amplitudes]
    wanted = centre_gain(untrimmed)
    units["output"] = round(n * mf1_units * wanted)
    gain = units["output"] / (n * mf1_units)
    rows.add("1 + g", "centre of the untrimmed errors over corners, shapes and amplitudes",
             {"least": (100 * min(untrimmed), "%"), "greatest": (100 * max(untrimmed), "%"), "loop figures": (source, "")},
             wanted, "")
    rows.add("output units", "round(N a (1 + g))", {"N a": (n * mf1_units, "units")}, units["output"], "",
             limit=("~", n * mf1_units * wanted), passed=abs(gain / wanted - 1) <= 0.5 / (n * mf1_units))

    # mismatch gains at the Monte Carlo amplitude
    shape_mc, peak_mc = "sine", spec.mismatch_peak_a
    typical = converter_at(design, {"xi_vt": 0.04}, 1e-10, gain, iq, deviation["tt"], shape_mc, n)
    gains = term_gains(typical, shape_mc, peak_mc)
    devices = device_list(n, units)
    per_device = device_gains(devices, gains)
    mean = model.relative_error(typical, shape_mc, peak_mc)

    # area allocation for the Monte Carlo budget, first at the target sigma
    figures = mismatch.read(spec.kit)
    models = role_models(table, loop_design, design)
    currents = largest_currents(high_peak, largest_rms, iq, n, mf1_units, units, m)
    aspects = group_aspects(design, loop_design, currents)
    # A unit longer than the models allow grows in width. The diode check at ff and 85 C tells whether its W/L
    # still keeps it 4 V_T above the leakage.
    caps = None
    first = budget(spec, devices, per_device, devices_loop, figures, models, mean, caps=caps)

    # slope of the filter unit and the capacitor
    unit_area = first["unit_area"]["filter"]
    filter_unit = unit_geometry(models["filter"], table, unit_area, aspects["filter"])
    iu_typical = model.fixed_point(typical, "sine", high_peak)
    tt_celsius, tt_supply = conditions["tt"]
    probe = [dict(name="Mf1", polarity=-1, current=iu_typical / (n * mf1_units), vds=0.3, bulk="source",
                  **filter_unit)]
    xi_filter = slope.slope_factors(spec.kit, "tt", tt_celsius, tt_supply, probe)["Mf1"]["xi"]
    xi_vt = xi_filter * thermal_voltage(tt_celsius)
    c_eq17 = 5 * largest_rms / (xi_vt * 2 * math.pi * spec.f_min_hz)
    capacitance = c_eq17 / (5 * spec.ripple_pp) / n * design["margin"]
    rows.add("xi Mf1, tt", "1 / (V_T d ln I_D / dV_GS), one unit of the F array as used",
             {"I_D": (iu_typical / (n * mf1_units), "A"), "T": (tt_celsius, "C")}, xi_filter, "")
    rows.add("w_c", "eq. 16: I_out / (xi V_T C), here at I_u / N", {"I_u": (iu_typical, "A"), "C": (capacitance * 1e12, "pF")},
             iu_typical / (n * xi_vt * capacitance), "rad/s")
    rows.add("C_eq17", "eq. 17: 5 I_rms,max / (xi V_T 2 pi f_min)",
             {"I_rms,max": (largest_rms, "A"), "xi V_T": (xi_vt * 1e3, "mV"), "f_min": (spec.f_min_hz, "Hz")},
             c_eq17 * 1e12, "pF")
    rows.add("C", "C_eq17 / (5 r_pp) / N x margin", {"r_pp": (spec.ripple_pp, ""), "N": (n, ""),
             "margin": (design["margin"], "")}, capacitance * 1e12, "pF")

    # area: the MIM array lies over the devices, so the larger of the two sets the block
    def drawn(point, gates):
        mim = (capacitance - gates) / design["mim"]["farad_um2"]
        return mim, max(mim, design["layout_factor"] * point["gate_area"]) * AREA_ROUTING

    f_gates = gate_capacitance(spec, table, models, first, aspects, units, conditions, n, mf1_units, iu_typical)
    scale = 1.0
    if drawn(first, f_gates)[1] > spec.area_max_um2:
        low, high = 1.0, 4.0
        for _ in range(30):
            middle = (low + high) / 2
            point = budget(spec, devices, per_device, devices_loop, figures, models, mean, middle, caps=caps)
            low, high = (middle, high) if drawn(point, f_gates)[1] > spec.area_max_um2 else (low, middle)
        scale = high
    point = budget(spec, devices, per_device, devices_loop, figures, models, mean, scale, caps=caps)
    geometry = {group: unit_geometry(models[group], table, point["unit_area"][group], aspects[group])
                for group in point["unit_area"]}
    f_gates = gate_capacitance(spec, table, models, point, aspects, units, conditions, n, mf1_units, iu_typical)
    mim_area, area = drawn(point, f_gates)
    rows.add("sigma(err) aimed", "least gate area for P(36 of 40) >= confidence, or the area limit",
             {"scale": (scale, "")}, 100 * point["target"], "%")
    for name, role, count, _ in devices:
        share = math.sqrt(point["shares"][name])
        rows.add(f"share {name}", "gain A_I / sqrt(W L)", {"gain": (per_device[name], ""),
                 "W L": (point["areas"][name], "um2")}, 100 * share, "%")
    rows.add("sigma(err)", "sqrt(sum of shares^2), 50 nA peak sine, tt", {}, 100 * point["sigma"], "%")
    rows.add("mean(err)", "eq. 28 at 50 nA peak sine, tt, after the trim", {}, 100 * mean, "%")
    rows.add("p(run)", "P(|err| <= 8 %)", {}, point["p_run"], "", limit=(">=", spec.mismatch_yield),
             passed=point["p_run"] >= spec.mismatch_yield)
    rows.add("P(36 of 40)", "binomial tail of p(run)", {}, point["p_pass"], "", limit=(">=", loop.MC_CONFIDENCE),
             passed=point["p_pass"] >= loop.MC_CONFIDENCE)
    rows.add("C gates on F", "AC probe of the F array and Nf at tt", {}, f_gates * 1e12, "pF")
    rows.add("MIM area", "(C - C gates) / C_area", {"C_area": (design["mim"]["farad_um2"] * 1e15, "fF/um2")},
             mim_area, "um2")
    rows.add("gate area", "sum of W L", {}, point["gate_area"], "um2")
    rows.add("area", "max(MIM area, layout factor x gate area) x routing",
             {"layout factor": (design["layout_factor"], ""), "routing": (AREA_ROUTING, "")}, area, "um2",
             limit=("<=", spec.area_max_um2), passed=area <= spec.area_max_um2)
    return locals()


def gate_capacitance(spec, table, models, point, aspects, units, conditions, n, mf1_units, iu):
    """Capacitance that the F array's gates and Nf's drain put on F at tt, from an AC probe."""
    celsius, supply = conditions["tt"]
    unit = unit_geometry(models["filter"], table, point["unit_area"]["filter"], aspects["filter"])
    current = iu / (n * mf1_units)
    found = slope.slope_factors(spec.kit, "tt", celsius, supply, [dict(name="Mf1", polarity=-1, current=current,
                                vds=0.3, bulk="source", **unit)])
    node = supply - found["Mf1"]["vgs"]
    parts = []
    for name, count, drain in (("Mdiode", units["mf1"] + units["subtraction"], "node"),
                               ("Mib", 2 * units["ib"], "dib"), ("Mout", units["output"], "dout")):
        item = dict(unit, w=unit["w"] * count, fingers=unit["fingers"] * count)
        volts = {"vdd": supply} if drain == "node" else {"vdd": supply, drain: supply - 0.3 if drain == "dib" else supply / 2}
        parts.append((name, item, f"{drain} node vdd vdd", volts))
    summing = unit_geometry(models["delivery"], table, point["unit_area"]["delivery"], aspects["delivery"])
    item = dict(summing, w=summing["w"] * units["delivery"], fingers=summing["fingers"] * units["delivery"])
    parts.append(("Nf", item, "node gn 0 0", {"gn": 0.45}))
    return node_capacitance(spec, "tt", celsius, supply, node, parts)


def largest_currents(peak, largest_rms, iq, n, mf1_units, units, m):
    """The largest current of one unit of each group, at the largest input."""
    iu = largest_rms
    ib = m * iu
    return {"filter": 1.1 * iu / (n * mf1_units), "delivery": math.sqrt(peak**2 + 4 * ib**2) / units["sum"],
            "conveyor": peak + iq}


def group_aspects(design, loop_design, currents):
    sense = loop_design["sense"]
    return {"sense": sense["w"] / sense["l"], "filter": currents["filter"] / design["filter_density_a"],
            "delivery": currents["delivery"] / design["nmos_density_a"],
            "conveyor_top": currents["conveyor"] / design["pmos_density_a"],
            "conveyor_flip_p": currents["conveyor"] / design["pmos_density_a"],
            "conveyor_bottom": currents["conveyor"] / design["nmos_density_a"],
            "conveyor_flip_n": currents["conveyor"] / design["nmos_density_a"]}


def role_models(table, loop_design, design):
    nmos, pmos = table[loop_design["nmos_role"]], table[design["conveyor_pmos_role"]]
    return {"sense": loop_design["sense"]["model"], "delivery": nmos, "filter": table[design["filter_role"]],
            "conveyor_top": pmos, "conveyor_flip_p": pmos, "conveyor_bottom": nmos, "conveyor_flip_n": nmos}


def budget(spec, devices, per_device, devices_loop, figures, models, mean, sigma_scale=1.0, loop_scale=1.0,
           caps=None):
    """Device areas that meet the Monte Carlo target with the least gate area, and what they give.

    sigma_scale widens (above 1) or narrows the output sigma aimed for, and loop_scale scales the loop
    devices' areas, both for the design study.
    """
    figure_of, fixed_area = {}, {}
    for name, role, count, _ in devices:
        item = devices_loop[name.split("_")[0]] if role == "loop" else None
        device_model = item["model"] if item else models[role]
        if device_model not in figures:
            raise ValueError(f"the mismatch probe result has no figure for {device_model}")
        figure_of[name] = figures[device_model][0]
        if item:
            fixed_area[name] = item["w"] * item["l"] * loop_scale
    runs, need = spec.mismatch_runs, math.ceil(spec.mismatch_yield * spec.mismatch_runs - 1e-9)
    per_run = statistics.pass_probability(runs, need, loop.MC_CONFIDENCE)
    target = statistics.sigma_for(per_run, spec.mismatch_error, abs(mean)) * sigma_scale
    loop_variance = sum((per_device[name] * figure_of[name] / 100) ** 2 / area for name, area in fixed_area.items())
    groups = {}
    for name, role, count, _ in devices:
        if role != "loop":
            part = (per_device[name] * figure_of[name] / 100) ** 2 / count
            old = groups.get(role, (0.0, 0.0))
            groups[role] = (old[0] + part, old[1] + count)
    unit_area = allocate(groups, target**2 - loop_variance, caps)
    areas = dict(fixed_area)
    for name, role, count, _ in devices:
        if role != "loop":
            areas[name] = count * unit_area[role]
    sigma, shares = sigma_output(devices, per_device, areas, figure_of)
    within = statistics.within(spec.mismatch_error, mean, sigma)
    return {"target": target, "sigma": sigma, "shares": shares, "areas": areas, "unit_area": unit_area,
            "figures": figure_of, "loop_sigma": math.sqrt(loop_variance), "p_run": within,
            "p_pass": statistics.binomial_tail(within, runs, need), "gate_area": sum(areas.values())}


def pick(item):
    return {key: item[key] for key in ("model", "w", "l", "fingers")}

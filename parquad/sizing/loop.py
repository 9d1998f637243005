"""Sizing of the translinear loop cell tl_loop.

The loop's bias IB is the rms of the largest sine (m = 1), and its devices carry up to (1 + sqrt 2) IB at
the edge of eq. 11. Gate areas come from each loop device's share of the Monte Carlo budget through the
kit's measured current mismatch, aspect ratios from a current density per square that keeps each device in
weak inversion, and the nmos cascodes from a width ratio to the lower devices. The headroom is read from an
ngspice operating point at the slow corner, cold, at low supply and the largest input.
"""

import math

from .. import kits, netlist, spice
from ..probes import mismatch
from . import equations, report, statistics

BOLTZMANN_OVER_Q = 8.617333e-5

# design choices per kit, from the loop study
DESIGN = {name: module.LOOP for name, module in kits.MODULES.items()}

# shared by both kits
MC_CONFIDENCE = 0.98
MC_MEAN_ALLOWANCE = 0.01
# Share of the output sigma given to each loop device: the loop product reaches the output with gain m^2,
# while the sense and subtracted copies take the larger devices.
LOOP_DEVICE_SIGMA = 0.01
# The loop's deviation is measured to +-2 IB by the squarer bench (m = 1) and to +-4 IB by the ratio study.
MEASURED_SPAN = {1.0: 2.0, 0.5: 4.0}
HEADROOM_EXTRA_V = 0.05
SWEEP_POINTS = 161

PORTS = ["A", "X", "D2", "D3", "D4", "G", "VSS"]


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def round_up(value, step):
    return math.ceil(value / step - 1e-9) * step


def fingered(model, width, length, finger_max, nets):
    """A device split into an even number of equal fingers of at most finger_max, each on the 0.01 um grid."""
    fingers = max(2, math.ceil(width / finger_max))
    fingers += fingers % 2
    finger = round_up(width / fingers, 0.01)
    return {"model": model, "w": round(finger * fingers, 3), "l": round(length, 3), "fingers": fingers, **nets}


def device(model, area, aspect, length_min, finger_max, nets):
    length = max(round_up(math.sqrt(area / aspect), 0.01), length_min)
    return fingered(model, aspect * length, length, finger_max, nets)


def cascode(model, lower, ratio, length, finger_max, nets):
    return fingered(model, ratio * lower["w"] / lower["l"] * length, length, finger_max, nets)


def refuse_outside_models(table, name, item):
    """A sized device whose length or finger width lies outside the kit's model range does not simulate."""
    length, finger = item["l"], item["w"] / item["fingers"]
    if not table["length_min_um"][item["model"]] <= length <= (table["length_max_um"] or math.inf):
        raise ValueError(f"{name}: L = {length:g} um lies outside the range of {item['model']}")
    if not table["width_min_um"][item["model"]] <= finger <= (table["finger_max_um"] or math.inf):
        raise ValueError(f"{name}: a finger of {finger:g} um lies outside the range of {item['model']}")


def bench_currents(spec):
    """The loop currents of the squarer bench: the rms of the smallest, the Monte Carlo and the largest sine."""
    peaks = sorted({spec.input_peak_a[0], spec.mismatch_peak_a, spec.input_peak_a[1]})
    return [peak / math.sqrt(2) for peak in peaks]


def size(spec, design=None):
    """The loop cell and its bench from the spec; design overrides the kit's entry of DESIGN (the study uses it)."""
    table = kits.kit(spec.kit)
    if design is None:
        if spec.kit not in DESIGN:
            raise ValueError(f"no loop design for kit {spec.kit!r}; the loop is designed for {', '.join(DESIGN)}")
        design = DESIGN[spec.kit]
    rows = report.Report()

    # bias and largest device current
    m = design.get("m", 1.0)
    if m not in MEASURED_SPAN:
        raise ValueError(f"no measured loop deviation at m = {m}; the loop is measured at m = "
                         f"{', '.join(f'{ratio:g}' for ratio in MEASURED_SPAN)}")
    peak = spec.input_peak_a[1]
    bias = m * peak / math.sqrt(2)
    rows.add("IB", "I_B = m I_rms,max = m I_pk,max / sqrt(2)", {"I_pk,max": (peak, "A"), "m": (m, "")}, bias, "A")
    largest = equations.i2(-peak, bias)
    rows.add("I2,max", "I_2(I_in = -I_pk,max), " + equations.text(equations.EQ8), {"I_B": (bias, "A")}, largest, "A")
    # Eq. 11 bounds the series form. The exact loops hold beyond it, so the crest is held to the span over
    # which the loop's deviation was measured instead.
    span = MEASURED_SPAN[m]
    inside = peak <= span * bias * (1 + 1e-9)
    rows.add("input span", "|I_in| <= span I_B, the measured sweep of the loop's deviation",
             {"I_in": (peak, "A"), "I_B": (bias, "A"), "span": (span, "I_B")}, peak, "A", limit=("<=", span * bias),
             passed=inside)

    # matching budget
    runs, need = spec.mismatch_runs, math.ceil(spec.mismatch_yield * spec.mismatch_runs - 1e-9)
    per_run = statistics.pass_probability(runs, need, MC_CONFIDENCE)
    rows.add("p(run) needed", f"P(at least {need} of {runs} runs pass) >= confidence", {"confidence": (MC_CONFIDENCE, "")},
             per_run, "")
    sigma_out = statistics.sigma_for(per_run, spec.mismatch_error, MC_MEAN_ALLOWANCE)
    rows.add("sigma(err) needed", "P(abs(N(mean, sigma)) <= limit) = p(run)",
             {"limit": (spec.mismatch_error, ""), "mean": (MC_MEAN_ALLOWANCE, "")}, sigma_out, "")
    sigma_device = design.get("device_sigma", LOOP_DEVICE_SIGMA)
    rows.add("sigma(I)/I", "loop device's share of the budget", {}, sigma_device, "")
    contribution = 2 * m**2 * sigma_device
    rows.add("sigma(err), loop", "four loop devices at gain m^2: 2 m^2 sigma(I)/I",
             {"sigma(I)/I": (sigma_device, ""), "m": (m, "")}, contribution, "", limit=("<=", sigma_out),
             passed=contribution <= sigma_out)

    figures = mismatch.read(spec.kit)
    devices = {}
    for role, kind in ((design["nmos_role"], "nmos"), ("pmos", "pmos")):
        model = table[role]
        if model not in figures:
            raise ValueError(f"the mismatch probe result has no figure for {model}")
        figure = figures[model][0]
        area = (figure / (100 * sigma_device)) ** 2
        aspect = largest / design[f"{kind}_density_a"]
        rows.add(f"WL {kind}", "(A_I / sigma(I)/I)^2", {"A_I": (figure, "% um")}, area, "um2")
        rows.add(f"W/L {kind}", "I_2,max / J", {"J": (design[f"{kind}_density_a"], "A/sq")}, aspect, "")
        devices[kind] = (model, area, aspect)

    finger = design["finger_max_um"]
    model, area, aspect = devices["nmos"]
    minimum = table["length_min_um"][model]
    cell = {
        "M1": device(model, area, aspect, minimum, finger["nmos"], {"d": "mid1", "g": "A", "s": "S", "b": "VSS"}),
        "M2": device(model, area, aspect, minimum, finger["nmos"], {"d": "mid2", "g": "A", "s": "X", "b": "VSS"}),
    }
    if "cascode_ratio" not in design:
        ratio = math.exp(design["cascode_vds_vt"]) - 1
        rows.add("S(M1C)/S(M1)", "exp(V_DS1 / V_T) - 1", {"V_DS1": (design["cascode_vds_vt"], "V_T")}, ratio, "")
    else:
        ratio = design["cascode_ratio"]
        rows.add("S(M1C)/S(M1)", "chosen in the loop study", {}, ratio, "")
    model = table[design.get("cascode_role", design["nmos_role"])]
    cell["M1C"] = cascode(model, cell["M1"], ratio, design["cascode_length_um"], finger["cascode"],
                          {"d": "A", "g": "A", "s": "mid1", "b": "VSS"})
    cell["M2C"] = cascode(model, cell["M2"], ratio, design["cascode_length_um"], finger["cascode"],
                          {"d": "D2", "g": "A", "s": "mid2", "b": "VSS"})
    model, area, aspect = devices["pmos"]
    minimum = max(table["length_min_um"][model], design["pmos_length_min_um"])
    cell["M3"] = device(model, area, aspect, minimum, finger["pmos"], {"d": "D3", "g": "G", "s": "S", "b": "S"})
    cell["M4"] = device(model, area, aspect, minimum, finger["pmos"], {"d": "D4", "g": "G", "s": "X", "b": "S"})
    for name, item in cell.items():
        refuse_outside_models(table, name, item)
    for name in ("M1", "M1C", "M3"):
        item = cell[name]
        rows.add(f"{name} W/L", "drawn", {"fingers": (item["fingers"], "")}, f"{item['w']:g}/{item['l']:g}", "um")

    order = ["M1", "M1C", "M2", "M2C", "M3", "M4"]
    sizing = {
        "kit": spec.kit,
        "spec": str(spec.path),
        "cells": {"tl_loop": {
            "ports": PORTS,
            "devices": {name: cell[name] for name in order},
            "pairs": [["M1", "M2"], ["M1C", "M2C"], ["M3", "M4"]],
            "wells": {"S": ["M3", "M4"]},
        }},
        "benches": {"squarer": {"ib_a": bench_currents(spec), "points": SWEEP_POINTS, "sense": dict(design["sense"])}},
        "loop": {"m": m, "ib_max_a": bias},
    }
    headroom(spec, sizing, rows, bias)
    sizing["report"] = rows.as_list()
    return sizing, rows


NODES = ("vdd", "a", "s", "mid1", "mid2", "x", "d2")


def loop_deck(spec, sizing, corner, celsius, supply, inputs, bias=None):
    """An operating-point deck of the loop with the squarer's stand-ins: IB from the supply and the sense diode."""
    cell = sizing["cells"]["tl_loop"]["devices"]
    bench = sizing["benches"]["squarer"]
    bias = max(bench["ib_a"]) if bias is None else bias
    lines = ["* loop operating point", *kits.model_lines(spec.kit, corner), f".temp {celsius}", ".option gmin=1e-15",
             f"Vdd vdd 0 {supply}", f"Ib vdd A {bias}", "Iin 0 X 0", "V3 D3 0 0", "V4 D4 0 0",
             "Vsense top D2 0", netlist.device(spec.kit, "sense", "top top vdd vdd", bench["sense"])]
    for name, item in cell.items():
        nets = " ".join("0" if item[key] in netlist.GROUNDED else item[key] for key in ("d", "g", "s", "b"))
        lines.append(netlist.device(spec.kit, name, nets, item))
    lines.append(".control")
    for index, value in enumerate(inputs):
        lines += [f"alter iin = {value}", "op"]
        lines += [f"let n{node}{index} = v({node})" for node in NODES]
        lines += [f"print n{node}{index}" for node in NODES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def headroom(spec, sizing, rows, bias):
    celsius, supply, peak = spec.temp_range_c[0], spec.supply_low_v, spec.input_peak_a[1]
    inputs = [-peak, 0.0, peak]
    found = spice.run(spec.kit, loop_deck(spec, sizing, "ss", celsius, supply, inputs, bias))
    least = {}
    for index in range(len(inputs)):
        volts = {node: spice.last(found, f"n{node}{index}") for node in NODES}
        stack = {
            "IB source": volts["vdd"] - volts["a"],
            "M1C": volts["a"] - volts["mid1"],
            "M2C": volts["d2"] - volts["mid2"],
            "M1 with M1C": volts["a"] - volts["s"],
            "M2 with M2C": volts["d2"] - volts["x"],
            "M3": volts["s"],
            "M4": volts["x"],
            "M1": volts["mid1"] - volts["s"],
            "M2": volts["mid2"] - volts["x"],
        }
        for name, value in stack.items():
            least[name] = min(least.get(name, math.inf), value)
    where = {"corner": ("ss", ""), "T": (celsius, "C"), "VDD": (supply, "V"), "I_pk": (peak, "A")}
    judge_headroom(least, celsius, HEADROOM_EXTRA_V, where, rows)
    sizing["headroom_v"] = {name: round(value, 4) for name, value in least.items()}


def judge_headroom(least, celsius, extra, where, rows):
    """Each device's least V_DS against 4 V_T plus the extra. The lower devices of the self-cascodes are held to
    each other within V_T, and their drain voltage in V_T is reported. The loop study weighs it against the
    cascodes' junction leakage at ff and 85 C, so it carries no limit of its own."""
    thermal = thermal_voltage(celsius)
    floor = 4 * thermal + extra
    for name in ("M1", "M2"):
        if name not in least:
            raise ValueError(f"the headroom run gave no drain voltage for {name}")
    for name, value in least.items():
        if name in ("M1", "M2"):
            partner = least["M2" if name == "M1" else "M1"]
            rows.add(f"Vds {name}", "lower device of a self-cascode: |V_DS - V_DS(partner)| <= V_T", where, value, "V",
                     limit=("~", partner), passed=abs(value - partner) <= thermal)
            rows.add(f"Vds {name} in V_T", "lower device of a self-cascode: least V_DS / V_T", where, value / thermal,
                     "V_T")
        else:
            rows.add(f"Vds {name}", "least |V_DS| over -I_pk, 0, +I_pk >= 4 V_T + 50 mV", where, value, "V",
                     limit=(">=", floor), passed=value >= floor)

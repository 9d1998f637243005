"""Sizing of the whole converter around the loop cell, and the design study behind its binding rows.

The squarer's sum I2 + I5 reaches the capacitor node F through an nmos mirror at k = 4 m / N, and the 2 IB
subtraction is the part of F's pmos diode array beyond Mf1. The pole hold caps the input conveyor's units,
and the other mirrors share the rest of the gate area by each device's gain into the output (found by
perturbing the closed-loop model) for the least output sigma. The capacitor follows eq. 17, the trim the
centre of the errors over corners and amplitudes, and every prediction is made at tt, ss and ff with the
slope factors of the devices as they are used."""

import csv
import math
from dataclasses import dataclass, replace

import numpy as np

from .. import kits, netlist, spice
from ..probes import mismatch
from . import circuit, equations, loop, model, poles, sense, slope, statistics
from ..layout import units as units_layout
from .loop import thermal_voltage

TYPICAL_C = 27.0

# design choices per kit
DESIGN = {name: module.CONVERTER for name, module in kits.MODULES.items()}

POLE_HOLD = 0.01
ZERO_HOLD_PCT = 0.3
SETTLE_BAND = 0.01
AREA_ROUTING = 1.15
DRAWN_SAMPLES = 2000
DRAWN_SEED = 5
# shares of the area limit and of the pole hold kept for rounding the units up to the drawing grid
AREA_SPARE = 0.005
POLE_SPARE = 0.02
RUN_SETTLE = 0.001
# the wide bench's amplitudes, 10 to 500 nA peak
WIDE_PEAKS = (10e-9, 30e-9, 100e-9, 300e-9, 500e-9)


def corners(spec):
    """corner: (temperature, supply)"""
    return {"tt": (TYPICAL_C, spec.supply_v), "ss": (spec.temp_range_c[0], spec.supply_low_v),
            "ff": (spec.temp_range_c[1], spec.supply_high_v)}


def peaks(spec):
    return sorted({spec.input_peak_a[0], spec.mismatch_peak_a, spec.input_peak_a[1]})


# loop deviation from the committed loop-accuracy table

def loop_deviation(kit, path=None, m=1.0):
    """{corner: {shape: [(ib, fraction)]}} of the mean-Isq deviation that the squarer bench measured, extracted
    where the table has it and schematic otherwise. At m = 1 the waveform's rms is IB and the table is the
    loop-accuracy table; at other m it is the ratio study's, whose rows carry their m."""
    ratio = m != 1.0
    default = "ratio_deviation.csv" if ratio else "loop_deviation.csv"
    path = path or kits.data_file(default)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run make {'ratio-study' if ratio else 'loop-table'}")
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = list(csv.DictReader(rows))
    needed = {"kit", "netlist", "corner", "ib_na", "sine_dev_pct", "tri_dev_pct", "i2_zero_pct", "i4_zero_pct"}
    if ratio:
        needed.add("m")
    if not reader or set(reader[0]) != needed:
        raise ValueError(f"{path}: the header is not {', '.join(sorted(needed))}")
    try:
        mine = [row for row in reader if row["kit"] == kit and (not ratio or float(row["m"]) == m)]
    except (TypeError, ValueError):
        raise ValueError(f"{path}: an m of {kit} is not a number") from None
    netlists = {row["netlist"] for row in mine}
    chosen = "extracted" if "extracted" in netlists else "schematic"
    table = {}
    for row in mine:
        if row["netlist"] != chosen:
            continue
        try:
            ib = float(row["ib_na"]) * 1e-9
            # The converter senses I2 (and I5, the outward loop's I2), not I4, so the zero-input hold is
            # judged on I2. I4's figure is read only so that a garbled one is refused.
            float(row["i4_zero_pct"])
            figures = {"sine": float(row["sine_dev_pct"]) / 100, "triangle": float(row["tri_dev_pct"]) / 100,
                       "zero": float(row["i2_zero_pct"])}
        except (TypeError, ValueError):
            raise ValueError(f"{path}: a figure of {kit} is not a number") from None
        for name, value in figures.items():
            table.setdefault(row["corner"], {}).setdefault(name, []).append((ib, value))
    for corner in kits.CORNERS:
        if corner not in table or any(len(table[corner].get(name, [])) != 3 for name in ("sine", "triangle", "zero")):
            raise ValueError(f"{path}: {kit} needs three loop currents at {corner}" + (f" for m = {m:g}" if ratio else ""))
    return {corner: {name: sorted(points) for name, points in shapes.items()} for corner, shapes in table.items()}, chosen


def converter_residual(kit, path=None):
    """{(corner, shape, peak in nA): ratio} of the schematic's reading over the model's, from the committed
    table of make converter-residual. A kit without rows (no converter netlist yet) gets an empty table."""
    path = path or kits.data_file("converter_residual.csv")
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run make converter-residual")
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = list(csv.DictReader(rows))
    needed = {"kit", "corner", "shape", "peak_na", "reading_ratio"}
    if not reader or set(reader[0]) != needed:
        raise ValueError(f"{path}: the header is not {', '.join(sorted(needed))}")
    table = {}
    for row in reader:
        if row["kit"] != kit:
            continue
        try:
            ratio = float(row["reading_ratio"])
            key = (row["corner"], row["shape"], int(row["peak_na"]))
        except (TypeError, ValueError):
            raise ValueError(f"{path}: a row of {kit} is not a number") from None
        if not 0.5 < ratio < 2 or row["corner"] not in kits.CORNERS or row["shape"] not in model.SHAPES:
            raise ValueError(f"{path}: the row {key} of {kit} is out of range")
        table[key] = ratio
    return table


def residual_of(table, corner, shape, peak):
    """The ratio for one case, 1 where the kit has no table; a kit with a table must hold every case."""
    if not table:
        return 1.0
    key = (corner, shape, int(round(peak * 1e9)))
    if key not in table:
        raise ValueError(f"the converter residual has no row for {key}")
    return table[key]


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
    devices += [("PS", "sense", 1, {"sense_in": -1, "sense_out": -1}),
                ("PC", "sense", 1, {"sense_in": 1, "sense_out": 1})]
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

def unit_geometry(role_model, table, unit_area, aspect, series=False):
    """W and L of one unit of a given gate area and W/L, with L held inside the model's range. A series unit
    keeps its W/L past the longest bin as equal segments in series."""
    low = table["length_min_um"][role_model]
    high = table["length_max_um"] or math.inf
    wanted = max(math.sqrt(unit_area / aspect), low)
    segments = math.ceil(wanted / high - 1e-9) if series and wanted > high else 1
    length = min(wanted / segments, high)
    width = max(unit_area / (length * segments), table["width_min_um"][role_model])
    widest = table["finger_max_um"] or math.inf
    fingers = max(1, math.ceil(width / widest - 1e-9))
    finger = loop.round_up(width / fingers, 0.01)
    unit = {"model": role_model, "w": round(finger * fingers, 3), "l": round(loop.round_up(length, 0.01), 3),
            "fingers": fingers}
    if segments > 1:
        unit["segments"] = segments
    return unit


def area_of(unit):
    return unit["w"] * unit["l"] * unit.get("segments", 1)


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

def converter_units(m, n, mf1_units):
    """Unit counts of the F array (Mf1 a, subtraction 2 k m N a, each IB copy m N a) and of Nf : Ns at k = 4 m / N."""
    k = 4 * m / n
    delivery, summing = delivery_units(k)
    return {"mf1": mf1_units, "subtraction": round(2 * k * m * n * mf1_units), "ib": round(m * n * mf1_units),
            "sum": summing, "delivery": delivery}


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


def converter_at(design, xi_vt, capacitance, gain, iq, deviation, shape, n, errors=None, m=None, nodes=()):
    points = deviation[shape]
    return model.Converter(m=design["m"] if m is None else m, n=n, gain=gain, trickle=design["trickle_a"],
                           capacitance=capacitance, xi_vt=xi_vt, conveyor_iq=iq,
                           deviation=lambda ib, points=points: interpolate(points, ib), errors=errors or {},
                           sense_nodes=tuple(nodes))


def allocate_area(groups, area, caps=None):
    """Unit area of each group that gives the least variance for a given total gate area.

    groups: {group: (K, M)} as for allocate. A group whose best unit area passes its cap is held at the cap.
    """
    caps = caps or {}
    fixed = {}
    while True:
        left = area - sum(groups[group][1] * unit for group, unit in fixed.items())
        free = {group: value for group, value in groups.items() if group not in fixed}
        if left <= 0:
            raise ValueError(f"the capped groups take all of the {area:.0f} um2 of gate area")
        if not free:
            return fixed
        total = sum(math.sqrt(k * m) for k, m in free.values())
        if total <= 0:
            raise ValueError("no group carries any variance")
        areas = {group: math.sqrt(k / m) * left / total for group, (k, m) in free.items()}
        over = [group for group, unit in areas.items() if unit > caps.get(group, math.inf)]
        if not over:
            return {**areas, **fixed}
        for group in over:
            fixed[group] = caps[group]


CONVEYOR_GROUPS = ("conveyor_top", "conveyor_bottom", "conveyor_flip_n", "conveyor_flip_p")
PMOS_GROUPS = ("conveyor_top", "conveyor_flip_p")
# biases of the ideally held input node, which no longer sets a floor under Iq
HELD_IQ_STUDY = (10e-9, 20e-9, 30e-9)
# rounds of drawing the units and sharing the area again
FACTOR_ROUNDS = 2
# bias of one mirror-node buffer, so that four of them take about the 0.4 uA left under the supply row
BUFFER_A = 100e-9
# devices on each mirror node: the diode and its copies
NODE_DEVICES = {"conveyor_top": 3, "conveyor_bottom": 3, "conveyor_flip_n": 2, "conveyor_flip_p": 2, "sense": 2,
                "delivery": 2}
PROBE_UM2 = 100.0
IQ_STUDY = (20e-9, 30e-9, 45e-9, 60e-9, 90e-9)
# The first trim, the aspect ratios and the capacitance probes take this bias before the study picks Iq.
REFERENCE_IQ = 45e-9
# The sense replica's sink is about this share of the summing diode's units.
REPLICA_SHARE = 0.2
# divider ratios with a measured loop deviation (the ratio study)
M_STUDY = (0.5, 1.0)
AREA_STUDY = (0.25, 0.5, 1.0, 2.0, 4.0)


def polarity(role_model, table):
    return 1 if role_model in (table["nmos"], table.get("nmos_thick")) else -1


def x_capacitance(spec, sizing, corner, celsius, supply, ib):
    """Capacitance at x from the loop's follower M2 and bottom device M4 (its well held at s), by an AC probe."""
    devices = sizing["cells"]["tl_loop"]["devices"]
    bottom = slope.slope_factors(spec.kit, corner, celsius, supply, [
        dict(name="M4", polarity=-1, current=ib, vds=0.3, bulk="source", **pick(devices["M4"]))])["M4"]
    x = bottom["vgs"]
    follower = slope.slope_factors(spec.kit, corner, celsius, supply, [
        dict(name="M2", polarity=1, current=ib, vds=0.1, bulk="rail", vsb=x, **pick(devices["M2"]))])["M2"]
    parts = [("M2", pick(devices["M2"]), "d2 ga node 0", {"d2": x + 0.3, "ga": x + follower["vgs"]}),
             ("M4", pick(devices["M4"]), "0 0 node s", {"s": x + 0.03})]
    return node_capacitance(spec, corner, celsius, supply, x, parts), x


def node_capacitance_per_area(spec, table, corner, celsius, supply, groups):
    """Capacitance of each mirror node per um2 of its unit, from an AC probe of a 100 um2 unit at its current.

    groups: {group: (model, aspect, current)}. The node carries the diode and its copies, and the copies'
    drains are held at mid-supply.
    """
    units = {group: unit_geometry(role_model, table, PROBE_UM2, aspect)
             for group, (role_model, aspect, _) in groups.items()}
    probes = [dict(name=group, polarity=polarity(units[group]["model"], table), current=current, vds=0.3,
                   bulk="source", **units[group]) for group, (_, _, current) in groups.items()]
    found = slope.slope_factors(spec.kit, corner, celsius, supply, probes)
    per_area = {}
    for group, unit in units.items():
        sign = polarity(unit["model"], table)
        rail, bulk = ("0", "0") if sign > 0 else ("vdd", "vdd")
        node = found[group]["vgs"] if sign > 0 else supply - found[group]["vgs"]
        parts = [("D", unit, f"node node {rail} {bulk}", {"vdd": supply})]
        parts += [(f"C{index}", unit, f"dc node {rail} {bulk}", {"vdd": supply, "dc": supply / 2})
                  for index in range(NODE_DEVICES[group] - 1)]
        per_area[group] = node_capacitance(spec, corner, celsius, supply, node, parts) / area_of(unit)
    return per_area


def pole_nodes(c_in, c_x, per_area, unit_area):
    return poles.Nodes(conveyor_in=c_in, x=c_x, top=per_area["conveyor_top"] * unit_area["conveyor_top"],
                       bottom=per_area["conveyor_bottom"] * unit_area["conveyor_bottom"],
                       flip_n=per_area["conveyor_flip_n"] * unit_area["conveyor_flip_n"],
                       flip_p=per_area["conveyor_flip_p"] * unit_area["conveyor_flip_p"])


def conveyor_cap(loss_of, hold):
    """The largest conveyor unit area whose pole loss stays within the hold, or None if none does."""
    low, high = 0.5, 5000.0
    if loss_of(low) > hold:
        return None
    if loss_of(high) <= hold:
        return high
    for _ in range(14):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if loss_of(middle) <= hold else (low, middle)
    return low


@dataclass
class Context:
    """What the steps of one converter sizing share. The fields above the first label are known at the start,
    and each step fills in the group under its label for the steps after it."""

    spec: object
    sizing: dict
    rows: object
    design: dict
    table: dict
    loop_design: dict
    n: int
    m: float
    k: float
    conditions: dict
    amplitudes: list
    low_peak: float
    high_peak: float
    largest_rms: float
    deviation: dict
    source: str
    devices_loop: dict

    # divider and units
    mf1_units: int = None
    units: dict = None

    # loop slope factors and x
    ib_low: float = None
    loop_xi: dict = None
    xi_vt_ff: float = None
    c_x: float = None

    # first trim
    first_gain: float = None

    # mirror nodes
    models: dict = None
    aspects: dict = None
    per_area: dict = None

    # gate budget
    figures: dict = None
    devices: list = None
    gate_limit: float = None
    factors: dict = None
    fixed_caps: dict = None
    mc_shape: str = "sine"
    mc_peak: float = None

    # conveyor study
    iq: float = None
    point: dict = None
    study: list = None

    # drawn groups
    geometry: dict = None
    drawn_unit: dict = None
    filter_unit: dict = None
    xi_filter: dict = None
    leak_filter: dict = None

    # final trim
    losses: dict = None
    residual: object = None
    gain: float = None

    # sense and summing nodes
    xi_vt: float = None
    iu_high: float = None
    sense_path: dict = None
    nodes: list = None

    # capacitor
    c_eq17: float = None
    capacitance: float = None
    f_gates: float = None
    mim_area: float = None

    @classmethod
    def start(cls, spec, sizing, rows, design=None):
        if design is None:
            if spec.kit not in DESIGN:
                raise ValueError(f"no converter design for kit {spec.kit!r}")
            design = DESIGN[spec.kit]
        table = kits.kit(spec.kit)
        loop_design = loop.DESIGN[spec.kit]
        # the divider ratio is the loop's, which sets the loop's currents
        design = {"m": loop_design.get("m", 1.0), **design}
        n, m = design["n"], design["m"]
        k = 4 * m / n
        conditions = corners(spec)
        amplitudes = peaks(spec)
        low_peak, high_peak = spec.input_peak_a
        largest_rms = high_peak / model.crest("sine")
        deviation, source = loop_deviation(spec.kit, m=m)
        devices_loop = sizing["cells"]["tl_loop"]["devices"]
        return cls(spec=spec, sizing=sizing, rows=rows, design=design, table=table, loop_design=loop_design, n=n,
                   m=m, k=k, conditions=conditions, amplitudes=amplitudes, low_peak=low_peak, high_peak=high_peak,
                   largest_rms=largest_rms, deviation=deviation, source=source, devices_loop=devices_loop)

    def loss_at(self, iq, unit_area, shape="triangle", peak=None, ib=None, xi_vt=None, input_farad=None):
        """Pole loss with the conveyor's units at unit_area, by default of the lowest input's triangle at ff."""
        peak = self.low_peak if peak is None else peak
        ib = self.ib_low if ib is None else ib
        xi_vt = self.xi_vt_ff if xi_vt is None else xi_vt
        input_farad = self.design["mux_farad"] if input_farad is None else input_farad
        nodes = pole_nodes(input_farad, self.c_x, self.per_area, conveyor_areas(unit_area))
        return poles.output_loss(shape, peak, self.spec.f_min_hz, ib, iq, xi_vt, nodes)

    def point_at(self, iq, cap):
        """The least-variance gate budget with the conveyor groups capped (one area, or an area per group), at
        the first trim."""
        typical = converter_at(self.design, 0.04, 1e-10, self.first_gain, iq, self.deviation["tt"], self.mc_shape,
                               self.n)
        per_device = device_gains(self.devices, term_gains(typical, self.mc_shape, self.mc_peak))
        mean = model.relative_error(typical, self.mc_shape, self.mc_peak)
        caps = {**self.fixed_caps, **conveyor_areas(cap)}
        chosen = budget(self.spec, self.devices, per_device, self.devices_loop, self.figures, self.models, mean,
                        caps=caps, gate_area=self.gate_limit, factors=self.factors)
        supply = supply_at(typical, self.high_peak, iq, self.design["trickle_a"], self.k, REPLICA_SHARE)
        return {**chosen, "per_device": per_device, "mean": mean, "supply_a": supply,
                "conveyor_sigma": math.sqrt(sum(chosen["shares"][name] for name, role, _, _ in self.devices
                                                if role in CONVEYOR_GROUPS))}

    def loss_of(self, corner, shape, peak):
        """Pole loss of the drawn units at the chosen bias and the loop current of that corner and input."""
        celsius = self.conditions[corner][0]
        converter = converter_at(self.design, 0.04, 1e-10, self.first_gain, self.iq, self.deviation[corner], shape,
                                 self.n)
        ib = self.m * model.fixed_point(converter, shape, peak)
        return self.loss_at(self.iq, self.drawn_unit, shape=shape, peak=peak, ib=ib,
                            xi_vt=self.loop_xi[corner] * thermal_voltage(celsius))

    def capacitance_at(self, corner):
        return self.mim_area * self.design["mim"]["farad_um2"] * self.design["mim"]["corner"][corner] + self.f_gates

    def converter_for(self, corner, shape, errors=None):
        celsius = self.conditions[corner][0]
        return converter_at(self.design, self.xi_filter[corner] * thermal_voltage(celsius),
                            self.capacitance_at(corner), self.gain, self.iq, self.deviation[corner], shape, self.n,
                            errors, nodes=self.nodes)


def size(spec, sizing, rows, design=None):
    """Extend the loop's sizing with the converter: sizes, capacitor, trim, predictions and bench start points."""
    context = Context.start(spec, sizing, rows, design)
    size_divider(context)
    size_loop_node(context)
    first_trim(context)
    mirror_capacitance(context)

    gate_budget(context)
    study, context.point = conveyor_study(context)
    context.study, context.iq = study, context.point["iq"]
    candidates = conveyor_candidates(context)
    refine_factors(context)
    trade = area_trade(context)
    ratios = ratio_study(context)

    draw_groups(context)
    final_trim(context)
    summing_nodes(context)
    filter_capacitor(context)

    predicted = predictions(context)
    starts, wide_starts = bench_points(context)
    record(context, study, trade, ratios, predicted, starts, wide_starts, candidates)
    return sizing


def size_divider(context):
    """Divider ratio, filter scaling and unit counts, with the untrimmed error of the exact loops."""
    design, rows, n, m = context.design, context.rows, context.n, context.m
    mf1_units = math.ceil(design["trim_units"] / n)
    units = converter_units(m, n, mf1_units)
    delivery, summing = units["delivery"], units["sum"]
    context.mf1_units, context.units = mf1_units, units
    rows.add("m", "I_B = m I_u", {}, m, "")
    rows.add("N", "I_Mf1 = I_u / N", {}, n, "")
    rows.add("k", "k = 4 m / N, as Nf : Ns", {"Nf": (delivery, "units"), "Ns": (summing, "units")}, context.k, "")
    rows.add("F array units", "Mf1 : subtraction : each IB copy = a : 2 k m N a : m N a",
             {"a": (mf1_units, "")}, f"{units['mf1']} : {units['subtraction']} : {units['ib']}", "")

    # exact loops without trim
    plain = model.Converter(m=m, n=n)
    for shape in model.SHAPES:
        error = model.relative_error(plain, shape, context.high_peak)
        rows.add(f"error, exact loops, {shape}",
                 "eq. 28 at the fixed point of I_u = 4 m <I_sq(m I_u)>, eq. 8 and eq. 14",
                 {"I_pk": (context.high_peak, "A"), "m": (m, "")}, 100 * error, "%")


def size_loop_node(context):
    """Slope factors of the loop at the lowest input at every corner, and the capacitance and pole at x at ff."""
    rows, m = context.rows, context.m
    ib_low = model.fixed_point(model.Converter(m=m, n=context.n), "triangle", context.low_peak) * m
    loop_xi = {}
    for corner, (celsius, supply) in context.conditions.items():
        found = loop_slopes(context.spec, context.devices_loop, corner, celsius, supply, ib_low)
        loop_xi[corner] = (found["M2"]["xi"] + found["M4"]["xi"]) / 2
        rows.add(f"xi loop, {corner}", equations.text(equations.SLOPE) + ", mean of M2 and M4 as used",
                 {"I_B": (ib_low, "A"), "T": (celsius, "C")}, loop_xi[corner], "")

    ff_celsius, ff_supply = context.conditions["ff"]
    xi_vt_ff = loop_xi["ff"] * thermal_voltage(ff_celsius)
    c_x, x_volts = x_capacitance(context.spec, context.sizing, "ff", ff_celsius, ff_supply, ib_low)
    rows.add("C_x", "AC probe of M2 and M4 at x, ff", {"I_B": (ib_low, "A"), "V_x": (x_volts, "V")}, c_x * 1e12, "pF")
    rows.add("x pole", "I_B / (xi V_T 2 pi C_x)", {}, poles.node_pole(ib_low, xi_vt_ff, c_x) / 1e3, "kHz")
    context.ib_low, context.loop_xi, context.xi_vt_ff, context.c_x = ib_low, loop_xi, xi_vt_ff, c_x


def first_trim(context):
    """Trim at the centre of the spread over corners, shapes and amplitudes, before the poles."""
    n, mf1_units = context.n, context.mf1_units
    untrimmed = []
    for corner in kits.CORNERS:
        for shape in model.SHAPES:
            converter = converter_at(context.design, 0.04, 1e-10, 1.0, REFERENCE_IQ, context.deviation[corner],
                                     shape, n)
            untrimmed += [model.relative_error(converter, shape, peak) for peak in context.amplitudes]
    context.first_gain = units_gain(centre_gain(untrimmed), n, mf1_units)
    context.units["output"] = round(context.first_gain * n * mf1_units)


def mirror_capacitance(context):
    """Device models and aspect ratios of the groups, and the capacitance per area of each mirror node at ff."""
    design, loop_design, units = context.design, context.loop_design, context.units
    models = role_models(context.table, loop_design, design)
    currents = largest_currents(context.high_peak, context.largest_rms, REFERENCE_IQ, context.n, context.mf1_units,
                                units, context.m)
    aspects = group_aspects(design, loop_design, currents)
    probe_groups = {group: (models[group], aspects[group], REFERENCE_IQ) for group in CONVEYOR_GROUPS}
    probe_groups["sense"] = (models["sense"], aspects["sense"], REFERENCE_IQ)
    probe_groups["delivery"] = (models["delivery"], aspects["delivery"], 2 * context.ib_low / units["sum"])
    ff_celsius, ff_supply = context.conditions["ff"]
    per_area = node_capacitance_per_area(context.spec, context.table, "ff", ff_celsius, ff_supply, probe_groups)
    for group, value in per_area.items():
        context.rows.add(f"C node / um2, {group}", f"AC probe, {NODE_DEVICES[group]} gates of 100 um2 units, ff", {},
                         value * 1e15, "fF/um2")
    context.models, context.aspects, context.per_area = models, aspects, per_area


def gate_budget(context):
    """Mismatch figures, the matched devices and the gate area that the mirrors share."""
    spec, design = context.spec, context.design
    context.figures = mismatch.read(spec.kit)
    context.devices = device_list(context.n, context.units)
    # a little of the area is kept for the output units that the final trim adds
    context.gate_limit = spec.area_max_um2 / AREA_ROUTING * (1 - AREA_SPARE)
    context.mc_peak = spec.mismatch_peak_a

    # On SG13G2 the thin-oxide sense devices' gate current at ff and 85 C grows with their area and is taken
    # from the sum, so their area is capped.
    context.fixed_caps = {"sense": design["sense_area_cap_um2"]} if "sense_area_cap_um2" in design else {}

    # drawn factors at the units of a first budget, which starts from the design's factor
    context.factors = {group: design["layout_factor"] for group in (*NODE_DEVICES, "filter", "loop")}
    for _ in range(FACTOR_ROUNDS):
        point = context.point_at(REFERENCE_IQ, PROBE_UM2)
        context.factors = drawn_factors(context, point["unit_area"])


def group_geometry(context, unit_area):
    return {group: unit_geometry(context.models[group], context.table, area, context.aspects[group],
                                 series=group in context.design["series_groups"])
            for group, area in unit_area.items()}


def drawn_factors(context, unit_area):
    """Drawn area over gate area of one common-centroid array of each group at these unit areas, and of the
    loop's three pairs."""
    geometry = group_geometry(context, unit_area)
    factors = {}
    for group, unit in geometry.items():
        members = [(name, count) for name, role, count, _ in context.devices if role == group]
        factors[group] = units_layout.draw_unit_array(context.spec.kit, unit, members).factor
    drawn = gate = 0.0
    for pair in (("M1", "M2"), ("M1C", "M2C"), ("M3", "M4")):
        unit = pick(context.devices_loop[pair[0]])
        found = units_layout.draw_unit_array(context.spec.kit, units_layout.contacted(context.spec.kit, unit),
                                             [(name, 1) for name in pair])
        drawn += found.factor * found.gate_area
        gate += 2 * unit["w"] * unit["l"]
    factors["loop"] = drawn / gate
    return factors


def refine_factors(context):
    """Draw the chosen point's units, take their factors and share the area again at the same conveyor
    units, so that the allocation spends what the drawn arrays take."""
    best = context.point
    for _ in range(FACTOR_ROUNDS):
        context.factors = drawn_factors(context, best["unit_area"])
        point = context.point_at(best["iq"], best["caps"])
        best = {**best, **point}
    context.factors = drawn_factors(context, best["unit_area"])
    context.point = best
    for group, factor in sorted(context.factors.items()):
        context.rows.add(f"layout factor, {group}", "drawn box over gate area of a common-centroid unit array "
                         "with dummies and guard ring", {}, factor, "")


def conveyor_areas(areas):
    """{group: area} of the conveyor's groups from one area, or from a {group: area} that may name more."""
    if isinstance(areas, dict):
        return {group: areas[group] for group in CONVEYOR_GROUPS}
    return {group: areas for group in CONVEYOR_GROUPS}


def split_areas(nmos_area, ratio):
    """The pmos groups at ratio times the nmos groups' unit area."""
    return {group: nmos_area * (ratio if group in PMOS_GROUPS else 1.0) for group in CONVEYOR_GROUPS}


def split_ratio(point, per_area, figures, models, devices):
    """pmos over nmos unit area that gives the least variance for the capacitance on the mirror nodes:
    a group's area goes as sqrt(K / C), with K the sum of (gain A)^2 over its devices and C its node's
    capacitance per um2."""
    weight = {"p": [0.0, 0.0], "n": [0.0, 0.0]}
    for name, role, _, _ in devices:
        if role in CONVEYOR_GROUPS:
            side = "p" if role in PMOS_GROUPS else "n"
            weight[side][0] += (point["per_device"][name] * figures[models[role]][0]) ** 2
    for group in CONVEYOR_GROUPS:
        weight["p" if group in PMOS_GROUPS else "n"][1] += per_area[group]
    if min(value for pair in weight.values() for value in pair) <= 0:
        raise ValueError("the conveyor's split needs a positive gain and node capacitance on both sides")
    return math.sqrt((weight["p"][0] / weight["p"][1]) / (weight["n"][0] / weight["n"][1]))


def conveyor_point(context, iq, ratio, input_farad=None, hold=None):
    """The largest split units within the pole hold at this bias, and the budget they give, or None."""
    hold = POLE_HOLD * (1 - POLE_SPARE) if hold is None else hold
    cap = conveyor_cap(lambda area: context.loss_at(iq, split_areas(area, ratio), input_farad=input_farad), hold)
    if cap is None:
        return None
    areas = split_areas(cap, ratio)
    point = context.point_at(iq, areas)
    return {**point, "iq": iq, "ratio": ratio, "cap": cap, "caps": areas,
            "loss": context.loss_at(iq, areas, input_farad=input_farad)}


def conveyor_study(context):
    """Sweep the conveyor bias with equal units and with the pmos and nmos units split in their least-variance
    ratio. The pole hold caps the conveyor's units and the other mirrors share the rest of the gate area.
    Returns the study's entries and the entry with the highest P(36 of 40)."""
    design = context.design
    study = []
    for iq in IQ_STUDY:
        entry = {"iq": iq, "input_loss": context.loss_at(iq, 0.0)}
        equal = conveyor_point(context, iq, 1.0)
        entry["cap"] = None if equal is None else equal["cap"]
        if equal is not None:
            ratio = split_ratio(equal, context.per_area, context.figures, context.models, context.devices)
            split = conveyor_point(context, iq, ratio)
            entry.update(equal=equal, split=split)
            entry.update(max((point for point in (equal, split) if point is not None),
                             key=lambda point: (point["p_pass"], point["p_run"])))
        study.append(entry)
    limit = context.spec.supply_current_max_a
    held = [entry for entry in study if entry["cap"] is not None]
    feasible = [entry for entry in held if entry["supply_a"] <= limit]
    if not feasible:
        biases = ", ".join(f"{iq * 1e9:g}" for iq in IQ_STUDY)
        if not held:
            raise ValueError(f"no conveyor bias of {biases} nA meets the pole hold")
        least = min(entry["supply_a"] for entry in held)
        raise ValueError(f"no conveyor bias of {biases} nA that meets the pole hold stays within the supply-current "
                         f"row: the least draws {least * 1e6:.3g} uA against {limit * 1e6:.3g} uA")

    best = max(feasible, key=lambda entry: (entry["p_pass"], entry["p_run"]))
    context.rows.add("Iq", "the study's bias with the highest P(36 of 40) inside the pole hold",
                     {"C_in": (design["mux_farad"] * 1e12, "pF"), "hold": (100 * POLE_HOLD, "%")}, best["iq"], "A")
    context.rows.add("conveyor pmos : nmos unit area", "sqrt((K_p / C_p) / (K_n / C_n)), or 1 where equal units give more",
                     {}, best["ratio"], "")
    context.rows.add("conveyor unit cap", "largest nmos unit area with pole loss <= hold, 20 nA peak triangle, ff", {},
                     best["cap"], "um2")
    return study, best


def conveyor_candidates(context):
    """The conveyor candidates beside the chosen one, each at its best bias: equal units, split units, the
    input node held ideally by local feedback (no input pole, a bound), and buffered mirror nodes (the
    buffer's bias sets the node pole, an estimate). Each gives its sigma, pole loss, supply current and area."""
    candidates = []
    best = context.point
    for name, key in (("class-AB copies, equal units", "equal"), ("class-AB copies, split units", "split")):
        found = [entry[key] for entry in context.study if entry.get(key)]
        if found:
            candidates.append({"name": name, "drawn": True,
                               **max(found, key=lambda point: (point["p_pass"], point["p_run"]))})
    held = [conveyor_point(context, iq, best["ratio"], input_farad=0.0) for iq in HELD_IQ_STUDY]
    held = [point for point in held if point is not None]
    if held:
        candidates.append({"name": "input node held by local feedback (ideal)", "drawn": False,
                           **max(held, key=lambda point: (point["p_pass"], point["p_run"]))})
    # A buffer at bias I_b on each node makes its pole I_b / (xi V_T C), as if the node carried I_b. Its
    # units can grow by I_b / Iq at the same pole, for 4 I_b more supply current.
    scale = BUFFER_A / best["iq"]
    areas = {group: area * scale for group, area in best["caps"].items()}
    buffered = context.point_at(best["iq"], areas)
    buffered.update(iq=best["iq"], ratio=best["ratio"], cap=best["cap"] * scale, caps=areas, loss=best["loss"])
    buffered["supply_a"] += len(CONVEYOR_GROUPS) * BUFFER_A
    candidates.append({"name": f"buffered mirror nodes, {BUFFER_A * 1e9:g} nA each (estimate)", "drawn": False,
                       **buffered})
    return candidates


def area_trade(context):
    """Larger conveyor units at the chosen bias cost pole loss and buy yield."""
    best, iq = context.point, context.iq
    trade = []
    for scale in AREA_STUDY:
        areas = {group: area * scale for group, area in best["caps"].items()}
        point = best if scale == 1.0 else context.point_at(iq, areas)
        trade.append({"scale": scale, "unit_area": best["cap"] * scale, "loss": context.loss_at(iq, areas),
                      "sigma": point["sigma"], "p_run": point["p_run"], "p_pass": point["p_pass"]})
    return trade


def ratio_study(context):
    """Each divider ratio at the chosen bias, with its own conveyor cap and the loop deviation measured there."""
    spec, design, n, iq = context.spec, context.design, context.n, context.iq
    mc_shape, mc_peak = context.mc_shape, context.mc_peak
    ratios = []
    for ratio in M_STUDY:
        ratio_devices = device_list(n, dict(converter_units(ratio, n, context.mf1_units),
                                            output=context.units["output"]))
        measured = loop_deviation(spec.kit, m=ratio)[0]
        spread = [model.relative_error(converter_at(design, 0.04, 1e-10, 1.0, iq, measured[corner], shape, n, m=ratio),
                                       shape, peak)
                  for corner in kits.CORNERS for shape in model.SHAPES for peak in context.amplitudes]
        plain_ratio = converter_at(design, 0.04, 1e-10, 1.0, iq, measured["tt"], mc_shape, n, m=ratio)
        typical = converter_at(design, 0.04, 1e-10, centre_gain(spread), iq, measured["tt"], mc_shape, n, m=ratio)
        ratio_gains = device_gains(ratio_devices, term_gains(typical, mc_shape, mc_peak))
        ratio_mean = model.relative_error(typical, mc_shape, mc_peak)
        low_ib = ratio * model.fixed_point(plain_ratio, "triangle", context.low_peak)
        ratio_cap = conveyor_cap(
            lambda area: context.loss_at(iq, {group: area for group in CONVEYOR_GROUPS}, ib=low_ib),
            POLE_HOLD * (1 - POLE_SPARE))
        entry = {"m": ratio, "spread": max(spread) - min(spread), "ib_low": low_ib, "cap": ratio_cap}
        if ratio_cap is not None:
            chosen = budget(spec, ratio_devices, ratio_gains, context.devices_loop, context.figures, context.models,
                            ratio_mean, caps={**context.fixed_caps, **{group: ratio_cap for group in CONVEYOR_GROUPS}},
                            gate_area=context.gate_limit, factors=context.factors)
            entry.update(loss=context.loss_at(iq, chosen["unit_area"], ib=low_ib), sigma=chosen["sigma"],
                         p_run=chosen["p_run"], p_pass=chosen["p_pass"])
        ratios.append(entry)
    return ratios


def draw_groups(context):
    """Geometry of every group at the chosen point, and the slope factor and leakage of one F-array unit."""
    spec, n, point = context.spec, context.n, context.point
    geometry = group_geometry(context, point["unit_area"])
    filter_unit = geometry["filter"]
    xi_filter, leak_filter = {}, {}
    for corner, (celsius, supply) in context.conditions.items():
        converter = converter_at(context.design, 0.04, 1e-10, context.first_gain, context.iq,
                                 context.deviation[corner], "sine", n)
        iu = model.fixed_point(converter, "sine", context.high_peak)
        found = slope.slope_factors(spec.kit, corner, celsius, supply, [dict(
            name="Mf1", polarity=-1, current=iu / (n * context.mf1_units), vds=0.3, bulk="source",
            **filter_unit)])["Mf1"]
        xi_filter[corner], leak_filter[corner] = found["xi"], found["i_zero"]
    context.geometry, context.filter_unit = geometry, filter_unit
    context.drawn_unit = {group: area_of(unit) for group, unit in geometry.items()}
    context.xi_filter, context.leak_filter = xi_filter, leak_filter


def final_trim(context):
    """Output units at the centre of the untrimmed errors with pole loss over corners, shapes and amplitudes."""
    n, mf1_units, units, point = context.n, context.mf1_units, context.units, context.point
    losses = {(corner, shape, peak): context.loss_of(corner, shape, peak) for corner in kits.CORNERS
              for shape in model.SHAPES for peak in context.amplitudes}
    residual = converter_residual(context.spec.kit)
    untrimmed = []
    for (corner, shape, peak), loss in losses.items():
        converter = converter_at(context.design, 0.04, 1e-10, 1.0, context.iq, context.deviation[corner], shape, n)
        reading = (1 - model.relative_error(converter, shape, peak)) * (1 - loss)
        untrimmed.append(1 - reading * residual_of(residual, corner, shape, peak))

    wanted = centre_gain(untrimmed)
    units["output"] = round(n * mf1_units * wanted)
    gain = units["output"] / (n * mf1_units)
    point["areas"]["Mout"] = units["output"] * point["unit_area"]["filter"]
    context.devices = device_list(n, units)
    context.rows.add("1 + g", "centre of the untrimmed errors with pole loss over corners, shapes and amplitudes",
                     {"least": (100 * min(untrimmed), "%"), "greatest": (100 * max(untrimmed), "%"),
                      "loop figures": (context.source, ""), "schematic residual": ("yes" if residual else "none", "")},
                     wanted, "")
    context.rows.add("output units", "round(N a (1 + g))", {"N a": (n * mf1_units, "units")}, units["output"], "",
                     limit=("~", n * mf1_units * wanted), passed=abs(gain / wanted - 1) <= 0.5 / (n * mf1_units))
    context.losses, context.residual, context.gain = losses, residual, gain


def summing_nodes(context):
    """Sense and summing nodes between the loops and F, for the ripple."""
    tt_celsius = context.conditions["tt"][0]
    xi_vt = context.xi_filter["tt"] * thermal_voltage(tt_celsius)
    converter = converter_at(context.design, xi_vt, 1e-10, context.first_gain, context.iq, context.deviation["tt"],
                             "sine", context.n)
    iu_high = model.fixed_point(converter, "sine", context.high_peak)
    sense_path = sense_design(context.design, context.units)
    nodes = sense_nodes(context.spec, context.geometry, context.units, sense_path, context.conditions,
                        context.m * iu_high, context.high_peak)
    for name, (farad, node_xi_vt) in zip(("S", "Ns"), nodes):
        context.rows.add(f"C node {name}", "AC probe of the sized diode and its copies at tt, 100 nA peak",
                         {"xi V_T": (node_xi_vt * 1e3, "mV")}, farad * 1e12, "pF")
    context.xi_vt, context.iu_high, context.sense_path, context.nodes = xi_vt, iu_high, sense_path, nodes


def filter_capacitor(context):
    """Eq. 17 as printed, scaled by the closed loop's capacitance for 1 % over the fc / f rule's, and the MIM."""
    spec, design, rows, n, xi_vt = context.spec, context.design, context.rows, context.n, context.xi_vt
    largest_rms, iu_high = context.largest_rms, context.iu_high
    tt_celsius = context.conditions["tt"][0]
    c_eq17, rule = capacitor(largest_rms, xi_vt, spec.f_min_hz, spec.ripple_pp, n, 1.0)
    c_fc = largest_rms / (n * xi_vt * 2 * math.pi * spec.f_min_hz * spec.ripple_pp)
    wanted = max(model.capacitance_for(converter_at(design, xi_vt, c_fc, context.first_gain, context.iq,
                                                    context.deviation["tt"], shape, n, nodes=context.nodes),
                                       shape, context.high_peak, spec.f_min_hz, spec.ripple_pp)
                 for shape in model.SHAPES)
    scale = wanted / c_fc
    capacitance = rule * scale * design["margin"]
    rows.add("xi Mf1, tt", equations.text(equations.SLOPE) + ", one unit of the F array as used",
             {"T": (tt_celsius, "C")}, context.xi_filter["tt"], "")
    rows.add("C_eq17", "eq. 17: " + equations.text(equations.EQ17),
             {"I_rms,max": (largest_rms, "A"), "xi V_T": (xi_vt * 1e3, "mV"), "f_min": (spec.f_min_hz, "Hz")},
             c_eq17 * 1e12, "pF")
    rows.add("rho", "closed loop's C for 1 % at tt, with the sense and summing nodes, over the fc / f rule's "
             "I_rms / (N xi V_T 2 pi f_min r_pp)", {"C for 1 %": (wanted * 1e12, "pF"), "rule": (c_fc * 1e12, "pF")},
             scale, "")
    rows.add("C", equations.text(equations.CAPACITOR) + " x rho", {"r_pp": (spec.ripple_pp, ""), "N": (n, ""),
             "rho": (scale, ""), "margin": (design["margin"], "")}, capacitance * 1e12, "pF")

    # The F array's gates may already give more than C, and then no MIM is drawn.
    f_gates = gate_capacitance(spec, context.table, context.geometry, context.units, context.conditions, n,
                               context.mf1_units, largest_rms)
    mim_area = max(capacitance - f_gates, 0.0) / design["mim"]["farad_um2"]
    rows.add("C gates on F", "AC probe of the F array and Nf at tt", {}, f_gates * 1e12, "pF")
    rows.add("MIM area", "max(C - C gates, 0) / C_area", {"C_area": (design["mim"]["farad_um2"] * 1e15, "fF/um2")},
             mim_area, "um2")
    capacitance = max(capacitance, f_gates)
    rows.add("C on F", "max(C, C gates), tt", {}, capacitance * 1e12, "pF")
    rows.add("w_c", "eq. 16: " + equations.text(equations.EQ16_FILTER) + ", with I_out / N in the filter",
             {"I_out": (iu_high, "A"), "N": (n, "")}, iu_high / n / (xi_vt * capacitance), "rad/s")
    context.c_eq17, context.capacitance, context.f_gates, context.mim_area = c_eq17, capacitance, f_gates, mim_area


def predictions(context):
    """Predictions and checks at tt, ss and ff, returned in the record's order."""
    errors, modelled = predict_accuracy(context)
    predict_zero_input(context)
    monte_carlo = predict_mismatch(context, errors)
    ripples, exact = predict_ripple(context)
    timing = predict_timing(context)

    spec, sizing, rows, iq = context.spec, context.sizing, context.rows, context.iq
    judged = diode_table(spec, context.table, context.design, context.geometry, context.units, context.devices_loop,
                         context.loop_design, iq, context.ib_low, context.low_peak, context.high_peak,
                         context.conditions, rows)
    sense_found = sense.check(spec, sizing, context.geometry, context.sense_path, context.units, context.conditions,
                              context.ib_low, context.m * context.largest_rms, rows)
    supply_current = predict_supply(context)
    gate_area, area = predict_area(context)

    return {
        "relative_error": {f"{corner} {shape} {peak * 1e9:g}": value for (corner, shape, peak), value
                           in errors.items()},
        "relative_error_model": {f"{corner} {shape} {peak * 1e9:g}": value for (corner, shape, peak), value
                                 in modelled.items()},
        "pole_loss": {f"{corner} {shape} {peak * 1e9:g}": value for (corner, shape, peak), value
                      in context.losses.items()},
        "ripple": {f"{corner} {shape}": value for (corner, shape), value in ripples.items()},
        "capacitance_for_ripple_f": exact, "supply_current_a": supply_current, "mismatch": monte_carlo,
        "timing": timing, "diodes": judged, "area_um2": area, "gate_area_um2": gate_area,
        "sense_path": sense_found,
    }


def predict_accuracy(context):
    """Relative error at every corner, shape and amplitude, as modelled and with the schematic residual."""
    spec, rows, losses = context.spec, context.rows, context.losses
    errors, modelled = {}, {}
    for (corner, shape, peak), loss in losses.items():
        reading = (1 - model.relative_error(context.converter_for(corner, shape), shape, peak)) * (1 - loss)
        modelled[(corner, shape, peak)] = 1 - reading
        errors[(corner, shape, peak)] = 1 - reading * residual_of(context.residual, corner, shape, peak)
    for corner in kits.CORNERS:
        mine = {key: value for key, value in errors.items() if key[0] == corner}
        worst = max(mine, key=lambda key: abs(mine[key]))
        rows.add(f"relative error, {corner}", "eq. 28: " + equations.text(equations.EQ28)
                 + " at the fixed point, with loop deviation, trickle, pole loss and the schematic residual",
                 {"worst": (f"{worst[1]} {worst[2] * 1e9:g} nA", "")}, 100 * mine[worst], "%",
                 limit=("abs <=", 100 * spec.error_max))
        low_loss = losses[(corner, "triangle", context.low_peak)]
        rows.add(f"pole loss, {corner}", "20 nA peak triangle, mux capacitance at the input", {}, 100 * low_loss, "%",
                 limit=("<=", 100 * POLE_HOLD))
    return errors, modelled


def predict_zero_input(context):
    for corner in kits.CORNERS:
        worst = max(context.deviation[corner]["zero"], key=lambda point: abs(point[1]))
        context.rows.add(f"loop zero-input error, {corner}", "I2(0) / IB - 1 of the sensed current, squarer bench",
                         {"I_B": (worst[0], "A")}, worst[1], "%", limit=("abs <=", ZERO_HOLD_PCT))


def predict_mismatch(context, errors):
    """Monte Carlo yield at the mismatch peak, linear and over drawn samples."""
    spec, rows, point = context.spec, context.rows, context.point
    mc_shape, mc_peak = context.mc_shape, context.mc_peak
    per_device = point["per_device"]
    # the final trim changed the output's units, so the shares are taken again at the drawn areas
    point["sigma"], point["shares"] = sigma_output(context.devices, per_device, point["areas"], point["figures"])
    mean = errors[("tt", mc_shape, mc_peak)]
    within = statistics.within(spec.mismatch_error, mean, point["sigma"])
    runs, need = spec.mismatch_runs, math.ceil(spec.mismatch_yield * spec.mismatch_runs - 1e-9)
    p_pass = statistics.binomial_tail(within, runs, need)
    shares = dict(sorted(point["shares"].items(), key=lambda item: -item[1]))
    for name, share in shares.items():
        rows.add(f"share {name}", "gain A_I / sqrt(W L)", {"gain": (per_device[name], ""),
                 "W L": (point["areas"][name], "um2")}, 100 * math.sqrt(share), "%")
    rows.add("sigma(err)", "sqrt(sum of shares^2), 50 nA peak sine, tt", {"aimed": (100 * point["target"], "%")},
             100 * point["sigma"], "%")
    rows.add("mean(err)", "eq. 28 at 50 nA peak sine, tt, after the trim", {}, 100 * mean, "%")
    rows.add("p(run)", "P(abs(err) <= 8 %)", {}, within, "", limit=(">=", spec.mismatch_yield))
    rows.add("P(36 of 40)", "binomial tail of p(run)", {}, p_pass, "", limit=(">=", loop.MC_CONFIDENCE))

    loss = context.losses[("tt", mc_shape, mc_peak)]
    drawn = 1 - (1 - drawn_errors(context.converter_for("tt", mc_shape), context.devices, point["areas"],
                                  point["figures"], mc_shape, mc_peak)) * (1 - loss)
    drawn_run = float(np.mean(np.abs(drawn) <= spec.mismatch_error))
    rows.add("p(run), drawn", "count of abs(err) <= 8 % over drawn samples of the closed-loop model, a score",
             {"samples": (DRAWN_SAMPLES, ""), "seed": (DRAWN_SEED, ""), "mean": (100 * float(np.mean(drawn)), "%"),
              "sigma": (100 * float(np.std(drawn)), "%")}, drawn_run, "")
    return {"sigma": point["sigma"], "mean": mean, "p_run": within, "p_pass": p_pass, "p_run_drawn": drawn_run}


def predict_ripple(context):
    """Ripple at every corner, and the capacitance for exactly the ripple limit at tt."""
    spec, rows, high_peak = context.spec, context.rows, context.high_peak
    ripples = {}
    for corner in kits.CORNERS:
        for shape in model.SHAPES:
            ripples[(corner, shape)] = model.ripple(context.converter_for(corner, shape), shape, high_peak,
                                                    spec.f_min_hz)
        worst = max(model.SHAPES, key=lambda shape: ripples[(corner, shape)])
        rows.add(f"ripple, {corner}", "peak-to-peak over mean of the closed loop's periodic state, 100 nA peak",
                 {"C": (context.capacitance_at(corner) * 1e12, "pF"), "worst": (worst, "")},
                 100 * ripples[(corner, worst)], "%", limit=("<=", 100 * spec.ripple_pp))
    exact = {}
    for shape in model.SHAPES:
        exact[shape] = model.capacitance_for(context.converter_for("tt", shape), shape, high_peak, spec.f_min_hz,
                                             spec.ripple_pp)
        rows.add(f"C for 1 %, {shape}", "closed loop at its own I_rms, tt", {}, exact[shape] * 1e12, "pF")
    rows.add("C margin", "C / largest C for 1 %", {}, context.capacitance / max(exact.values()), "")
    return ripples, exact


def predict_timing(context):
    """Time constant, settling both ways and start-up from an empty capacitor at every corner."""
    rows, n, low_peak, high_peak = context.rows, context.n, context.low_peak, context.high_peak
    converter_for = context.converter_for
    timing = {}
    for corner in kits.CORNERS:
        celsius = context.conditions[corner][0]
        tau_low = n * context.xi_filter[corner] * thermal_voltage(celsius) * context.capacitance_at(corner) / (
            2 * model.rms("triangle", low_peak))
        converter = converter_for(corner, "sine")
        up = model.settle(converter, "sine", model.fixed_point(converter, "sine", low_peak), high_peak, SETTLE_BAND)
        down = model.settle(converter, "sine", model.fixed_point(converter, "sine", high_peak), low_peak, SETTLE_BAND)
        start = max(n * context.mf1_units * context.leak_filter[corner], 1e-18)
        startups = {shape: model.settle(converter_for(corner, shape), shape, start, low_peak, SETTLE_BAND, limit=2.0)
                    for shape in model.SHAPES}
        slowest = max(startups, key=startups.get)
        startup = startups[slowest]
        timing[corner] = {"tau_low_s": tau_low, "settle_up_s": up, "settle_down_s": down, "startup_s": startups,
                          "start_a": start}
        rows.add(f"tau, {corner}", equations.text(equations.TAU) + ", 20 nA peak triangle", {}, tau_low * 1e3, "ms")
        rows.add(f"tau, model, {corner}", "small-signal time constant of the averaged loop, 20 nA peak triangle", {},
                 model.time_constant(converter_for(corner, "triangle"), "triangle", low_peak) * 1e3, "ms")
        rows.add(f"settle up, {corner}", "20 to 100 nA peak sine, within 1 %", {}, up * 1e3, "ms")
        rows.add(f"settle down, {corner}", "100 to 20 nA peak sine, within 1 %", {}, down * 1e3, "ms")
        rows.add(f"start-up, {corner}", "empty capacitor, 20 nA peak, within 1 %, slower waveform",
                 {"I_u(0)": (start, "A"), "slower": (slowest, "")}, startup * 1e3, "ms")
    return timing


def predict_supply(context):
    """Supply current at every corner, and the headroom of Nf's cascode at ss."""
    spec, design = context.spec, context.design
    supply_current = {corner: supply_at(context.converter_for(corner, "sine"), context.high_peak, context.iq,
                                        design["trickle_a"], context.k, context.sense_path["replica_share"])
                      for corner in kits.CORNERS}
    for corner, value in supply_current.items():
        context.rows.add(f"supply current, {corner}", "sum of the branch means, 100 nA peak sine", {}, value * 1e6,
                         "uA", limit=("<=", spec.supply_current_max_a * 1e6))
    filter_headroom(spec, context.table, context.geometry, context.units, context.n, context.mf1_units,
                    context.high_peak, context.conditions, context.rows)
    return supply_current


def predict_area(context):
    """Gate area, and the block area as each group's gate area times its drawn factor, with routing."""
    point, factors = context.point, context.factors
    gate_area = sum(point["areas"].values())
    roles = {name: role for name, role, _, _ in context.devices}
    drawn = sum(area * factors[roles[name]] for name, area in point["areas"].items())
    area = max(context.mim_area, drawn) * AREA_ROUTING
    context.rows.add("gate area", "sum of W L", {}, gate_area, "um2")
    context.rows.add("drawn area", "sum of W L x the group's layout factor", {"mean factor": (drawn / gate_area, "")},
                     drawn, "um2")
    context.rows.add("area", "max(MIM area, drawn area) x routing", {"routing": (AREA_ROUTING, "")}, area, "um2",
                     limit=("<=", context.spec.area_max_um2))
    return gate_area, area


def bench_points(context):
    """Bench start points at the sizing's amplitudes and at the wide bench's."""
    spec, rows = context.spec, context.rows
    starts = bench_starts(spec, context.converter_for, context.conditions, context.filter_unit, context.n,
                          context.mf1_units, context.amplitudes)
    wide_starts = bench_starts(spec, context.converter_for, context.conditions, context.filter_unit, context.n,
                               context.mf1_units, WIDE_PEAKS)
    points = [(corner, item) for corner, items in starts.items() for item in items]
    corner, item = max(points, key=lambda pair: abs(pair[1]["start_error"]))
    rows.add("bench start", "I_u at a DC input of I_rms over I_u of the periodic state, less 1",
             {"worst": (f"{corner} {item['shape']} {item['peak_a'] * 1e9:g} nA", "")}, 100 * item["start_error"], "%")
    longest = max(item["run_s"] for _, item in points)
    rows.add("longest bench run", "settle to 0.1 % from the start point, then two windows of tau / 2 or more", {},
             longest * 1e3, "ms")
    return starts, wide_starts


def record(context, study, trade, ratios, predicted, starts, wide_starts, candidates=()):
    """Write the converter, its benches and its circuit into the sizing."""
    sizing, design, point = context.sizing, context.design, context.point
    per_device = point["per_device"]
    sizing["converter"] = {
        "m": context.m, "n": context.n, "k": context.k, "units": context.units, "gain": context.gain,
        "iq_a": context.iq, "trickle_a": design["trickle_a"], "capacitance_f": context.capacitance,
        "c_eq17_f": context.c_eq17, "mim": {"model": design["mim"]["model"], "area_um2": context.mim_area},
        "gates_on_f_f": context.f_gates, "c_x_f": context.c_x, "mux_f": design["mux_farad"],
        "layout_factors": context.factors,
        "sense": context.sense_path,
        "groups": {group: {**unit, "unit_area_um2": point["unit_area"][group]}
                   for group, unit in context.geometry.items()},
        "devices": {name: {"group": role, "units": count, "gain": per_device[name], "area_um2": point["areas"][name]}
                    for name, role, count, _ in context.devices},
        "predictions": predicted,
        "study": {"iq": [{key: entry.get(key) for key in ("iq", "cap", "ratio", "input_loss", "loss", "sigma",
                                                          "conveyor_sigma", "p_run", "p_pass", "supply_a")}
                         for entry in study], "area": trade, "m": ratios,
                  "conveyor": [{"name": item["name"], "drawn": item["drawn"],
                                **{key: item[key] for key in ("iq", "ratio", "caps", "loss", "sigma", "conveyor_sigma",
                                                              "p_run", "p_pass", "supply_a", "gate_area", "mean")},
                                "shares": {name: math.sqrt(share) for name, share in
                                           sorted(item["shares"].items(), key=lambda pair: -pair[1])}}
                               for item in candidates]},
    }
    sizing.setdefault("benches", {})["converter"] = starts
    sizing["benches"]["wide"] = wide_starts
    sizing["circuit"] = circuit.build(context.spec.kit, sizing["converter"], sizing["cells"]["tl_loop"])


def sense_nodes(spec, geometry, units, sense_path, conditions, ib, peak):
    """(capacitance, xi V_T) of the sense node S and of the summing node at tt, carrying I2 + I5 at a sine of
    the given peak: the diode and its copy on S, the summing diode Ns with its copies Nf and Nl on the other."""
    celsius, supply = conditions["tt"]
    current = float(np.mean(np.sqrt(model.wave("sine", peak, model.phases()) ** 2 + 4 * ib**2)))
    table = circuit.SENSE[spec.kit]
    sense_unit = geometry["sense"]
    delivery = geometry["delivery"]
    summing = dict(delivery, w=round(delivery["w"] * units["sum"], 3), fingers=delivery["fingers"] * units["sum"])
    found = slope.slope_factors(spec.kit, "tt", celsius, supply, [
        dict(name="PS", polarity=-1, current=current, vds=0.3, bulk="source", **sense_unit),
        dict(name="Ns", polarity=1, current=current, vds=0.3, bulk="source", **summing)])
    s_volts = supply - found["PS"]["vgs"]
    s_parts = [("PS", sense_unit, "node node vdd vdd", {"vdd": supply}),
               ("PC", sense_unit, "dc node vdd vdd", {"vdd": supply, "dc": s_volts - 0.01})]
    copies = {"Nf": units["delivery"], "Nl": sense_path["replica_units"]}
    n_parts = [("Ns", summing, "node node 0 0", {})]
    n_parts += [(name, dict(delivery, w=round(delivery["w"] * count, 3), fingers=delivery["fingers"] * count),
                 "dn node 0 0", {"dn": found["Ns"]["vgs"] + 0.01}) for name, count in copies.items()]
    thermal = thermal_voltage(celsius)
    return [(node_capacitance(spec, "tt", celsius, supply, s_volts, s_parts), found["PS"]["xi"] * thermal),
            (node_capacitance(spec, "tt", celsius, supply, found["Ns"]["vgs"], n_parts), found["Ns"]["xi"] * thermal)]


def sense_design(design, units):
    """The copy's cascode, and the replica's sink as a whole count of summing-diode units."""
    if not units["sum"] >= 1:
        raise ValueError(f"the summing diode needs one or more units, not {units['sum']}")
    replica = max(1, round(REPLICA_SHARE * units["sum"]))
    width, length = design["sense_cascode"]
    return {"cascode_w": width, "cascode_l": length, "replica_units": replica,
            "replica_share": replica / units["sum"]}


def capacitor(largest_rms, xi_vt, f_min, ripple, n, margin):
    """Eq. 17 as printed, and the filter capacitance C_eq17 / (5 r_pp) / N x margin."""
    if min(largest_rms, xi_vt, f_min, ripple, n, margin) <= 0:
        raise ValueError("the capacitor needs a positive I_rms, xi V_T, f_min, ripple, N and margin")
    c_eq17 = 5 * largest_rms / (xi_vt * 2 * math.pi * f_min)
    return c_eq17, c_eq17 / (5 * ripple) / n * margin


def drawn_errors(typical, devices, areas, figures, shape, peak, samples=DRAWN_SAMPLES, seed=DRAWN_SEED):
    """Relative errors of the closed-loop model over drawn device mismatch, each device's error normal with
    sigma A / sqrt(W L). The sizing prints the count as a score next to the linear prediction."""
    rng = np.random.default_rng(seed)
    results = []
    for _ in range(samples):
        errors = {term: 0.0 for term in model.ERRORS}
        for name, _, _, terms in devices:
            draw = rng.normal(0.0, figures[name] / 100 / math.sqrt(areas[name]))
            for term, coefficient in terms.items():
                errors[term] += coefficient * draw
        results.append(model.relative_error(replace(typical, errors=errors), shape, peak))
    return np.array(results)


def units_gain(wanted, n, mf1_units):
    return round(n * mf1_units * wanted) / (n * mf1_units)


def loop_slopes(spec, devices_loop, corner, celsius, supply, ib):
    probes = [dict(name="M2", polarity=1, current=ib, vds=0.1, bulk="rail", vsb=0.3, **pick(devices_loop["M2"])),
              dict(name="M4", polarity=-1, current=ib, vds=0.3, bulk="source", **pick(devices_loop["M4"]))]
    return slope.slope_factors(spec.kit, corner, celsius, supply, probes)


def diode_table(spec, table, design, geometry, units, devices_loop, loop_design, iq, ib_low, low_peak, high_peak,
                conditions, rows):
    """Every diode at ff and 85 C at its least current: Vgs of 4 V_T or more and its copy within 0.5 %."""
    celsius, supply = conditions["ff"]
    i_n, i_p = model.conveyor(high_peak, iq)
    least_follower = float(min(i_n, model.conveyor(-high_peak, iq)[1]))
    # The sense diode carries I2 + I5, whose least value over a period is 2 IB.
    least_sense = 2 * ib_low
    least_filter = ib_low / (units["ib"])

    def whole(group, count):
        unit = geometry[group]
        return dict(unit, w=round(unit["w"] * count, 3), fingers=unit["fingers"] * count)

    diodes = {"Mf1": (whole("filter", units["mf1"] + units["subtraction"]),
                      least_filter * (units["mf1"] + units["subtraction"]) / units["mf1"] * units["mf1"]),
              "PS": (geometry["sense"], least_sense), "Ns": (whole("delivery", units["sum"]), 2 * ib_low),
              "Ptn": (geometry["conveyor_top"], least_follower), "Nbp": (geometry["conveyor_bottom"], least_follower),
              "Nfn": (geometry["conveyor_flip_n"], least_follower), "Pfp": (geometry["conveyor_flip_p"], least_follower)}
    # Each copy sits at its diode's drain voltage, so a second run sets copy_vds to the first run's Vgs.
    items = [dict(name=name, polarity=polarity(item["model"], table), current=current, copy_vds=0.3, **item)
             for name, (item, current) in diodes.items()]
    first = slope.diode_checks(spec.kit, "ff", celsius, supply, items)
    for item in items:
        item["copy_vds"] = max(first[item["name"]]["vgs"], 0.01)
    found = slope.diode_checks(spec.kit, "ff", celsius, supply, items)
    judged = {}
    for item in items:
        name = item["name"]
        vgs, ratio = found[name]["vgs"], found[name]["ratio"]
        vgs_ok, ratio_ok = slope.judge_diode(vgs, ratio, celsius)
        judged[name] = {"model": item["model"], "current_a": item["current"], "vgs_v": vgs, "ratio": ratio}
        rows.add(f"diode {name}, ff", "V_GS >= 4 V_T and copy / diode within 0.5 %",
                 {"I": (item["current"], "A"), "ratio": (ratio, "")}, vgs, "V",
                 limit=(">=", slope.DIODE_LEAST_VT * thermal_voltage(celsius)), passed=vgs_ok and ratio_ok)
        carries_ib = item["current"] <= ib_low * (1 + 1e-9)
        if design["pmos_diodes_at_ib"] and item["polarity"] > 0 and carries_ib:
            rows.add(f"diode {name} type", "a diode at I_B or less is a pmos", {"I_B": (ib_low, "A")},
                     item["model"], "", limit=("=", "pmos"), passed=False)
    return judged


def supply_at(converter, peak, iq, trickle, k, replica=0.0):
    """Mean supply current at a sine of the given peak: loops, sense diode and copy, the sense replica at its
    share of the sum, F array, IB copies, output, trickle branch and the conveyor's followers, copies and
    bias."""
    if not 0 <= replica <= 1:
        raise ValueError(f"the replica's share of the sum must lie from 0 to 1, not {replica!r}")
    iu = model.fixed_point(converter, "sine", peak)
    ib = converter.m * iu
    iin = model.wave("sine", peak, model.phases())
    i2 = model.loop_current(iin, ib + trickle, 0.0, 0.0)
    i5 = model.loop_current(-iin, ib + trickle, 0.0, 0.0)
    i_n, i_p = model.conveyor(iin, iq)
    branches = {
        "sense diodes and copies": 2 * float(np.mean(i2 + i5)),
        "sense replica": replica * float(np.mean(i2 + i5)),
        "F array": iu / converter.n * (1 + 2 * k * converter.m * converter.n) + 2 * k * trickle,
        "IB copies": 2 * (ib + trickle),
        "output": converter.gain * iu,
        "trickle branch": trickle,
        "conveyor": 3 * float(np.mean(i_p)) + 2 * float(np.mean(i_n)) + iq,
    }
    return sum(branches.values())


def filter_headroom(spec, table, geometry, units, n, mf1_units, peak, conditions, rows):
    """At ss, 0 C and low supply, F must leave Ns's Vgs and Nf's cascode its 4 V_T plus 50 mV."""
    celsius, supply = conditions["ss"]
    iu = peak / model.crest("sine") * 1.1
    summed = math.sqrt(peak**2 + 4 * iu**2)
    unit = geometry["filter"]
    delivery = dict(geometry["delivery"], w=round(geometry["delivery"]["w"] * units["sum"], 3),
                    fingers=geometry["delivery"]["fingers"] * units["sum"])
    found = slope.slope_factors(spec.kit, "ss", celsius, supply, [
        dict(name="F", polarity=-1, current=iu / (n * mf1_units), vds=0.3, bulk="source", **unit),
        dict(name="Ns", polarity=1, current=summed, vds=0.3, bulk="source", **delivery)])
    node = supply - found["F"]["vgs"]
    need = 4 * thermal_voltage(celsius) + loop.HEADROOM_EXTRA_V
    left = node - found["Ns"]["vgs"]
    rows.add("Nf cascode V_DS, ss", "V_F - V_GS(Ns), 100 nA peak", {"V_F": (node, "V"), "V_GS(Ns)": (found["Ns"]["vgs"], "V")},
             left, "V", limit=(">=", need))


def bench_starts(spec, converter_for, conditions, filter_unit, n, mf1_units, amplitudes):
    """Capacitor-node voltage of the DC operating point with a DC input at the waveform's rms, and run lengths."""
    period = 1 / spec.f_min_hz
    starts = {}
    for corner, (celsius, supply) in conditions.items():
        points = []
        for shape in model.SHAPES:
            for peak in amplitudes:
                converter = converter_for(corner, shape)
                start = model.dc_fixed_point(converter, model.rms(shape, peak))
                final = model.fixed_point(converter, shape, peak)
                tau = model.time_constant(converter, shape, peak)
                settle = model.settle(converter, shape, start, peak, RUN_SETTLE) if abs(start / final - 1) > RUN_SETTLE else 0.0
                window = math.ceil(max(tau / 2, 4 * period) / period) * period
                points.append({"shape": shape, "peak_a": peak, "iu_a": start, "start_error": start / final - 1,
                               "tau_s": tau, "settle_s": settle, "window_s": window,
                               "run_s": math.ceil((settle + 2 * window) / period) * period})
        probes = [dict(name=f"p{index}", polarity=-1, current=item["iu_a"] / (n * mf1_units), vds=0.3, bulk="source",
                       **filter_unit) for index, item in enumerate(points)]
        found = slope.slope_factors(spec.kit, corner, celsius, supply, probes)
        for index, item in enumerate(points):
            item["ic_v"] = supply - found[f"p{index}"]["vgs"]
        starts[corner] = points
    return starts

def gate_capacitance(spec, table, geometry, units, conditions, n, mf1_units, iu):
    """Capacitance that the F array's gates and Nf's drain put on F at tt, from an AC probe."""
    celsius, supply = conditions["tt"]
    unit = geometry["filter"]
    found = slope.slope_factors(spec.kit, "tt", celsius, supply, [dict(
        name="Mf1", polarity=-1, current=iu / (n * mf1_units), vds=0.3, bulk="source", **unit)])
    node = supply - found["Mf1"]["vgs"]
    parts = []
    for name, count, drain in (("Mdiode", units["mf1"] + units["subtraction"], "node"),
                               ("Mib", 2 * units["ib"], "dib"), ("Mout", units["output"], "dout")):
        item = dict(unit, w=unit["w"] * count, fingers=unit["fingers"] * count)
        volts = {"vdd": supply} if drain == "node" else {"vdd": supply, drain: supply - 0.3 if drain == "dib" else supply / 2}
        parts.append((name, item, f"{drain} node vdd vdd", volts))
    summing = geometry["delivery"]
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
    return {"sense": design["sense_aspect"], "filter": currents["filter"] / design["filter_density_a"],
            "delivery": currents["delivery"] / design.get("delivery_density_a", design["nmos_density_a"]),
            "conveyor_top": currents["conveyor"] / design["pmos_density_a"],
            "conveyor_flip_p": currents["conveyor"] / design["pmos_density_a"],
            "conveyor_bottom": currents["conveyor"] / design["nmos_density_a"],
            "conveyor_flip_n": currents["conveyor"] / design["nmos_density_a"]}


def role_models(table, loop_design, design):
    nmos, pmos = table[loop_design["nmos_role"]], table[design["conveyor_pmos_role"]]
    conveyor_nmos = table[design["conveyor_nmos_role"]]
    return {"sense": table[design["sense_role"]], "delivery": nmos, "filter": table[design["filter_role"]],
            "conveyor_top": pmos, "conveyor_flip_p": pmos, "conveyor_bottom": conveyor_nmos,
            "conveyor_flip_n": conveyor_nmos}


def budget(spec, devices, per_device, devices_loop, figures, models, mean, caps=None, gate_area=None, factors=None):
    """Device areas that meet the Monte Carlo target with the least drawn area, and what they give.

    factors gives each group's drawn area over its gate area (the loop's under "loop"), 1 where absent, and
    gate_area is then the drawn area that the groups share.

    Where the target needs more than gate_area, or the capped groups leave it no room, the areas give the
    least sigma that gate_area allows instead.
    """
    factors = factors or {}
    figure_of, fixed_area = {}, {}
    for name, role, count, _ in devices:
        item = devices_loop[name.split("_")[0]] if role == "loop" else None
        device_model = item["model"] if item else models[role]
        if device_model not in figures:
            raise ValueError(f"the mismatch probe result has no figure for {device_model}")
        figure_of[name] = figures[device_model][0]
        if item:
            fixed_area[name] = item["w"] * item["l"]
    runs, need = spec.mismatch_runs, math.ceil(spec.mismatch_yield * spec.mismatch_runs - 1e-9)
    per_run = statistics.pass_probability(runs, need, loop.MC_CONFIDENCE)
    target = statistics.sigma_for(per_run, spec.mismatch_error, abs(mean))
    loop_variance = sum((per_device[name] * figure_of[name] / 100) ** 2 / area for name, area in fixed_area.items())
    groups = {}
    for name, role, count, _ in devices:
        if role != "loop":
            part = (per_device[name] * figure_of[name] / 100) ** 2 / count
            old = groups.get(role, (0.0, 0.0))
            groups[role] = (old[0] + part, old[1] + count * factors.get(role, 1.0))
    try:
        unit_area = allocate(groups, target**2 - loop_variance, caps)
    except ValueError:
        unit_area = None
    if gate_area is not None:
        spent = None if unit_area is None else sum(groups[group][1] * area for group, area in unit_area.items())
        loop_drawn = sum(fixed_area.values()) * factors.get("loop", 1.0)
        if spent is None or spent > gate_area - loop_drawn:
            unit_area = allocate_area(groups, gate_area - loop_drawn, caps)
    if unit_area is None:
        raise ValueError("no variance is left for the mirrors once the loops and the capped groups take theirs")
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

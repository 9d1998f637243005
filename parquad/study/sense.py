"""Sense-path study: the squarer cell with each candidate sense path, swept at four corners on both kits.

Each candidate hangs the sizing's two tl_loop cells from a sense path built here and runs one DC-sweep deck
per corner, shaped like the product's squarer bench. Every sweep writes the sensed sum, the diodes' and
copies' currents, the diodes' Vsg, the path's supply current and each device's Vds, and the table row is
worked out from those columns. `python -m parquad.study.sense` writes doc/sense_study.md.
"""

import argparse
import json
import math
import re
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import benches, kits, netlist, spec as specs, spice
from ..post import squarer
from ..probes import mismatch
from ..sizing import circuit, slope
from ..sizing.converter import area_of, unit_geometry
from ..sizing.loop import HEADROOM_EXTRA_V, thermal_voltage
from ..sizing.sense import loop_lines
from .table import spread

ROOT = Path(__file__).resolve().parents[2]
KITS = ("sky130", "sg13g2")

# corner: (process, supply, temperature)
CORNERS = {"tt": ("tt", "nominal", 27), "ss": ("ss", "low", 0), "ff": ("ff", "high", 85),
           "ff hot low": ("ff", "low", 85)}
SPREAD_CORNERS = ("tt", "ss", "ff")
HOT_CORNERS = ("ff", "ff hot low")

# the separate diodes' unit before the summed path
OLD_UNIT = {
    "sky130": {"model": "sky130_fd_pr__pfet_01v8_lvt", "w": 168.48, "l": 17.98, "fingers": 1},
    "sg13g2": {"model": "sg13_lv_pmos", "w": 199.8, "l": 5.0, "fingers": 20},
}
OLD_GAIN = 2.45
CASCODE_L = 1.0
REPLICA_A = 35e-9
# nmos follower of the level-shifted diode, and its bias
FOLLOWER = {"sky130": ("sky130_fd_pr__nfet_01v8", 10.0, 1.0), "sg13g2": ("sg13_lv_nmos", 10.0, 1.0)}
FOLLOWER_BIAS_A = 20e-9
BETA = 1.0
IBIAS_SINK_A = 30e-9
# a separate diode's least current at ff, and the W/L values scanned for 4 V_T there
LEAST_CURRENT_A = 0.46 * 10.5e-9
ASPECTS = [0.2 * 1.15**index for index in range(30)]
CREST = math.sqrt(3)
DIODE_LEAST_VT = 4

# (name, sense path, options); every candidate runs on both kits. Options: aspect (W/L for 4 V_T at the
# least current), sink_beta (beta IB at each D2), sink_a (a fixed sink at each D2), loop_scale (m), and
# fit_only (kits where an operating point shows why the path does not fit).
CANDIDATES = [
    ("separate diodes", "separate", {}),
    ("separate diodes, lower W/L", "separate", {"aspect": True}),
    ("separate diodes, bias of beta IB", "separate", {"sink_beta": BETA}),
    ("separate diodes, bias from IBIAS", "separate", {"sink_a": IBIAS_SINK_A}),
    ("level-shifted diode", "shifted", {"fit_only": ("sg13g2",)}),
    ("separate diodes, m = 2", "separate", {"loop_scale": 2.0}),
    ("summed diode (chosen)", "summed", {}),
]


class SweepError(ValueError):
    pass


# sense paths

def part(unit, d, g, s, b):
    """A device entry of a unit, with its fingers and segments."""
    return {**circuit.item(unit["model"], unit["w"], unit["l"], d, g, s, b, segments=unit.get("segments", 1)),
            "fingers": unit.get("fingers", 1)}


def separate(unit, options):
    """Each D2 on its own diode, whose copy reaches the summing node through a cascode biased by a replica."""
    cascode = {key: unit[key] for key in ("model", "w", "fingers")} | {"l": CASCODE_L}
    entries, diodes = {}, []
    for side in ("2", "5"):
        drain = f"d{side}"
        entries[f"P{side}"] = part(unit, drain, drain, "VDD", "VDD")
        entries[f"P{side}c"] = part(unit, f"p{side}c_m", drain, "VDD", "VDD")
        entries[f"P{side}ck"] = part(cascode, "sum", "vcl", f"p{side}c_m", "VDD")
        diodes.append((f"P{side}", f"P{side}c", drain))
    entries["PL"] = part(unit, "pl_m", "pl_m", "VDD", "VDD")
    entries["PLk"] = part(cascode, "vcl", "vcl", "pl_m", "VDD")
    sources, stepped = [f"Il vcl 0 {REPLICA_A:.6e}"], {}

    # bias sinks at D2, taken off again at the summing node
    if "sink_beta" in options or "sink_a" in options:
        beta = options.get("sink_beta", 0.0)
        fixed = options.get("sink_a", 0.0)
        for name, net, share in (("Ik2", "d2", 1), ("Ik5", "d5", 1), ("Ikt", "sum", 2)):
            sources.append(f"{name} {net} 0 {share * fixed:.6e}")
            if beta:
                stepped[name] = share * beta
    return {"entries": entries, "diodes": diodes, "d2": ("d2", "d5"), "sources": sources, "stepped": stepped}


def shifted(kit, unit, options):
    """Separate pfet diodes whose gates an nmos follower from D2 drives, so that D2 sits a Vgs above them."""
    table = kits.kit(kit)
    path = separate(dict(unit, model=table["pmos"]), options)
    entries = path["entries"]
    follower_model, width, length = FOLLOWER[kit]
    follower = {"model": follower_model, "w": width, "l": length}
    diodes = []
    for side in ("2", "5"):
        drain, gate = f"d{side}", f"g{side}"
        entries[f"P{side}"] = dict(entries[f"P{side}"], g=gate)
        entries[f"P{side}c"] = dict(entries[f"P{side}c"], g=gate)
        entries[f"MF{side}"] = part(follower, "VDD", drain, gate, "VSS")
        path["sources"].append(f"Is{side} {gate} 0 {FOLLOWER_BIAS_A:.6e}")
        diodes.append((f"P{side}", f"P{side}c", gate))
    return dict(path, diodes=diodes)


def summed(kit, sizing):
    """The product's path: both D2 on the diode PS, copied by PC through PCk from the replica PL over PLk."""
    converter = sizing["converter"]
    if "sense" not in converter:
        raise ValueError(f"{kit}: the sizing has no converter.sense; renew build/{kit}/sizing.json")
    entries, _ = circuit.squarer(circuit.SENSE[kit], converter["groups"], converter["sense"])
    share = converter["sense"]["replica_share"]

    # The filter sinks the replica with a copy of the sum, here a controlled source as in the product bench.
    return {"entries": entries, "diodes": [("PS", "PC", "S")], "d2": ("S", "S"),
            "sources": [f"Fl vcl 0 Vsum {share:.6g}"], "stepped": {}}


def pmos(entry):
    return any(word in entry["model"] for word in ("pfet", "pmos"))


def node(net):
    return "0" if net in ("VSS", "0") else net.lower()


def volt(net):
    return "0" if net == "0" else f"v({net})"


def mapped(name, entry):
    """The entry with its drain or source on VDD moved to a node of its own, fed through a zero-volt source
    that reads its current. A bulk on VDD follows the source."""
    own = f"{name.lower()}_v"
    nets = {key: own if entry[key] == "VDD" else node(entry[key]) for key in "dgsb"}
    if entry["b"] == "VDD" and entry["s"] != "VDD":
        nets["b"] = "vdd"
    return dict(entry, **nets)


def columns(path):
    """{column: ngspice expression} written by every sweep, the sweep scale aside. A diode's current, its
    copy's current and its Vsg are named after the diode."""
    found = {"ib": None, "isum": "i(vsum)", "supply": "i(vpath)"}
    entries = {name: mapped(name, entry) for name, entry in path["entries"].items()}
    for diode, copy, gate in path["diodes"]:
        found[f"idiode_{diode.lower()}"] = f"i(vi_{diode.lower()})"
        found[f"icopy_{diode.lower()}"] = f"i(vi_{copy.lower()})"
        found[f"vsg_{diode.lower()}"] = f"{volt(entries[diode]['s'])} - {volt(node(gate))}"
    for name, entry in entries.items():
        high, low = (entry["s"], entry["d"]) if pmos(entry) else (entry["d"], entry["s"])
        found[f"vds_{name.lower()}"] = f"{volt(high)} - {volt(low)}"
    for side, drain in zip(("in", "out"), path["d2"]):
        found[f"vds_m2c_{side}"] = f"{volt(node(drain))} - v({side}_mid2)"
    return found


def labels(path):
    """{Vds column: device name} for the table."""
    found = {f"vds_{name.lower()}": name for name in path["entries"]}
    return found | {"vds_m2c_in": "M2C in", "vds_m2c_out": "M2C out"}


# decks

def deck(spec, sizing, path, corner, sweeps, title):
    process, supply, celsius = CORNERS[corner]
    volts = {"nominal": spec.supply_v, "low": spec.supply_low_v, "high": spec.supply_high_v}[supply]
    loop = sizing["cells"]["tl_loop"]["devices"]
    lines = [f"* sense-path study: {title} at {corner}", *kits.model_lines(spec.kit, process), f".temp {celsius}",
             ".option gmin=1e-15", f"Vdd vdd 0 {volts}", "Vpath vdd vpath 0",
             f"Ibi vdd in_a {sweeps[0]['ib']}", f"Ibo vdd out_a {sweeps[0]['ib']}",
             "Iin 0 nx 0", "Vx nx in_x 0", "Fy out_x 0 Vx 1", f"Vsum sum 0 {volts / 3:.6g}"]
    inward, outward = (node(net) for net in path["d2"])
    lines += loop_lines(spec.kit, loop, "in", "in_a", "in_x", inward)
    lines += loop_lines(spec.kit, loop, "out", "out_a", "out_x", outward)
    for name, entry in path["entries"].items():
        entry = mapped(name, entry)
        if f"{name.lower()}_v" in (entry["d"], entry["s"]):
            lines.append(f"Vi_{name.lower()} vpath {name.lower()}_v 0")
        lines.append(netlist.array_line(spec.kit, name, entry))
    lines += path["sources"]

    wanted = columns(path)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for number, sweep in enumerate(sweeps, start=1):
        bias = float(sweep["ib"])
        lines += ["", f"alter ibi dc = {sweep['ib']}", f"alter ibo dc = {sweep['ib']}"]
        lines += [f"alter {name.lower()} dc = {factor * bias:.6e}" for name, factor in path["stepped"].items()]
        lines += [f"dc Iin {sweep['start']} {sweep['stop']} {sweep['step']}", f"let ib = 0 * i(vsum) + {sweep['ib']}"]
        lines += [f"let {name} = {expression}" for name, expression in wanted.items() if expression]
        lines.append(f"wrdata sense_{number}.dat {' '.join(wanted)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path, wanted):
    """Rows of {column: value} from a wrdata table, the sweep scale as iin; refused if a column is missing
    or a field is not a number."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no sweep data; the deck did not write it")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SweepError(f"{path}: empty")
    header = [word.lower() for word in lines[0]]
    if header[0] != "i-sweep":
        raise SweepError(f"{path}: the first column is {lines[0][0]!r}, not the sweep scale i-sweep")
    absent = [name for name in wanted if name not in header]
    if absent:
        raise SweepError(f"{path}: no column {', '.join(absent)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise SweepError(f"{path}: line {number} has {len(words)} fields, not {len(header)}")
        row = {}
        for name, word in zip(["iin", *header[1:]], words):
            try:
                row[name] = float(word)
            except ValueError:
                raise SweepError(f"{path}: line {number}, column {name}: {word!r} is not a number") from None
            if not math.isfinite(row[name]):
                raise SweepError(f"{path}: line {number}, column {name}: {word!r} is not finite")
        rows.append(row)
    if not rows:
        raise SweepError(f"{path}: a header and no rows")
    return rows


def run(spec, sizing, path, corner, sweeps, title):
    """[{ib, rows}] of each sweep at the corner."""
    wanted = list(columns(path))
    with tempfile.TemporaryDirectory(prefix="parquad-sense-") as scratch:
        spice.run(spec.kit, deck(spec, sizing, path, corner, sweeps, title), folder=scratch)
        return [{"ib": float(sweep["ib"]), "rows": read_sweep(Path(scratch) / f"sense_{number}.dat", wanted)}
                for number, sweep in enumerate(sweeps, start=1)]


# the lower W/L

def aspect_unit(spec, area, model):
    """The series unit of the given area at the highest W/L, to two figures, whose diode sits at 4 V_T or
    more at the least current at ff and 85 C."""
    table = kits.kit(spec.kit)
    celsius = CORNERS["ff"][2]
    units = [unit_geometry(model, table, area, aspect, series=True) for aspect in ASPECTS]
    items = [dict(name=f"a{index}", polarity=-1, current=LEAST_CURRENT_A, copy_vds=0.3, **unit)
             for index, unit in enumerate(units)]
    found = slope.diode_checks(spec.kit, "ff", celsius, spec.supply_high_v, items)
    floor = DIODE_LEAST_VT * thermal_voltage(celsius)
    points = sorted((unit["w"] / (unit["l"] * unit.get("segments", 1)), found[item["name"]]["vgs"])
                    for unit, item in zip(units, items))
    for (low, above), (high, below) in zip(points, points[1:]):
        if above >= floor > below:
            fraction = (above - floor) / (above - below)
            aspect = math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))
            digits = 10 ** (math.floor(math.log10(aspect)) - 1)
            return unit_geometry(model, table, area, math.floor(aspect / digits) * digits, series=True)
    raise ValueError(f"{spec.kit}: no W/L from {ASPECTS[0]:.2f} to {ASPECTS[-1]:.1f} puts the diode at 4 V_T")


def aspect_of(unit):
    return unit["w"] / (unit["l"] * unit.get("segments", 1))


def describe(unit):
    series = f" x {unit['segments']} in series" if unit.get("segments", 1) > 1 else ""
    fingers = f", {unit['fingers']} fingers" if unit.get("fingers", 1) > 1 else ""
    return f"{unit['w']:g}/{unit['l']:g}{series}{fingers} (W/L {aspect_of(unit):.2g})"


# Monte Carlo prediction

def term(gain, model, area, figures):
    if model not in figures:
        raise ValueError(f"the mismatch probe result has no figure for {model}")
    return (gain * figures[model][0] / 100) ** 2 / area


def sigma_with(sizing, kit, terms):
    """The sizing's output sigma at 50 nA peak with the chosen sense path's terms replaced by terms, a list
    of (gain, model, area in um2)."""
    converter = sizing["converter"]
    figures = mismatch.read(kit)
    chosen = [term(item["gain"], converter["groups"][item["group"]]["model"], item["area_um2"], figures)
              for item in converter["devices"].values() if item["group"] == "sense"]
    rest = converter["predictions"]["mismatch"]["sigma"] ** 2 - sum(chosen)
    return math.sqrt(rest + sum(term(*item, figures) for item in terms))


def candidate_terms(spec, sizing, path_name, options, unit):
    """The candidate's mismatch terms: its diodes and copies, and any bias sinks drawn as nmos of the unit's
    area."""
    converter = sizing["converter"]
    if path_name == "summed":
        return [(item["gain"], converter["groups"][item["group"]]["model"], item["area_um2"])
                for item in converter["devices"].values() if item["group"] == "sense"]
    area = area_of(unit)
    terms = [(OLD_GAIN, unit["model"], area)] * 4
    rms = spec.mismatch_peak_a / math.sqrt(2)
    sink = options.get("sink_beta", 0.0) * converter["m"] * rms + options.get("sink_a", 0.0)
    if sink:
        nmos = circuit.SENSE[spec.kit]["nmos"]
        terms += [(2 * sink / rms, nmos, area)] * 2 + [(4 * sink / rms, nmos, area)]
    return terms


# one candidate

def sizing_of(kit):
    path = ROOT / "build" / kit / "sizing.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run parquad size specs/{kit}.toml")
    return json.loads(path.read_text())


def evaluate(task):
    """The sweeps of one candidate on one kit, with what the table needs beside them."""
    (name, path_name, options), kit = task
    spec = specs.read(ROOT / "specs" / f"{kit}.toml")
    sizing = sizing_of(kit)
    bench = sizing["benches"]["squarer"]
    unit = dict(OLD_UNIT[kit])
    if options.get("aspect"):
        unit = aspect_unit(spec, area_of(unit), unit["model"])
    if path_name == "summed":
        path = summed(kit, sizing)
        unit = sizing["converter"]["groups"]["sense"]
    elif path_name == "shifted":
        path = shifted(kit, unit, options)
        unit = dict(unit, model=kits.kit(kit)["pmos"])
    else:
        path = separate(unit, options)
    currents = [ib * options.get("loop_scale", 1.0) for ib in bench["ib_a"]]
    sweeps = benches.sweeps_of({"ib_a": currents, "points": bench["points"]})
    result = {"name": name, "kit": kit, "chosen": path_name == "summed", "sizes": describe(unit),
              "labels": labels(path), "peak": spec.input_peak_a[1], "supply_v": spec.supply_low_v,
              "supply_predicted": sizing["converter"]["predictions"]["supply_current_a"]["tt"],
              "sigma": sigma_with(sizing, kit, candidate_terms(spec, sizing, path_name, options, unit))}
    title = f"{name} on {kit}"

    # headroom check only
    if kit in options.get("fit_only", ()):
        peak = spec.input_peak_a[1]
        points = [dict(sweeps[-1], start=f"{-peak:.6e}", stop=f"{peak * 1.5:.6e}", step=f"{peak:.6e}")]
        result["corners"] = {"ss": run(spec, sizing, path, "ss", points, title)}
        result["fit_only"] = True
        return result
    result["corners"] = {corner: run(spec, sizing, path, corner, sweeps, title) for corner in CORNERS}
    return result


# the table

def least(rows, names, floor=0.0):
    """(value - floor, column, row) at the least value over the rows and the named columns."""
    found = None
    for row in rows:
        for name in names:
            if found is None or row[name] < found[0]:
                found = (row[name], name, row)
    if found is None:
        raise ValueError("no values to pick the least from")
    value, name, row = found
    return value - floor, name, row


def verdict(margin):
    return "pass" if margin >= 0 else "miss"


def within(rows, limit):
    return [row for row in rows if abs(row["iin"]) <= limit * (1 + 1e-6)]


def corner_figures(sweeps, where):
    """The squarer figures of the sensed sum over a corner's sweeps."""
    try:
        return squarer.combine([squarer.sweep_figures([(row["iin"], row["ib"], row["isum"]) for row in sweep["rows"]],
                                                      "isum") for sweep in sweeps], "isum")
    except squarer.BenchError as error:
        raise ValueError(f"{where}: {error}") from None


def sense_current(sweep, peak):
    """The path's mean supply current over a sine of the given peak, from the sweep."""
    rows = sweep["rows"]
    currents, supply = [row["iin"] for row in rows], [row["supply"] for row in rows]
    wave = squarer.waveform("sine", peak)
    return math.fsum(squarer.interpolate(currents, supply, x) for x in wave) / len(wave)


def margin(result):
    """The least Vds margin at ss over the greatest loop current's sweep within the input peak, as a value
    and a cell."""
    sweep = result["corners"]["ss"][-1]
    floor = DIODE_LEAST_VT * thermal_voltage(CORNERS["ss"][2]) + HEADROOM_EXTRA_V
    names = [name for name in sweep["rows"][0] if name.startswith("vds_")]
    value, column, row = least(within(sweep["rows"], result["peak"]), names, floor)
    device = result.get("labels", {}).get(column, column)
    return value, f"{value * 1e3:+.0f} mV ({device}, Iin {row['iin'] * 1e9:+.0f} nA)"


def figures(result):
    """The row's values from the per-corner sweeps of one candidate."""
    where = f"{result['name']} on {result['kit']}"
    missing = [corner for corner in CORNERS if corner not in result["corners"]]
    if missing:
        raise ValueError(f"{where}: the study input has no {', '.join(missing)} corner")
    corners = result["corners"]
    found = {}
    for corner in HOT_CORNERS:
        floor = DIODE_LEAST_VT * thermal_voltage(CORNERS[corner][2])
        sweep = corners[corner][0]
        names = [name for name in sweep["rows"][0] if name.startswith("vsg_")]
        above, column, row = least(within(sweep["rows"], CREST * sweep["ib"]), names, floor)
        found[corner] = (above + floor, above)
        if corner == "ff":
            diode = column.split("_", 1)[1]
            found["ratio"] = row[f"icopy_{diode}"] / row[f"idiode_{diode}"]
    per_corner = {corner: corner_figures(corners[corner], f"{where}, {corner}") for corner in SPREAD_CORNERS}
    found["spread"] = spread(per_corner)[:3]
    found["zero"] = squarer.pick([value for values in per_corner.values() for key, value in values.items()
                                  if re.fullmatch(r"sum_zero_pct_ib\d+", key)], "worst")
    found["margin"] = margin(result)[1]
    found["own"] = sense_current(corners["tt"][-1], result["peak"])
    return found


COLUMNS = ["Candidate", "Kit", "Sense diode (um)", "Least Vsg, ff, 85 C", "Least Vsg, ff hot low",
           "Copy / diode, ff", "Least Vds margin, ss", "Mean-Isq deviation (spread)", "Zero-input error",
           "Sense path current", "Converter supply current", "Predicted sigma, 50 nA peak"]


def row(result, chosen_own=None):
    """One line of the table. chosen_own is the chosen path's mean current on the same kit."""
    head = [result["name"], result["kit"], result["sizes"]]
    sigma = f"{result['sigma'] * 100:.2f} %"
    if result.get("fit_only"):
        if "ss" not in result["corners"]:
            raise ValueError(f"{result['name']} on {result['kit']}: the study input has no ss corner")
        value, cell = margin(result)
        fits = "fits" if value >= 0 else "does not fit"
        skipped = "not swept"
        cells = [*head, skipped, skipped, skipped, f"{cell}, {fits} at {result['supply_v']:.2f} V", skipped, skipped,
                 skipped, skipped, sigma]
        return "| " + " | ".join(cells) + " |"
    found = figures(result)
    least_ff, least_low = found["ff"], found["ff hot low"]
    least_mean, greatest_mean, width = found["spread"]
    total = "n/a"
    if chosen_own is not None:
        total = f"{(result['supply_predicted'] - chosen_own + found['own']) * 1e6:.3f} uA"
    cells = [*head, f"{least_ff[0] * 1e3:.0f} mV ({verdict(least_ff[1])})",
             f"{least_low[0] * 1e3:.0f} mV ({verdict(least_low[1])})", f"{found['ratio']:.3f}", found["margin"],
             f"{width:.2f} % ({least_mean:+.2f} to {greatest_mean:+.2f} %)", f"{found['zero']:+.2f} %",
             f"{found['own'] * 1e9:.1f} nA", total, sigma]
    return "| " + " | ".join(cells) + " |"


NOTE = """\
Each row runs the sizing's two tl_loop cells with its sense path in one DC-sweep deck per corner, as in the
product's squarer bench, at tt (27 C, nominal supply), ss (0 C, low supply), ff (85 C, high supply) and ff hot
low (85 C, low supply). The least Vsg of the sense diodes is taken on the lowest loop current's sweep within
|Iin| <= sqrt(3) IB and judged against 4 V_T ({floor:.0f} mV at 85 C), and the copy-over-diode ratio is read at
that point at ff. The Vds margin is the least Vds - (4 V_T + 50 mV) over the sense path's devices and both loops'
M2C at ss on the greatest loop current's sweep within |Iin| <= 100 nA. The mean-Isq spread and the worst
zero-input error of the sensed sum cover tt, ss, ff and the three loop currents. The sense path current is its
mean over a 100 nA peak sine at tt, and the converter's supply current is the sizing's prediction at tt with the
chosen path's current swapped for the candidate's. The sigma swaps the chosen path's terms in the sizing's sigma
for the candidate's: 2.45 for each separate diode and copy, and for added sinks 2 I_sink / I_rms for each D2 sink
and 4 I_sink / I_rms for the taken-off copy, each sink drawn as an nmos of the sense unit's area. Ideal sources
stand in for the replica's 35 nA, the added sinks and the 20 nA bias of the level shift's 10/1 nmos followers,
and carry no Vds check. The
m = 2 row keeps every other current and mismatch term at m = 1. The lower W/L is the highest, to two figures, at
which parquad.sizing.slope.diode_checks puts a diode of the old area at 4 V_T or more at 4.83 nA, ff, 85 C and
high supply. Run `python -m parquad.study.sense` (`make sense-study`) to renew this file.
"""


def write(results, path):
    floor = DIODE_LEAST_VT * thermal_voltage(85) * 1e3
    lines = ["<!-- generated by python -m parquad.study.sense; do not edit -->", "", "# Sense-path study", "",
             "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    lines += [row(result, chosen_current(results, result["kit"])) for result in results]
    note = " ".join(NOTE.format(floor=floor).split("\n")).strip()
    path.write_text("\n".join(lines) + "\n\n" + note + "\n")


def chosen_current(results, kit):
    for result in results:
        if result["chosen"] and result["kit"] == kit:
            return figures(result)["own"]
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m parquad.study.sense")
    parser.add_argument("--kit", choices=KITS)
    parser.add_argument("--only", help="run the candidates whose name holds this text, and print them only")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "sense_study.md")
    arguments = parser.parse_args(argv)
    tasks = [(candidate, kit) for kit in KITS for candidate in CANDIDATES
             if (not arguments.kit or kit == arguments.kit) and (not arguments.only or arguments.only in candidate[0])]
    if not tasks:
        raise SystemExit("no candidate matches")
    with ProcessPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(evaluate, tasks))
    print("| " + " | ".join(COLUMNS) + " |")
    for result in results:
        print(row(result, chosen_current(results, result["kit"])))
    if not (arguments.kit or arguments.only):
        write(results, arguments.output)
        print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

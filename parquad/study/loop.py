"""Loop topology study: squarer sweeps of tl_loop candidates on the schematic at tt, ss and ff.

Each candidate is the loop sizing with some design choices changed, and optionally a topology variant
applied to the sized cell. Every candidate runs the product's squarer bench at the three loop currents
and corners, and the figures come from the bench's own post script. `python -m parquad.study.loop`
writes doc/tl_loop_study.md; `--kit` and `--only` narrow the run while designing.
"""

import argparse
import copy
import math
import re
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import benches, kits, netlist, spec as specs, spice
from ..post import squarer
from ..sizing import loop
from . import table

ROOT = Path(__file__).resolve().parents[2]
# corner: (process, supply, temperature); the crossings are run for the zero-input error only
CORNERS = {"tt": ("tt", "nominal", 27), "ss": ("ss", "low", 0), "ff": ("ff", "high", 85)}
CROSSINGS = {"ss hot": ("ss", "low", 85), "tt hot": ("tt", "nominal", 85), "ff cold": ("ff", "high", 0)}
PROBE_HZ = 20e3

# follower and sink of the level-shifted diode, and the sink's bias, per kit
SHIFT = {
    "sky130": {"follower": ("sky130_fd_pr__nfet_01v8", 10.0, 1.0), "sink": ("sky130_fd_pr__nfet_01v8", 2.0, 4.0),
               "bias_a": 20e-9},
    "sg13g2": {"follower": ("sg13_lv_nmos", 0.3, 0.13), "sink": ("sg13_lv_nmos", 1.0, 5.0), "bias_a": 20e-9},
}

# the SKY130 cell's choices drawn with SG13G2's thin-oxide nmos
THIN = {"nmos_role": "nmos", "cascode_role": "nmos", "cascode_ratio": math.exp(6.25) - 1, "cascode_length_um": 0.5,
        "nmos_density_a": 8.5e-9, "pmos_length_min_um": 5.0}

# (name, kit, changes to the kit's loop design, topology variant)
CANDIDATES = [
    ("sky130 first cell", "sky130", {"device_sigma": 0.00664, "pmos_density_a": 0.66e-9, "cascode_vds_vt": 4.0}, None),
    ("sky130 first cell, cascodes x10", "sky130",
     {"device_sigma": 0.00664, "pmos_density_a": 0.66e-9, "cascode_vds_vt": 6.25}, None),
    ("sky130 cascodes for 6.25 V_T", "sky130", {"cascode_vds_vt": 6.25}, None),
    ("sky130 nmos density 25 nA, cascodes for 6.25 V_T", "sky130",
     {"nmos_density_a": 25e-9, "pmos_density_a": 0.66e-9, "cascode_vds_vt": 6.25}, None),
    ("sky130 nmos density 200 nA", "sky130", {"nmos_density_a": 200e-9, "cascode_vds_vt": 5.5,
                                              "cascode_length_um": 1.0}, None),
    ("sky130 chosen, pmos density 0.66 nA", "sky130", {"pmos_density_a": 0.66e-9}, None),
    ("sky130 chosen", "sky130", {}, None),
    ("sky130 chosen, level-shifted diode", "sky130", {}, "level_shifted"),
    ("sg13g2 thin-oxide nmos", "sg13g2", THIN, None),
    ("sg13g2 thin-oxide nmos, level-shifted diode", "sg13g2", THIN, "level_shifted"),
    ("sg13g2 thick-oxide nmos and cascodes", "sg13g2",
     {"cascode_role": "nmos_thick", "cascode_ratio": 270.0, "cascode_length_um": 0.45}, None),
    ("sg13g2 wider thin-oxide cascodes, nmos density 4.25 nA", "sg13g2",
     {"nmos_density_a": 4.25e-9, "cascode_ratio": 0.1}, None),
    ("sg13g2 chosen", "sg13g2", {}, None),
    ("sg13g2 chosen, pmos W/L 5", "sg13g2", {"pmos_density_a": 34e-9, "pmos_length_min_um": 5.0}, None),
    ("sg13g2 chosen, pmos W/L 2.5", "sg13g2", {"pmos_density_a": 68e-9, "pmos_length_min_um": 5.0}, None),
]


def level_shifted(kit, sizing):
    """M1 becomes a level-shifted diode: a follower from the composite's drain D1 drives A."""
    sizing = copy.deepcopy(sizing)
    cell = sizing["cells"]["tl_loop"]
    devices = cell["devices"]
    devices["M1C"]["d"] = "D1"
    shift = SHIFT[kit]
    for name, (model, width, length), nets in (("MF", shift["follower"], {"d": "VDD", "g": "D1", "s": "A"}),
                                               ("MB", shift["sink"], {"d": "A", "g": "NB", "s": "VSS"})):
        devices[name] = {"model": model, "w": width, "l": length, "fingers": 1, "b": "VSS", **nets}
    cell["ports"] = ["D1" if port == "A" else port for port in cell["ports"][:-1]] + ["VDD", "NB", "VSS"]
    shifted = netlist.loop_instance(cell["ports"])
    sink = netlist.device(kit, "bias", "NB NB 0 0", {"model": shift["sink"][0], "w": shift["sink"][1],
                                                     "l": shift["sink"][2]})
    return sizing, "D1", {"Ib vdd A": "Ib vdd D1", shifted: f"{shifted}\nInb vdd NB {shift['bias_a']}\n{sink}"}


VARIANTS = {"level_shifted": level_shifted}


def headroom_lines(spec, sizing, ib_node, gate_node):
    """Least voltage over the IB source and the lower nmos devices at -I_pk, 0 and +I_pk and the largest IB."""
    peak, bias = spec.input_peak_a[1], max(sizing["benches"]["squarer"]["ib_a"])
    lines = [f"alter ib dc = {bias:.6e}"]
    for index, current in enumerate((-peak, 0.0, peak)):
        lines += [f"alter iin dc = {current:.6e}", "op", f"let source{index} = v(vdd) - v({ib_node})",
                  f"let first{index} = v(xdut.mid1) - v(xdut.s)", f"let second{index} = v(xdut.mid2) - v(x)",
                  f"print source{index} first{index} second{index}"]
    lines += [f"alter ib dc = {min(sizing['benches']['squarer']['ib_a']):.6e}", "alter iin dc = 0", "op",
              f"let va = v({gate_node})", "let vm = v(xdut.mid2)", "let vs = v(xdut.s)", "let vx = v(x)",
              "print va vm vs vx"]
    return lines


def capacitance_deck(spec, sizing, volts):
    """M2 and M4 with every terminal but X held at its operating point, and an AC volt on X."""
    devices = sizing["cells"]["tl_loop"]["devices"]
    process, supply, celsius = CORNERS["ff"]
    lines = ["* capacitance at X", *kits.model_lines(spec.kit, process), f".temp {celsius}",
             f"Va a 0 {volts['a']}", f"Vm m 0 {volts['mid2']}", f"Vs s 0 {volts['s']}", f"Vx x 0 dc {volts['x']} ac 1",
             netlist.device(spec.kit, "M2", "m a x 0", devices["M2"]),
             netlist.device(spec.kit, "M4", "0 0 x s", devices["M4"]),
             ".control", f"ac lin 1 {PROBE_HZ} {PROBE_HZ}", f"let cx = -imag(i(vx)) / (2 * pi * {PROBE_HZ})",
             "print cx", ".endc", ".end", ""]
    return "\n".join(lines)


def deck(spec, sizing, corner, edits=None, ib_node="A"):
    """The product's squarer bench with the corner's models, supply and temperature, the cell inline and a
    headroom operating point at the end."""
    process, supply, celsius = {**CORNERS, **CROSSINGS}[corner]
    volts = {"nominal": spec.supply_v, "low": spec.supply_low_v, "high": spec.supply_high_v}[supply]
    text = benches.loop(sizing, "the study")
    for old, new in (edits or {}).items():
        if old not in text:
            raise ValueError(f"the bench has no line {old!r} to change")
        text = text.replace(old, new)
    gate_node = "a" if ib_node == "A" else "xdut.a"
    probes = headroom_lines(spec, sizing, ib_node, gate_node)
    text = text.replace("\n.endc", "\n" + "\n".join(probes) + "\n.endc")
    title, body = text.split("\n", 1)
    cell = netlist.render("tl_loop", sizing, "the study")
    header = [*kits.model_lines(spec.kit, process), f".temp {celsius}", f".param vdd={volts}"]
    return "\n".join([title, *header, cell, body])


def run(spec, sizing, corner, edits=None, ib_node="A"):
    """The bench's figures, the least headroom over the IB source and the lower devices, and the voltages at
    the smallest IB with no input."""
    with tempfile.TemporaryDirectory(prefix="parquad-study-") as scratch:
        found = spice.run(spec.kit, deck(spec, sizing, corner, edits, ib_node), folder=scratch)
        figures = squarer.bench_figures(scratch)
    least = {"source": min(spice.last(found, f"source{index}") for index in range(3)),
             "lower": min(spice.last(found, f"{name}{index}") for name in ("first", "second") for index in range(3))}
    least["volts"] = {node: spice.last(found, name) for node, name in
                      (("a", "va"), ("mid2", "vm"), ("s", "vs"), ("x", "vx"))}
    return figures, least


def capacitance(spec, sizing, volts):
    with tempfile.TemporaryDirectory(prefix="parquad-study-") as scratch:
        found = spice.run(spec.kit, capacitance_deck(spec, sizing, volts), folder=scratch)
    return spice.last(found, "cx")


def evaluate(candidate):
    name, kit, changes, variant = candidate
    spec = specs.read(ROOT / "specs" / f"{kit}.toml")
    design = {**loop.DESIGN[kit], **changes}
    sizing, rows = loop.size(spec, design)
    edits, ib_node = None, "A"
    if variant:
        sizing, ib_node, edits = VARIANTS[variant](kit, sizing)
    runs = {corner: run(spec, sizing, corner, edits, ib_node) for corner in CORNERS}
    crossings = {corner: run(spec, sizing, corner, edits, ib_node)[0] for corner in CROSSINGS}
    x_farad = capacitance(spec, sizing, runs["ff"][1]["volts"])
    misses = [row["name"] for row in rows.misses]
    return {"name": name, "kit": kit, "variant": variant or "self-cascoded diode", "sizing": sizing,
            "figures": {corner: figures for corner, (figures, _) in runs.items()}, "headroom": runs["ss"][1],
            "misses": misses if not variant else ["variant not sized"], "x_farad": x_farad,
            "x_volts": runs["ff"][1]["volts"]["x"],
            "crossing_zero": squarer.pick([figures[f"i2_zero_pct{squarer.suffix(ib)}"] for figures in crossings.values()
                                           for ib in sizing["benches"]["squarer"]["ib_a"]], "worst")}


def summary(result):
    """Spread of the mean deviation over corners and IB, and the worst zero-input error."""
    means = [value for figures in result["figures"].values()
             for key, value in figures.items() if re.fullmatch(r"(sine|tri)_dev_pct_ib\d+", key)]
    zeros = {follower: [value for figures in result["figures"].values() for key, value in figures.items()
                        if re.fullmatch(rf"{follower}_zero_pct_ib\d+", key)] for follower in ("i2", "i4")}
    count = 3 * len(CORNERS)
    if len(means) != 2 * count or any(len(values) != count for values in zeros.values()):
        raise ValueError(f"{result['name']}: the sweeps gave {len(means)} mean deviations and "
                         f"{[len(values) for values in zeros.values()]} zero errors, not {2 * count} and {count} each")
    least, greatest, width, _ = table.spread(result["figures"])
    return {"least": least, "greatest": greatest, "spread": width, "zero": squarer.pick(zeros["i2"], "worst"),
            "zero4": squarer.pick(zeros["i4"], "worst"), "agreement": result["figures"]["tt"]["isq_dev_pct"]}


def sizes(result):
    devices = result["sizing"]["cells"]["tl_loop"]["devices"]
    return ", ".join(f"{name} {item['w']:g}/{item['l']:g}" for name, item in devices.items()
                     if name in ("M1", "M1C", "M3", "MF", "MB"))


COLUMNS = ["Candidate", "Topology", "Sizes (um)", "Mean-Isq deviation", "Spread", "isq_dev_pct at tt",
           "Zero-input error, I2 (I4)", "IB source at ss", "Lower nmos at ss", "C at X, ff", "X at ff",
           "I2 zero error at crossings", "Sizing misses"]


def row(result):
    """One candidate's line of the study table."""
    figures, head = summary(result), result["headroom"]
    cells = [result["name"], result["variant"], sizes(result),
             f"{figures['least']:+.2f} to {figures['greatest']:+.2f} %", f"{figures['spread']:.2f} %",
             f"{figures['agreement']:.2f} %", f"{figures['zero']:+.2f} % ({figures['zero4']:+.2f} %)",
             f"{head['source'] * 1e3:.0f} mV", f"{head['lower'] * 1e3:.0f} mV", f"{result['x_farad'] * 1e12:.2f} pF",
             f"{result['x_volts'] * 1e3:.0f} mV", f"{result['crossing_zero']:+.2f} %",
             ", ".join(result["misses"]) or "none"]
    return "| " + " | ".join(cells) + " |"


def write(results, path):
    lines = ["<!-- generated by python -m parquad.study.loop; do not edit -->", "",
             "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    path.write_text("\n".join(lines + [row(result) for result in results]) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m parquad.study.loop")
    parser.add_argument("--kit", choices=sorted(loop.DESIGN))
    parser.add_argument("--only", help="run the candidates whose name holds this text, and print them only")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "tl_loop_study.md")
    arguments = parser.parse_args(argv)
    chosen = [candidate for candidate in CANDIDATES if (not arguments.kit or candidate[1] == arguments.kit)
              and (not arguments.only or arguments.only in candidate[0])]
    if not chosen:
        raise SystemExit("no candidate matches")
    with ProcessPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(evaluate, chosen))
    print("| " + " | ".join(COLUMNS) + " |")
    for result in results:
        print(row(result))
    if not (arguments.kit or arguments.only):
        write(results, arguments.output)
        print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""ngspice benches rendered from the sizing."""

import math
from pathlib import Path

from .netlist import TEMPLATES, array_line, device, loop_instance

STEP_S = 1e-6
# Margin on the model's settling and start-up times for the bench lengths. The schematic with the summed
# sense path settles up to about a quarter slower than the model after a step at ff.
TIME_MARGIN = 2.5
# The sizing's start points sit within about 2 % of the model's periodic state, but the schematic settles up
# to 20 % away from the model at ss and ff, so every run first settles for tau ln(0.2 / 0.001).
START_GAP = 0.2
SETTLED = 0.001
# zero input before the start-up run's input turns on
STARTUP_QUIET_S = 1e-3
SHAPES = ("sine", "triangle")


def sweeps_of(bench):
    currents, points = bench["ib_a"], bench["points"]
    if points < 5 or points % 2 == 0:
        raise ValueError(f"the squarer sweep needs an odd number of points (5 or more) to hit Iin = 0, not {points}")
    if len(currents) != 3 or sorted(currents) != currents or len(set(currents)) != 3:
        raise ValueError(f"the squarer bench needs three rising loop currents, not {currents}")
    sweeps = []
    for ib in currents:
        step = 4 * ib / (points - 1)
        sweeps.append({"ib": f"{ib:.6e}", "label": f"{ib * 1e9:.2f} nA", "start": f"{-2 * ib:.6e}",
                       "stop": f"{2 * ib + step / 2:.6e}", "step": f"{step:.6e}"})
    return sweeps


def loop(sizing, source):
    bench = sizing["benches"]["squarer"]
    sense = device(sizing["kit"], "sense", "top top vdd vdd", bench["sense"])
    return TEMPLATES.get_template("loop.sp.j2").render(source=source, sweeps=sweeps_of(bench), sense=sense,
                                                       instance=loop_instance(sizing["cells"]["tl_loop"]["ports"]))


def squarer(sizing, source):
    share = sizing["converter"]["sense"]["replica_share"]
    bias_diode = dict(sizing["circuit"]["input_stage"]["devices"]["Pq"], d="ib", g="ib", s="vdd", b="vdd")
    return TEMPLATES.get_template("squarer.sp.j2").render(source=source, sweeps=sweeps_of(sizing["benches"]["squarer"]),
                                                          replica_share=f"{share:.6g}",
                                                          iq=f"{sizing['converter']['iq_a']:.6e}",
                                                          bias_diode=array_line(sizing["kit"], "Pq", bias_diode))


def find(points, shape, peak):
    for item in points:
        if item["shape"] == shape and math.isclose(item["peak_a"], peak, rel_tol=1e-9):
            return item
    raise ValueError(f"the sizing has no bench start for a {shape} of {peak * 1e9:g} nA peak")


def whole_periods(seconds, period):
    return math.ceil(seconds / period - 1e-9) * period


def settling(item):
    return max(item["settle_s"], item["tau_s"] * math.log(START_GAP / SETTLED))


def plain(name, item, bench, shape, period):
    return {"name": name, "file": f"{bench}_{shape}_{round(item['peak_a'] * 1e9)}.dat", "ic": f"{item['ic_v']:.6f}",
            "t_up": 1, "t_down": 1, "low": 0.2, "sine": f"{item['peak_a']:.6e}" if shape == "sine" else 0,
            "triangle": f"{item['peak_a']:.6e}" if shape == "triangle" else 0, "step": 0,
            "stop": f"{whole_periods(settling(item) + 2 * item['window_s'], period):.6e}", "window": f"{item['window_s']:.6e}", "constants": []}


def cases(sizing, spec, bench, corner, period, supply):
    converter = sizing["converter"]
    starts = sizing["benches"]["converter"][corner]
    if bench in ("accuracy", "wide"):
        points = starts if bench == "accuracy" else sizing["benches"]["wide"][corner]
        return [plain(f"{shape} {item['peak_a'] * 1e9:g} nA peak", item, bench, shape, period)
                for shape in SHAPES for item in points if item["shape"] == shape]
    if bench == "mismatch":
        peak = spec.mismatch_peak_a
        return [plain(f"sine {peak * 1e9:g} nA peak", find(starts, "sine", peak), bench, "sine", period)]
    if bench != "dynamics":
        raise ValueError(f"no transient bench {bench!r}")

    low_peak, high_peak = min(item["peak_a"] for item in starts), max(item["peak_a"] for item in starts)
    found = []
    for shape in SHAPES:
        case = plain(f"{shape} {high_peak * 1e9:g} nA peak", find(starts, shape, high_peak), bench, shape, period)
        case["constants"] = [("c_total", f"{converter['capacitance_f']:.6e}"),
                             ("c_ripple", f"{converter['predictions']['capacitance_for_ripple_f'][shape]:.6e}")]
        found.append(case)

    # step from the low to the high amplitude and back, from the settled low amplitude
    timing = converter["predictions"]["timing"][corner]
    low = find(starts, "sine", low_peak)
    window = low["window_s"]
    t_up = whole_periods(settling(low), period)
    t_down = t_up + whole_periods(TIME_MARGIN * timing["settle_up_s"] + 2 * window, period)
    stop = t_down + whole_periods(TIME_MARGIN * timing["settle_down_s"] + 2 * window, period)
    found.append({"name": "step", "file": "dynamics_step.dat", "ic": f"{low['ic_v']:.6f}", "t_up": f"{t_up:.6e}",
                  "t_down": f"{t_down:.6e}", "low": f"{low_peak / high_peak:.6g}", "sine": 0, "triangle": 0,
                  "step": f"{high_peak:.6e}", "stop": f"{stop:.6e}", "window": f"{window:.6e}",
                  "constants": [("t_up", f"{t_up:.6e}"), ("t_down", f"{t_down:.6e}")]})

    # start from an empty capacitor, zero input, then the low amplitude
    t_on = STARTUP_QUIET_S
    stop = t_on + whole_periods(TIME_MARGIN * timing["startup_s"]["sine"] + 2 * window, period)
    found.append({"name": "start-up", "file": "dynamics_startup.dat", "ic": f"{supply:.4f}", "t_up": f"{t_on:.6e}",
                  "t_down": f"{2 * stop:.6e}", "low": 0, "sine": 0, "triangle": 0, "step": f"{low_peak:.6e}",
                  "stop": f"{stop:.6e}", "window": f"{window:.6e}", "constants": [("t_on", f"{t_on:.6e}")]})
    return found


def transient(sizing, spec, source, bench):
    period = 1 / spec.f_min_hz
    typical, low, high = spec.supply_v, spec.supply_low_v, spec.supply_high_v
    corners = [{"name": "ss", "test": f"if supply < {(low + typical) / 2:.4f}", "supply": low},
               {"name": "ff", "test": f"else\nif supply > {(high + typical) / 2:.4f}", "supply": high},
               {"name": "tt", "test": "else", "supply": typical}]
    for corner in corners:
        corner["cases"] = cases(sizing, spec, bench, corner["name"], period, corner["supply"])
    return TEMPLATES.get_template("converter.sp.j2").render(
        bench=bench, source=source, frequency=f"{spec.f_min_hz:g}", period=period, step=f"{STEP_S:g}",
        c_mux=f"{sizing['converter']['mux_f']:.4e}", iq=f"{sizing['converter']['iq_a']:.6e}", corners=corners)


TRANSIENT = ("accuracy", "dynamics", "mismatch", "wide")


def build(sizing, folder, spec):
    folder = Path(folder)
    (folder / "benches").mkdir(parents=True, exist_ok=True)
    source = folder / "sizing.json"
    decks = {"loop": loop(sizing, source)}
    if sizing.get("circuit"):
        decks["squarer"] = squarer(sizing, source)
        decks.update({bench: transient(sizing, spec, source, bench) for bench in TRANSIENT})
    written = []
    for name, text in decks.items():
        path = folder / "benches" / f"{name}.sp"
        path.write_text(text)
        written.append(path)
    return written

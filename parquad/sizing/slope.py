"""Slope factor and diode checks of single devices, each simulated with its real size, bias and bulk.

All devices of one call share one deck and one ngspice run. For the slope factor, every device gets its own
gate and drain sources, one DC sweep moves all gates together in 1 mV steps, and xi is read from ln(Id)
against Vgs at the operating current. For the diode check, each diode is fed its current and a copy of it
drives a fixed drain voltage, all in one operating point.
"""

import math
import tempfile
from pathlib import Path

from .. import kits, netlist, spice
from .loop import thermal_voltage

STEP_V = 0.001
DIODE_LEAST_VT = 4
RATIO_TOLERANCE = 0.005

SLOPE_KEYS = ("name", "model", "w", "l", "fingers", "polarity", "current", "vds", "bulk")
DIODE_KEYS = ("name", "model", "w", "l", "fingers", "polarity", "current", "copy_vds")
BULKS = ("source", "rail")
TABLE = "sweep.txt"
SCALE = "v-sweep"


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_devices(kit, celsius, supply, items, keys, voltage):
    """Refuse a device dict with a missing or out-of-range entry, naming the device and the fault."""
    kits.kit(kit)
    if not finite(celsius):
        raise ValueError(f"the temperature must be a number of degrees Celsius, not {celsius!r}")
    if not finite(supply) or supply <= 0:
        raise ValueError(f"supply must be a positive number of volts, not {supply!r}")
    if not items:
        raise ValueError("no devices were given")
    names = set()
    for item in items:
        if not isinstance(item, dict):
            raise ValueError(f"a device must be a dict, not {item!r}")
        label = item.get("name", "<unnamed>")
        missing = [key for key in keys if key not in item]
        if missing:
            raise ValueError(f"device {label!r} lacks {', '.join(missing)}")
        if label in names:
            raise ValueError(f"device name {label!r} is given twice")
        names.add(label)
        for key in ("w", "l", "current", voltage):
            if not finite(item[key]) or item[key] <= 0:
                raise ValueError(f"device {label!r}: {key} must be a positive number, not {item[key]!r}")
        if not isinstance(item["fingers"], int) or isinstance(item["fingers"], bool) or item["fingers"] < 1:
            raise ValueError(f"device {label!r}: fingers must be a whole number of at least 1, not {item['fingers']!r}")
        if item["polarity"] not in (1, -1) or isinstance(item["polarity"], bool):
            raise ValueError(f"device {label!r}: polarity must be +1 (nmos) or -1 (pmos), not {item['polarity']!r}")
        height = 0.0
        if "bulk" in keys:
            if item["bulk"] not in BULKS:
                raise ValueError(f"device {label!r}: bulk must be 'source' or 'rail', not {item['bulk']!r}")
            height = source_height(item)
        if height + item[voltage] > supply:
            raise ValueError(f"device {label!r}: its source and drain do not fit within the {supply:g} V supply")


def source_height(item):
    """|Vsb| of a device with its bulk on the rail. A device with its bulk on its source is placed with its
    source on the rail."""
    if item["bulk"] == "source":
        return 0.0
    if "vsb" not in item:
        raise ValueError(f"device {item['name']!r} has its bulk on the rail and needs vsb, its source's height "
                         "over the rail in volts")
    if not finite(item["vsb"]) or item["vsb"] < 0:
        raise ValueError(f"device {item['name']!r}: vsb must be a number of at least 0, not {item['vsb']!r}")
    return float(item["vsb"])


def rail(item):
    return "0" if item["polarity"] > 0 else "vdd"


def slope_deck(kit, corner, celsius, supply, devices):
    lines = ["* slope factor sweep", *kits.model_lines(kit, corner), f".temp {celsius}", ".option gmin=1e-15",
             f"Vdd vdd 0 {supply}", "Vsweep sweep 0 0"]
    for index, item in enumerate(devices):
        sign = item["polarity"]
        source, gate, drain = f"s{index}", f"g{index}", f"d{index}"
        bulk = source if item["bulk"] == "source" else rail(item)
        lines += [f"Vs{index} {source} {rail(item)} {sign * source_height(item)}",
                  f"E{index} {gate} {source} sweep 0 {sign}",
                  f"Vd{index} {drain} {source} {sign * item['vds']}",
                  netlist.device(kit, f"m{index}", f"{drain} {gate} {source} {bulk}", item)]
    names = [f"i(vd{index})" for index in range(len(devices))]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc vsweep 0 {supply} {STEP_V}",
              f"wrdata {TABLE} {' '.join(names)}", ".endc", ".end", ""]
    return "\n".join(lines), names


def read_table(path, names, end):
    """The sweep voltages and the named columns of a wrdata table that must run from 0 V to end."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"ngspice wrote no sweep table {path.name}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise spice.SpiceError(f"the sweep table {path.name} is empty")
    header = [name.lower() for name in rows[0]]
    if header[0] != SCALE:
        raise spice.SpiceError(f"the sweep table {path.name} does not start with the column {SCALE}")
    absent = [name for name in names if name not in header]
    if absent:
        raise spice.SpiceError(f"the sweep table {path.name} has no column {', '.join(absent)}")
    columns = {name: [] for name in header}
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise spice.SpiceError(f"line {line} of {path.name} has {len(row)} fields, not {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise spice.SpiceError(f"line {line} of {path.name} holds a field that is not a number") from None
        for name, value in zip(header, values):
            columns[name].append(value)
    volts = columns[SCALE]
    if len(volts) < 2 or abs(volts[0]) > STEP_V / 10 or volts[-1] < end - STEP_V / 2:
        reach = f"{volts[-1]:g} V" if volts else "nothing"
        raise spice.SpiceError(f"the sweep table {path.name} stops at {reach}, short of {end:g} V")
    return volts, {name: columns[name] for name in names}


def crossing(volts, amps, target, label, what="its current"):
    """Index k of the first point at or above target, the fraction of the step from k - 1 to k where ln(Id)
    reaches it, and the Vgs there."""
    index = next((k for k, value in enumerate(amps) if value >= target), None)
    if index is None:
        raise ValueError(f"device {label!r} never reaches {what} of {target:.4g} A in the sweep to "
                         f"|Vgs| = {volts[-1]:g} V (it peaks at {max(amps):.4g} A)")
    if index < 2:
        raise ValueError(f"device {label!r} carries {amps[0]:.4g} A at Vgs = 0 and reaches {what} of {target:.4g} A "
                         f"within {2 * STEP_V * 1e3:g} mV of it, so the sweep, which starts at Vgs = 0, cannot read "
                         "a slope there")
    if amps[index - 1] <= 0:
        raise ValueError(f"device {label!r}: the drain current just below {target:.4g} A is not positive")
    below, above = math.log(amps[index - 1]), math.log(amps[index])
    fraction = (math.log(target) - below) / (above - below)
    return index, fraction, volts[index - 1] + fraction * (volts[index] - volts[index - 1])


def slope_of(volts, amps, celsius, target, label):
    """xi at the target current, the hand check over the decade above it, and the Vgs at the target."""
    thermal = thermal_voltage(celsius)
    index, fraction, vgs = crossing(volts, amps, target, label)
    if index + 1 >= len(amps):
        raise ValueError(f"device {label!r} reaches {target:.4g} A only at the end of the sweep")
    if min(amps[index - 2:index + 2]) <= 0:
        raise ValueError(f"device {label!r}: the drain current around {target:.4g} A is not positive")
    _, _, decade = crossing(volts, amps, 10 * target, label, "ten times its current")

    # central differences of ln(Id) at the two points around the crossing
    logs = [math.log(amps[k]) for k in range(index - 2, index + 2)]
    steps = [volts[k + 1] - volts[k - 1] for k in (index - 1, index)]
    lower, upper = (logs[2] - logs[0]) / steps[0], (logs[3] - logs[1]) / steps[1]
    gradient = lower + fraction * (upper - lower)
    if gradient <= 0:
        raise ValueError(f"device {label!r}: ln(Id) does not rise with Vgs at {target:.4g} A")
    return {"xi": 1 / (thermal * gradient), "xi_hand": (decade - vgs) / (thermal * math.log(10)), "vgs": vgs}


def slope_factors(kit, corner, celsius, supply, devices):
    """{name: {xi, xi_hand, vgs, i_zero}} of each device at its operating current, from one DC sweep.

    Each device dict holds name, model, w and l in um, fingers, polarity (+1 nmos, -1 pmos), current in A,
    vds (its operating |Vds| in V) and bulk ('source' or 'rail'). A device with its bulk on the rail also
    holds vsb, the height of its source over the rail in V. Voltages and currents are magnitudes in the
    device's conducting sense, and i_zero is the drain current at Vgs = 0.
    """
    check_devices(kit, celsius, supply, devices, SLOPE_KEYS, "vds")
    deck, names = slope_deck(kit, corner, celsius, supply, devices)
    with tempfile.TemporaryDirectory(prefix="parquad-slope-") as folder:
        spice.run(kit, deck, folder=folder)
        volts, columns = read_table(Path(folder) / TABLE, names, supply)

    found = {}
    for item, name in zip(devices, names):
        # The drain source takes the drain current in at its positive node, opposite to the device's sense.
        amps = [-item["polarity"] * value for value in columns[name]]
        found[item["name"]] = {**slope_of(volts, amps, celsius, item["current"], item["name"]), "i_zero": amps[0]}
    return found


def diode_deck(kit, corner, celsius, supply, diodes):
    lines = ["* diode checks", *kits.model_lines(kit, corner), f".temp {celsius}", ".option gmin=1e-15",
             f"Vdd vdd 0 {supply}"]
    control = [".control", "op"]
    for index, item in enumerate(diodes):
        sign, low = item["polarity"], rail(item)
        gate, copy = f"g{index}", f"c{index}"
        feed = f"I{index} 0 {gate} {item['current']}" if sign > 0 else f"I{index} {gate} 0 {item['current']}"
        lines += [feed, netlist.device(kit, f"m{index}", f"{gate} {gate} {low} {low}", item),
                  f"Vc{index} {copy} {low} {sign * item['copy_vds']}",
                  netlist.device(kit, f"c{index}", f"{copy} {gate} {low} {low}", item)]
        across = f"v({gate})" if sign > 0 else f"v(vdd) - v({gate})"
        control += [f"let vgs{index} = {across}", f"let ratio{index} = {-sign} * i(vc{index}) / {item['current']}",
                    f"print vgs{index}", f"print ratio{index}"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def diode_checks(kit, corner, celsius, supply, diodes):
    """{name: {vgs, ratio}} of each diode fed its current, with ratio = I_copy / current.

    Each diode dict holds name, model, w, l, fingers, polarity, current and copy_vds (|Vds| of the copy).
    The copy's gate current is drawn from the diode's feed, so gate leakage counts against the ratio. vgs is
    positive when the diode conducts in its normal sense.
    """
    check_devices(kit, celsius, supply, diodes, DIODE_KEYS, "copy_vds")
    found = spice.run(kit, diode_deck(kit, corner, celsius, supply, diodes))
    return {item["name"]: {"vgs": spice.last(found, f"vgs{index}"), "ratio": spice.last(found, f"ratio{index}")}
            for index, item in enumerate(diodes)}


def judge_diode(vgs, ratio, celsius):
    """(vgs_ok, ratio_ok): the diode sits at 4 V_T or more, and its copy carries its current within 0.5 %."""
    for label, value in (("vgs", vgs), ("ratio", ratio), ("celsius", celsius)):
        if not finite(value):
            raise ValueError(f"judge_diode needs a finite number for {label}, not {value!r}")
    return vgs >= DIODE_LEAST_VT * thermal_voltage(celsius), abs(ratio - 1) <= RATIO_TOLERANCE

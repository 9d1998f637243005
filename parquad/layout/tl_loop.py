"""Layout of the tl_loop cell from the sizing file.

Each matched pair becomes one group of two rows of unit fingers in a
cross-coupled common-centroid order, with a dummy finger at both ends of every
row and a tap ring round the group that also runs between the two rows. The
groups are stacked upwards in the order of the sizing's pairs, and the router
joins the fingers through met2 channels and met1 trunks on the left.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import rules_sky130
from .router import Router
from .sky130 import Canvas, finger, finger_width, npc_strip, tap_bar, tap_bar_width, to_nm

CELL = "tl_loop"


class SizingError(ValueError):
    pass


@dataclass
class Device:
    name: str
    model: str
    kind: str
    w: float
    l: float
    fingers: int
    d: str
    g: str
    s: str
    b: str

    @property
    def finger_nm(self):
        return to_nm(self.w / self.fingers)


@dataclass
class Unit:
    device: str
    d: str
    g: str
    s: str
    width: int
    length: int


def read_sizing(sizing):
    if isinstance(sizing, dict):
        return sizing
    path = Path(sizing)
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"cannot read sizing file {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise SizingError(f"sizing file {path} is not valid JSON: {error}") from error


def number(record, key, where):
    value = record.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: '{key}' must be a number, got {value!r}")
    if value <= 0:
        raise SizingError(f"{where}: '{key}' must be positive, got {value!r}")
    return float(value)


def net_name(record, key, where):
    value = record.get(key)
    if not isinstance(value, str) or not value.strip() or any(ch.isspace() for ch in value):
        raise SizingError(f"{where}: '{key}' must be a net name, got {value!r}")
    return value


def validate(data, rules=rules_sky130.RULES):
    """Check the tl_loop entry of a sizing and return its ports, devices and pairs."""
    try:
        cell = data["cells"][CELL]
    except (KeyError, TypeError):
        raise SizingError(f"sizing has no cells.{CELL} entry") from None
    if not isinstance(cell, dict):
        raise SizingError(f"cells.{CELL} must be an object")

    ports = cell.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) and port for port in ports):
        raise SizingError(f"cells.{CELL}.ports must be a list of port names")
    records = cell.get("devices")
    if not isinstance(records, dict) or not records:
        raise SizingError(f"cells.{CELL}.devices must name at least one device")

    grid = to_nm(rules["grid"])
    devices = {}
    for name, record in records.items():
        where = f"device {name}"
        if not isinstance(record, dict):
            raise SizingError(f"{where} must be an object")
        model = record.get("model")
        if model not in rules_sky130.MODELS:
            raise SizingError(f"{where}: model {model!r} is not one of {sorted(rules_sky130.MODELS)}")
        limits = rules_sky130.MODELS[model]
        w = number(record, "w", where)
        l = number(record, "l", where)
        fingers = record.get("fingers")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise SizingError(f"{where}: 'fingers' must be a positive whole number, got {fingers!r}")
        if to_nm(l) % grid or abs(to_nm(l) - l * 1000) > 1e-6:
            raise SizingError(f"{where}: l = {l} um is off the {rules['grid']} um grid")
        if l < limits["l_min"]:
            raise SizingError(f"{where}: l = {l} um is below the {limits['l_min']} um minimum of {model}")
        finger_w = w / fingers
        if to_nm(finger_w) % grid or abs(to_nm(finger_w) - finger_w * 1000) > 1e-6:
            raise SizingError(f"{where}: w = {w} um does not split into {fingers} fingers on the grid")
        if finger_w < limits["w_min"]:
            raise SizingError(f"{where}: finger width {finger_w} um is below {limits['w_min']} um")
        nets = {key: net_name(record, key, where) for key in ("d", "g", "s", "b")}
        devices[name] = Device(name, model, limits["type"], w, l, fingers, **nets)

    pairs = cell.get("pairs", [])
    if not isinstance(pairs, list):
        raise SizingError(f"cells.{CELL}.pairs must be a list of device pairs")
    grouped = []
    for pair in pairs:
        if not isinstance(pair, list) or len(pair) != 2:
            raise SizingError(f"pair {pair!r} must list two devices")
        for name in pair:
            if name not in devices:
                raise SizingError(f"pair {pair!r} names device {name!r}, which the sizing lacks")
            if name in grouped:
                raise SizingError(f"device {name} is in more than one pair")
            grouped.append(name)
        first, second = (devices[name] for name in pair)
        for key in ("model", "w", "l", "fingers", "b"):
            if getattr(first, key) != getattr(second, key):
                raise SizingError(f"pair {pair!r} differs in {key}, so it cannot be matched")
    groups = [list(pair) for pair in pairs] + [[name] for name in devices if name not in grouped]

    substrate = {device.b for device in devices.values() if device.kind == "n"}
    if len(substrate) > 1:
        raise SizingError(f"nfet bulks {sorted(substrate)} would all tap the one substrate")
    wells = cell.get("wells", {})
    if not isinstance(wells, dict):
        raise SizingError(f"cells.{CELL}.wells must map well nets to devices")
    for well, members in wells.items():
        for name in members:
            if name not in devices:
                raise SizingError(f"well {well} names device {name!r}, which the sizing lacks")
            if devices[name].b != well:
                raise SizingError(f"device {name} has bulk {devices[name].b}, not its well {well}")
    for group in groups:
        bulks = {devices[name].b for name in group}
        if len(bulks) > 1:
            raise SizingError(f"group {group} spans wells {sorted(bulks)}")

    used = {net for device in devices.values() for net in (device.d, device.g, device.s, device.b)}
    for port in ports:
        if port not in used:
            raise SizingError(f"port {port} is not connected to any device")
    return ports, devices, groups


def centroid_rows(group, devices):
    """Two rows of units in cross-coupled order, each with a dummy at both ends.

    With an odd finger count one device has an extra finger in the lower row,
    so the two centroids then line up along the rows but not across them.
    """
    first = devices[group[0]]
    second = devices[group[-1]]
    total = sum(devices[name].fingers for name in group)
    upper = total // 2
    lower = total - upper
    if len(group) == 1:
        orders = ([first] * lower, [first] * upper)
    else:
        orders = ([(first, second)[index % 2] for index in range(lower)],
                  [(second, first)[index % 2] for index in range(upper)])

    width = first.finger_nm
    length = to_nm(first.l)
    dummy = first.b
    rows = []
    for order in orders:
        units = [Unit(device.name, device.d, device.g, device.s, width, length) for device in order]
        edge = Unit("", dummy, dummy, dummy, width, length)
        rows.append([edge] + units + [edge])
    return rows


def unique(nets):
    return list(dict.fromkeys(nets))


@dataclass
class Group:
    devices: list
    kind: str
    ring_net: str
    rows: list
    nets: list
    width: int = 0
    column: str = "main"


def row_width(canvas, row):
    return sum(finger_width(canvas, unit.length) for unit in row) + canvas["difftap.3"] * (len(row) - 1)


def ring_clearance(canvas):
    return canvas["difftap.3"] + max(canvas["nsd.5a"], canvas["psd.5a"])


def group_width(canvas, rows):
    inner = max(row_width(canvas, row) for row in rows)
    return 2 * tap_bar_width(canvas) + 2 * ring_clearance(canvas) + inner


def draw_group(canvas, router, group, x_left, y_bottom):
    """Draw one group bottom up and return its outer box and the drawn gates."""
    rows, kind, ring_net = group.rows, group.kind, group.ring_net
    bar = tap_bar_width(canvas)
    clear = ring_clearance(canvas)
    space = canvas["difftap.3"]
    gap = canvas["m1.2"]
    implant = "nsdm" if kind == "n" else "psdm"
    enclose = canvas["nsd.5a"] if kind == "n" else canvas["psd.5a"]
    tap_kind = "p" if kind == "n" else "n"

    widths = [row_width(canvas, row) for row in rows]
    inner = max(widths)
    x_rows = x_left + bar + clear
    x_right = x_rows + inner + clear

    gates = []
    ties = []
    islands = []
    y = y_bottom + bar + gap
    bars = [y_bottom]
    for index, row in enumerate(rows):
        x = x_rows + (inner - widths[index]) // 2
        source_drain = router.channel(y, unique(net for unit in row for net in (unit.s, unit.d)), group.column)
        ties += [track for track in source_drain.tracks.values() if track.net == ring_net]
        tallest = max(unit.width for unit in row)
        diff_top = source_drain.top + canvas["poly.8"] + tallest
        geometries = []
        for unit in row:
            geometry = finger(canvas, kind, x, diff_top, unit.width, unit.length, unit.d, unit.g, unit.s)
            geometries.append(geometry)
            islands.append((index, geometry.island))
            gates.append((unit.device, geometry.gate))
            x += finger_width(canvas, unit.length) + space
        row_left = geometries[0].island[0]
        row_right = geometries[-1].island[2]
        canvas.box(implant, row_left - enclose, diff_top - tallest - enclose, row_right + enclose, diff_top + enclose)
        npc_strip(canvas, row_left, row_right, diff_top, kind)

        pad_top = max(geometry.gate_pad.y2 for geometry in geometries)
        gate_channel = router.channel(pad_top, unique(unit.g for unit in row), group.column)
        ties += [track for track in gate_channel.tracks.values() if track.net == ring_net]
        for geometry in geometries:
            router.connect(geometry.source, source_drain)
            router.connect(geometry.drain, source_drain)
            router.connect(geometry.gate_pad, gate_channel)
        y = gate_channel.top + gap
        bars.append(y)
        y += bar + gap

    right = x_right + bar
    top = bars[-1] + bar
    check_tap_reach(canvas, kind, islands, bars, (x_left, right))
    for bottom in bars:
        tap_bar(canvas, x_left, bottom, right, bottom + bar, tap_kind)
    for lower, upper in zip(bars, bars[1:]):
        tap_bar(canvas, x_left, lower + bar, x_left + bar, upper, tap_kind)
        tap_bar(canvas, x_right, lower + bar, right, upper, tap_kind)
    for track in ties:
        router.tie(track, x_left + bar // 2)
    if kind == "p":
        well = canvas["difftap.10"]
        canvas.box("nwell", x_left - well, y_bottom - well, right + well, top + well)
    return (x_left, y_bottom, right, top), gates


def farthest(low, high, first, second):
    """Largest distance from a point of [first, second] to the nearer of low and high."""
    middle = (low + high) / 2
    inside = min(max(middle, first), second)
    return min(inside - low, high - inside)


def check_tap_reach(canvas, kind, islands, bars, sides):
    """Refuse fingers so tall and rows so wide that a diffusion is out of a tap's reach."""
    reach = canvas["LU.2" if kind == "n" else "LU.3"]
    half = tap_bar_width(canvas) / 2
    for row, (x1, y1, x2, y2) in islands:
        across = farthest(bars[row] + half, bars[row + 1] + half, y1, y2)
        along = farthest(sides[0] + half, sides[1] - half, x1, x2)
        if min(across, along) > reach:
            raise SizingError(
                f"a {(y2 - y1) / 1000:g} um finger in a {(sides[1] - sides[0]) / 1000:g} um wide row is "
                f"more than {reach / 1000:g} um from the nearest tap; use more, narrower fingers")


def shelves(canvas, router, groups):
    """Pack the groups into shelves no wider than the widest group with a trunk column.

    The first group of a shelf uses the main trunks on the left. Every other
    group gets a column of trunks of its own on its left, and those trunks
    reach the main ones through a bus channel under the shelf.
    """
    gap = group_spacing(canvas)
    for group in groups:
        group.width = group_width(canvas, group.rows)
    limit = max(group.width + gap + router.column_width(len(group.nets)) + gap for group in groups)
    packed = []
    for group in sorted(groups, key=lambda group: -group.width):
        for shelf in packed:
            if shelf_width(canvas, router, shelf + [group]) <= limit:
                shelf.append(group)
                break
        else:
            packed.append([group])
    return packed


def shelf_width(canvas, router, shelf):
    gap = group_spacing(canvas)
    columns = sum(2 * gap + router.column_width(len(group.nets)) for group in shelf[1:])
    return sum(group.width for group in shelf) + columns


def group_spacing(canvas):
    implant_gap = 2 * max(canvas["nsd.5b"], canvas["psd.5b"]) + max(canvas["nsd.2"], canvas["psd.2"])
    well_gap = canvas["difftap.10"] + canvas["difftap.11"]
    return max(implant_gap, well_gap)


def draw(data):
    """Draw the cell; returns the canvas, the port label spots and the gates."""
    ports, devices, groups = validate(data)
    canvas = Canvas(CELL)
    router = Router(canvas)

    placed = []
    for members in groups:
        rows = centroid_rows(members, devices)
        nets = unique([devices[members[0]].b] + [net for row in rows for unit in row
                                                 for net in (unit.s, unit.d, unit.g)])
        placed.append(Group(members, devices[members[0]].kind, devices[members[0]].b, rows, nets))

    routed = unique(list(ports) + [net for group in placed for net in group.nets])
    routed = [net for net in routed if any(net in group.nets for group in placed)]
    x_left = router.column("main", router.column_width(len(routed)), routed) + canvas["m1.2"]

    gap = group_spacing(canvas)
    y = 0
    gates = []
    for level, shelf in enumerate(shelves(canvas, router, placed)):
        if len(shelf) > 1:
            bus = router.channel(y, unique(net for group in shelf[1:] for net in group.nets))
            y = bus.top + gap
        x = x_left
        top = y
        for index, group in enumerate(shelf):
            if index:
                group.column = f"shelf{level}.{index}"
                right = x + gap + router.column_width(len(group.nets))
                router.column(group.column, right, group.nets)
                router.join(group.column, bus)
                x = right + gap
            box, drawn = draw_group(canvas, router, group, x, y)
            gates += drawn
            x = box[2]
            top = max(top, box[3])
        y = top + gap

    spans = router.finish()
    labels = {}
    for port in ports:
        if ("main", port) not in spans:
            raise SizingError(f"port {port} has no wire to label")
        x, bottom, top = spans[("main", port)]
        spot = (x, canvas.snap_down((bottom + top) // 2))
        canvas.label("met1.label", port, *spot)
        labels[port] = spot
    return canvas, labels, gates


def build(kit, sizing, out_dir):
    """Write out_dir/gds/tl_loop.gds from a sizing (a path or the parsed JSON)."""
    if kit != "sky130":
        raise ValueError(f"the tl_loop layout is drawn for kit 'sky130' only, not {kit!r}")
    canvas, _, _ = draw(read_sizing(sizing))
    path = Path(out_dir) / "gds" / f"{CELL}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(path)
    return [path]

"""Device primitives for SKY130 drawn with klayout.db.

Everything here works in integer nanometres on the manufacturing grid. A
Canvas wraps one cell and the rule table, and the functions below draw a
transistor finger, a tap bar with its contacts, and via stacks from met1
upwards. The caller places them and the router joins them.
"""

from dataclasses import dataclass

import klayout.db as kdb

from . import rules_sky130


def to_nm(value):
    return int(round(value * 1000))


class Canvas:
    def __init__(self, name, rules=None, layers=None):
        table = rules or rules_sky130.RULES
        self.rules = {key: to_nm(value) for key, value in table.items()
                      if key not in rules_sky130.AREA_RULES}
        self.areas = {key: table[key] for key in rules_sky130.AREA_RULES}
        self.grid = self.rules["grid"]
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {}
        for key, (number, datatype) in (layers or rules_sky130.LAYERS).items():
            self.layers[key] = self.layout.layer(number, datatype)

    def __getitem__(self, rule):
        return self.rules[rule]

    def snap_down(self, value):
        return (value // self.grid) * self.grid

    def snap_up(self, value):
        return -((-value) // self.grid) * self.grid

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        for value in (left, right, bottom, top):
            if value % self.grid:
                raise ValueError(f"{layer} edge {value} nm is off the {self.grid} nm grid")
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box ({left}, {bottom}, {right}, {top})")
        self.cell.shapes(self.layers[layer]).insert(kdb.Box(left, bottom, right, top))
        return (left, bottom, right, top)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layers[layer]).insert(kdb.Text(text, kdb.Trans(x, y)))

    def region(self, layer):
        return kdb.Region(self.cell.begin_shapes_rec(self.layers[layer]))

    def write(self, path):
        self.layout.write(str(path))


def cut_positions(canvas, start, stop, size, space, margin):
    """Lower edges of as many cuts as fit in [start, stop] with the margin at both ends."""
    room = stop - start - 2 * margin
    count = (room + space) // (size + space)
    if count < 1:
        raise ValueError(f"no {size} nm cut fits in {stop - start} nm")
    used = count * size + (count - 1) * space
    first = start + margin + canvas.snap_down((room - used) // 2)
    return [first + index * (size + space) for index in range(count)]


def min_length(canvas, width, area_um2, length):
    """Stretch a strip of the given width until it meets a minimum area rule."""
    needed = canvas.snap_up(-(-int(area_um2 * 1e6) // width) + canvas.grid)
    return max(length, needed)


@dataclass
class Terminal:
    net: str
    x1: int
    x2: int
    y1: int
    y2: int


@dataclass
class FingerGeometry:
    island: tuple
    gate: tuple
    source: Terminal
    drain: Terminal
    gate_pad: Terminal


def source_drain_width(canvas):
    return max(canvas["licon.5c"] + canvas["licon.1"] + canvas["licon.11"], canvas["poly.7"])


def finger_width(canvas, length):
    return 2 * source_drain_width(canvas) + length


def head_gap(canvas, kind):
    """Distance from the top of the diffusion to the bottom of the gate contact."""
    gaps = [
        canvas["licon.14"],
        canvas["li.5"] - canvas["licon.5c"] + canvas["li.3"] + canvas["li.5"],
        canvas["m1.2"] + canvas["m1.5"] + (canvas["ct.1"] - canvas["licon.1"]) // 2,
        canvas["npc.4"] + canvas["licon.15"],
    ]
    if kind == "p":
        gaps.append(canvas["licon.9"] + canvas["psd.5a"])
    return canvas.snap_up(max(gaps))


def metal_strip_width(canvas):
    return canvas["via.1a"] + 2 * canvas["via.4a"]


def contact_column(canvas, x1, y1, y2, net):
    """Licon, li1 and mcon column on a source or drain; returns the met1 landing."""
    size = canvas["licon.1"]
    lows = cut_positions(canvas, y1, y2, size, canvas["licon.2"], canvas["licon.5c"])
    for low in lows:
        canvas.box("licon", x1, low, x1 + size, low + size)

    li_bottom = lows[0] - canvas["li.5"]
    li_top = lows[-1] + size + canvas["li.5"]
    li_length = min_length(canvas, canvas["li.1"], canvas.areas["li.6"], li_top - li_bottom)
    li_bottom = li_top - li_length
    canvas.box("li", x1, li_bottom, x1 + canvas["li.1"], li_top)

    mcon = canvas["ct.1"]
    mcon_lows = cut_positions(canvas, lows[0], lows[-1] + size, mcon, canvas["ct.2"], 0)
    for low in mcon_lows:
        canvas.box("mcon", x1, low, x1 + mcon, low + mcon)

    width = metal_strip_width(canvas)
    left = x1 - (width - mcon) // 2
    left = canvas.snap_down(left)
    top = mcon_lows[-1] + mcon + canvas["m1.5"]
    bottom = mcon_lows[0] - canvas["m1.5"]
    canvas.box("met1", left, bottom, left + width, top)
    return Terminal(net, left, left + width, bottom, top)


def finger(canvas, kind, x0, diff_top, width, length, drain, gate, source):
    """One transistor finger: its own diffusion island, gate poly and contacts.

    The source is on the left and the drain on the right. The gate contact sits
    above the diffusion at a height given by head_gap, so every finger of a row
    can share one npc strip and one gate channel.
    """
    side = source_drain_width(canvas)
    diff_bottom = diff_top - width
    island = canvas.box("diff", x0, diff_bottom, x0 + 2 * side + length, diff_top)

    gate_left = x0 + side
    gate_right = gate_left + length
    licon = canvas["licon.1"]
    head_bottom = diff_top + head_gap(canvas, kind)
    head_min = licon + 2 * canvas["licon.8"]
    spread = canvas.snap_up(-(-max(0, head_min - length) // 2))
    head_left = gate_left - spread
    head_right = gate_right + spread
    canvas.box("poly", gate_left, diff_bottom - canvas["poly.8"], gate_right, head_bottom)
    canvas.box("poly", head_left, head_bottom - canvas["licon.8a"],
               head_right, head_bottom + licon + canvas["licon.8a"])

    lefts = cut_positions(canvas, head_left, head_right, licon, canvas["licon.2"], canvas["licon.8"])
    for left in lefts:
        canvas.box("licon", left, head_bottom, left + licon, head_bottom + licon)
    li_left = lefts[0] - canvas["li.5"]
    li_right = lefts[-1] + licon + canvas["li.5"]
    canvas.box("li", li_left, head_bottom - canvas["li.5"], li_right, head_bottom + licon + canvas["li.5"])

    mcon = canvas["ct.1"]
    mcon_bottom = head_bottom + (licon - mcon) // 2
    mcon_lefts = cut_positions(canvas, lefts[0], lefts[-1] + licon, mcon, canvas["ct.2"], 0)
    for left in mcon_lefts:
        canvas.box("mcon", left, mcon_bottom, left + mcon, mcon_bottom + mcon)
    pad = (mcon_lefts[0] - canvas["m1.5"], mcon_bottom - canvas["m1.5"],
           mcon_lefts[-1] + mcon + canvas["m1.5"], mcon_bottom + mcon + canvas["m1.5"])
    canvas.box("met1", *pad)
    strip = metal_strip_width(canvas)
    strip_left = canvas.snap_down((gate_left + gate_right - strip) // 2)
    gate_pad = Terminal(gate, strip_left, strip_left + strip, pad[1], pad[3])

    source_terminal = contact_column(canvas, x0 + canvas["licon.5c"], diff_bottom, diff_top, source)
    drain_terminal = contact_column(canvas, gate_right + canvas["licon.11"], diff_bottom, diff_top, drain)
    return FingerGeometry(island, (gate_left, diff_bottom, gate_right, diff_top),
                          source_terminal, drain_terminal, gate_pad)


def npc_strip(canvas, x1, x2, diff_top, kind):
    bottom = diff_top + head_gap(canvas, kind)
    canvas.box("npc", x1 - canvas["licon.15"], bottom - canvas["licon.15"],
               x2 + canvas["licon.15"], bottom + canvas["licon.1"] + canvas["licon.15"])


def tap_bar_width(canvas):
    return canvas["licon.1"] + 2 * canvas["licon.7"]


def tap_bar(canvas, x1, y1, x2, y2, kind):
    """Straight piece of a tap ring: tap, implant, licon, li1, mcon and met1.

    Cuts run along the longer side only, so bars that meet at a corner or a T
    keep their cuts apart by twice the licon.7 margin.
    """
    canvas.box("tap", x1, y1, x2, y2)
    implant = "psdm" if kind == "p" else "nsdm"
    grow = canvas["psd.5b"] if kind == "p" else canvas["nsd.5b"]
    canvas.box(implant, x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    canvas.box("li", x1, y1, x2, y2)
    canvas.box("met1", x1, y1, x2, y2)

    margin = canvas["licon.7"]
    horizontal = (x2 - x1) >= (y2 - y1)
    for layer, size, space in (("licon", canvas["licon.1"], canvas["licon.2"]),
                               ("mcon", canvas["ct.1"], canvas["ct.2"])):
        if horizontal:
            low = y1 + (y2 - y1 - size) // 2
            for left in cut_positions(canvas, x1, x2, size, space, margin):
                canvas.box(layer, left, low, left + size, low + size)
        else:
            left = x1 + (x2 - x1 - size) // 2
            for low in cut_positions(canvas, y1, y2, size, space, margin):
                canvas.box(layer, left, low, left + size, low + size)


def via_stack(canvas, x, y, bottom="met1", top="met2"):
    """Cuts centred on (x, y) from one metal up to another, with landing pads."""
    order = ["met1", "met2", "met3"]
    cuts = {"met1": ("via", "via.1a", "via.4a", "via.5a", "m2.4", "m2.5"),
            "met2": ("via2", "via2.1a", "via2.4", "via2.4a", "m3.4", "via2.5")}
    for lower in order[order.index(bottom):order.index(top)]:
        upper = order[order.index(lower) + 1]
        layer, size_rule, below, below_end, above, above_end = cuts[lower]
        half = canvas[size_rule] // 2
        canvas.box(layer, x - half, y - half, x + half, y + half)
        canvas.box(lower, x - half - canvas[below], y - half - canvas[below_end],
                   x + half + canvas[below], y + half + canvas[below_end])
        canvas.box(upper, x - half - canvas[above_end], y - half - canvas[above],
                   x + half + canvas[above_end], y + half + canvas[above])

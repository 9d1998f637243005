"""Unit arrays of one device type, drawn to read the layout factor that the converter sizing assumes.

The units of a device group are placed in common centroid over rows of near equal length. Every row has a
dummy finger at both ends, a source and drain channel below it and a gate channel above it, and a guard
ring runs round the array and between the rows. SKY130 arrays are drawn with the tl_loop group drawing,
SG13G2 arrays with the kit's SG13_dev PCells and channels and a ring drawn here. The factor is the area of
the outer box over the gate area of the units that are not dummies.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import kits
from . import rules_sky130
from .router import Router, Track
from .sky130 import Canvas, cut_positions, head_gap, tap_bar_width, to_nm
from .tl_loop import Group, SizingError, Unit, draw_group, farthest, group_width, unique

KITS = ("sky130", "sg13g2")
SKY130_PREFIX = "sky130_fd_pr__"
BULK = "b"

# model: (kind, lvtn implant)
SKY130_MODELS = {model: (limits["type"], limits["lvt"]) for model, limits in rules_sky130.MODELS.items()}
# lvtn enclosure of the gate, as the kit's KLayout fet cell (pymacros/cells/draw_fet.py, gate_lvt_enc)
LVTN_GATE_ENCLOSURE = 0.18

# A wider finger is split so that every point of it stays within the tap reach (LU.2, LU.3) of the ring
# bars above and below its row, however long the row is.
SKY130_WIDEST = rules_sky130.RULES["LU.2"]

# model: (PCell, kind, thick gate oxide)
SG13G2_MODELS = {
    "sg13_lv_nmos": ("nmos", "n", False),
    "sg13_lv_pmos": ("pmos", "p", False),
    "sg13_hv_nmos": ("nmosHV", "n", True),
    "sg13_hv_pmos": ("pmosHV", "p", True),
}
SG13G2_LIBRARY = "SG13_dev"

# GDS layer and datatype, from libs.tech/klayout/tech/drc/rule_decks/layers_def.drc
SG13G2_LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}

# Rule values in um from libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json, where the Metal2
# rules go by Mn_. That file lacks M2.c1, which is taken with the meaning of every rule from
# rule_decks/sg13g2_maximal.drc in the same folder.
SG13G2_RULES = {
    "grid": 0.005,
    "Act.b": 0.21,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.f": 0.11,
    "Cnt.g1": 0.09,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "M1.e": 0.22,
    "V1.a": 0.19,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "M2.b": 0.21,
    "M2.c": 0.005,
    "M2.c1": 0.05,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.d1": 0.03,
    "pSD.j": 0.30,
    "pSD.j1": 0.40,
    "NW.e": 0.24,
    "TGO.b": 0.27,
    "TGO.e": 0.86,
    "LU.a": 20.0,
    "LU.b": 20.0,
}


@dataclass
class UnitSpec:
    kit: str
    model: str
    kind: str
    lvt: bool
    thick: bool
    width: int
    length: int
    fingers: int
    segments: int


@dataclass
class UnitArray:
    """A drawn array in um and um2. A piece is what the placement moves: one finger on SKY130 and one
    PCell, a segment of a unit with all its fingers, on SG13G2. per_row and order leave out the dummies."""
    kit: str
    model: str
    finger_w: float
    fingers: int
    segments: int
    piece_fingers: int
    rows: int
    per_row: list
    dummies: int
    width: float
    height: float
    gate_area: float
    factor: float
    order: list


# checks of the inputs

def whole(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizingError(f"{what} must be a whole number of one or more, got {value!r}")
    return value


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{what} must be a positive number, got {value!r}")
    return float(value)


def unit_spec(kit, unit):
    if kit not in KITS:
        raise SizingError(f"unknown kit {kit!r}; unit arrays are drawn for {', '.join(KITS)}")
    if not isinstance(unit, dict):
        raise SizingError(f"the unit must be a dict with model, w and l, got {unit!r}")
    model = unit.get("model")
    if kit == "sky130" and isinstance(model, str) and not model.startswith(SKY130_PREFIX):
        model = SKY130_PREFIX + model
    models = SKY130_MODELS if kit == "sky130" else SG13G2_MODELS
    if model not in models:
        raise SizingError(f"kit {kit} has no model {unit.get('model')!r} here; it has {', '.join(models)}")
    table = kits.kit(kit)

    w = positive(unit.get("w"), "the unit's w")
    l = positive(unit.get("l"), "the unit's l")
    fingers = whole(unit.get("fingers", 1), "the unit's fingers")
    segments = whole(unit.get("segments", 1), "the unit's segments")
    grid = to_nm(SG13G2_RULES["grid"] if kit == "sg13g2" else rules_sky130.RULES["grid"])
    if to_nm(l) % grid or abs(to_nm(l) - l * 1000) > 1e-6:
        raise SizingError(f"l = {l} um is off the {grid} nm grid")
    if l < table["length_min_um"][model] - 1e-9:
        raise SizingError(f"l = {l} um is below the {table['length_min_um'][model]} um minimum of {model}")

    widest = SKY130_WIDEST if kit == "sky130" else table["finger_max_um"]
    fingers = max(fingers, math.ceil(w / widest - 1e-9))
    width = to_nm(w / fingers) // grid * grid
    least = least_width(kit, model)
    if width < to_nm(least):
        raise SizingError(f"a finger of {w / fingers:g} um is below the {least:g} um that {model} is drawn at")
    kind, variant = models[model][-2:]
    return UnitSpec(kit, model, kind, variant and kit == "sky130", variant and kit == "sg13g2", width, to_nm(l),
                    fingers, segments)


def least_width(kit, model):
    """The narrowest finger drawn. On SG13G2 one contact column across the finger keeps the PCell's plain
    shape."""
    table = kits.kit(kit)["width_min_um"]
    if model not in table:
        raise SizingError(f"kit {kit} has no model {model!r} here; it has {', '.join(table)}")
    least = table[model]
    if kit == "sg13g2":
        least = max(least, SG13G2_RULES["Cnt.a"] + 2 * SG13G2_RULES["Cnt.c"])
    return least


def contacted(kit, unit):
    """A unit whose fingers are narrower than the drawing allows (the SG13G2 loop's cascodes at 0.17 um),
    widened to the narrowest drawn finger, so that its array gives an upper bound of its area."""
    model = unit["model"]
    if kit == "sky130" and not model.startswith(SKY130_PREFIX):
        model = SKY130_PREFIX + model
    least = least_width(kit, model)
    if unit["w"] / unit.get("fingers", 1) >= least - 1e-9:
        return unit
    return dict(unit, w=round(least * unit.get("fingers", 1), 3))


def device_list(devices):
    if not isinstance(devices, (list, tuple)) or not devices:
        raise SizingError("give at least one (device name, unit count)")
    checked = []
    for item in devices:
        if not isinstance(item, (list, tuple)) or len(item) != 2:
            raise SizingError(f"{item!r} is not a (device name, unit count)")
        name, count = item
        if not isinstance(name, str) or not name or any(ch.isspace() for ch in name):
            raise SizingError(f"device name {name!r} must be a word")
        whole(count, f"the unit count of {name}")
        if name in [seen for seen, _ in checked]:
            raise SizingError(f"device {name} is listed twice")
        checked.append((name, count))
    return checked


def device_nets(devices, spec, nets):
    """Drain, gate and source of each device, and the chain of nodes through its segments.

    Without nets the devices form a mirror: a drain each, one gate and one source."""
    nets = nets or {}
    names = [name for name, _ in devices]
    for name, given in nets.items():
        if name not in names:
            raise SizingError(f"nets name device {name!r}, which is not in the array")
        valid = isinstance(given, dict) and all(key in ("d", "g", "s") and isinstance(net, str) and net.strip()
                                                for key, net in given.items())
        if not valid:
            raise SizingError(f"the nets of {name} must map d, g or s to a net name, got {given!r}")
    table = {}
    for name in names:
        given = nets.get(name, {})
        drain, gate, source = given.get("d", f"{name}_d"), given.get("g", "g"), given.get("s", "s")
        middles = [f"{name}_m{index}" for index in range(1, spec.segments)]
        table[name] = {"g": gate, "chain": [source] + middles + [drain]}
    return table


# placement

def row_lengths(total, rows):
    """Units in each row, the longer rows in pairs about the middle, nearest it first.

    With an odd row count and an odd remainder the middle row takes one more. An even row count with an
    odd remainder cannot stay symmetric, and the lower row of the middle pair takes the odd unit.
    """
    base, extra = divmod(total, rows)
    lengths = [base] * rows
    if rows % 2 and extra % 2:
        lengths[rows // 2] += 1
        extra -= 1
    for lower in reversed(range(rows // 2)):
        if extra == 0:
            break
        lengths[lower] += 1
        extra -= 1
        if extra:
            lengths[rows - 1 - lower] += 1
            extra -= 1
    return lengths


def centroid_order(devices, lengths):
    """Device of every unit place, rows bottom up, as near a common centroid as the counts allow.

    Places are paired through the centre of the array and the pairs are dealt out in reading order to the
    device furthest behind its share, the largest device first on a tie. A device with an odd count puts
    its last unit on a place without a partner, the least device nearest the centre.
    """
    rows = len(lengths)
    places = [(index - (length - 1) / 2, row - (rows - 1) / 2)
              for row, length in enumerate(lengths) for index in range(length)]
    where = {place: number for number, place in enumerate(places)}
    pairs, singles = [], []
    for number, (x, y) in enumerate(places):
        partner = where.get((-x, -y))
        if partner is None or partner == number:
            singles.append(number)
        elif (y, x) < (-y, -x):
            pairs.append((number, partner))

    def offset(number):
        x, y = places[number]
        return (x * x + y * y, number)

    odd = sorted((item for item in devices if item[1] % 2), key=lambda item: (item[1], item[0]))
    singles.sort(key=offset)

    # Places that uneven rows leave without a partner pair up roughly across the centre, and odd devices
    # beyond the free places split the pairs nearest it.
    surplus = sorted(singles[len(odd):], key=lambda number: places[number][::-1])
    singles = singles[:len(odd)]
    pairs += [(surplus[index], surplus[-1 - index]) for index in range(len(surplus) // 2)]
    pairs.sort(key=lambda pair: offset(pair[0]))
    while len(singles) < len(odd):
        singles += pairs.pop(0)
    singles.sort(key=offset)
    pairs.sort(key=min)

    names = [""] * len(places)
    for (name, _), number in zip(odd, singles):
        names[number] = name
    ranked = sorted(devices, key=lambda item: (-item[1], item[0]))
    demand = {name: count // 2 for name, count in ranked}
    dealt = dict.fromkeys(demand, 0)
    for index, pair in enumerate(pairs):
        name = max(demand, key=lambda name: (index + 1) * demand[name] / len(pairs) - dealt[name])
        dealt[name] += 1
        for number in pair:
            names[number] = name

    order, start = [], 0
    for length in lengths:
        order.append(names[start:start + length])
        start += length
    return order


def choose_rows(total, ring_box):
    """The row count whose ring is nearest a square, the fewer rows on a tie.

    A row count is passed over where fewer rows of the same longest length would hold every piece: 17
    pieces in 16 rows would leave the ring as wide as two pieces and nearly empty.
    """
    best = None
    for rows in range(1, total + 1):
        if math.ceil(total / math.ceil(total / rows)) < rows:
            continue
        width, height = ring_box(rows)
        ratio = max(width / height, height / width)
        if best is None or ratio < best[0]:
            best = (ratio, rows)
        if height >= width:
            break
    return best[1]


# SKY130

def sky130_canvas():
    return Canvas("units")


def segments_in_turn(order, spec):
    """Rows of (device, segment), each device's pieces taking its segments in turn."""
    placed = {}
    rows = []
    for names in order:
        row = []
        for name in names:
            row.append((name, placed.get(name, 0) % spec.segments))
            placed[name] = placed.get(name, 0) + 1
        rows.append(row)
    return rows


def sky130_rows(order, spec, nets):
    """Rows of single fingers, with a dummy finger at both ends."""
    dummy = Unit("", BULK, BULK, BULK, spec.width, spec.length)
    rows = []
    for row in segments_in_turn(order, spec):
        fingers = [Unit(name, nets[name]["chain"][segment + 1], nets[name]["g"], nets[name]["chain"][segment],
                        spec.width, spec.length) for name, segment in row]
        rows.append([dummy] + fingers + [dummy])
    return rows


def sky130_ring(canvas, router, rows, kind):
    """Width and height of the ring that draw_group puts round these rows."""
    bar = tap_bar_width(canvas)
    gap = canvas["m1.2"]
    pad = (canvas["licon.1"] - canvas["ct.1"]) // 2 + canvas["ct.1"] + canvas["m1.5"]
    height = bar
    for row in rows:
        source_drain = router.height(len(unique(net for unit in row for net in (unit.s, unit.d))))
        gates = router.height(len(unique(unit.g for unit in row)))
        tallest = max(unit.width for unit in row)
        height += (gap + source_drain + canvas["poly.8"] + tallest + head_gap(canvas, kind) + pad + gates
                   + gap + bar)
    return group_width(canvas, rows), height


def draw_sky130(spec, order, nets):
    canvas = sky130_canvas()
    router = Router(canvas)
    rows = sky130_rows(order, spec, nets)
    routed = unique([BULK] + [net for row in rows for unit in row for net in (unit.s, unit.d, unit.g)])
    x_left = router.column("main", router.column_width(len(routed)), routed) + canvas["m1.2"]
    group = Group(sorted(nets), spec.kind, BULK, rows, routed)
    _, gates = draw_group(canvas, router, group, x_left, 0)
    router.finish()

    if spec.lvt:
        grow = to_nm(LVTN_GATE_ENCLOSURE)
        for bottom in sorted({gate[1] for _, gate in gates}):
            row = [gate for _, gate in gates if gate[1] == bottom]
            canvas.box("lvtn", min(gate[0] for gate in row) - grow, bottom - grow,
                       max(gate[2] for gate in row) + grow, max(gate[3] for gate in row) + grow)
    area = sum((x2 - x1) * (y2 - y1) for device, (x1, y1, x2, y2) in gates if device)
    return canvas.layout, canvas.cell, area


def sky130_ring_box(spec, devices, nets):
    canvas = sky130_canvas()
    router = Router(canvas)
    total = sum(count for _, count in devices)

    def ring_box(rows):
        order = centroid_order(devices, row_lengths(total, rows))
        return sky130_ring(canvas, router, sky130_rows(order, spec, nets), spec.kind)
    return ring_box


# SG13G2

def sg13g2_rule(name):
    return to_nm(SG13G2_RULES[name])


def sg13g2_library():
    library = kdb.Library.library_by_name(SG13G2_LIBRARY)
    if library is None:
        # The kit's autorun macro puts both folders on the path before it imports the library. The import
        # writes preprocessed copies of some PCell modules to the temp folder and deletes them again, so two
        # processes importing it at the same moment can trip over each other.
        base = kits.pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
        for folder in (base, base / "pycell4klayout-api" / "source" / "python"):
            if str(folder) not in sys.path:
                sys.path.append(str(folder))
        import sg13g2_pycell_lib  # noqa: F401
        library = kdb.Library.library_by_name(SG13G2_LIBRARY)
    if library is None:
        raise SizingError(f"the kit's PCell library {SG13G2_LIBRARY} did not load")
    return library


class Sheet:
    """One SG13G2 cell in nanometres."""

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*pair) for key, pair in SG13G2_LAYERS.items()}
        self.grid = sg13g2_rule("grid")
        self.variants = {}

    def snap_down(self, value):
        return (value // self.grid) * self.grid

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        if any(value % self.grid for value in (left, right, bottom, top)) or right <= left or top <= bottom:
            raise ValueError(f"{layer} box ({left}, {bottom}, {right}, {top}) is empty or off the grid")
        self.cell.shapes(self.layers[layer]).insert(kdb.Box(left, bottom, right, top))

    def device(self, spec, fingers, x, y):
        key = (spec.model, fingers)
        if key not in self.variants:
            pcell = SG13G2_MODELS[spec.model][0]
            params = {"model": spec.model, "w": f"{spec.width * fingers / 1000:.3f}u",
                      "l": f"{spec.length / 1000:.3f}u", "ng": str(fingers)}
            variant = self.layout.create_cell(pcell, SG13G2_LIBRARY, params)
            activ = variant.bbox_per_layer(self.layout.layer(*SG13G2_LAYERS["Activ"]))
            if (activ.left, activ.bottom, activ.width(), activ.height()) != \
                    (0, 0, piece_length(spec, fingers), spec.width):
                raise SizingError(f"the {pcell} PCell draws its Activ at {activ}, not where this drawing expects")
            self.variants[key] = variant
        self.cell.insert(kdb.CellInstArray(self.variants[key].cell_index(), kdb.Trans(x, y)))


def source_drain_length():
    return sg13g2_rule("Cnt.c") + sg13g2_rule("Cnt.a") + sg13g2_rule("Cnt.f")


def between_gates():
    return sg13g2_rule("Cnt.a") + 2 * sg13g2_rule("Cnt.f")


def piece_length(spec, fingers):
    """Activ length of a PCell with this many fingers sharing their sources and drains."""
    return 2 * source_drain_length() + fingers * spec.length + (fingers - 1) * between_gates()


@dataclass
class Piece:
    device: str
    fingers: int
    columns: list
    gate: str


def sg13g2_rows(order, spec, nets):
    """Rows of PCell instances, one per segment of a unit, with a one-finger dummy at both ends."""
    dummy = Piece("", 1, [BULK, BULK], BULK)
    rows = []
    for row in segments_in_turn(order, spec):
        pieces = []
        for name, segment in row:
            ends = nets[name]["chain"][segment:segment + 2]
            pieces.append(Piece(name, spec.fingers, [ends[index % 2] for index in range(spec.fingers + 1)],
                                nets[name]["g"]))
        rows.append([dummy] + pieces + [dummy])
    return rows


def pcell_extents(spec):
    """How far the PCell's ThickGateOx and pSD reach past its Activ, across and along the gates.

    These are read from a one-finger instance because they differ by device: the thick-oxide pmos covers
    its whole NWell with ThickGateOx, 0.62 um past the Activ, while the thick-oxide nmos reaches 0.27 um.
    """
    library = sg13g2_library()
    layout = kdb.Layout()
    layout.dbu = 0.001
    params = {"model": spec.model, "w": f"{spec.width / 1000:.3f}u", "l": f"{spec.length / 1000:.3f}u", "ng": "1"}
    variant = layout.create_cell(SG13G2_MODELS[spec.model][0], library.name(), params)
    activ = variant.bbox_per_layer(layout.layer(*SG13G2_LAYERS["Activ"]))
    extents = {}
    for layer in ("ThickGateOx", "pSD"):
        box = variant.bbox_per_layer(layout.layer(*SG13G2_LAYERS[layer]))
        if not box.empty():
            extents[layer] = (max(activ.left - box.left, box.right - activ.right),
                              max(activ.bottom - box.bottom, box.top - activ.top))
    return extents


class Sg13g2Frame:
    """Spacings of an SG13G2 array that follow from the rules and the device."""

    def __init__(self, spec):
        rule = sg13g2_rule
        extents = pcell_extents(spec)
        self.bar = rule("Cnt.a") + 2 * rule("Cnt.c")
        self.gap = rule("M1.e")
        self.landing = rule("V1.a") // 2 + rule("V1.c1")
        self.track = rule("V1.a") + 2 * rule("M2.c")
        self.pitch = self.track + rule("M2.b")
        self.strip = rule("V1.a") + 2 * rule("V1.c")
        self.trunk_pitch = self.strip + rule("M1.e")
        self.strap = rule("Cnt.a") + 2 * rule("Cnt.d")
        self.pad_bottom = rule("Gat.c") + rule("Cnt.d")
        self.pad_top = self.pad_bottom + rule("Cnt.a")

        # Two thick-oxide boxes across a ring bar must stay TGO.e apart or merge, so they keep a little
        # more than TGO.b from it.
        grid = rule("grid")
        oxide_gap = max(rule("TGO.b"), -(-(rule("TGO.e") - self.bar) // (2 * grid)) * grid)
        ring_contact = max(rule("pSD.d1"), rule("Cnt.g1") - rule("Cnt.c"))
        ends = [rule("Act.b"), rule("Gat.c") + rule("Gat.d")]
        sides = [rule("Act.b")]
        if "ThickGateOx" in extents:
            sides.append(extents["ThickGateOx"][0] + oxide_gap)
            ends.append(extents["ThickGateOx"][1] + oxide_gap)
        if spec.kind == "p":
            sides.append(extents["pSD"][0] + ring_contact)
            ends.append(extents["pSD"][1] + ring_contact)
        else:
            ends.append(rule("pSD.c1") + rule("pSD.j1" if spec.thick else "pSD.j"))
            sides.append(rule("pSD.c1") + rule("pSD.d"))
        self.below = max(ends)
        self.above = max(ends + [rule("Gat.c") + self.strap + rule("Gat.d")])
        self.side = max(sides)

    def channel_height(self, count):
        return 2 * self.landing + (count - 1) * self.pitch

    def row_length(self, spec, row):
        return sum(piece_length(spec, piece.fingers) for piece in row) + (len(row) - 1) * sg13g2_rule("Act.b")

    def stack(self, spec, rows):
        """The channel bottom, channel nets, Activ bottom, gate pad top and gate nets of every row, and the
        bottoms of the ring bars."""
        bars = [0]
        placed = []
        for row in rows:
            below = bars[-1] + self.bar
            channel = below + self.gap
            source_drain = unique(net for piece in row for net in piece.columns)
            activ = max(channel + self.channel_height(len(source_drain)), below + self.below)
            pads = activ + spec.width + self.pad_top
            gates = unique(piece.gate for piece in row)
            top = max(pads + self.channel_height(len(gates)) + self.gap, activ + spec.width + self.above)
            placed.append((channel, source_drain, activ, pads, gates))
            bars.append(top)
        return placed, bars

    def ring(self, spec, rows):
        _, bars = self.stack(spec, rows)
        inner = max(self.row_length(spec, row) for row in rows)
        return 2 * self.bar + 2 * self.side + inner, bars[-1] + self.bar


class Channels:
    """Metal2 tracks across the rows, reached from Metal1 through Via1, and Metal1 trunks on the left."""

    def __init__(self, sheet, frame):
        self.sheet = sheet
        self.frame = frame
        self.tracks = []

    def channel(self, bottom, nets):
        tracks = {}
        for index, net in enumerate(nets):
            tracks[net] = Track(net, bottom + self.frame.landing + index * self.frame.pitch, "main")
            self.tracks.append(tracks[net])
        return tracks

    def via(self, x, y):
        half = sg13g2_rule("V1.a") // 2
        self.sheet.box("Via1", x - half, y - half, x + half, y + half)

    def drop(self, track, x, y):
        """Metal1 strip from a terminal at height y to its track, with the via."""
        half = self.frame.strip // 2
        if track.y < y:
            self.sheet.box("Metal1", x - half, track.y - self.frame.landing, x + half, y)
        else:
            self.sheet.box("Metal1", x - half, y, x + half, track.y + self.frame.landing)
        self.land(track, x)

    def land(self, track, x):
        self.via(x, track.y)
        track.xs.append(x)

    def finish(self, trunks):
        reach = sg13g2_rule("V1.a") // 2 + sg13g2_rule("M2.c1")
        half = self.frame.track // 2
        spans = {}
        for track in self.tracks:
            if not track.xs:
                continue
            trunk = trunks[track.net]
            self.via(trunk, track.y)
            self.sheet.box("Metal2", trunk - reach, track.y - half, max(track.xs) + reach, track.y + half)
            spans.setdefault(track.net, []).append(track.y)
        shortest = -(-int(SG13G2_RULES["M1.d"] * 1e6) // self.frame.strip)
        shortest = -(-shortest // self.sheet.grid) * self.sheet.grid
        for net, ys in spans.items():
            x = trunks[net]
            bottom = min(ys) - self.frame.landing
            top = max(max(ys) + self.frame.landing, bottom + shortest)
            self.sheet.box("Metal1", x - self.frame.strip // 2, bottom, x + self.frame.strip // 2, top)


def gate_contacts(sheet, frame, x_left, x_right, activ_top):
    """Poly strap over the gate ends of one PCell, its contacts and Metal1; returns the pad's middle."""
    rule = sg13g2_rule
    bottom = activ_top + rule("Gat.c")
    if x_right - x_left < frame.strap:
        middle = sheet.snap_down((x_left + x_right) // 2)
        x_left, x_right = middle - frame.strap // 2, middle - frame.strap // 2 + frame.strap
    sheet.box("GatPoly", x_left, bottom, x_right, bottom + frame.strap)
    cut = rule("Cnt.a")
    low = activ_top + frame.pad_bottom
    lefts = cut_positions(sheet, x_left, x_right, cut, rule("Cnt.b"), rule("Cnt.d"))
    for left in lefts:
        sheet.box("Cont", left, low, left + cut, low + cut)
    sheet.box("Metal1", lefts[0] - rule("M1.c1"), low, lefts[-1] + cut + rule("M1.c1"), low + cut)
    return sheet.snap_down((lefts[0] + lefts[-1] + cut) // 2)


def ring_bar(sheet, kind, x1, y1, x2, y2):
    """Straight piece of the SG13G2 ring: Activ, Metal1 and a line of contacts along it."""
    rule = sg13g2_rule
    sheet.box("Activ", x1, y1, x2, y2)
    sheet.box("Metal1", x1, y1, x2, y2)
    if kind == "n":
        grow = rule("pSD.c1")
        sheet.box("pSD", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    cut = rule("Cnt.a")
    if x2 - x1 >= y2 - y1:
        for left in cut_positions(sheet, x1, x2, cut, rule("Cnt.b"), rule("Cnt.b")):
            sheet.box("Cont", left, y1 + rule("Cnt.c"), left + cut, y1 + rule("Cnt.c") + cut)
    else:
        for low in cut_positions(sheet, y1, y2, cut, rule("Cnt.b"), rule("Cnt.b")):
            sheet.box("Cont", x1 + rule("Cnt.c"), low, x1 + rule("Cnt.c") + cut, low + cut)


def draw_sg13g2(spec, order, nets):
    sg13g2_library()
    sheet = Sheet("units")
    frame = Sg13g2Frame(spec)
    channels = Channels(sheet, frame)
    rows = sg13g2_rows(order, spec, nets)
    placed, bars = frame.stack(spec, rows)

    routed = unique([BULK] + [net for row in rows for piece in row for net in piece.columns + [piece.gate]])
    trunk_width = len(routed) * frame.trunk_pitch - sg13g2_rule("M1.e")
    trunks = {net: trunk_width - frame.strip // 2 - index * frame.trunk_pitch for index, net in enumerate(routed)}
    x_left = trunk_width + frame.gap
    inner = max(frame.row_length(spec, row) for row in rows)
    x_rows = x_left + frame.bar + frame.side
    right = x_rows + inner + frame.side + frame.bar
    top = bars[-1] + frame.bar

    ties = []
    islands = []
    for level, (row, (channel, source_drain, activ, pads, gates)) in enumerate(zip(rows, placed)):
        below = channels.channel(channel, source_drain)
        above = channels.channel(pads, gates)
        ties += [below[BULK], above[BULK]]
        x = x_rows + sheet.snap_down((inner - frame.row_length(spec, row)) // 2)
        for piece in row:
            length = piece_length(spec, piece.fingers)
            sheet.device(spec, piece.fingers, x, activ)
            islands.append((level, (x, activ, x + length, activ + spec.width)))
            column_left = x + sg13g2_rule("Cnt.c")
            for index, net in enumerate(piece.columns):
                middle = column_left + index * (spec.length + between_gates()) + sg13g2_rule("Cnt.a") // 2
                channels.drop(below[net], middle, activ + sg13g2_rule("Cnt.c"))
            first_gate = x + source_drain_length()
            last_gate = first_gate + piece.fingers * spec.length + (piece.fingers - 1) * between_gates()
            middle = gate_contacts(sheet, frame, first_gate, last_gate, activ + spec.width)
            channels.drop(above[piece.gate], middle, activ + spec.width + frame.pad_bottom)
            x += length + sg13g2_rule("Act.b")

    check_reach(spec, frame, islands, bars, x_left, right)
    for bottom in bars:
        ring_bar(sheet, spec.kind, x_left, bottom, right, bottom + frame.bar)
    for lower, upper in zip(bars, bars[1:]):
        ring_bar(sheet, spec.kind, x_left, lower + frame.bar, x_left + frame.bar, upper)
        ring_bar(sheet, spec.kind, right - frame.bar, lower + frame.bar, right, upper)
    for track in ties:
        channels.land(track, x_left + frame.bar // 2)
    channels.finish(trunks)
    if spec.kind == "p":
        well = sg13g2_rule("NW.e")
        sheet.box("NWell", x_left - well, -well, right + well, top + well)

    gates = kdb.Region(sheet.cell.begin_shapes_rec(sheet.layers["GatPoly"]))
    gates &= kdb.Region(sheet.cell.begin_shapes_rec(sheet.layers["Activ"]))
    dummies = 2 * len(rows) * spec.width * spec.length
    return sheet.layout, sheet.cell, gates.area() - dummies


def check_reach(spec, frame, islands, bars, x_left, right):
    """Refuse an array with a diffusion out of the reach of the ring (LU.a, LU.b)."""
    reach = sg13g2_rule("LU.a" if spec.kind == "p" else "LU.b")
    half = frame.bar // 2
    for row, (x1, y1, x2, y2) in islands:
        across = farthest(bars[row] + half, bars[row + 1] + half, y1, y2)
        along = farthest(x_left + half, right - half, x1, x2)
        if min(across, along) > reach:
            raise SizingError(f"a diffusion of the {(right - x_left) / 1000:g} um wide array is more than "
                              f"{reach / 1000:g} um from the ring; use narrower fingers")


def sg13g2_ring_box(spec, devices, nets):
    frame = Sg13g2Frame(spec)
    total = sum(count for _, count in devices)

    def ring_box(rows):
        order = centroid_order(devices, row_lengths(total, rows))
        return frame.ring(spec, sg13g2_rows(order, spec, nets))
    return ring_box


# the array

def draw_unit_array(kit, unit, devices, nets=None, gds=None):
    """Draw every unit of the devices as one array and return its box, gate area and layout factor.

    unit is {"model", "w", "l", "fingers", "segments"} with w the width of one unit over its fingers and
    each segment of length l. devices lists (name, unit count). nets may give a device's "d", "g" and
    "s"; by default the devices share one gate and one source. With gds the array is written there.
    """
    spec = unit_spec(kit, unit)
    devices = device_list(devices)
    wired = device_nets(devices, spec, nets)
    piece_fingers = 1 if kit == "sky130" else spec.fingers
    pieces = [(name, count * spec.segments * spec.fingers // piece_fingers) for name, count in devices]
    total = sum(count for _, count in pieces)

    ring_box = (sky130_ring_box if kit == "sky130" else sg13g2_ring_box)(spec, pieces, wired)
    lengths = row_lengths(total, choose_rows(total, ring_box))
    order = centroid_order(pieces, lengths)
    draw = draw_sky130 if kit == "sky130" else draw_sg13g2
    layout, cell, area = draw(spec, order, wired)

    if gds is not None:
        path = Path(gds)
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))
    box = cell.bbox()
    width, height = box.width() / 1000, box.height() / 1000
    gate_area = area / 1e6
    return UnitArray(kit, spec.model, spec.width / 1000, spec.fingers, spec.segments, piece_fingers, len(lengths),
                     lengths, 2 * len(lengths), width, height, gate_area, width * height / gate_area, order)

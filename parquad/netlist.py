"""Schematic netlists rendered from the sizing."""

from pathlib import Path

import jinja2

from . import kits

TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("parquad", "templates"), undefined=jinja2.StrictUndefined,
                               keep_trailing_newline=True)

CELLS = ["tl_loop"]
# the loop's ports that a bench of the loop alone ties to ground: its pmos gates sit on VSS there
GROUNDED = ("G", "VSS")


def loop_instance(ports):
    nets = {port: "0" for port in GROUNDED} | {"VDD": "vdd"}
    return " ".join(["Xdut", *(nets.get(port, port) for port in ports), "tl_loop"])


def device(kit, name, nets, item):
    """One transistor, with its fingers as the model's finger parameter or as one instance each, and its
    segments in series.

    SKY130's models take no finger count and have no bin for one instance over 1,000 um wide, so a device
    is netlisted finger by finger, each with the junctions that Magic extracts from its layout. A device
    longer than the models' longest bin is drawn as equal segments in series, each of length l.
    """
    drain, gate, source, bulk = nets.split()
    segments = item.get("segments", 1)
    if isinstance(segments, bool) or not isinstance(segments, (int, float)) or segments < 1 or segments != int(segments):
        raise ValueError(f"{name}: a device needs a whole count of one or more segments, not {segments}")
    segments = int(segments)
    ends = [source] + [f"{name}_s{index}" for index in range(1, segments)] + [drain]
    lines = []
    for index in range(segments):
        label = name if segments == 1 else f"{name}_{index}"
        lines.append(fingered(kit, label, f"{ends[index + 1]} {gate} {ends[index]} {bulk}", item))
    return "\n".join(lines)


def fingered(kit, name, nets, item):
    fingers = item.get("fingers", 1)
    if kits.kit(kit)["fingers_parameter"] or fingers == 1:
        return kits.device_line(kit, name, nets, item["model"], item["w"], item["l"], fingers)
    width = item["w"] / fingers
    return "\n".join(kits.device_line(kit, f"{name}_{index}", nets, item["model"], width, item["l"])
                     for index in range(fingers))


def render(cell, sizing, source):
    table = sizing["cells"][cell]
    lines = [device(sizing["kit"], name, " ".join(item[key] for key in "dgsb"), item)
             for name, item in table["devices"].items()]
    return TEMPLATES.get_template(f"{cell}.spice.j2").render(source=source, ports=table["ports"], lines=lines)


def array_line(kit, name, entry):
    """A MOS of one or more parallel units, or a MIM unit with its sides in the kit's size unit.

    A group of units is one kit instance with m and mult set to the count: m multiplies the current and mult
    divides the kit's mismatch draw by the root of the count, as for that many units drawn apart.
    """
    if "c0" in entry:
        suffix = kits.kit(kit)["size_suffix"]
        return (f"X{name} {entry['c0']} {entry['c1']} {entry['model']} w={entry['w']:.2f}{suffix} "
                f"l={entry['l']:.2f}{suffix}")
    lines = device(kit, name, " ".join(entry[key] for key in "dgsb"), entry).splitlines()
    if entry["count"] > 1:
        lines = [f"{line} mult={entry['count']} m={entry['count']}" for line in lines]
    return "\n".join(lines)


def render_cell(cell, sizing, source):
    table = sizing["circuit"][cell]
    lines = [array_line(sizing["kit"], name, entry) for name, entry in table["devices"].items()]
    lines += [f"{name} {' '.join(nets)} {child}" for name, (child, nets) in table["instances"].items()]
    return TEMPLATES.get_template("cell.spice.j2").render(cell=cell, source=source, ports=table["ports"], lines=lines)


def build(sizing, folder):
    folder = Path(folder)
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS:
        path = folder / "spice" / f"{cell}.spice"
        path.write_text(render(cell, sizing, folder / "sizing.json"))
        written.append(path)
    for cell in sizing.get("circuit") or {}:
        path = folder / "spice" / f"{cell}.spice"
        path.write_text(render_cell(cell, sizing, folder / "sizing.json"))
        written.append(path)
    return written

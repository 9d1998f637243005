"""Schematic netlists rendered from the sizing."""

from pathlib import Path

import jinja2

from . import kits

TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("parquad", "templates"), undefined=jinja2.StrictUndefined,
                               keep_trailing_newline=True)

CELLS = ["tl_loop"]


def device(kit, name, nets, item):
    """One transistor, with its fingers as the model's finger parameter or as one instance each.

    SKY130's models take no finger count and have no bin for one instance over 1,000 um wide, so a device
    is netlisted finger by finger, each with the junctions that Magic extracts from its layout.
    """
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


def build(sizing, folder):
    folder = Path(folder)
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS:
        path = folder / "spice" / f"{cell}.spice"
        path.write_text(render(cell, sizing, folder / "sizing.json"))
        written.append(path)
    return written

"""Schematic netlists rendered from the sizing."""

from pathlib import Path

import jinja2

TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("parquad", "templates"), undefined=jinja2.StrictUndefined,
                               keep_trailing_newline=True)

CELLS = ["tl_loop"]


def render(cell, sizing, source):
    table = sizing["cells"][cell]
    return TEMPLATES.get_template(f"{cell}.spice.j2").render(source=source, **table)


def build(sizing, folder):
    folder = Path(folder)
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS:
        path = folder / "spice" / f"{cell}.spice"
        path.write_text(render(cell, sizing, folder / "sizing.json"))
        written.append(path)
    return written

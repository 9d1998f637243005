import copy
import json
import sys
from pathlib import Path

import pytest

import klayout.db as klayout_db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from parquad.layout import SizingError, build  # noqa: E402
from parquad.layout.rules_sky130 import LAYERS  # noqa: E402
from parquad.layout.tl_loop import draw  # noqa: E402

CASE = ROOT / "tests" / "cases" / "sizing_sky130_tl_loop.json"


def sizing():
    return json.loads(CASE.read_text())


def read_gds(path):
    layout = klayout_db.Layout()
    layout.read(str(path))
    return layout, layout.cell("tl_loop")


def region(layout, cell, name):
    return klayout_db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def gate_areas(data):
    """Drawn poly-over-diffusion area of each device, in um2."""
    canvas, _, gates = draw(data)
    channel = canvas.region("poly") & canvas.region("diff")
    areas = {}
    for device, box in gates:
        if device:
            inside = channel & klayout_db.Region(klayout_db.Box(*box))
            areas[device] = areas.get(device, 0.0) + inside.area() * 1e-6
    return areas


# building from the case file
def test_build_writes_the_cell(tmp_path):
    written = build("sky130", CASE, tmp_path)
    assert written == [tmp_path / "gds" / "tl_loop.gds"]
    layout, cell = read_gds(written[0])
    assert cell is not None
    box = cell.dbbox()
    assert box.width() * box.height() < 10000


def test_every_port_is_labelled_on_its_metal(tmp_path):
    layout, cell = read_gds(build("sky130", CASE, tmp_path)[0])
    found = {}
    for metal in ("met1", "met2", "met3"):
        shapes = region(layout, cell, metal)
        for text in cell.shapes(layout.layer(*LAYERS[f"{metal}.label"])).each():
            point = klayout_db.Box(text.text.x - 1, text.text.y - 1, text.text.x + 1, text.text.y + 1)
            if not (shapes & klayout_db.Region(point)).is_empty():
                found[text.text.string] = metal
    assert set(found) == set(sizing()["cells"]["tl_loop"]["ports"])


def test_gate_area_follows_the_sizing():
    data = sizing()
    devices = data["cells"]["tl_loop"]["devices"]
    for name, area in gate_areas(data).items():
        expected = devices[name]["w"] * devices[name]["l"]
        assert area == pytest.approx(expected, rel=0.01), name

    changed = copy.deepcopy(data)
    changed_devices = changed["cells"]["tl_loop"]["devices"]
    for name in ("M1", "M2"):
        changed_devices[name].update(w=36.0, l=6.0)
    for name in ("M3", "M4"):
        changed_devices[name].update(w=240.0, fingers=15)
    areas = gate_areas(changed)
    assert areas["M1"] == pytest.approx(36.0 * 6.0, rel=0.01)
    assert areas["M2"] == pytest.approx(36.0 * 6.0, rel=0.01)
    assert areas["M3"] == pytest.approx(240.0 * 1.0, rel=0.01)
    assert areas["M1C"] == pytest.approx(100.0 * 0.5, rel=0.01)


# refused sizings
def broken(edit):
    data = sizing()
    edit(data["cells"]["tl_loop"])
    return data


@pytest.mark.parametrize("edit, message", [
    (lambda cell: cell["devices"].pop("M2C"), "M2C"),
    (lambda cell: cell["devices"]["M1"].update(w="32um"), "'w' must be a number"),
    (lambda cell: cell["devices"]["M3"].update(fingers=2.5), "'fingers'"),
    (lambda cell: cell["devices"]["M1C"].update(l=0.1), "below"),
    (lambda cell: cell["devices"]["M2"].update(w=32.003), "grid"),
    (lambda cell: cell["devices"]["M4"].update(model="nfet"), "model"),
    (lambda cell: [cell["devices"][name].update(w=1600.0, fingers=40) for name in ("M3", "M4")], "tap"),
])
def test_bad_sizing_is_refused_and_nothing_written(tmp_path, edit, message):
    with pytest.raises(SizingError, match=message):
        build("sky130", broken(edit), tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_other_kits_are_refused(tmp_path):
    with pytest.raises(ValueError, match="sky130"):
        build("sg13g2", CASE, tmp_path)
    assert list(tmp_path.iterdir()) == []

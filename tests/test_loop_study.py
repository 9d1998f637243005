"""The loop study's deck, variant and summary, with no simulation."""

import json
from pathlib import Path

import pytest

from parquad import spec as specs
from parquad.study import loop as study

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LABELS = ("_ib14", "_ib35", "_ib71")


def case(kit):
    return json.loads((CASES / f"sizing_{kit}_tl_loop.json").read_text())


def result(shift=None, zero=None):
    """A study result whose mean deviations and I2 zero errors are given per corner and loop current."""
    figures = {}
    for corner in study.CORNERS:
        figures[corner] = {"isq_dev_pct": 5.0 if corner == "tt" else 9.0}
        for index, label in enumerate(LABELS):
            base = (shift or {}).get((corner, index), -1.0)
            figures[corner][f"sine_dev_pct{label}"] = base
            figures[corner][f"tri_dev_pct{label}"] = base + 0.1
            figures[corner][f"i2_zero_pct{label}"] = (zero or {}).get((corner, index), 0.01)
            figures[corner][f"i4_zero_pct{label}"] = -0.02
    return {"name": "case", "figures": figures}


@pytest.mark.parametrize("low, high", [(("tt", 0), ("ff", 2)), (("ff", 2), ("tt", 0))])
def test_summary_takes_the_extremes_in_either_order(low, high):
    found = study.summary(result(shift={low: -6.0, high: 1.0}, zero={high: -0.4, low: 0.3}))
    assert found["least"] == -6.0
    assert found["greatest"] == pytest.approx(1.1)
    assert found["spread"] == pytest.approx(7.1)
    assert found["zero"] == -0.4
    assert found["zero4"] == -0.02
    assert found["agreement"] == 5.0


def test_summary_refuses_a_missing_loop_current():
    broken = result()
    del broken["figures"]["ss"]["tri_dev_pct_ib35"]
    with pytest.raises(ValueError, match="17 mean deviations"):
        study.summary(broken)


def test_level_shifted_variant_adds_the_follower_and_its_sink():
    sizing, node, edits = study.level_shifted("sky130", case("sky130"))
    cell = sizing["cells"]["tl_loop"]
    assert node == "D1"
    assert cell["devices"]["M1C"]["d"] == "D1"
    assert {key: cell["devices"]["MF"][key] for key in "dgsb"} == {"d": "VDD", "g": "D1", "s": "A", "b": "VSS"}
    assert {key: cell["devices"]["MB"][key] for key in "dgsb"} == {"d": "A", "g": "NB", "s": "VSS", "b": "VSS"}
    assert cell["ports"] == ["D1", "X", "D2", "D3", "D4", "VDD", "NB", "VSS"]
    assert case("sky130")["cells"]["tl_loop"]["devices"]["M1C"]["d"] == "A"
    text = study.deck(specs.read(ROOT / "specs" / "sky130.toml"), sizing, "ss", edits, node)
    assert "Xdut D1 X D2 D3 D4 vdd NB 0 tl_loop" in text and "Ib vdd D1" in text
    assert "let source0 = v(vdd) - v(D1)" in text


def test_deck_sets_the_corner_and_refuses_an_edit_it_cannot_make():
    spec = specs.read(ROOT / "specs" / "sg13g2.toml")
    text = study.deck(spec, case("sg13g2"), "ss")
    assert ".temp 0" in text and f".param vdd={spec.supply_low_v}" in text and "mos_ss" in text
    assert text.index(".subckt tl_loop") < text.index("Xdut A X D2 D3 D4 0 tl_loop")
    with pytest.raises(ValueError, match="no line"):
        study.deck(spec, case("sg13g2"), "tt", {"Ib vdd Q": "Ib vdd D1"})


def test_capacitance_probe_reads_a_known_capacitor(monkeypatch):
    # M2 becomes 1 pF and M4 a 1 MOhm resistor from X to ground: the probe must read 1 pF and ignore the
    # conductance, which catches a lost 2 pi, a swapped sign or the real part taken for the imaginary one.
    stand_ins = {"M2": "C{name} x 0 1p", "M4": "R{name} x 0 1meg"}
    monkeypatch.setattr(study.netlist, "device", lambda kit, name, nets, item: stand_ins[name].format(name=name))
    spec = specs.read(ROOT / "specs" / "sky130.toml")
    volts = {"a": 1.0, "mid2": 0.8, "s": 0.5, "x": 0.5}
    assert study.capacitance(spec, case("sky130"), volts) == pytest.approx(1e-12, rel=1e-3)

"""The headroom judgement of the loop sizing, and one headroom figure against a second simulation."""

import json
import os
import shutil
from pathlib import Path

import pytest

from parquad import kits, spice, spec as specs
from parquad.sizing import loop, report

COLD = 0.0
FLOOR = 4 * loop.thermal_voltage(COLD) + 0.05


def judged(least):
    rows = report.Report()
    loop.judge_headroom(least, COLD, 0.05, {}, rows)
    return {row["name"]: row["passed"] for row in rows.rows}


def test_floor_is_144_mv_at_0_c():
    # 4 x 23.54 mV + 50 mV
    assert FLOOR == pytest.approx(0.1442, abs=2e-4)


def test_just_past_the_floor_is_a_miss():
    verdict = judged({"M3": FLOOR - 1e-4, "M4": FLOOR + 1e-4, "M1": 0.07, "M2": 0.07})
    assert verdict["Vds M3"] is False
    assert verdict["Vds M4"] is True


def test_lower_devices_apart_by_more_than_vt_miss_in_both_orders():
    thermal = loop.thermal_voltage(COLD)
    for first, second in ((0.07, 0.07 + thermal * 1.01), (0.07 + thermal * 1.01, 0.07)):
        verdict = judged({"M1": first, "M2": second})
        assert verdict["Vds M1"] is False and verdict["Vds M2"] is False
    verdict = judged({"M1": 0.07, "M2": 0.07 + thermal * 0.99})
    assert verdict["Vds M1"] is True and verdict["Vds M2"] is True


def test_lower_devices_are_reported_in_thermal_voltages():
    thermal = loop.thermal_voltage(COLD)
    rows = report.Report()
    loop.judge_headroom({"M1": 5 * thermal, "M2": 4 * thermal}, COLD, 0.05, {}, rows)
    found = {row["name"]: row for row in rows.rows}
    assert found["Vds M1 in V_T"]["result"] == pytest.approx(5.0)
    assert found["Vds M2 in V_T"]["result"] == pytest.approx(4.0)
    assert found["Vds M1 in V_T"]["passed"] is None and found["Vds M1 in V_T"]["limit"] is None


def test_missing_lower_device_fails():
    with pytest.raises(ValueError, match="M2"):
        judged({"M1": 0.07, "M3": 0.5})


def test_m3_headroom_against_a_lone_diode():
    # M3 is a diode carrying IB, so its least V_SD must equal the source-gate voltage of one pfet diode
    # at IB at the same corner, simulated on its own and written here finger by finger. This catches a wrong
    # node or a swapped sign.
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        raise AssertionError("ngspice and PDK_ROOT are needed for this comparison")
    spec = specs.read("specs/sky130.toml")
    sizing, _ = loop.size(spec)
    device = sizing["cells"]["tl_loop"]["devices"]["M3"]
    # the headroom run takes the loop's greatest IB, m I_rms,max
    bias = sizing["loop"]["ib_max_a"]
    deck = "\n".join(["* lone pfet diode at IB", *kits.model_lines("sky130", "ss"), f".temp {spec.temp_range_c[0]}",
                      ".option gmin=1e-15", f"Ib 0 s {bias}",
                      *[f"X1_{k} 0 0 s s {device['model']} w={device['w'] / device['fingers']} l={device['l']}"
                        for k in range(device["fingers"])],
                      ".control", "op", "print v(s)", ".endc", ".end", ""])
    lone = spice.last(spice.run("sky130", deck), "v(s)")
    assert sizing["headroom_v"]["M3"] == pytest.approx(lone, abs=0.002)


def span_row(monkeypatch, span):
    monkeypatch.setitem(loop.MEASURED_SPAN, 0.5, span)
    spec = specs.read("specs/sky130.toml")
    _, rows = loop.size(spec, {**loop.DESIGN["sky130"], "m": 0.5})
    return next(row for row in rows.rows if row["name"] == "input span")


def test_input_span_just_inside_and_just_past(monkeypatch):
    # 100 nA peak at IB = 0.5 x 100 nA / sqrt 2 is 2.828 IB
    edge = 100e-9 / (0.5 * 100e-9 / 2**0.5)
    assert span_row(monkeypatch, edge * 1.001)["passed"] is True
    assert span_row(monkeypatch, edge * 0.999)["passed"] is False


def test_a_ratio_without_a_measured_loop_is_refused():
    spec = specs.read("specs/sky130.toml")
    with pytest.raises(ValueError, match="no measured loop deviation at m = 0.75"):
        loop.size(spec, {**loop.DESIGN["sky130"], "m": 0.75})

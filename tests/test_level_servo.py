"""The SG13G2 converter's operating point with the level servo and the wide-swing cascode bias."""

import json
from pathlib import Path

import pytest

from parquad import kits, spice
from parquad.sizing import circuit
from parquad.sizing.loop import thermal_voltage

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sg13g2"
CONDITIONS = {"ss": (0, 1.14), "ff": (85, 1.26)}
INPUTS = (-20e-9, 20e-9)


def operating_points(corner):
    """G, x and the lower drain voltages of the bottom mirror's diode and its copy into x at each input."""
    sizing = json.loads((BUILD / "sizing.json").read_text())
    celsius, supply = CONDITIONS[corner]
    lines = ["* level servo operating point", *kits.model_lines("sg13g2", corner), f".temp {celsius}"]
    lines += [f".include {BUILD / 'spice' / cell}.spice" for cell in ("tl_loop", *circuit.CELLS)]
    lines += [f"Vdd vdd 0 {supply}", f"Ibias ib 0 {sizing['converter']['iq_a']:.6e}", f"Vload out 0 {supply / 2}",
              "Iin 0 pin 0", "Xdut pin out ib vref vdd 0 rms_converter", ".option gmin=1e-15", ".control"]
    for index, current in enumerate(INPUTS):
        lines += [f"alter iin = {current:.6e}", "op", f"let g{index} = v(xdut.xsquarer.g)",
                  f"let x{index} = v(xdut.xi)", f"let diode{index} = v(xdut.xinput.nbp_m)", f"let copy{index} = v(xdut.xinput.nxp_m)",
                  f"print g{index} x{index} diode{index} copy{index}"]
    lines += [".endc", ".end", ""]
    found = spice.run("sg13g2", "\n".join(lines))
    return [{name: spice.last(found, f"{name}{index}") for name in ("g", "x", "diode", "copy")}
            for index in range(len(INPUTS))]


@pytest.fixture(scope="module")
def points():
    return {corner: operating_points(corner) for corner in CONDITIONS}


def test_the_servo_rests_on_vss_at_ss(points):
    assert all(point["g"] < 5e-3 for point in points["ss"])


def test_the_servo_lifts_the_gates_and_x_at_ff(points):
    thermal = thermal_voltage(85)
    for point in points["ff"]:
        assert point["g"] > 50e-3
        assert point["x"] >= 4 * thermal


def test_the_wide_swing_bias_keeps_the_lower_devices_near_5_vt(points):
    for corner, (celsius, _) in CONDITIONS.items():
        thermal = thermal_voltage(celsius)
        for point in points[corner]:
            assert 4 * thermal <= point["diode"] <= 8 * thermal, corner

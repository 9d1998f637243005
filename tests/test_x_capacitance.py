"""The capacitance at the loop's node x, read a second time from the current of a slow voltage ramp."""

from dataclasses import replace
from pathlib import Path

import pytest

from parquad import kits, netlist, spec as specs, spice
from parquad.sizing import converter, loop

ROOT = Path(__file__).resolve().parent.parent
IB = 4.87e-9
STEP_V = 0.01
PERIOD_S = 2e-6


def ramp_deck(spec, devices, corner, celsius, supply, x):
    """M2 and M4 with x on a triangle of STEP_V peak to peak around V_x, every other terminal held."""
    half = STEP_V / 2
    m2 = converter.pick(devices["M2"])
    m4 = converter.pick(devices["M4"])
    lines = ["* charge probe at x", *kits.model_lines(spec.kit, corner), f".temp {celsius}",
             f"Vn node 0 pwl(0 {x} {PERIOD_S / 2} {x + half} {3 * PERIOD_S / 2} {x - half} {2 * PERIOD_S} {x})",
             f"Vd2 d2 0 {x + 0.1}", "Vga ga 0 0", f"Vs s 0 {x + 0.03}",
             netlist.device(spec.kit, "M2", "d2 ga node 0", m2),
             netlist.device(spec.kit, "M4", "0 0 node s", m4)]

    # The follower's gate is found at a 0.1 V drain, as the sizing finds it, and the drain is then raised to
    # V_x + 0.3 V for the ramp, as the AC probe holds it.
    lines += [".control", f"dc vga 0 {supply} 1m", f"meas dc gate when i(vd2)={-IB}",
              "alter vga dc = gate", f"alter vd2 dc = {x + 0.3}",
              f"tran {PERIOD_S / 1000} {2 * PERIOD_S} 0 {PERIOD_S / 400}"]

    # At V_x + STEP_V / 4 the ramp passes up at PERIOD_S / 4 and down at 3 PERIOD_S / 4, and at
    # V_x - STEP_V / 4 down at 5 PERIOD_S / 4 and up at 7 PERIOD_S / 4. The DC current is the same both
    # ways and cancels, and the charging current changes sign.
    lines += [f"meas tran i{k} find i(vn) at={k * PERIOD_S / 4}" for k in (1, 3, 5, 7)]
    lines += [f"let rate = {STEP_V / PERIOD_S}", "let cramp = ((i3 - i1) + (i5 - i7)) / (4 * rate)",
              "print cramp", ".endc", ".end", ""]
    return "\n".join(lines)


def ramp_capacitance(spec, devices, corner, celsius, supply, x):
    found = spice.run(spec.kit, ramp_deck(spec, devices, corner, celsius, supply, x))
    return spice.last(found, "cramp")


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def sized(request):
    spec = specs.read(ROOT / "specs" / f"{request.param}.toml")
    sizing, _ = loop.size(spec)
    return spec, sizing


@pytest.fixture(scope="module")
def sg13g2():
    spec = specs.read(ROOT / "specs" / "sg13g2.toml")
    sizing, _ = loop.size(spec)
    return spec, sizing


def test_ramp_agrees_with_ac_probe(sized):
    spec, sizing = sized
    celsius, supply = converter.corners(spec)["ff"]
    probed, x = converter.x_capacitance(spec, sizing, "ff", celsius, supply, IB)
    devices = sizing["cells"]["tl_loop"]["devices"]
    ramped = ramp_capacitance(spec, devices, "ff", celsius, supply, x)
    print(f"{spec.kit}: V_x = {x:.4f} V, AC probe {probed * 1e15:.2f} fF, ramp {ramped * 1e15:.2f} fF")

    # Both read the same quasi-static charge. They part by the ramp's average over 10 mV, the follower's gate
    # found by another reading and the time step, under 0.1 % on both kits, and 2 % still fails a factor of 2
    # or a swapped sign.
    assert 0 < x < supply
    assert ramped == pytest.approx(probed, rel=0.02)


# refused inputs

def test_unknown_corner_is_refused(sg13g2):
    spec, sizing = sg13g2
    with pytest.raises(kits.KitError, match="unknown corner 'typical'"):
        converter.x_capacitance(spec, sizing, "typical", 85.0, spec.supply_high_v, IB)


def test_unknown_kit_is_refused(sg13g2):
    spec, sizing = sg13g2
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        converter.x_capacitance(replace(spec, kit="nokit"), sizing, "ff", 85.0, spec.supply_high_v, IB)


def test_sizing_without_m4_is_refused(sg13g2):
    spec, sizing = sg13g2
    devices = {name: item for name, item in sizing["cells"]["tl_loop"]["devices"].items() if name != "M4"}
    missing = {"cells": {"tl_loop": {"devices": devices}}}
    with pytest.raises(KeyError, match="M4"):
        converter.x_capacitance(spec, missing, "ff", 85.0, spec.supply_high_v, IB)


def test_probe_without_ngspice_fails(sg13g2, monkeypatch, tmp_path):
    spec, sizing = sg13g2
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        converter.x_capacitance(spec, sizing, "ff", 85.0, spec.supply_high_v, IB)
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        ramp_capacitance(spec, sizing["cells"]["tl_loop"]["devices"], "ff", 85.0, spec.supply_high_v, 0.045)


def test_garbled_model_name_fails_the_ramp(sg13g2):
    spec, sizing = sg13g2
    devices = dict(sizing["cells"]["tl_loop"]["devices"])
    devices["M4"] = dict(devices["M4"], model="sg13_lv_pmox")
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        ramp_capacitance(spec, devices, "ff", 85.0, spec.supply_high_v, 0.045)

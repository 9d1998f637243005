"""The conveyor study and the pole-loss defaults of the sizing steps, on stand-ins without ngspice."""

from types import SimpleNamespace

import pytest

from parquad.layout import units
from parquad.sizing import converter, report


PER_AREA = {"conveyor_top": 2e-15, "conveyor_flip_p": 2e-15, "conveyor_bottom": 4e-15, "conveyor_flip_n": 4e-15}
MODELS = {"conveyor_top": "p", "conveyor_flip_p": "p", "conveyor_bottom": "n", "conveyor_flip_n": "n"}


def stand_in(p_pass, supply=1e-6, pmos_gain=2.0, nmos_gain=1.0):
    # The pole loss falls with the bias and grows with the unit area, so the lowest bias misses the hold.
    def loss_at(iq, unit_area, input_farad=None):
        area = max(converter.conveyor_areas(unit_area).values())
        return 0.0125 * 20e-9 / iq + 1e-5 * area

    def point_at(iq, caps):
        gains = {name: (pmos_gain if role in converter.PMOS_GROUPS else nmos_gain)
                 for name, role, _, _ in devices if role in converter.CONVEYOR_GROUPS}
        return {"p_pass": p_pass.get(iq, 0.5), "sigma": 0.05, "p_run": 0.9, "per_device": gains, "supply_a": supply}

    devices = converter.device_list(20, {**converter.converter_units(1.0, 20, 10), "output": 210})

    return SimpleNamespace(design={"mux_farad": 1.5e-12}, rows=report.Report(), loss_at=loss_at, point_at=point_at,
                           spec=SimpleNamespace(supply_current_max_a=1.5e-6), per_area=PER_AREA,
                           figures={"p": (16.0,), "n": (8.0,)}, models=MODELS, devices=devices)


def test_conveyor_study_returns_entries_and_best():
    p_pass = {20e-9: 0.99, 30e-9: 0.2, 45e-9: 0.7, 60e-9: 0.5, 90e-9: 0.1}
    context = stand_in(p_pass)
    study, best = converter.conveyor_study(context)

    assert [entry["iq"] for entry in study] == list(converter.IQ_STUDY)
    assert study[0]["cap"] is None and "p_pass" not in study[0]
    assert best is study[2]
    assert [row["name"] for row in context.rows.rows] == ["Iq", "conveyor pmos : nmos unit area", "conveyor unit cap"]
    assert context.rows.rows[0]["result"] == 45e-9
    assert context.rows.rows[2]["result"] == best["cap"]


def test_conveyor_study_without_a_feasible_bias():
    context = stand_in({iq: 0.5 for iq in converter.IQ_STUDY})
    context.loss_at = lambda iq, unit_area, input_farad=None: 1.0
    with pytest.raises(ValueError, match="meets the pole hold"):
        converter.conveyor_study(context)


def test_conveyor_study_refuses_a_bias_over_the_supply_row():
    context = stand_in({iq: 0.5 for iq in converter.IQ_STUDY}, supply=1.51e-6)
    with pytest.raises(ValueError, match="supply-current row: the least draws 1.51 uA against 1.5 uA"):
        converter.conveyor_study(context)
    # just inside the row, the same bias is placed
    context = stand_in({iq: 0.5 for iq in converter.IQ_STUDY}, supply=1.5e-6)
    assert converter.conveyor_study(context)[1]["cap"] is not None


def test_split_ratio_by_hand():
    # pmos: K = 5 devices x (2 x 16)^2 = 5120 on C = 4e-15; nmos: K = 5 x (1 x 8)^2 = 320 on C = 8e-15
    context = stand_in({})
    point = context.point_at(45e-9, {})
    ratio = converter.split_ratio(point, PER_AREA, context.figures, MODELS, context.devices)
    assert ratio == pytest.approx(((5120 / 4e-15) / (320 / 8e-15)) ** 0.5)

    # the heavier side gets the larger units, in either order
    light = stand_in({}, pmos_gain=0.25, nmos_gain=1.0)
    point = light.point_at(45e-9, {})
    assert converter.split_ratio(point, PER_AREA, light.figures, MODELS, light.devices) < 1


def test_split_ratio_refuses_a_side_without_weight():
    context = stand_in({}, pmos_gain=0.0)
    point = context.point_at(45e-9, {})
    with pytest.raises(ValueError, match="positive gain"):
        converter.split_ratio(point, PER_AREA, context.figures, MODELS, context.devices)


def test_split_areas():
    areas = converter.split_areas(10.0, 2.0)
    assert areas == {"conveyor_top": 20.0, "conveyor_bottom": 10.0, "conveyor_flip_n": 10.0, "conveyor_flip_p": 20.0}


def test_loss_at_defaults(monkeypatch):
    seen = []
    monkeypatch.setattr(converter.poles, "output_loss", lambda *arguments: seen.append(arguments) or 0.0)
    context = converter.Context(
        spec=SimpleNamespace(f_min_hz=50.0), sizing={}, rows=None, design={"mux_farad": 1.5e-12}, table={},
        loop_design={}, n=20, m=1.0, k=0.2, conditions={}, amplitudes=[], low_peak=20e-9, high_peak=100e-9,
        largest_rms=70e-9, deviation={}, source="", devices_loop={}, ib_low=7e-9, xi_vt_ff=0.05, c_x=0.3e-12,
        per_area={group: 1e-15 for group in converter.CONVEYOR_GROUPS})
    areas = {group: 10.0 for group in converter.CONVEYOR_GROUPS}

    context.loss_at(45e-9, areas)
    context.loss_at(45e-9, areas, shape="sine", peak=100e-9, ib=30e-9, xi_vt=0.04, input_farad=0.0)

    assert seen[0][:6] == ("triangle", 20e-9, 50.0, 7e-9, 45e-9, 0.05)
    assert seen[1][:6] == ("sine", 100e-9, 50.0, 30e-9, 45e-9, 0.04)
    assert seen[0][6].x == 0.3e-12 and seen[0][6].top == 10.0 * 1e-15
    assert seen[0][6].conveyor_in == 1.5e-12 and seen[1][6].conveyor_in == 0.0


def test_a_finger_too_narrow_to_contact_is_drawn_wider():
    narrow = {"model": "sg13_lv_nmos", "w": 0.34, "l": 4.0, "fingers": 2}
    assert units.contacted("sg13g2", narrow)["w"] == pytest.approx(0.6)
    wide = dict(narrow, w=0.62)
    assert units.contacted("sg13g2", wide) is wide
    # SKY130 draws down to the kit's 0.42 um finger, just past which nothing changes
    sky = {"model": "nfet_01v8", "w": 0.84, "l": 1.0, "fingers": 2}
    assert units.contacted("sky130", sky) is sky
    assert units.contacted("sky130", dict(sky, w=0.8))["w"] == pytest.approx(0.84)
    with pytest.raises(units.SizingError, match="has no model"):
        units.contacted("sky130", narrow)

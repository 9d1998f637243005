"""The conveyor study and the pole-loss defaults of the sizing steps, on stand-ins without ngspice."""

from types import SimpleNamespace

import pytest

from parquad.sizing import converter, report


def stand_in(p_pass):
    # The pole loss falls with the bias and grows with the unit area, so the lowest bias misses the hold.
    def loss_at(iq, unit_area):
        area = max(unit_area.values())
        return 0.0125 * 20e-9 / iq + 1e-5 * area

    def point_at(iq, cap):
        return {"p_pass": p_pass[iq], "sigma": 0.05, "p_run": 0.9}

    return SimpleNamespace(design={"mux_farad": 1.5e-12}, rows=report.Report(), loss_at=loss_at, point_at=point_at)


def test_conveyor_study_returns_entries_and_best():
    p_pass = {20e-9: 0.99, 30e-9: 0.2, 45e-9: 0.7, 60e-9: 0.5, 90e-9: 0.1}
    context = stand_in(p_pass)
    study, best = converter.conveyor_study(context)

    assert [entry["iq"] for entry in study] == list(converter.IQ_STUDY)
    assert study[0]["cap"] is None and "p_pass" not in study[0]
    assert best is study[2]
    assert [row["name"] for row in context.rows.rows] == ["Iq", "conveyor unit cap"]
    assert context.rows.rows[0]["result"] == 45e-9
    assert context.rows.rows[1]["result"] == best["cap"]


def test_conveyor_study_without_a_feasible_bias():
    context = stand_in({iq: 0.5 for iq in converter.IQ_STUDY})
    context.loss_at = lambda iq, unit_area: 1.0
    with pytest.raises(ValueError, match="meets the pole hold"):
        converter.conveyor_study(context)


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
    context.loss_at(45e-9, areas, shape="sine", peak=100e-9, ib=30e-9, xi_vt=0.04)

    assert seen[0][:6] == ("triangle", 20e-9, 50.0, 7e-9, 45e-9, 0.05)
    assert seen[1][:6] == ("sine", 100e-9, 50.0, 30e-9, 45e-9, 0.04)
    assert seen[0][6].x == 0.3e-12 and seen[0][6].top == 10.0 * 1e-15

"""The sense-path study's sweep reader, picks and table row, with no simulation."""

import math
from pathlib import Path

import pytest

from parquad.sizing.loop import thermal_voltage
from parquad.study import sense as study

CASES = Path(__file__).resolve().parent / "cases"
CURRENTS = (14.142136e-9, 35.355339e-9, 70.710678e-9)
POINTS = 161


def sweep(ib):
    """A sweep of an ideal summed diode: the exact sum, a copy 0.2 % high and fixed voltages."""
    rows = []
    for index in range(POINTS):
        iin = -2 * ib + 4 * ib * index / (POINTS - 1)
        total = math.sqrt(iin**2 + 4 * ib**2)
        rows.append({"iin": iin, "ib": ib, "isum": total, "supply": 2.2 * total, "idiode_ps": total,
                     "icopy_ps": 1.002 * total, "vsg_ps": 0.15, "vds_ps": 0.15, "vds_pc": 0.3, "vds_m2c_in": 0.25})
    return {"ib": ib, "rows": rows}


def result():
    return {"name": "case", "kit": "sky130", "chosen": True, "sizes": "10/10", "labels": {"vds_ps": "PS", "vds_pc": "PC", "vds_m2c_in": "M2C in"},
            "peak": 100e-9, "supply_v": 1.71, "supply_predicted": 1e-6, "sigma": 0.05,
            "corners": {corner: [sweep(ib) for ib in CURRENTS] for corner in study.CORNERS}}


def test_an_ideal_path_gives_its_row():
    found = study.row(result(), chosen_own=0.5e-6)
    cells = [cell.strip() for cell in found.strip("|").split("|")]
    assert cells[3:] == ["150 mV (pass)", "150 mV (pass)", "1.002", "+6 mV (PS, Iin -99 nA)",
                         "0.00 % (+0.01 to +0.01 %)", "+0.00 %", "347.0 nA", "0.847 uA", "5.00 %"]


@pytest.mark.parametrize("corner", list(study.CORNERS))
def test_a_missing_corner_is_named(corner):
    broken = result()
    del broken["corners"][corner]
    with pytest.raises(ValueError, match=f"no {corner} corner"):
        study.row(broken)


def test_a_good_sweep_file_reads():
    rows = study.read_sweep(CASES / "t_sense_good.dat", ["ib", "isum", "vds_m2c_in"])
    assert len(rows) == 3 and rows[1]["iin"] == 0.0 and rows[2]["vds_m2c_in"] == 0.31


@pytest.mark.parametrize("name, message", [
    ("t_sense_text_number.dat", r"line 3, column vds_ps: 'nan-ish' is not a number"),
    ("t_sense_missing_column.dat", "no column vds_m2c_in"),
    ("t_sense_absent.dat", "no sweep data"),
])
def test_a_garbled_sweep_file_is_refused(name, message):
    with pytest.raises(ValueError, match=message):
        study.read_sweep(CASES / name, ["ib", "isum", "vds_m2c_in"])


@pytest.mark.parametrize("order", [1, -1])
def test_least_takes_the_lowest_value_in_either_order(order):
    rows = [{"vsg_p2": 0.20, "vsg_p5": 0.12}, {"vsg_p2": 0.09, "vsg_p5": 0.30}][::order]
    value, column, row = study.least(rows, ["vsg_p2", "vsg_p5"][::order], floor=0.01)
    assert value == pytest.approx(0.08) and column == "vsg_p2" and row["vsg_p5"] == 0.30


@pytest.mark.parametrize("step, word", [(1e-6, "pass"), (-1e-6, "miss")])
def test_the_4_vt_limit_is_judged_on_each_side(step, word):
    floor = study.DIODE_LEAST_VT * thermal_voltage(85)
    rows = [{"vsg_ps": floor + step}, {"vsg_ps": floor + 0.05}]
    value, _, _ = study.least(rows, ["vsg_ps"], floor)
    assert study.verdict(value) == word


def test_the_worst_margin_names_its_device():
    broken = result()
    broken["corners"]["ss"][-1]["rows"][80]["vds_pc"] = 0.1
    value, cell = study.margin(broken)
    assert value == pytest.approx(0.1 - 4 * thermal_voltage(0) - 0.05)
    assert cell == "-44 mV (PC, Iin +0 nA)"

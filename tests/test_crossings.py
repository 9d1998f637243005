"""The crossings study's decks, passive scan and table, with no simulation."""

import json
import math
import re
from pathlib import Path

import pytest

from parquad import spec as specs
from parquad.study import crossings

CASES = Path(__file__).resolve().parent / "cases"
SPEC = specs.Spec(path=Path("sky130.toml"), kit="sky130", supply_v=1.8, supply_tolerance=0.05, temp_range_c=(0, 85),
                  f_min_hz=20e3, input_peak_a=(20e-9, 100e-9), ripple_pp=0.01, error_max=0.05,
                  supply_current_max_a=1.5e-6, area_max_um2=80000, mismatch_peak_a=50e-9, mismatch_error=0.08,
                  mismatch_yield=0.9, mismatch_runs=40)
MODELS = [".lib models.lib ff"]


def sizing():
    return json.loads((CASES / "t_cross_sizing.json").read_text())


def hot_low(bench):
    return crossings.deck(sizing(), SPEC, bench, crossings.HOT_LOW, "* the cells", MODELS).splitlines()


def settings(lines, name):
    return [line.split("=")[1].strip() for line in lines if line.startswith(f"alterparam {name} =")]


# deck

def test_the_hot_low_deck_runs_ff_models_hot_at_the_low_supply():
    lines = hot_low("accuracy")
    assert lines[1:4] == [".lib models.lib ff", ".temp 85", ".param vdd=1.71"]
    assert "if supply > 1.7050" in lines and "if supply < 1.7150" in lines
    assert not any(line.startswith("else") for line in lines)


def test_the_hot_low_deck_holds_the_ff_cases_moved_to_the_low_supply():
    lines = hot_low("accuracy")
    starts = sizing()["benches"]["converter"]["ff"]
    wanted = [f"{item['ic_v'] - 0.18:.6f}" for shape in ("sine", "triangle") for item in starts
              if item["shape"] == shape]
    assert settings(lines, "icf") == wanted
    assert all(line.endswith("at ff hot low") for line in lines if re.match(r"\* (sine|triangle) ", line))


def test_the_hot_low_dynamics_deck_starts_up_from_the_low_supply():
    lines = hot_low("dynamics")
    assert settings(lines, "icf")[-1] == "1.7100"
    assert settings(lines, "icf")[-2] == f"{1.347975 - 0.18:.6f}"


@pytest.mark.parametrize("bench", crossings.BENCHES)
def test_every_test_of_the_control_block_is_closed(bench):
    lines = hot_low(bench)
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert sum(line.startswith("if ") for line in control) == sum(line == "end" for line in control) == 2


# passive scan

def test_a_mim_unit_is_found():
    assert crossings.scan([CASES / "t_cross_mim.spice"]) == {"mim": 1, "resistor": 0}


def test_a_netlist_without_passives_has_none():
    assert crossings.scan([CASES / "t_cross_plain.spice"]) == {"mim": 0, "resistor": 0}


def test_a_resistor_is_found():
    text = ".subckt bias A B\nXR1 A B sky130_fd_pr__res_xhigh_po_0p35 l=10\n.ends bias\n"
    assert len(crossings.passives(text)["resistor"]) == 1


@pytest.mark.parametrize("text, message", [
    ((CASES / "t_cross_garbled.spice").read_text(), "the subcircuit lp_filter has no .ends"),
    ("XC0 F VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n", "line 1 lies outside any subcircuit"),
    (".subckt f A\nX1 A\n.ends f\n", "line 2 is not an element"),
    (".ends f\n", "line 1 closes no subcircuit"),
    ("* only a comment\n", "no subcircuit"),
])
def test_a_garbled_netlist_is_refused(text, message):
    with pytest.raises(crossings.NetlistError, match=message):
        crossings.passives(text)


def test_a_garbled_file_fails_the_scan():
    with pytest.raises(crossings.NetlistError, match="t_cross_garbled.spice: the subcircuit lp_filter has no .ends"):
        crossings.scan([CASES / "t_cross_plain.spice", CASES / "t_cross_garbled.spice"])


def test_the_mim_area_is_scaled_and_nothing_else():
    text = (CASES / "t_cross_mim.spice").read_text()
    changed = crossings.scaled(text, 1.115).splitlines()
    mim = next(line for line in changed if "cap_mim" in line)
    width, length = (float(value) for value in re.findall(r"\b[wl]=(\S+)", mim))
    assert math.isclose(width * length, 400 * 1.115, rel_tol=1e-4)
    assert [line for line in changed if "cap_mim" not in line] == [line for line in text.splitlines()
                                                                  if "cap_mim" not in line]


# table

LIMITS = crossings.limits(SPEC)


def good_accuracy():
    figures = {name: 1.0 for name in crossings.expected("accuracy")}
    return {"figures": figures}


def results(outcome, bench="accuracy"):
    return crossings.rows("ff hot low", bench, outcome, LIMITS)


def test_figures_within_their_limits_pass():
    lines = results(good_accuracy())
    assert [line[2] for line in lines] == crossings.expected("accuracy")
    assert all(line[5] == "pass" and line[4] == "abs <= 5 %" for line in lines)


def test_a_failed_run_is_a_failed_row_with_its_message():
    message = "the post script failed: converter: dynamics_step.dat: not settled after t_up"
    assert results({"failure": message}, "dynamics") == [("ff hot low", "dynamics", "run", message, "", "fail")]


def test_a_missing_figure_fails():
    outcome = good_accuracy()
    del outcome["figures"]["err_sine_20_pct"]
    row = next(line for line in results(outcome) if line[2] == "err_sine_20_pct")
    assert row[3:] == ("missing", "abs <= 5 %", "fail")


def test_a_run_with_no_figures_fails_every_row():
    assert {line[5] for line in results({"figures": {}}, "dynamics")} == {"fail"}


def test_a_figure_beyond_its_limit_fails_and_one_without_a_limit_does_not_pass():
    figures = {name: 0.5 for name in crossings.expected("dynamics")} | {"idd_ua": 1.6}
    verdicts = {line[2]: line[5] for line in results({"figures": figures}, "dynamics")}
    assert verdicts["idd_ua"] == "fail" and verdicts["ripple_pct"] == "pass"
    assert verdicts["startup_ms"] == verdicts["cap_dev_pct"] == "no limit"


def test_the_document_shows_a_failed_run_as_failed():
    run = (crossings.HOT_LOW, "dynamics", Path("build/crossings/ff_hot_low/dynamics"))
    lines = results({"failure": "ngspice failed (exit 1): error: no such vector"}, "dynamics")
    text = crossings.document(SPEC, [run], lines, {"mim": 0, "resistor": 0}, 5, 1.0, 3)
    assert text.startswith("<!-- generated by python -m parquad.study.crossings")
    row = next(line for line in text.splitlines() if "no such vector" in line)
    assert row.endswith("| fail |") and "pass" not in row
    assert "hold 0 MIM capacitors" in text

"""Sizing report and command line. Only test_size_end_to_end runs ngspice (a few seconds a kit)."""

import json
import math
from pathlib import Path

import pytest

from parquad import cli
from parquad.sizing import converter, equations, loop, report

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

from conftest import BAD_SPECS

# 4 V_T at 0 C plus 50 mV, the headroom floor of the sizing
FLOOR_V = 4 * 8.617333e-5 * 273.15 + 0.05


# report rows against their limits

def test_at_least_row_just_short_is_a_miss():
    rows = report.Report()
    value = FLOOR_V - 0.0005
    rows.add("Vds M2C", "least |V_DS| >= 4 V_T + 50 mV", {}, value, "V", limit=(">=", FLOOR_V),
             passed=value >= FLOOR_V)
    line = list(rows.lines())[2]
    assert rows.margin(rows.rows[0]) == "-0.5 mV"
    assert line.endswith("| -0.5 mV | MISS |")
    assert rows.misses == rows.rows


def test_at_least_row_just_over_is_met():
    rows = report.Report()
    value = FLOOR_V + 0.0005
    rows.add("Vds M2C", "least |V_DS| >= 4 V_T + 50 mV", {}, value, "V", limit=(">=", FLOOR_V),
             passed=value >= FLOOR_V)
    line = list(rows.lines())[2]
    assert rows.margin(rows.rows[0]) == "0.5 mV"
    assert line.endswith("| 0.5 mV | met |")
    assert rows.misses == []


@pytest.mark.parametrize("ratio, margin, verdict", [(2.0001, "-0.007071 nA", "MISS"), (1.9999, "0.007071 nA", "met")])
def test_at_most_row_at_input_limit(ratio, margin, verdict):
    # IB = 70.71 nA, so 0.0001 IB either side of 2 IB is a margin of 0.007071 nA
    bias = 100e-9 / math.sqrt(2)
    peak = ratio * bias
    rows = report.Report()
    rows.add("input limit", "-2 I_B <= I_in <= 2 I_B", {"I_B": (bias, "A")}, peak, "A", limit=("<=", 2 * bias),
             passed=equations.within_input_limit(peak, bias))
    line = list(rows.lines())[2]
    assert rows.margin(rows.rows[0]) == margin
    assert line.endswith(f"| {margin} | {verdict} |")
    assert len(rows.misses) == (verdict == "MISS")


def test_misses_lists_the_missed_rows():
    rows = report.Report()
    rows.add("IB", "I_pk / sqrt(2)", {}, 70.71e-9, "A")
    rows.add("Vds M1C", "floor", {}, 0.30, "V", limit=(">=", FLOOR_V), passed=True)
    rows.add("Vds M2C", "floor", {}, 0.10, "V", limit=(">=", FLOOR_V), passed=False)
    rows.add("input limit", "2 I_B", {}, 150e-9, "A", limit=("<=", 141.4e-9), passed=False)
    rows.add("Vds M1", "partner", {}, 0.0715, "V", limit=("~", 0.0674), passed=True)
    assert [row["name"] for row in rows.misses] == ["Vds M2C", "input limit"]


# bad specs through the command line

@pytest.mark.parametrize("name, phrase", BAD_SPECS)
def test_size_refuses_bad_spec(name, phrase, tmp_path, capsys):
    out = tmp_path / "out"
    code = cli.main(["size", str(CASES / name), "--out", str(out)])
    printed = capsys.readouterr()
    assert code != 0
    assert printed.err.startswith("parquad: ")
    assert phrase in printed.err
    assert "Traceback" not in printed.err
    assert not out.exists() or list(out.iterdir()) == []


# a missed row through the command line, with a stand-in for the sizing

def test_size_returns_one_on_a_miss(tmp_path, capsys, monkeypatch):
    def stand_in(spec):
        rows = report.Report()
        rows.add("Vds M2C", "floor", {}, 0.10, "V", limit=(">=", FLOOR_V), passed=False)
        rows.add("Vds M1C", "floor", {}, 0.30, "V", limit=(">=", FLOOR_V), passed=True)
        return {"kit": spec.kit, "report": rows.as_list()}, rows

    monkeypatch.setattr(loop, "size", stand_in)
    monkeypatch.setattr(converter, "size", lambda spec, sizing, rows: sizing)
    code = cli.main(["size", str(ROOT / "specs" / "sky130.toml"), "--out", str(tmp_path)])
    printed = capsys.readouterr()
    assert code == 1
    misses = [line for line in printed.out.splitlines() if line.startswith("MISS ")]
    assert len(misses) == 1
    assert misses[0].startswith("MISS Vds M2C: 0.1 against >= ")
    assert (tmp_path / "sky130" / "sizing.json").is_file()


# whole sizing run with ngspice

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_size_end_to_end(kit, tmp_path, capsys):
    code = cli.main(["size", str(ROOT / "specs" / f"{kit}.toml"), "--out", str(tmp_path),
                     "--pending", str(ROOT / "signoff" / "pending")])
    printed = capsys.readouterr()
    assert code == 0, printed.err
    misses = [line for line in printed.out.splitlines() if line.startswith("MISS ")]
    assert all(f", listed as parquad:sizing:{kit}:" in line for line in misses), misses

    folder = tmp_path / kit
    sizing = json.loads((folder / "sizing.json").read_text())
    assert sizing["kit"] == kit
    # the loop currents are the rms of 20, 50 and 100 nA peak sines
    assert sizing["benches"]["squarer"]["ib_a"] == pytest.approx([14.1421e-9, 35.3553e-9, 70.7107e-9], rel=1e-5)
    devices = sizing["cells"]["tl_loop"]["devices"]
    assert set(devices) == {"M1", "M1C", "M2", "M2C", "M3", "M4"}
    for first, second in (("M1", "M2"), ("M1C", "M2C"), ("M3", "M4")):
        for key in ("model", "w", "l", "fingers"):
            assert devices[first][key] == devices[second][key], (first, key)
    assert len([row for row in sizing["report"] if row["passed"] is False]) == len(misses)
    assert (folder / "sizing.md").read_text().startswith(f"# Sizing of {kit}")

    # converter: sizes, predictions at every corner and the benches' start points
    design = sizing["converter"]
    assert design["units"]["output"] / (design["n"] * design["units"]["mf1"]) == pytest.approx(design["gain"])
    assert set(design["predictions"]["supply_current_a"]) == {"tt", "ss", "ff"}
    assert len(design["predictions"]["relative_error"]) == 3 * 2 * 3
    starts = sizing["benches"]["converter"]
    assert set(starts) == {"tt", "ss", "ff"}
    supplies = {"sky130": (1.71, 1.89), "sg13g2": (1.14, 1.26)}[kit]
    for corner, points in starts.items():
        assert len(points) == 6
        for point in points:
            assert 0 < point["ic_v"] < supplies[1]
            assert point["run_s"] >= 2 * point["window_s"] > 0


# sized devices against the kits' model ranges

@pytest.mark.parametrize("length, finger, refusal", [
    (10.0, 10.0, None), (10.01, 5.0, "L = 10.01"), (5.0, 10.01, "finger of 10.01"),
    (0.45, 0.3, None), (0.44, 1.0, "L = 0.44"), (1.0, 0.29, "finger of 0.29"),
])
def test_sg13g2_devices_outside_the_model_range_are_refused(length, finger, refusal):
    from parquad import kits
    item = {"model": "sg13_hv_nmos", "l": length, "w": 2 * finger, "fingers": 2}
    if refusal is None:
        loop.refuse_outside_models(kits.kit("sg13g2"), "M1", item)
    else:
        with pytest.raises(ValueError, match=refusal):
            loop.refuse_outside_models(kits.kit("sg13g2"), "M1", item)


def test_sky130_lengths_end_at_the_longest_model_bin():
    # The combined library bins lengths up to 20.2 um; a finger has no upper bound in the kit table.
    from parquad import kits
    loop.refuse_outside_models(kits.kit("sky130"), "M3", {"model": "sky130_fd_pr__pfet_01v8", "l": 20.0,
                                                          "w": 200.0, "fingers": 1})
    with pytest.raises(ValueError, match="outside the range"):
        loop.refuse_outside_models(kits.kit("sky130"), "M3", {"model": "sky130_fd_pr__pfet_01v8", "l": 20.01,
                                                              "w": 200.0, "fingers": 1})

"""The ratio study's figures and the sizing's reading of its table."""

import csv
from pathlib import Path

import pytest

from parquad.post import squarer as post
from parquad.sizing import converter
from parquad.study import ratio

CASES = Path(__file__).parent / "cases"


def exact_rows(bias, points=321, span=ratio.SPAN):
    """A sweep of a loop that follows eq. 8 exactly, as (iin, ib, i2, i4)."""
    rows = []
    for index in range(points):
        current = -span * bias + 2 * span * bias * index / (points - 1)
        i2 = post.eq8(current, bias)
        rows.append((current, bias, i2, current + i2))
    return rows


@pytest.mark.parametrize("m", [0.5, 1.0])
def test_exact_loop_has_no_deviation(m):
    # linear interpolation between 321 points leaves under 0.01 % of mean Isq
    found = ratio.figures(exact_rows(10e-9), m)
    assert found["sine"] == pytest.approx(0.0, abs=0.02)
    assert found["triangle"] == pytest.approx(0.0, abs=0.02)
    assert found["zero"] == pytest.approx(0.0, abs=1e-9)


def test_scaled_sum_reads_its_scale():
    # I2 + I5 - 2 IB one percent high everywhere reads +1 % over either waveform
    bias = 10e-9
    rows = [(current, bias, i2 + 0.005 * post.exact_square(current, bias), i4)
            for current, _, i2, i4 in exact_rows(bias)]
    found = ratio.figures(rows, 0.5)
    assert found["sine"] == pytest.approx(1.0, abs=0.02)
    assert found["triangle"] == pytest.approx(1.0, abs=0.02)


def test_a_crest_past_the_sweep_is_refused():
    # a triangle of rms IB / 0.4 peaks at 4.33 IB, past the sweep's 4 IB
    with pytest.raises(ValueError, match="passes the sweep"):
        ratio.figures(exact_rows(10e-9), 0.4)


def test_sizing_reads_the_ratio_table_by_m():
    table, chosen = converter.loop_deviation("sg13g2", CASES / "t_ratiodev_good.csv", m=0.5)
    assert chosen == "schematic"
    assert [ib for ib, _ in table["ff"]["sine"]] == pytest.approx([7.07e-9, 17.68e-9, 35.36e-9])
    assert table["tt"]["zero"][0][1] == pytest.approx(0.01)


@pytest.mark.parametrize("name, m, message", [
    ("t_ratiodev_no_m.csv", 0.5, "the header is not"),
    ("t_ratiodev_text_m.csv", 0.5, "an m of sg13g2 is not a number"),
    ("t_ratiodev_good.csv", 0.75, "needs three loop currents at tt for m = 0.75"),
])
def test_sizing_refuses_a_bad_ratio_table(name, m, message):
    with pytest.raises(ValueError, match=message):
        converter.loop_deviation("sg13g2", CASES / name, m=m)


def read_table(name):
    lines = [line for line in (converter.kits.data_file(name)).read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def test_study_deck_agrees_with_the_squarer_bench_at_m_1():
    # Two simulations of one loop: the study's deck at m = 1 against the schematic squarer bench that
    # signoff ran for the loop-accuracy table.
    bench = {(row["kit"], row["corner"], round(float(row["ib_na"]))): row for row in read_table("loop_deviation.csv")
             if row["netlist"] == "schematic"}
    study = [row for row in read_table("ratio_deviation.csv") if float(row["m"]) == 1.0]
    assert len(study) == 18
    for row in study:
        other = bench[(row["kit"], row["corner"], round(float(row["ib_na"])))]
        for column in ("sine_dev_pct", "tri_dev_pct"):
            assert float(row[column]) == pytest.approx(float(other[column]), abs=0.05), (row, column)
        for column in ("i2_zero_pct", "i4_zero_pct"):
            assert float(row[column]) == pytest.approx(float(other[column]), abs=0.01), (row, column)

"""Helpers of the converter sizing and the Monte Carlo statistics, against hand values and direct counts."""

import math
from pathlib import Path

import numpy as np
import pytest

from parquad import kits
from parquad.sizing import converter, statistics

CASES = Path(__file__).parent / "cases"


# yield against a direct count

DRAWS = 2000


# A count over DRAWS samples scatters by sqrt(p (1 - p) / DRAWS) about the true p. Four times that is
# exceeded by a correct formula with probability 6e-5.
def four_sigma(probability, count=DRAWS):
    return 4 * math.sqrt(probability * (1 - probability) / count)


@pytest.mark.parametrize("limit, mean, sigma", [(0.08, 0.0, 0.0376), (0.08, 0.01, 0.0376), (0.05, -0.02, 0.04)])
def test_within_matches_count(limit, mean, sigma):
    rng = np.random.default_rng(7)
    errors = rng.normal(mean, sigma, DRAWS)
    counted = np.mean(np.abs(errors) <= limit)
    predicted = statistics.within(limit, mean, sigma)
    assert abs(counted - predicted) <= four_sigma(predicted)


@pytest.mark.parametrize("probability", [0.925, 0.95])
def test_36_of_40_matches_count(probability):
    # 2,000 batches of 40 runs, each batch passing with at least 36 passed runs
    rng = np.random.default_rng(11)
    passed = (rng.random((DRAWS, 40)) < probability).sum(axis=1)
    counted = np.mean(passed >= 36)
    predicted = statistics.binomial_tail(probability, 40, 36)
    assert abs(counted - predicted) <= four_sigma(predicted)


# least-area allocation

# group: (K, M), K in variance times um2 of unit area and M in units
GROUPS = {"sense": (4e-2, 4), "delivery": (1e-2, 7), "filter": (2.5e-3, 300)}
BUDGET = 1e-3


def variance(groups, areas):
    return sum(groups[group][0] / areas[group] for group in groups)


def total_area(groups, areas):
    return sum(groups[group][1] * areas[group] for group in groups)


def test_allocate_meets_budget():
    areas = converter.allocate(GROUPS, BUDGET)
    assert set(areas) == set(GROUPS)
    assert variance(GROUPS, areas) == pytest.approx(BUDGET, rel=1e-12)


@pytest.mark.parametrize("moved, balancing", [("sense", "delivery"), ("delivery", "filter"), ("filter", "sense")])
@pytest.mark.parametrize("factor", [0.8, 0.95, 1.05, 1.25])
def test_allocate_is_least_area(moved, balancing, factor):
    best = converter.allocate(GROUPS, BUDGET)

    # scale one group and give the balancing group what keeps the budget
    other = dict(best, **{moved: best[moved] * factor})
    rest = BUDGET - sum(GROUPS[group][0] / other[group] for group in GROUPS if group != balancing)
    other[balancing] = GROUPS[balancing][0] / rest

    assert variance(GROUPS, other) == pytest.approx(BUDGET, rel=1e-12)
    assert total_area(GROUPS, best) <= total_area(GROUPS, other)


def test_allocate_holds_capped_group():
    free = converter.allocate(GROUPS, BUDGET)
    cap = 0.8 * free["filter"]
    capped = converter.allocate(GROUPS, BUDGET, caps={"filter": cap})

    assert capped["filter"] == cap
    assert variance(GROUPS, capped) == pytest.approx(BUDGET, rel=1e-12)
    assert capped["sense"] > free["sense"] and capped["delivery"] > free["delivery"]

    # the other groups share what the capped one leaves as if alone
    others = {group: GROUPS[group] for group in ("sense", "delivery")}
    rest = converter.allocate(others, BUDGET - GROUPS["filter"][0] / cap)
    assert {group: capped[group] for group in others} == pytest.approx(rest, rel=1e-12)


def test_allocate_leaves_uncapped_group_alone():
    free = converter.allocate(GROUPS, BUDGET)
    assert converter.allocate(GROUPS, BUDGET, caps={"filter": 2 * free["filter"]}) == pytest.approx(free, rel=1e-12)


@pytest.mark.parametrize("budget", [0.0, -1e-4])
def test_allocate_refuses_no_budget(budget):
    with pytest.raises(ValueError, match="no variance is left"):
        converter.allocate(GROUPS, budget)


def test_allocate_refuses_cap_that_takes_budget():
    # at this cap the filter group alone carries 2.5e-3 / 1 = 2.5 times the budget
    with pytest.raises(ValueError, match="no variance is left"):
        converter.allocate(GROUPS, BUDGET, caps={"filter": 1.0})


# output sigma

def test_sigma_output_sums_every_device():
    # (gain x A / 100 / sqrt(W L))^2: (1 x 0.1 / 10)^2, (2 x 0.1 / 20)^2 and (4 x 0.2 / 5)^2
    devices = [("M1_in", "loop", 1, {"loop_in": 1}), ("P2", "sense", 1, {"sense_in": -1}),
               ("Msub", "filter", 4, {"subtraction": 1})]
    gains = {"M1_in": 1.0, "P2": -2.0, "Msub": 4.0}
    areas = {"M1_in": 100.0, "P2": 400.0, "Msub": 25.0}
    figures = {"M1_in": 10.0, "P2": 10.0, "Msub": 20.0}
    sigma, terms = converter.sigma_output(devices, gains, areas, figures)

    assert terms == pytest.approx({"M1_in": 1e-4, "P2": 1e-4, "Msub": 0.0256}, rel=1e-12)
    assert sigma == pytest.approx(math.sqrt(0.0258), rel=1e-12)


# trim centre

def test_centre_gain_ignores_order():
    assert converter.centre_gain([0.043, 0.012]) == converter.centre_gain([0.012, 0.043])


@pytest.mark.parametrize("errors", [[0.043, 0.050, 0.030], [0.050, -0.010, 0.021, 0.043]])
def test_centre_gain_centres_extremes(errors):
    # each error after the trim: (Irms - g Iout) / Irms = 1 - g (1 - err)
    gain = converter.centre_gain(errors)
    trimmed = [1 - gain * (1 - error) for error in errors]
    assert min(trimmed) == pytest.approx(-max(trimmed), abs=1e-15)
    assert max(trimmed) > 0


# loop deviation against IB

POINTS = [(14e-9, -0.033), (35e-9, -0.048), (71e-9, -0.058)]


def check_interpolation(points):
    # a quarter of the way in ln IB is a quarter of the way between the figures
    quarter = 14e-9 * (35 / 14) ** 0.25
    assert converter.interpolate(points, quarter) == pytest.approx(-0.033 - 0.25 * 0.015, rel=1e-12)
    assert converter.interpolate(points, math.sqrt(35e-9 * 71e-9)) == pytest.approx(-0.053, rel=1e-12)
    assert converter.interpolate(points, 35e-9) == pytest.approx(-0.048, rel=1e-12)

    # held flat outside the measured currents
    assert converter.interpolate(points, 1e-9) == -0.033
    assert converter.interpolate(points, 1e-6) == -0.058


def test_interpolate_ascending():
    check_interpolation(POINTS)


def test_interpolate_descending():
    check_interpolation(POINTS[::-1])


# delivery units

@pytest.mark.parametrize("k, expected", [(4 / 20, (1, 5)), (4 / 30, (2, 15))])
def test_delivery_units(k, expected):
    assert converter.delivery_units(k) == expected


@pytest.mark.parametrize("k", [math.sqrt(2) / 10, 1 / 31, 4 / 37])
def test_delivery_units_refuses_odd_ratio(k):
    with pytest.raises(ValueError, match="no ratio of small unit counts"):
        converter.delivery_units(k)


# loop deviation table

def test_loop_deviation_committed_table():
    table, chosen = converter.loop_deviation("sky130")
    assert chosen == "extracted"
    assert set(table) == set(kits.CORNERS)
    assert [ib for ib, _ in table["tt"]["sine"]] == pytest.approx([14e-9, 35e-9, 71e-9])
    assert converter.loop_deviation("sg13g2")[1] == "schematic"


def test_loop_deviation_schematic_case():
    table, chosen = converter.loop_deviation("sky130", CASES / "t_loopdev_schematic.csv")
    assert chosen == "schematic"
    assert table["tt"]["sine"][0] == pytest.approx((14e-9, -0.033384))
    assert table["ff"]["triangle"][2] == pytest.approx((71e-9, -0.038368))
    # the zero-input figure is I2(0), the sensed current, not I4(0) (-0.0480 in the same row)
    assert table["ss"]["zero"][1] == pytest.approx((35e-9, -0.0479))


def test_loop_deviation_missing_file():
    with pytest.raises(FileNotFoundError, match="make loop-table"):
        converter.loop_deviation("sky130", CASES / "t_loopdev_absent.csv")


@pytest.mark.parametrize("name, message", [
    ("t_loopdev_header.csv", "the header is not"),
    ("t_loopdev_text_figure.csv", "a figure of sky130 is not a number"),
    ("t_loopdev_two_currents.csv", "sky130 needs three loop currents at ss"),
])
def test_loop_deviation_refuses_bad_table(name, message):
    with pytest.raises(ValueError, match=message):
        converter.loop_deviation("sky130", CASES / name)


def test_loop_deviation_refuses_short_row():
    with pytest.raises(ValueError, match="a figure of sky130 is not a number"):
        converter.loop_deviation("sky130", CASES / "t_loopdev_short_row.csv")


def test_loop_deviation_refuses_unknown_kit():
    with pytest.raises(ValueError, match="nokit needs three loop currents"):
        converter.loop_deviation("nokit")


# unit geometry

def test_unit_geometry_keeps_area_and_aspect():
    unit = converter.unit_geometry("sky130_fd_pr__nfet_01v8", kits.kit("sky130"), 100.0, 4.0)
    assert unit == {"model": "sky130_fd_pr__nfet_01v8", "w": 20.0, "l": 5.0, "fingers": 1}


def test_unit_geometry_holds_longest_length():
    # sqrt(400 / 1) = 20 um is past the 10 um limit, so W grows to 40 um in 10 um fingers
    unit = converter.unit_geometry("sg13_hv_pmos", kits.kit("sg13g2"), 400.0, 1.0)
    assert unit == {"model": "sg13_hv_pmos", "w": 40.0, "l": 10.0, "fingers": 4}


def test_unit_geometry_holds_least_size():
    unit = converter.unit_geometry("sky130_fd_pr__nfet_01v8", kits.kit("sky130"), 0.01, 1.0)
    assert unit == {"model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15, "fingers": 1}


# series units past the longest bin

def series_unit(wanted, kit="sg13g2", model="sg13_lv_pmos", aspect=3.0, series=True):
    """A unit of W/L aspect whose length would be wanted um, against SG13G2's 10 um bin by default."""
    return converter.unit_geometry(model, kits.kit(kit), aspect * wanted**2, aspect, series=series)


@pytest.mark.parametrize("wanted, segments, length", [(10.02, 2, 5.01), (12.0, 2, 6.0), (20.0, 2, 10.0),
                                                      (20.02, 3, 6.68), (30.0, 3, 10.0)])
def test_a_series_unit_keeps_its_aspect_and_area_as_segments(wanted, segments, length):
    unit = series_unit(wanted)
    assert unit["segments"] == segments and unit["l"] == length
    assert unit["w"] / (unit["l"] * segments) == pytest.approx(3.0, rel=0.005)
    assert converter.area_of(unit) == pytest.approx(3.0 * wanted**2, rel=0.005)


def test_a_series_unit_within_the_bin_is_one_segment():
    unit = series_unit(10.0)
    assert unit == {"model": "sg13_lv_pmos", "w": 30.0, "l": 10.0, "fingers": 3}
    assert converter.area_of(unit) == 300.0


def test_a_sky130_series_unit_splits_just_past_20_um():
    assert "segments" not in series_unit(20.0, "sky130", "sky130_fd_pr__pfet_01v8_lvt", 2.5)
    unit = series_unit(20.02, "sky130", "sky130_fd_pr__pfet_01v8_lvt", 2.5)
    assert unit["segments"] == 2 and unit["l"] == 10.01


def test_a_plain_unit_still_clamps_its_length():
    # 432 um2 at W/L 3 wants 12 um; held at 10 um, W grows to 43.2 um and W/L to 4.32
    unit = series_unit(12.0, series=False)
    assert unit == {"model": "sg13_lv_pmos", "w": 43.2, "l": 10.0, "fingers": 5}


def test_a_series_unit_of_an_unknown_model_is_refused():
    with pytest.raises(KeyError, match="sg13_hv_pfet"):
        series_unit(12.0, model="sg13_hv_pfet")


def test_a_series_unit_of_negative_area_is_refused():
    with pytest.raises(ValueError):
        converter.unit_geometry("sg13_lv_pmos", kits.kit("sg13g2"), -300.0, 3.0, series=True)


# sense replica

@pytest.mark.parametrize("summing, replica", [(5, 1), (15, 3), (1, 1), (2, 1), (3, 1), (7, 1), (8, 2)])
def test_the_replica_takes_a_fifth_of_the_summing_units_and_at_least_one(summing, replica):
    # a fifth of 7 is 1.4 and of 8 is 1.6, on either side of the rounding to 2
    found = converter.sense_design({"sense_cascode": (20.0, 10.0)}, {"sum": summing})
    assert found == {"cascode_w": 20.0, "cascode_l": 10.0, "replica_units": replica,
                     "replica_share": pytest.approx(replica / summing, rel=1e-12)}


def test_a_replica_without_summing_units_or_cascode_is_refused():
    with pytest.raises(KeyError, match="sum"):
        converter.sense_design({"sense_cascode": (20.0, 10.0)}, {"delivery": 1})
    with pytest.raises(KeyError, match="sense_cascode"):
        converter.sense_design({}, {"sum": 5})
    with pytest.raises(ValueError, match="one or more units"):
        converter.sense_design({"sense_cascode": (20.0, 10.0)}, {"sum": 0})

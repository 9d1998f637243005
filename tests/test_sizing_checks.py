"""Converter sizing, loop dynamics and pole loss against hand values."""

import math

import numpy as np
import pytest
from scipy import optimize, special

from parquad.sizing import converter, model, poles, report

PLAIN = model.Converter(m=1, n=20)
PEAK = 100e-9
FREQUENCY = 20e3


def mean_root(peak, bias):
    """Period mean of sqrt(Ipk^2 sin^2 + bias^2), in closed form with the complete elliptic integral E."""
    top = peak**2 + bias**2
    return 2 / math.pi * math.sqrt(top) * special.ellipe(peak**2 / top)


# capacitor

def test_capacitor_hand_value():
    # C_eq17 = 5 x 70.71 nA / (49.1 mV x 2 pi x 20 kHz) = 353.55 nA / 6170.1 V/s = 57.30 pF
    # C = 57.30 pF / (5 x 0.01) / 20 x 1.25 = 71.62 pF
    c_eq17, capacitance = converter.capacitor(70.71e-9, 49.1e-3, 20e3, 0.01, 20, 1.25)

    assert c_eq17 == pytest.approx(57.30e-12, rel=0.005)
    assert capacitance == pytest.approx(71.62e-12, rel=0.005)


@pytest.mark.parametrize("position", range(6))
@pytest.mark.parametrize("value", [0.0, -1.0])
def test_capacitor_refuses_non_positive_input(position, value):
    arguments = [70.71e-9, 49.1e-3, 20e3, 0.01, 20, 1.25]
    arguments[position] = value
    with pytest.raises(ValueError, match="needs a positive"):
        converter.capacitor(*arguments)


# time constant of the averaged loop

@pytest.mark.parametrize("m", [1.0, 2.0])
def test_time_constant_dc_input(m, monkeypatch):
    # With a DC input I and no errors or trickle, I2 + I5 = sqrt(I^2 + 4 m^2 u^2), so
    #   net(u) = k sqrt(I^2 + 4 m^2 u^2) - u / N - 2 k m u,  k = 4 m / N
    # and d ln u / dt = net / (xi VT C) gives tau = -xi VT C / (u dnet/du).
    # At the fixed point sqrt(I^2 + 4 m^2 u^2) = u (8 m^2 + 1) / (4 m) and u = 4 m I / sqrt(16 m^2 + 1),
    # which make dnet/du = -(16 m^2 + 1) / (N (8 m^2 + 1)) and
    #   tau = N xi VT C (8 m^2 + 1) / (4 m I sqrt(16 m^2 + 1)).
    # At m = 1 that is 0.546 N xi VT C / I, 9 % above N xi VT C / (2 I).
    #
    # For a sine the slope term becomes the period mean of 4 k m^2 u / sqrt(Iin^2 + 4 m^2 u^2), which has no
    # elementary form. The model then gives 1.13 N xi VT C / (2 I_rms) at m = 1 (1.15 for a triangle). A
    # trickle t adds to each loop bias and to the F array's compensation, which lengthens tau by 0.6 % at
    # 20 nA peak with 0.1 nA.
    monkeypatch.setattr(model, "wave", lambda shape, peak, phase: np.full(np.shape(phase), float(peak)))
    current = 70.71e-9
    modelled = model.Converter(m=m, n=20)
    expected = (modelled.n * modelled.xi_vt * modelled.capacitance * (8 * m**2 + 1)
                / (4 * m * current * math.sqrt(16 * m**2 + 1)))

    # The central difference of step 1e-4 u is exact to about 1e-8 of the slope.
    assert model.time_constant(modelled, "sine", current) == pytest.approx(expected, rel=1e-6)


# settling of a small step

@pytest.mark.parametrize("ratio", [0.98, 1.02])
def test_small_step_settles_in_tau_ln2(ratio):
    # A 2 % step decays to the 1 % band in tau ln 2 for a first-order loop. The band is not symmetric in
    # ln I_u and the loop is not quite linear over 2 %, which moves the time by about 1 %.
    final = model.fixed_point(PLAIN, "sine", PEAK)
    tau = model.time_constant(PLAIN, "sine", PEAK)
    time = model.settle(PLAIN, "sine", ratio * final, PEAK, 0.01)

    assert time == pytest.approx(tau * math.log(2), rel=0.05)


def test_small_steps_up_and_down_match():
    final = model.fixed_point(PLAIN, "sine", PEAK)
    up = model.settle(PLAIN, "sine", 0.98 * final, PEAK, 0.01)
    down = model.settle(PLAIN, "sine", 1.02 * final, PEAK, 0.01)

    assert up == pytest.approx(down, rel=0.05)
    assert down == pytest.approx(up, rel=0.05)


# pole loss of the conveyor mirrors

POLE_SINE = dict(shape="sine", peak=20e-9, frequency=20e3, ib=14e-9, xi_vt=0.045)


def mirror_nodes(iq, ratio):
    """Top and bottom mirror nodes with a pole at f / ratio for a small input, C = Iq / (2 pi xi VT f_p)."""
    pole = POLE_SINE["frequency"] / ratio
    capacitance = iq / (2 * math.pi * POLE_SINE["xi_vt"] * pole)
    return poles.Nodes(top=capacitance, bottom=capacitance)


def test_output_loss_against_linear_pole():
    # For Iin << Iq the pair of log-domain mirrors passes I_P - I_N = Iin through one linear pole at
    # f_p = Iq / (2 pi xi VT C). The sine's amplitude then falls by (f / f_p)^2 / 2, mean Isq by s times that
    # with s = d ln <Isq> / d ln I_pk, and the output by half of that again:
    #   loss = s (f / f_p)^2 / 4
    # At 20 nA peak and IB = 14 nA, s = 1.855 (2 for a pure square law). With Iq = 10 I_pk the mirrors'
    # curvature adds terms of order (I_pk / Iq)^2 = 1 %, and f / f_p = 0.05 puts the next term in
    # (f / f_p)^2 at 0.25 %, so 2 % holds both. The model comes within 0.12 % here.
    peak, ib, ratio = POLE_SINE["peak"], POLE_SINE["ib"], 0.05

    def mean_isq(amplitude):
        return mean_root(amplitude, 2 * ib) - 2 * ib

    step = 1e-4
    slope = (math.log(mean_isq(peak * (1 + step))) - math.log(mean_isq(peak * (1 - step)))) / (2 * step)
    expected = slope * ratio**2 / 4

    loss = poles.output_loss(**POLE_SINE, iq=10 * peak, nodes=mirror_nodes(10 * peak, ratio))
    assert loss > 0
    assert loss == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("iq", [20e-9, 45e-9])
def test_output_loss_grows_as_c_squared(iq):
    # The first-order term of the loss averages to zero over a period, so the loss starts at C^2.
    single = poles.output_loss(**POLE_SINE, iq=iq, nodes=mirror_nodes(iq, 0.05))
    double = poles.output_loss(**POLE_SINE, iq=iq, nodes=mirror_nodes(iq, 0.1))

    assert single > 0
    assert double / single == pytest.approx(4, rel=0.1)


# least-variance allocation of a gate area

# group: (K, M), K in variance times um2 of unit area and M in units
GROUPS = {"sense": (4e-2, 4), "delivery": (1e-2, 7), "filter": (2.5e-3, 300)}
AREA = 2000.0


def variance(groups, areas):
    return sum(groups[group][0] / areas[group] for group in groups)


def total_area(groups, areas):
    return sum(groups[group][1] * areas[group] for group in groups)


def test_allocate_area_fills_total():
    areas = converter.allocate_area(GROUPS, AREA)
    assert set(areas) == set(GROUPS)
    assert total_area(GROUPS, areas) == pytest.approx(AREA, rel=1e-12)


@pytest.mark.parametrize("moved, balancing", [("sense", "delivery"), ("delivery", "filter"), ("filter", "sense")])
@pytest.mark.parametrize("factor", [0.8, 0.95, 1.05, 1.25])
def test_allocate_area_is_least_variance(moved, balancing, factor):
    best = converter.allocate_area(GROUPS, AREA)

    # scale one group and let the balancing group take the area that is left
    other = dict(best, **{moved: best[moved] * factor})
    rest = AREA - sum(GROUPS[group][1] * other[group] for group in GROUPS if group != balancing)
    other[balancing] = rest / GROUPS[balancing][1]

    assert total_area(GROUPS, other) == pytest.approx(AREA, rel=1e-12)
    assert variance(GROUPS, best) < variance(GROUPS, other)


def test_allocate_area_holds_capped_group():
    free = converter.allocate_area(GROUPS, AREA)
    cap = 0.8 * free["filter"]
    capped = converter.allocate_area(GROUPS, AREA, caps={"filter": cap})

    assert capped["filter"] == cap
    assert total_area(GROUPS, capped) == pytest.approx(AREA, rel=1e-12)

    # the other groups share what the capped one leaves as if alone
    others = {group: GROUPS[group] for group in ("sense", "delivery")}
    rest = converter.allocate_area(others, AREA - GROUPS["filter"][1] * cap)
    assert {group: capped[group] for group in others} == pytest.approx(rest, rel=1e-12)


def test_allocate_area_ignores_cap_above_whole_area():
    # A cap only binds below the group's free share, so a cap worth the whole area is never applied.
    free = converter.allocate_area(GROUPS, AREA)
    capped = converter.allocate_area(GROUPS, AREA, caps={"filter": AREA / GROUPS["filter"][1]})
    assert capped == pytest.approx(free, rel=1e-12)


@pytest.mark.parametrize("area", [0.0, -100.0])
def test_allocate_area_refuses_no_area(area):
    with pytest.raises(ValueError, match="take all of the"):
        converter.allocate_area(GROUPS, area)


def test_allocate_area_holds_every_group_at_its_cap():
    # with every group capped below its share, the rest of the area stays unused
    free = converter.allocate_area(GROUPS, AREA)
    caps = {group: 0.5 * area for group, area in free.items()}
    assert converter.allocate_area(GROUPS, AREA, caps=caps) == caps


@pytest.mark.parametrize("caps", [None, {"filter": 3.0}])
def test_allocate_area_ignores_group_order(caps):
    swapped = dict(reversed(list(GROUPS.items())))
    assert list(swapped) != list(GROUPS)
    assert converter.allocate_area(swapped, AREA, caps) == pytest.approx(
        converter.allocate_area(GROUPS, AREA, caps), rel=1e-12)


# conveyor unit cap

# 14 halvings of ln(5000 / 0.5) leave a bracket of this ratio
BRACKET = math.exp(math.log(5000 / 0.5) / 2**14)


def test_conveyor_cap_meets_hold():
    def loss(area):
        return 1e-4 * area

    cap = converter.conveyor_cap(loss, 0.01)
    assert 100 / BRACKET <= cap <= 100
    assert loss(cap) <= 0.01


def test_conveyor_cap_none_when_least_area_fails():
    assert converter.conveyor_cap(lambda area: 0.02 + 1e-4 * area, 0.01) is None


def test_conveyor_cap_largest_area_when_all_pass():
    # 5000 um2 is the top of the search
    assert converter.conveyor_cap(lambda area: 1e-7 * area, 0.01) == 5000.0


# supply current

# total of 733.0 nA at Iq = 0 and 902.2 nA at 45 nA, with the sense replica at a fifth of the sum
@pytest.mark.parametrize("iq, margin", [(0.0, 0.76e-6), (45e-9, 0.59e-6)])
def test_supply_at_hand_sum(iq, margin):
    m, n, gain, k, replica = 1.0, 20, 1.08, 0.2, 0.2
    plain = model.Converter(m=m, n=n, gain=gain)

    # fixed point u = 4 m <sqrt(Iin^2 + 4 m^2 u^2) - 2 m u>
    iu = optimize.brentq(lambda u: 4 * m * (mean_root(PEAK, 2 * m * u) - 2 * m * u) - u, 0.5 * PEAK, PEAK,
                         xtol=1e-18, rtol=1e-13)
    ib = m * iu

    # each follower averages sqrt(Iin^2 / 4 + Iq^2), since the +-Iin / 2 terms average to zero
    follower = mean_root(PEAK / 2, iq)
    branches = {
        "sense diodes and copies": 2 * mean_root(PEAK, 2 * ib),
        "sense replica": replica * mean_root(PEAK, 2 * ib),
        "F array": iu / n + 2 * k * m * iu,
        "IB copies": 2 * ib,
        "output": gain * iu,
        "conveyor": 3 * follower + 2 * follower + iq,
    }
    expected = sum(branches.values())
    if iq == 0:
        assert follower == pytest.approx(PEAK / math.pi, rel=1e-12)

    total = converter.supply_at(plain, PEAK, iq, 0.0, k, replica)
    assert total == pytest.approx(expected, rel=1e-6)
    assert total <= 1.5e-6 - margin, f"{total * 1e9:.1f} nA leaves {(1.5e-6 - total) * 1e9:.1f} nA under 1.5 uA"


@pytest.mark.parametrize("replica", [0.2, 1 / 3, 1.0])
def test_supply_at_adds_the_sense_replica(replica):
    # the replica carries its share of the loops' mean sum, 152.2 nA over a 100 nA peak sine
    k = 0.2
    plain = model.Converter(m=1.0, n=20, gain=1.08)
    iu = model.fixed_point(plain, "sine", PEAK)
    loop_sum = mean_root(PEAK, 2 * plain.m * iu)
    assert loop_sum == pytest.approx(152.2e-9, rel=1e-3)
    without = converter.supply_at(plain, PEAK, 45e-9, 0.0, k)
    assert converter.supply_at(plain, PEAK, 45e-9, 0.0, k, replica) - without == pytest.approx(
        replica * loop_sum, rel=1e-6)


def test_supply_at_refuses_a_replica_given_as_text():
    with pytest.raises((TypeError, ValueError)):
        converter.supply_at(model.Converter(m=1.0, n=20), PEAK, 45e-9, 0.0, 0.2, "0.2")


# trim rounding

# N a = 20 x 10 = 200 output units, so 216.5 units is a gain of 1.0825
UNITS = 200


@pytest.mark.parametrize("offset, units", [(1e-4, 217), (-1e-4, 216)])
def test_gain_rounds_at_half_unit(offset, units):
    wanted = (216.5 + offset) / UNITS

    # errors whose extremes centre on this gain: 2 - e_low - e_high = 2 / g
    centre = 1 - 1 / wanted
    errors = [centre - 0.02, centre + 0.005, centre + 0.02]
    gain = converter.centre_gain(errors)
    assert gain == pytest.approx(wanted, rel=1e-12)

    assert converter.units_gain(gain, 20, 10) == units / UNITS


# limit judgement of the report rows

@pytest.mark.parametrize("result, sense, bound, expected", [
    (0.9, ">=", 0.9, True), (0.8999, ">=", 0.9, False),
    (5.0, "<=", 5.0, True), (5.0001, "<=", 5.0, False),
    (-5.0, "abs <=", 5.0, True), (-5.0001, "abs <=", 5.0, False), (5.0001, "abs <=", 5.0, False),
    (float("nan"), ">=", 0.9, False), (float("nan"), "abs <=", 5.0, False), (float("inf"), ">=", 0.9, False),
])
def test_judge_just_past_each_limit(result, sense, bound, expected):
    assert report.judge(result, sense, bound) is expected


@pytest.mark.parametrize("result, sense", [("0.9", ">="), (True, ">="), (0.9, "=="), (0.9, "~")])
def test_judge_refuses_garbled_input(result, sense):
    with pytest.raises(ValueError):
        report.judge(result, sense, 0.9)


def test_report_judges_a_row_without_a_verdict():
    rows = report.Report()
    rows.add("relative error, ff", "eq. 28", {}, -5.0001, "%", limit=("abs <=", 5.0))
    rows.add("ripple, ff", "orbit", {}, 0.99, "%", limit=("<=", 1.0))
    assert [row["name"] for row in rows.misses] == ["relative error, ff"]
    assert rows.margin(rows.rows[0]) == "-0.0001 %"


def test_capacitor_against_the_printed_equations():
    from parquad.sizing import equations
    values = {equations.irms: 70.71e-9, equations.xi: 1.9, equations.vt: 0.02585, equations.fmin: 20e3}
    c_eq17, capacitance = converter.capacitor(70.71e-9, 1.9 * 0.02585, 20e3, 0.01, 20, 1.25)
    assert float(equations.EQ17.subs(values)) == pytest.approx(c_eq17, rel=1e-12)
    sized = equations.CAPACITOR.subs({equations.ceq17: c_eq17, equations.ripple: 0.01, equations.n: 20,
                                      equations.margin: 1.25})
    assert float(sized) == pytest.approx(capacitance, rel=1e-12)


@pytest.mark.parametrize("m, n, a, expected", [
    # 2 k m N a with k = 4 m / N is 8 m^2 a: 80 at m = 1, a = 10, and 14 at m = 0.5, a = 7
    (1.0, 20, 10, {"mf1": 10, "subtraction": 80, "ib": 200, "sum": 5, "delivery": 1}),
    (1.0, 30, 7, {"mf1": 7, "subtraction": 56, "ib": 210, "sum": 15, "delivery": 2}),
    (0.5, 30, 7, {"mf1": 7, "subtraction": 14, "ib": 105, "sum": 15, "delivery": 1}),
])
def test_converter_units_by_hand(m, n, a, expected):
    assert converter.converter_units(m, n, a) == expected

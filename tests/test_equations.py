"""Loop equations against hand-calculated values."""

import math

import pytest
import sympy

from parquad.sizing import equations

ROOT2 = math.sqrt(2)


# hand values at IB = 1: sqrt(Iin^2 + 4) / 2 is 1 at Iin = 0 and sqrt 2 at Iin = +-2
@pytest.mark.parametrize("current_in, expected", [(0, 1), (2, ROOT2 - 1), (-2, ROOT2 + 1)])
def test_i2_eq8(current_in, expected):
    assert equations.i2(current_in, 1) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("current_in, expected", [(0, 1), (2, ROOT2 + 1), (-2, ROOT2 - 1)])
def test_i5_eq14(current_in, expected):
    assert equations.i5(current_in, 1) == pytest.approx(expected, rel=1e-12)


# Iin^2 / (4 IB) at IB = 1: 0, 4 / 4 and 4 / 4
@pytest.mark.parametrize("current_in, expected", [(0, 0), (2, 1), (-2, 1)])
def test_square_series_eq16(current_in, expected):
    assert equations.square_series(current_in, 1) == pytest.approx(expected, abs=1e-15)


def test_equations_scale_with_bias():
    # at IB = 50 nA and Iin = 100 nA, i2 = (sqrt 2 - 1) 50 nA = 20.71 nA and the series gives 1e-14 / 2e-7 = 50 nA
    bias = 50e-9
    assert equations.i2(2 * bias, bias) == pytest.approx((ROOT2 - 1) * bias, rel=1e-12)
    assert equations.i5(-2 * bias, bias) == pytest.approx((ROOT2 - 1) * bias, rel=1e-12)
    assert equations.square_series(2 * bias, bias) == pytest.approx(50e-9, rel=1e-12)


def test_series_of_sum_is_eq16():
    wanted = equations.iin**2 / (4 * equations.ib)
    assert sympy.simplify(equations.series_of_sum() - wanted) == 0
    assert sympy.simplify(equations.EQ16 - wanted) == 0


@pytest.mark.parametrize("current_in, inside", [(2.0, True), (-2.0, True), (2.0001, False), (-2.0001, False)])
def test_within_input_limit_edges(current_in, inside):
    assert equations.within_input_limit(current_in, 1.0) is inside
    assert equations.within_input_limit(current_in * 70e-9, 70e-9) is inside


@pytest.mark.parametrize("current_in", [-2.0, -0.5, 0.0, 1.3, 2.0])
def test_i4_is_input_plus_i2(current_in):
    assert equations.i4(current_in, 1.0) == pytest.approx(current_in + equations.i2(current_in, 1.0), rel=1e-12)


def test_i4_hand_values():
    # i4 = Iin + i2 at IB = 1: 2 + sqrt 2 - 1 at Iin = 2, and -2 + sqrt 2 + 1 at Iin = -2
    assert equations.i4(2, 1) == pytest.approx(ROOT2 + 1, rel=1e-12)
    assert equations.i4(-2, 1) == pytest.approx(ROOT2 - 1, rel=1e-12)
    assert equations.i4(0, 1) == pytest.approx(1, rel=1e-12)

"""Binomial and normal helpers of the Monte Carlo budget."""

import math
import random

import pytest

from parquad.sizing import statistics


# binomial tail

def test_binomial_tail_hand_value():
    # at least 3 of 4 fair runs: (C(4,3) + C(4,4)) / 2^4 = 5/16
    assert statistics.binomial_tail(0.5, 4, 3) == pytest.approx(5 / 16, rel=1e-12)


def test_binomial_tail_ends():
    # every run passes: 0.9^4 = 0.6561, and at least none of them always holds
    assert statistics.binomial_tail(0.9, 4, 4) == pytest.approx(0.6561, rel=1e-12)
    assert statistics.binomial_tail(0.3, 4, 0) == pytest.approx(1.0, rel=1e-12)


# pass probability

def test_pass_probability_is_least():
    found = statistics.pass_probability(40, 36, 0.98)
    assert statistics.binomial_tail(found, 40, 36) >= 0.98
    assert statistics.binomial_tail(found - 0.001, 40, 36) < 0.98


def test_pass_probability_of_one_run():
    # one run of one passes with the confidence itself
    assert statistics.pass_probability(1, 1, 0.9) == pytest.approx(0.9, abs=1e-12)


# normal helpers

def test_within_one_sigma():
    # P(|N(0, 1)| <= 1) = erf(1 / sqrt 2) = 0.682689
    assert statistics.within(1.0, 0.0, 1.0) == pytest.approx(0.682689492, rel=1e-8)


def test_sigma_for_one_sigma():
    assert statistics.sigma_for(0.682689492137, 1.0, 0.0) == pytest.approx(1.0, rel=1e-9)


def test_sigma_for_agrees_with_within():
    probability = statistics.pass_probability(40, 36, 0.98)
    sigma = statistics.sigma_for(probability, 0.08, 0.01)
    assert statistics.within(0.08, 0.01, sigma) == pytest.approx(probability, abs=1e-9)
    assert statistics.within(0.08, 0.01, sigma * 1.01) < probability


def test_yield_prediction_against_samples():
    probability = statistics.pass_probability(40, 36, 0.98)
    limit, mean = 0.08, 0.01
    sigma = statistics.sigma_for(probability, limit, mean)
    draw = random.Random(1)
    count = sum(abs(draw.gauss(mean, sigma)) <= limit for _ in range(2000))
    assert count / 2000 == pytest.approx(probability, abs=0.02)


# bad inputs

@pytest.mark.parametrize("runs, need, confidence", [(40, 41, 0.98), (40, 0, 0.98), (40, 36, 1.0), (40, 36, 0.0),
                                                    (40, 36, -0.5)])
def test_pass_probability_refuses(runs, need, confidence):
    with pytest.raises(ValueError):
        statistics.pass_probability(runs, need, confidence)


@pytest.mark.parametrize("probability, limit, mean", [(0.9, 0.08, 0.09), (0.9, 0.08, -0.2), (1.0, 0.08, 0.0),
                                                      (0.9, 0.0, 0.0), (0.0, 0.08, 0.01), (-0.1, 0.08, 0.01)])
def test_sigma_for_refuses(probability, limit, mean):
    # No finite sigma gives a probability of 0 or less, so those must raise too rather than return a number.
    with pytest.raises(ValueError):
        statistics.sigma_for(probability, limit, mean)


@pytest.mark.parametrize("probability", [-0.1, 1.5, math.nan])
def test_binomial_tail_refuses_probability_outside_unit_range(probability):
    with pytest.raises(ValueError):
        statistics.binomial_tail(probability, 4, 3)

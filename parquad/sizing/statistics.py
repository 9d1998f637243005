"""Binomial and normal helpers for the Monte Carlo budget."""

import math


def binomial_tail(probability, runs, need):
    """P(at least need of runs pass) when each passes with the given probability."""
    if not 0 <= probability <= 1:
        raise ValueError(f"a pass probability must lie in [0, 1], not {probability}")
    return sum(math.comb(runs, k) * probability**k * (1 - probability) ** (runs - k) for k in range(need, runs + 1))


def pass_probability(runs, need, confidence):
    """The least per-run pass probability for which at least need of runs pass with the given confidence."""
    if not 0 < need <= runs or not 0 < confidence < 1:
        raise ValueError(f"no pass probability for {need} of {runs} runs at confidence {confidence}")
    low, high = 0.0, 1.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if binomial_tail(middle, runs, need) < confidence else (low, middle)
    return high


def normal_cdf(value):
    return 0.5 * (1 + math.erf(value / math.sqrt(2)))


def within(limit, mean, sigma):
    return normal_cdf((limit - mean) / sigma) - normal_cdf((-limit - mean) / sigma)


def sigma_for(probability, limit, mean):
    """The sigma at which a normal error with this mean stays within +-limit with the given probability."""
    if not 0 < probability < 1 or not limit > 0:
        raise ValueError(f"no sigma gives P(|err| <= {limit}) = {probability}")
    if not within(limit, mean, 1e-12) > probability:
        raise ValueError(f"a mean of {mean} leaves no sigma for P(|err| <= {limit}) = {probability}")
    low, high = 1e-12, 10 * limit
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if within(limit, mean, middle) > probability else (low, middle)
    return low

"""The linear Monte Carlo prediction of the converter sizing against a direct count over drawn samples."""

import math

import numpy as np
import pytest

from parquad.sizing import converter, model, statistics

SAMPLES = 2000
# At SAMPLES the tolerance on the mean (1.24 %) is about as large as its shift, and the seed decides the outcome.
# At this count the tolerance is 0.72 %.
MEAN_SAMPLES = 8000
SEED = 11
PEAK = 50e-9
LIMIT = 0.08


def case():
    units = {"mf1": 10, "subtraction": 80, "ib": 200, "sum": 5, "delivery": 1, "output": 217}
    devices = converter.device_list(20, units)
    typical = model.Converter(m=1, n=20, gain=1.085, conveyor_iq=60e-9)
    per_device = converter.device_gains(devices, converter.term_gains(typical, "sine", PEAK))
    # areas and figures picked so that the sigma lands near 12 %, where p(run) sits far from 0 and 1
    areas = {name: 60.0 if role.startswith("conveyor") else 400.0 for name, role, _, _ in devices}
    figures = {name: 12.0 for name, _, _, _ in devices}
    return devices, typical, per_device, areas, figures


def drawn_errors(devices, typical, areas, figures, rng, samples=SAMPLES):
    # drawn here, apart from converter.drawn_errors
    results = []
    for _ in range(samples):
        errors = {term: 0.0 for term in model.ERRORS}
        for name, _, _, terms in devices:
            draw = rng.normal(0.0, figures[name] / 100 / math.sqrt(areas[name]))
            for term, coefficient in terms.items():
                errors[term] += coefficient * draw
        converter_run = model.Converter(m=typical.m, n=typical.n, gain=typical.gain,
                                        conveyor_iq=typical.conveyor_iq, errors=errors)
        results.append(model.relative_error(converter_run, "sine", PEAK))
    return np.array(results)


def test_yield_prediction_against_drawn_samples():
    devices, typical, per_device, areas, figures = case()
    sigma, _ = converter.sigma_output(devices, per_device, areas, figures)
    mean = model.relative_error(typical, "sine", PEAK)
    predicted = statistics.within(LIMIT, mean, sigma)
    errors = drawn_errors(devices, typical, areas, figures, np.random.default_rng(SEED))
    counted = float(np.mean(np.abs(errors) <= LIMIT))
    # four binomial standard errors of a 2,000-sample count; a factor of 2 in sigma moves p by about 0.3
    tolerance = 4 * math.sqrt(predicted * (1 - predicted) / SAMPLES)
    assert 0.3 < predicted < 0.95
    assert counted == pytest.approx(predicted, abs=tolerance)
    assert float(np.std(errors)) == pytest.approx(sigma, rel=0.1)


@pytest.mark.xfail(strict=True, reason="at a sigma of 11.7 % the drawn mean sits about 1 % below the nominal one, "
                                       "a second-order shift that the linear prediction leaves out")
def test_drawn_mean_against_nominal_mean():
    devices, typical, per_device, areas, figures = case()
    sigma, _ = converter.sigma_output(devices, per_device, areas, figures)
    mean = model.relative_error(typical, "sine", PEAK)
    errors = drawn_errors(devices, typical, areas, figures, np.random.default_rng(SEED), MEAN_SAMPLES)
    assert float(np.mean(errors)) == pytest.approx(mean, abs=4 * sigma / math.sqrt(MEAN_SAMPLES) + 0.002)


def test_sizing_score_against_prediction():
    devices, typical, per_device, areas, figures = case()
    sigma, _ = converter.sigma_output(devices, per_device, areas, figures)
    predicted = statistics.within(LIMIT, model.relative_error(typical, "sine", PEAK), sigma)
    errors = converter.drawn_errors(typical, devices, areas, figures, "sine", PEAK)
    counted = float(np.mean(np.abs(errors) <= LIMIT))
    assert counted == pytest.approx(predicted, abs=4 * math.sqrt(predicted * (1 - predicted) / SAMPLES))

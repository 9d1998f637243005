"""Closed-loop converter model and pole model against second simulations and hand values."""

import math
from dataclasses import replace

import numpy as np
import pytest
from scipy import integrate, optimize

from parquad.sizing import model, poles

# SKY130 case of the sizing: N = 20, 88 pF, xi VT = 40 mV, 100 nA peak at f_min = 20 kHz
PLAIN = model.Converter(m=1, n=20)
PEAK = 100e-9
FREQUENCY = 20e3


# fixed point against the transient

@pytest.mark.parametrize("shape", model.SHAPES)
def test_fixed_point_matches_transient_mean(shape):
    # At 88 pF the ripple is 0.74 % and tau is 11 to 14 periods. The ripple of ln I_u is odd about phase 0
    # for both shapes, which puts a start at the averaged fixed point on the orbit's mean. Four periods are
    # then enough.
    start = model.fixed_point(PLAIN, shape, PEAK)
    _, iu = model.transient(PLAIN, shape, PEAK, FREQUENCY, start, periods=4)
    per_period = (len(iu) - 1) // 4
    third = iu[2 * per_period:3 * per_period].mean()
    fourth = iu[3 * per_period:4 * per_period].mean()

    assert (third + fourth) / 2 == pytest.approx(start, rel=2e-3)

    # A start 0.1 % away from the true fixed point drifts by 0.007 % of I_u per period, so this limit catches
    # a fixed point that is off by 0.05 % or more.
    assert abs(fourth / third - 1) < 3e-5


# ripple against fc / f

def test_sine_ripple_follows_fc_over_f():
    # The series form makes the squarer's 2 f term equal to its mean, which is I_u / N at the fixed point,
    # so d ln I_u / dt = -(I_u / N) cos(2 w t) / (xi VT C). Integrated, ln I_u swings by wc / w peak to peak,
    # with wc = I_u / (N xi VT C), and the ripple is fc / f.
    iu = model.fixed_point(PLAIN, "sine", PEAK)
    corner = iu / (PLAIN.n * PLAIN.xi_vt * PLAIN.capacitance)
    expected = corner / (2 * math.pi * FREQUENCY)

    # The exact loop sum flattens the peaks of Iin^2 / (4 IB) at Ipk / IB = 1.48, which puts its 2 f term
    # 2.8 % below its mean. A 5 % band holds that offset and fails a factor of 2.
    assert model.ripple(PLAIN, "sine", PEAK, FREQUENCY) == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("shape", model.SHAPES)
def test_ripple_matches_exact_sum_integral(shape):
    # Integrate k (sqrt(Iin^2 + 4 IB^2) - mean) over one period at constant I_u. Terms the orbit adds are of
    # second order in the 0.74 % ripple or scale with (wc / 2 w)^2, below 1e-4 here, so 0.5 % is loose.
    iu = model.fixed_point(PLAIN, shape, PEAK)
    samples = 20000
    iin = model.wave(shape, PEAK, model.phases(samples))
    loop_sum = np.sqrt(iin**2 + 4 * (PLAIN.m * iu) ** 2)
    swing = np.cumsum(PLAIN.k * (loop_sum - loop_sum.mean())) / (samples * FREQUENCY)
    expected = np.ptp(swing) / (PLAIN.xi_vt * PLAIN.capacitance)

    assert model.ripple(PLAIN, shape, PEAK, FREQUENCY) == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("shape", model.SHAPES)
def test_ripple_falls_as_one_over_c(shape):
    single = model.ripple(PLAIN, shape, PEAK, FREQUENCY)
    double = model.ripple(replace(PLAIN, capacitance=2 * PLAIN.capacitance), shape, PEAK, FREQUENCY)

    # departures from 1 / C are of second order in the ripple, below 1e-4
    assert single / double == pytest.approx(2, rel=0.01)


# untrimmed exact loops

@pytest.mark.parametrize("m, shape, expected", [(1.0, "sine", 0.043), (1.0, "triangle", 0.050),
                                                (2.0, "sine", 0.012), (2.0, "triangle", 0.014)])
@pytest.mark.parametrize("peak", [20e-9, PEAK])
def test_untrimmed_error_of_exact_loops(m, shape, expected, peak):
    # The values are rounded to 0.1 percentage points. With no trickle the error does not depend on the peak.
    converter = replace(PLAIN, m=m)
    assert model.relative_error(converter, shape, peak) == pytest.approx(expected, abs=0.001)


@pytest.mark.parametrize("shape", model.SHAPES)
def test_untrimmed_error_against_quadrature(shape):
    # u = 4 m <sqrt(Iin^2 + 4 m^2 u^2) - 2 m u>, solved with quad over one period instead of 1024 samples.
    # The midpoint rule is of second order on the triangle's straight segments, about 2e-6 of error here.
    m = PLAIN.m

    def balance(u):
        def isq(phase):
            iin = float(model.wave(shape, PEAK, phase))
            return math.sqrt(iin**2 + 4 * (m * u) ** 2) - 2 * m * u
        mean, _ = integrate.quad(isq, 0, 1, points=[0.25, 0.5, 0.75], epsabs=0, epsrel=1e-12)
        return 4 * m * mean - u

    reference = model.rms(shape, PEAK)
    iu = optimize.brentq(balance, 0.5 * reference, 1.5 * reference, xtol=1e-18, rtol=1e-13)
    assert model.relative_error(PLAIN, shape, PEAK) == pytest.approx(1 - iu / reference, abs=1e-5)


@pytest.mark.parametrize("m", [1.0, 2.0])
def test_dc_fixed_point_closed_form(m):
    # DC input I, no errors: net = k sqrt(I^2 + 4 m^2 u^2) - u / N - 2 k m u with k = 4 m / N. Setting it
    # to zero gives sqrt(I^2 + 4 m^2 u^2) = u (2 m + 1 / (4 m)), so u = I / sqrt(1 + 1 / (16 m^2)).
    # At m = 1 that is 4 I / sqrt(17) = 0.9701 I.
    current = model.rms("sine", PEAK)
    converter = replace(PLAIN, m=m)
    expected = current / math.sqrt(1 + 1 / (16 * m**2))
    assert model.dc_fixed_point(converter, current) == pytest.approx(expected, rel=1e-9)


# pole model

# 20 nA peak triangle at f_min, with the loop current it sets and a 20 nA conveyor bias
POLE_CASE = dict(shape="triangle", peak=20e-9, frequency=20e3, ib=11e-9, iq=20e-9, xi_vt=0.045)


def test_isq_loss_without_poles_is_zero():
    assert poles.isq_loss(**POLE_CASE, nodes=poles.Nodes()) == pytest.approx(0.0, abs=1e-9)


def test_isq_loss_grows_with_input_capacitance():
    losses = [poles.isq_loss(**POLE_CASE, nodes=poles.Nodes(conveyor_in=farad)) for farad in (0.5e-12, 1.0e-12, 1.5e-12)]
    assert 0 > losses[0] > losses[1] > losses[2]


@pytest.mark.parametrize("node", ["x", "top", "bottom", "flip_n", "flip_p"])
def test_isq_loss_grows_with_each_node(node):
    losses = [poles.isq_loss(**POLE_CASE, nodes=poles.Nodes(**{node: farad})) for farad in (0.2e-12, 0.6e-12)]
    assert 0 > losses[0] > losses[1]


def test_nodes_refuse_negative_capacitance():
    with pytest.raises(ValueError, match="at top must be 0 or more"):
        poles.Nodes(top=-1e-15)


def test_node_pole_hand_value():
    # 14 nA at xi VT = 40 mV is 0.35 uS, and 0.28 pF puts its pole at 199 kHz
    assert poles.node_pole(14e-9, 0.040, 0.28e-12) == pytest.approx(14e-9 / 0.040 / (2 * math.pi * 0.28e-12))
    assert 195e3 < poles.node_pole(14e-9, 0.040, 0.28e-12) < 200e3


@pytest.mark.parametrize("name, value", [("ib", 0.0), ("iq", -1e-9), ("frequency", 0.0), ("xi_vt", 0.0)])
def test_isq_loss_refuses_non_positive_values(name, value):
    case = dict(POLE_CASE, **{name: value})
    with pytest.raises(ValueError, match="positive currents"):
        poles.isq_loss(**case, nodes=poles.Nodes(conveyor_in=1e-12))


# refused inputs

def test_converter_refuses_unknown_error_term():
    with pytest.raises(ValueError, match="unknown error term"):
        model.Converter(errors={"gate_leakage": 0.01})


@pytest.mark.parametrize("capacitance", [0.0, -88e-12])
def test_converter_refuses_non_positive_capacitance(capacitance):
    with pytest.raises(ValueError, match="capacitance must be positive"):
        model.Converter(capacitance=capacitance)


def test_crest_refuses_square():
    with pytest.raises(ValueError, match="unknown waveform 'square'"):
        model.crest("square")


def test_wave_refuses_square():
    with pytest.raises(ValueError, match="unknown waveform 'square'"):
        model.wave("square", PEAK, 0.25)

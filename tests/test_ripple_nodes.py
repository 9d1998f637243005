"""Sense nodes of the closed-loop converter model against a linear low-pass and the averaged model."""

import math
from dataclasses import replace

import numpy as np
import pytest

from parquad.sizing import model

# SKY130 case of the sizing: N = 20, 88 pF, xi VT = 40 mV, 100 nA peak at f_min = 20 kHz
PLAIN = model.Converter(m=1, n=20)
PEAK = 100e-9
FREQUENCY = 20e3

# 5 pF at 80 mV puts the pole at 61 kHz for the sine's mean loop sum of 152 nA, 1.5 times 2 f
NODE = (5e-12, 0.080)


def fixed_point_sum(shape, samples=20000):
    """The exact loop sum sqrt(Iin^2 + 4 IB^2) over one period at the averaged fixed point."""
    iu = model.fixed_point(PLAIN, shape, PEAK)
    iin = model.wave(shape, PEAK, model.phases(samples))
    return np.sqrt(iin**2 + 4 * (PLAIN.m * iu) ** 2)


def low_pass_ripple(loop_sum, pole):
    """Ripple of ln I_u when loop_sum passes a linear low-pass at pole (rad/s) before F, with I_u held."""
    samples = loop_sum.size
    spectrum = np.fft.rfft(loop_sum)
    harmonics = np.arange(spectrum.size)
    filtered = np.fft.irfft(spectrum / (1 + 1j * harmonics * 2 * np.pi * FREQUENCY / pole), samples)
    swing = np.cumsum(PLAIN.k * (filtered - filtered.mean())) / (samples * FREQUENCY)
    return np.ptp(swing) / (PLAIN.xi_vt * PLAIN.capacitance)


# one node against a linear low-pass

def test_node_ripple_matches_linear_low_pass():
    loop_sum = fixed_point_sum("sine")
    capacitance, xi_vt = NODE
    pole = loop_sum.mean() / (xi_vt * capacitance)
    assert 40e3 < pole / (2 * math.pi) < 100e3

    found = model.ripple(replace(PLAIN, sense_nodes=(NODE,)), "sine", PEAK, FREQUENCY)

    # The reference holds I_u constant. In the model the ripple of I_u also moves IB, and the node's lag
    # turns that feedback into a loss of 1.3 % of the ripple here. At half the pole the reference falls by
    # 28 %, and at twice the pole it rises by 14 %, which both miss the 2 % band.
    assert found == pytest.approx(low_pass_ripple(loop_sum, pole), rel=0.02)
    assert found != pytest.approx(low_pass_ripple(loop_sum, pole / 2), rel=0.02)
    assert found != pytest.approx(low_pass_ripple(loop_sum, 2 * pole), rel=0.02)


# mean and order

@pytest.mark.parametrize("shape", model.SHAPES)
def test_orbit_mean_with_node_matches_fixed_point(shape):
    # The node delays the ripple of I_u against the loops' dependence on IB, which lifts the orbit's mean
    # by 3.5e-4 (sine) and 4.5e-4 (triangle). The shift doubles with the ripple, and 1e-3 holds it at 88 pF.
    _, iu = model.period_orbit(replace(PLAIN, sense_nodes=(NODE,)), shape, PEAK, FREQUENCY)
    assert iu[:-1].mean() == pytest.approx(model.fixed_point(PLAIN, shape, PEAK), rel=1e-3)


def test_node_order_changes_only_phase():
    nodes = ((2e-12, 0.080), (8e-12, 0.080))
    _, forward = model.period_orbit(replace(PLAIN, sense_nodes=nodes), "sine", PEAK, FREQUENCY)
    _, backward = model.period_orbit(replace(PLAIN, sense_nodes=nodes[::-1]), "sine", PEAK, FREQUENCY)

    # The means differ by 5e-9. The ripples differ by 4e-4 because a log-domain node is slightly nonlinear.
    assert forward[:-1].mean() == pytest.approx(backward[:-1].mean(), rel=1e-6)
    assert np.ptp(forward) == pytest.approx(np.ptp(backward), rel=1e-3)


# ripple against node capacitance

def test_ripple_falls_as_node_capacitance_grows():
    ripples = [model.ripple(replace(PLAIN, sense_nodes=nodes), "sine", PEAK, FREQUENCY)
               for nodes in ((), ((1e-12, 0.080),), ((4e-12, 0.080),), ((16e-12, 0.080),))]
    assert ripples == sorted(ripples, reverse=True)
    assert len(set(ripples)) == len(ripples)


def test_capacitance_for_with_nodes_meets_target():
    converter = replace(PLAIN, sense_nodes=(NODE, (2e-12, 0.060)))
    capacitance = model.capacitance_for(converter, "sine", PEAK, FREQUENCY, 0.01)
    found = model.ripple(replace(converter, capacitance=capacitance), "sine", PEAK, FREQUENCY)
    assert found == pytest.approx(0.01, rel=0.01)


# transient against the orbit

def test_transient_with_node_stays_on_orbit():
    # With a lagging node the orbit's value at phase 0 is 2e-3 above the fixed point, so the transient starts
    # there rather than at the fixed point. Its node starts at the periodic state for constant I_u, which
    # leaves about 1.3e-5 against the orbit. A transient without the node ends 3.4e-3 away.
    converter = replace(PLAIN, sense_nodes=(NODE,))
    _, orbit = model.period_orbit(converter, "sine", PEAK, FREQUENCY)
    _, iu = model.transient(converter, "sine", PEAK, FREQUENCY, orbit[0], periods=2)

    # second period, 200 samples against every other orbit sample
    assert np.abs(iu[-201:] / orbit[::2] - 1).max() < 1e-4


# refused sense nodes

@pytest.mark.parametrize("nodes", [((-2e-12, 0.08),), ((2e-12, 0.0),), ((2e-12,),), (2e-12, 0.08), "2e-12",
                                   (("2p", 0.08),), ((math.inf, 0.08),), ((2e-12, math.nan),)])
def test_converter_refuses_bad_sense_node(nodes):
    with pytest.raises(ValueError, match="sense"):
        model.Converter(sense_nodes=nodes)

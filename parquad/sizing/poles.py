"""Loss of mean Isq from the poles ahead of the squaring: the input conveyor's nodes and the loops' x and y.

Each node is a log-domain node. The conveyor's followers carry Iq e^v and Iq e^-v, so the input node passes
2 Iq sinh(v) and charges its capacitance with the rest of the input. Each follower current then passes a
mirror node (the diode and the gates of its copies), and the copies into y pass a second, flipping mirror.
A mirror node settles at the log of its input current with time constant C xi VT / I. The loops pass
2 IB sinh(v) at x and y the same way, with I2 = IB e^-v. A diode-connected sense node keeps its mean (its
charge returns each period), so only these nodes can move the output.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate

from . import model

PERIODS = 8


@dataclass(frozen=True)
class Nodes:
    """Capacitance in farads at each node ahead of the squaring."""
    conveyor_in: float = 0.0
    x: float = 0.0
    top: float = 0.0
    bottom: float = 0.0
    flip_n: float = 0.0
    flip_p: float = 0.0

    def __post_init__(self):
        for name, value in vars(self).items():
            if not value >= 0:
                raise ValueError(f"the capacitance at {name} must be 0 or more, not {value}")


def mirrored(current, state, capacitance, iq, xi_vt):
    """The copy's current and the node's rate; a node without capacitance passes its input."""
    if capacitance <= 0:
        return current, 0.0
    copy = iq * math.exp(state)
    return copy, (current - copy) / (capacitance * xi_vt)


def isq_loss(shape, peak, frequency, ib, iq, xi_vt, nodes):
    """Relative change of mean Isq against the same loops with no capacitance ahead of the squaring."""
    if min(ib, iq, xi_vt, frequency) <= 0:
        raise ValueError("the pole model needs positive currents, xi VT and frequency")
    period = 1 / frequency

    def currents(time, state):
        iin = float(model.wave(shape, peak, time * frequency))
        vin, top, bottom, flip_n, flip_p, x, y = state
        if nodes.conveyor_in > 0:
            i_n, i_p = iq * math.exp(-vin), iq * math.exp(vin)
            rate_in = (iin - (i_p - i_n)) / (nodes.conveyor_in * xi_vt)
        else:
            i_n, i_p = model.conveyor(iin, iq)
            rate_in = 0.0
        copy_p, rate_top = mirrored(float(i_p), top, nodes.top, iq, xi_vt)
        copy_n, rate_bottom = mirrored(float(i_n), bottom, nodes.bottom, iq, xi_vt)
        sink_y, rate_flip_n = mirrored(copy_p, flip_n, nodes.flip_n, iq, xi_vt)
        source_y, rate_flip_p = mirrored(copy_n, flip_p, nodes.flip_p, iq, xi_vt)
        return copy_p - copy_n, source_y - sink_y, [rate_in, rate_top, rate_bottom, rate_flip_n, rate_flip_p]

    def slope(time, state):
        into_x, into_y, rates = currents(time, state)
        x, y = state[5], state[6]
        if nodes.x > 0:
            rates += [(into_x - 2 * ib * math.sinh(x)) / (nodes.x * xi_vt),
                      (into_y - 2 * ib * math.sinh(y)) / (nodes.x * xi_vt)]
        else:
            rates += [0.0, 0.0]
        return rates

    done = integrate.solve_ivp(slope, (0, PERIODS * period), [0.0] * 7, method="LSODA", rtol=1e-9,
                               atol=1e-12, max_step=period / 400, dense_output=True)
    if not done.success:
        raise RuntimeError(f"the pole model's integration failed: {done.message}")
    times = (PERIODS - 1 + model.phases()) * period
    states = done.sol(times)
    if nodes.x > 0:
        x, y = states[5], states[6]
    else:
        flows = [currents(time, state) for time, state in zip(times, states.T)]
        x = np.arcsinh(np.array([flow[0] for flow in flows]) / (2 * ib))
        y = np.arcsinh(np.array([flow[1] for flow in flows]) / (2 * ib))
    iin = model.wave(shape, peak, model.phases())
    isq = ib * np.exp(-x) + ib * np.exp(-y) - 2 * ib
    ideal = np.sqrt(iin**2 + 4 * ib**2) - 2 * ib
    return float(isq.mean() / ideal.mean() - 1)


def output_loss(shape, peak, frequency, ib, iq, xi_vt, nodes):
    """The converter's relative error from the poles: the closed loop takes the square root of mean Isq."""
    return -(math.sqrt(1 + isq_loss(shape, peak, frequency, ib, iq, xi_vt, nodes)) - 1)


def node_pole(current, xi_vt, capacitance):
    """Pole of a log-domain node in hertz: g = I / (xi VT)."""
    if not capacitance > 0:
        raise ValueError(f"a node pole needs a positive capacitance, not {capacitance}")
    return current / xi_vt / (2 * math.pi * capacitance)

"""Loss of mean Isq from the poles ahead of the squaring: the input conveyor's node and the loops' x and y.

Each node is a log-domain node. The conveyor's followers carry Iq e^v and Iq e^-v, so the node passes
2 Iq sinh(v) and charges its capacitance with the rest of the input. The copies feed x and y, whose loops
pass 2 IB sinh(v) the same way, with I2 = IB e^-v. A diode-connected sense node keeps its mean exactly (its
charge returns each period), so only these three nodes can move the output.
"""

import math

import numpy as np
from scipy import integrate

from . import model

PERIODS = 8


def isq_loss(shape, peak, frequency, ib, iq, xi_vt, c_in, c_x):
    """Relative change of mean Isq against the same loops with no capacitance at IIN, x and y."""
    if min(ib, iq, xi_vt, frequency) <= 0 or min(c_in, c_x) < 0:
        raise ValueError("the pole model needs positive currents, xi VT and frequency, and capacitances of 0 or more")
    period = 1 / frequency

    def slope(time, state):
        iin = float(model.wave(shape, peak, time * frequency))
        conveyor, x, y = state
        into_x = 2 * iq * math.sinh(conveyor) if c_in > 0 else iin
        pin = (iin - 2 * iq * math.sinh(conveyor)) / (c_in * xi_vt) if c_in > 0 else 0.0
        if c_x > 0:
            return [pin, (into_x - 2 * ib * math.sinh(x)) / (c_x * xi_vt),
                    (-into_x - 2 * ib * math.sinh(y)) / (c_x * xi_vt)]
        return [pin, 0.0, 0.0]

    done = integrate.solve_ivp(slope, (0, PERIODS * period), [0.0, 0.0, 0.0], method="LSODA", rtol=1e-9,
                               atol=1e-12, max_step=period / 400, dense_output=True)
    if not done.success:
        raise RuntimeError(f"the pole model's integration failed: {done.message}")
    times = (PERIODS - 1 + model.phases()) * period
    conveyor, x, y = done.sol(times)
    iin = model.wave(shape, peak, model.phases())
    if c_x <= 0:
        into_x = 2 * iq * np.sinh(conveyor) if c_in > 0 else iin
        x, y = np.arcsinh(into_x / (2 * ib)), np.arcsinh(-into_x / (2 * ib))
    isq = ib * np.exp(-x) + ib * np.exp(-y) - 2 * ib
    ideal = np.sqrt(iin**2 + 4 * ib**2) - 2 * ib
    return float(isq.mean() / ideal.mean() - 1)


def output_loss(shape, peak, frequency, ib, iq, xi_vt, c_in, c_x):
    """The converter's relative error from the poles: the closed loop takes the square root of mean Isq."""
    return -(math.sqrt(1 + isq_loss(shape, peak, frequency, ib, iq, xi_vt, c_in, c_x)) - 1)


def node_pole(conductance, capacitance):
    return conductance / (2 * math.pi * capacitance)

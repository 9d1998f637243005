"""Closed-loop behavioural model of the converter: two translinear loops, the filter and the input conveyor.

The state is the untrimmed output I_u, which is N times the filter diode's current. The capacitor node sees
the squarer's sum k (I2 + I5), with k = 4 m / N, against the diode array (Mf1 and the subtraction part of
2 k m N units) and the trickle's compensation, so that d ln I_u / dt = (sinks - sources) / (xi VT C). Every
mirror carries a named relative error, which is how the sizing finds each device's gain into the output.
"""

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy import integrate, optimize

SHAPES = ("sine", "triangle")
SAMPLES = 1024

# relative errors the model knows, each a mirror ratio or a loop product
ERRORS = ("loop_in", "loop_out", "ib_in", "ib_out", "sense_in", "sense_out", "delivery", "filter_diode",
          "subtraction", "output", "conveyor_xn", "conveyor_xp", "conveyor_yn", "conveyor_yp")


def crest(shape):
    if shape == "sine":
        return math.sqrt(2)
    if shape == "triangle":
        return math.sqrt(3)
    raise ValueError(f"unknown waveform {shape!r}; the model knows {', '.join(SHAPES)}")


def rms(shape, peak):
    return peak / crest(shape)


def wave(shape, peak, phase):
    """The input current at phase (0 to 1 over a period)."""
    phase = np.asarray(phase) % 1.0
    if shape == "sine":
        return peak * np.sin(2 * np.pi * phase)
    if shape == "triangle":
        return peak * np.where(phase < 0.25, 4 * phase, np.where(phase < 0.75, 2 - 4 * phase, 4 * phase - 4))
    raise ValueError(f"unknown waveform {shape!r}; the model knows {', '.join(SHAPES)}")


@dataclass(frozen=True)
class Converter:
    """One converter at one corner: divider ratio, filter scaling, trim, trickle, capacitance and slope."""
    m: float = 1.0
    n: float = 20.0
    gain: float = 1.0
    trickle: float = 0.0
    capacitance: float = 88e-12
    xi_vt: float = 0.040
    conveyor_iq: float = 0.0
    deviation: object = 0.0
    errors: dict = field(default_factory=dict)

    def __post_init__(self):
        unknown = sorted(set(self.errors) - set(ERRORS))
        if unknown:
            raise ValueError(f"unknown error term(s) {', '.join(unknown)}")
        for name in ("m", "n", "gain", "capacitance", "xi_vt"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive, not {getattr(self, name)}")

    @property
    def k(self):
        return 4 * self.m / self.n

    def error(self, name):
        return self.errors.get(name, 0.0)

    def loop_deviation(self, ib):
        return self.deviation(ib) if callable(self.deviation) else self.deviation


def conveyor(iin, iq):
    """Class-AB follower currents with I_P - I_N = Iin and I_N I_P = Iq^2."""
    i_n = -iin / 2 + np.sqrt(iin**2 / 4 + iq**2)
    return i_n, i_n + iin


def loop_current(iin, ib, product, deviation):
    """Eq. 8 with a product error, I2 I4 = IB^2 (1 + product), and the loop's measured deviation of Isq."""
    bias = ib * math.sqrt(1 + product)
    exact = -iin / 2 + np.sqrt(iin**2 + 4 * bias**2) / 2
    return bias + (1 + deviation) * (exact - bias)


def inputs(model, iin):
    """Currents into x and y: the ideal Iin and -Iin, or the conveyor's copies with their errors."""
    if model.conveyor_iq <= 0:
        return iin, -iin
    i_n, i_p = conveyor(iin, model.conveyor_iq)
    into_x = i_p * (1 + model.error("conveyor_xp")) - i_n * (1 + model.error("conveyor_xn"))
    into_y = -(i_p * (1 + model.error("conveyor_yp")) - i_n * (1 + model.error("conveyor_yn")))
    return into_x, into_y


def net_current(model, iu, iin):
    """Current that charges the capacitor node towards a larger I_u, at each input sample."""
    ib = model.m * iu
    deviation = model.loop_deviation(ib + model.trickle)
    into_x, into_y = inputs(model, iin)
    ib_in = ib * (1 + model.error("ib_in")) + model.trickle
    ib_out = ib * (1 + model.error("ib_out")) + model.trickle
    i2 = loop_current(into_x, ib_in, model.error("loop_in"), deviation) * (1 + model.error("sense_in"))
    i5 = loop_current(into_y, ib_out, model.error("loop_out"), deviation) * (1 + model.error("sense_out"))
    k = model.k
    sinks = k * (1 + model.error("delivery")) * (i2 + i5)
    diode = iu / model.n * ((1 + model.error("filter_diode")) + 2 * k * model.m * model.n
                            * (1 + model.error("subtraction")))
    return sinks - diode - 2 * k * model.trickle


def phases(samples=SAMPLES):
    return (np.arange(samples) + 0.5) / samples


def mean_net(model, iu, shape, peak):
    return float(np.mean(net_current(model, iu, wave(shape, peak, phases()))))


def fixed_point(model, shape, peak):
    """I_u at which the period mean of the capacitor node's current is zero."""
    scale = rms(shape, peak)
    low, high = 1e-4 * scale, 10 * scale
    if not mean_net(model, low, shape, peak) > 0 > mean_net(model, high, shape, peak):
        raise ValueError(f"no fixed point for a {shape} of {peak:g} A between {low:g} and {high:g} A")
    return optimize.brentq(lambda iu: mean_net(model, iu, shape, peak), low, high, xtol=1e-16, rtol=1e-12)


def output(model, iu):
    return model.gain * (1 + model.error("output")) * iu


def relative_error(model, shape, peak):
    """Eq. 28: (Irms - Iout) / Irms at the fixed point."""
    reference = rms(shape, peak)
    return (reference - output(model, fixed_point(model, shape, peak))) / reference


def dc_fixed_point(model, current):
    """I_u with a DC input equal to the waveform's rms, the start point of a transient bench."""
    def net(iu):
        return float(net_current(model, iu, np.array([current]))[0])
    return optimize.brentq(net, 1e-4 * current, 10 * current, xtol=1e-16, rtol=1e-12)


def rate(model, iu_net):
    return iu_net / (model.xi_vt * model.capacitance)


def period_orbit(model, shape, peak, frequency, steps=400):
    """The periodic steady state of ln I_u over one period, found by shooting from the averaged fixed point."""
    period = 1 / frequency

    def slope(time, state):
        iin = wave(shape, peak, np.array([time * frequency]))
        return rate(model, net_current(model, math.exp(state[0]), iin))

    def once(start):
        done = integrate.solve_ivp(slope, (0, period), [start], method="RK45", rtol=1e-10, atol=1e-12,
                                   max_step=period / 100, dense_output=True)
        if not done.success:
            raise RuntimeError(f"the period integration failed: {done.message}")
        return done

    centre = math.log(fixed_point(model, shape, peak))
    mismatch = lambda start: once(start).y[0, -1] - start
    start = optimize.brentq(mismatch, centre - 0.05, centre + 0.05, xtol=1e-13)
    times = np.linspace(0, period, steps + 1)
    return times, np.exp(once(start).sol(times)[0])


def ripple(model, shape, peak, frequency):
    """Peak-to-peak over the mean of the output in periodic steady state."""
    _, iu = period_orbit(model, shape, peak, frequency)
    return (iu.max() - iu.min()) / iu[:-1].mean()


def capacitance_for(model, shape, peak, frequency, target):
    """The capacitance at which the ripple is exactly the target; the ripple falls as 1 / C."""
    capacitance = model.capacitance
    for _ in range(4):
        found = ripple(replace(model, capacitance=capacitance), shape, peak, frequency)
        capacitance *= found / target
    return capacitance


def time_constant(model, shape, peak):
    """Small-signal time constant of the averaged loop at its fixed point."""
    iu = fixed_point(model, shape, peak)
    step = 1e-4 * iu
    slope = (mean_net(model, iu + step, shape, peak) - mean_net(model, iu - step, shape, peak)) / (2 * step)
    return -model.xi_vt * model.capacitance / (iu * slope)


def settle(model, shape, start, peak, band=0.01, limit=1.0):
    """Time for the averaged loop to come within band of the fixed point at peak, from I_u = start."""
    final = fixed_point(model, shape, peak)

    def slope(time, state):
        return [rate(model, mean_net(model, math.exp(state[0]), shape, peak))]

    def inside(time, state):
        return abs(math.exp(state[0]) / final - 1) - band
    inside.terminal = True
    done = integrate.solve_ivp(slope, (0, limit), [math.log(start)], events=inside, rtol=1e-8, atol=1e-10,
                               max_step=limit / 200)
    if not done.t_events[0].size:
        raise RuntimeError(f"the loop did not come within {band:.0%} of its fixed point in {limit} s")
    return float(done.t_events[0][0])


def transient(model, shape, peak, frequency, start, periods):
    """Direct integration of the converter's equation over whole periods; returns times and I_u."""
    def slope(time, state):
        iin = wave(shape, peak, np.array([time * frequency]))
        return rate(model, net_current(model, math.exp(state[0]), iin))
    end = periods / frequency
    done = integrate.solve_ivp(slope, (0, end), [math.log(start)], method="RK45", rtol=1e-9, atol=1e-12,
                               max_step=1 / (60 * frequency), dense_output=True)
    if not done.success:
        raise RuntimeError(f"the transient integration failed: {done.message}")
    times = np.linspace(0, end, periods * 200 + 1)
    return times, np.exp(done.sol(times)[0])

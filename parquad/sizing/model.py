"""Closed-loop behavioural model of the converter: two translinear loops, the filter and the input conveyor.

The state is the untrimmed output I_u, which is N times the filter diode's current. The capacitor node sees
the squarer's sum k (I2 + I5), with k = 4 m / N, against the diode array (Mf1 and the subtraction part of
2 k m N units) and the trickle's compensation, so that d ln I_u / dt = (sinks - sources) / (xi VT C). In the
time-domain functions the sum first passes the sense nodes, log-domain mirror nodes that low-pass it without
moving its mean. Every mirror carries a named relative error, which is how the sizing finds each device's
gain into the output.
"""

import math
import numbers
from dataclasses import dataclass, field, replace

import numpy as np
from scipy import integrate, optimize

SHAPES = ("sine", "triangle")
SAMPLES = 1024

# an orbit is periodic when no ln current moves by more than this over one period
ORBIT_TOLERANCE = 1e-7
# periods a shot may take to bring the sense nodes to their periodic state
NODE_PERIODS = 20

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
    """One converter at one corner: divider ratio, filter scaling, trim, trickle, capacitance and slope.

    sense_nodes holds a (capacitance in F, xi_vt in V) pair for each mirror node between the loops' sum and
    the capacitor node, in signal order.
    """
    m: float = 1.0
    n: float = 20.0
    gain: float = 1.0
    trickle: float = 0.0
    capacitance: float = 88e-12
    xi_vt: float = 0.040
    conveyor_iq: float = 0.0
    deviation: object = 0.0
    errors: dict = field(default_factory=dict)
    sense_nodes: tuple = ()

    def __post_init__(self):
        unknown = sorted(set(self.errors) - set(ERRORS))
        if unknown:
            raise ValueError(f"unknown error term(s) {', '.join(unknown)}")
        for name in ("m", "n", "gain", "capacitance", "xi_vt"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive, not {getattr(self, name)}")
        check_nodes(self.sense_nodes)

    @property
    def k(self):
        return 4 * self.m / self.n

    def error(self, name):
        return self.errors.get(name, 0.0)

    def loop_deviation(self, ib):
        return self.deviation(ib) if callable(self.deviation) else self.deviation


def check_nodes(nodes):
    if not isinstance(nodes, (tuple, list)):
        raise ValueError(f"sense_nodes must be a tuple of (capacitance, xi_vt) pairs, not {nodes!r}")
    for index, node in enumerate(nodes):
        if not isinstance(node, (tuple, list)) or len(node) != 2:
            raise ValueError(f"sense node {index} must be a (capacitance, xi_vt) pair, not {node!r}")
        if not all(isinstance(value, numbers.Real) and math.isfinite(value) and value > 0 for value in node):
            raise ValueError(f"sense node {index} needs a positive finite capacitance and xi_vt, not {node!r}")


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


def loop_sum(model, iu, iin):
    """The loops' sum I2 + I5 with the sense errors, at each input sample."""
    ib = model.m * iu
    deviation = model.loop_deviation(ib + model.trickle)
    into_x, into_y = inputs(model, iin)
    ib_in = ib * (1 + model.error("ib_in")) + model.trickle
    ib_out = ib * (1 + model.error("ib_out")) + model.trickle
    i2 = loop_current(into_x, ib_in, model.error("loop_in"), deviation) * (1 + model.error("sense_in"))
    i5 = loop_current(into_y, ib_out, model.error("loop_out"), deviation) * (1 + model.error("sense_out"))
    return i2 + i5


def filter_current(model, iu, delivered):
    """Current that charges the capacitor node towards a larger I_u when the summing path delivers a sum."""
    k = model.k
    sinks = k * (1 + model.error("delivery")) * delivered
    diode = iu / model.n * ((1 + model.error("filter_diode")) + 2 * k * model.m * model.n
                            * (1 + model.error("subtraction")))
    return sinks - diode - 2 * k * model.trickle


def net_current(model, iu, iin):
    """Current that charges the capacitor node towards a larger I_u, at each input sample."""
    # The sum goes to F directly here, past the sense nodes. A node returns its charge within a period and
    # passes the period mean of its current unchanged, which is all the averaged functions use.
    return filter_current(model, iu, loop_sum(model, iu, iin))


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


def slopes(model, shape, peak, frequency):
    """Rates of the state [ln I_u, ln I_out of each sense node] for solve_ivp."""
    def slope(time, state):
        iu = math.exp(state[0])
        current = loop_sum(model, iu, wave(shape, peak, np.array([time * frequency])))
        outputs = np.exp(state[1:])
        rates = []
        for index, (capacitance, xi_vt) in enumerate(model.sense_nodes):
            out = outputs[index:index + 1]
            rates.append((current - out) / (xi_vt * capacitance))
            current = out
        return np.concatenate([rate(model, filter_current(model, iu, current)), *rates])
    return slope


def solver(model):
    """RK45 for I_u alone and LSODA with sense nodes, since a small node is stiff against the filter."""
    return "LSODA" if model.sense_nodes else "RK45"


def one_period(model, slope, state, period):
    done = integrate.solve_ivp(slope, (0, period), state, method=solver(model), rtol=1e-10, atol=1e-12,
                               max_step=period / 100, dense_output=True)
    if not done.success:
        raise RuntimeError(f"the period integration failed: {done.message}")
    return done


def carry(model, slope, log_iu, nodes, period):
    """Runs periods from ln I_u = log_iu, the nodes starting where the last ended, up to one that repeats."""
    for _ in range(NODE_PERIODS):
        done = one_period(model, slope, [log_iu, *nodes], period)
        if np.all(np.abs(done.y[1:, -1] - nodes) <= ORBIT_TOLERANCE):
            return done
        nodes = done.y[1:, -1]
    raise RuntimeError(f"the sense nodes did not repeat within {ORBIT_TOLERANCE:g} in {NODE_PERIODS} periods")


def settled_nodes(model, shape, peak, frequency, iu):
    """ln I_out of each sense node at the start of a period, in periodic state at constant I_u."""
    if not model.sense_nodes:
        return []
    slope = slopes(model, shape, peak, frequency)

    def frozen(time, state):
        rates = slope(time, state)
        rates[0] = 0.0
        return rates

    mean = math.log(np.mean(loop_sum(model, iu, wave(shape, peak, phases()))))
    guess = [mean] * len(model.sense_nodes)
    return list(carry(model, frozen, math.log(iu), guess, 1 / frequency).y[1:, -1])


def period_orbit(model, shape, peak, frequency, steps=400):
    """The periodic steady state of ln I_u over one period, found by shooting from the averaged fixed point.

    The sense nodes are not shot. They are fast against the filter, and each shot repeats its period, with
    the nodes' end state as the next start, until they repeat as well.
    """
    period = 1 / frequency
    slope = slopes(model, shape, peak, frequency)
    iu = fixed_point(model, shape, peak)
    centre = math.log(iu)
    last_start, last_nodes = centre, np.array(settled_nodes(model, shape, peak, frequency, iu))

    # Start each shot's nodes where the last shot left them, moved by the change in ln I_u. The nodes
    # follow ln I_u closely, and this saves a few periods in every shot.
    def once(start):
        nonlocal last_start, last_nodes
        done = carry(model, slope, start, last_nodes + (start - last_start), period)
        last_start, last_nodes = start, done.y[1:, -1]
        return done

    # Stop at 1e-9 in ln I_u when there are nodes. Their tolerance leaves noise of 1e-10 to 1e-8 in the
    # mismatch, and brentq would spend many shots bisecting it towards 1e-13.
    precision = 1e-9 if model.sense_nodes else 1e-13
    mismatch = lambda start: once(start).y[0, -1] - start
    start = optimize.brentq(mismatch, centre - 0.05, centre + 0.05, xtol=precision)
    orbit = once(start)

    drift = np.abs(orbit.y[:, -1] - orbit.y[:, 0]).max()
    if drift > ORBIT_TOLERANCE:
        raise RuntimeError(f"the orbit is not periodic: a ln current moves by {drift:.3g} over the period")
    times = np.linspace(0, period, steps + 1)
    return times, np.exp(orbit.sol(times)[0])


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
    # A trial step much longer than the loop's time constant can overshoot ln I_u far enough to overflow.
    longest = min(limit / 200, time_constant(model, shape, peak))
    done = integrate.solve_ivp(slope, (0, limit), [math.log(start)], events=inside, rtol=1e-8, atol=1e-10,
                               max_step=longest)
    if not done.t_events[0].size:
        raise RuntimeError(f"the loop did not come within {band:.0%} of its fixed point in {limit} s")
    return float(done.t_events[0][0])


def transient(model, shape, peak, frequency, start, periods):
    """Direct integration of the converter's equations over whole periods; returns times and I_u.

    The sense nodes start in their periodic state at constant I_u = start.
    """
    state = [math.log(start), *settled_nodes(model, shape, peak, frequency, start)]
    end = periods / frequency
    done = integrate.solve_ivp(slopes(model, shape, peak, frequency), (0, end), state, method=solver(model),
                               rtol=1e-9, atol=1e-12, max_step=1 / (60 * frequency), dense_output=True)
    if not done.success:
        raise RuntimeError(f"the transient integration failed: {done.message}")
    times = np.linspace(0, end, periods * 200 + 1)
    return times, np.exp(done.sol(times)[0])

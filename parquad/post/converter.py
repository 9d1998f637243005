#!/usr/bin/env python3
"""Converter figures from the transient benches accuracy, wide, mismatch and dynamics.

Each run is written by wrdata as time, iin, iout and idd, followed by constant columns that carry the run's
window, period and other settings. The time steps of a transient run are uneven, so every mean is a trapezoid
integral over time divided by its span, and a run counts only where the mean output over its last window agrees
with the window before. Only the standard library is used, because signoff runs this with whatever python3 is
first on PATH.
"""

import bisect
import math
import os
import re
import sys
from pathlib import Path

SETTLE_AGREE = 0.002  # the last two window means may differ by this share of the last
SETTLE_BAND = 0.01  # the period average must stay this close to its final value
MISMATCH_LIMIT_PCT = 8  # the specification's limit on |error| of one mismatch run
RIPPLE_TARGET = 0.01  # the ripple that the tool's c_ripple is sized for
CONSTANT_REL = 1e-6  # the spread of a constant column, relative to its value
WHOLE_PERIODS_REL = 1e-6  # the window against a whole number of periods
MIN_ROWS = 2

BENCHES = ["accuracy", "wide", "mismatch", "dynamics"]
COLUMNS = ["time", "iin", "iout", "idd", "window", "period"]
SHAPES = ["sine", "triangle"]
PEAKS = {"accuracy": [20, 50, 100], "wide": [10, 30, 100, 300, 500]}  # nA
MISMATCH_CASE = "mismatch_sine_50.dat"
DYNAMICS_WAVES = {shape: f"dynamics_{shape}_100.dat" for shape in SHAPES}
DYNAMICS_STEP = "dynamics_step.dat"
DYNAMICS_STARTUP = "dynamics_startup.dat"


class BenchError(RuntimeError):
    pass


def read(path, names):
    """The columns of a wrdata file with a single scale and vector names, by name, under a header of names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no run data; the deck did not write it")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)]
    lines = [(number, words) for number, words in lines if words]
    if not lines:
        raise BenchError(f"{path}: empty")
    header = lines[0][1]
    if [word.lower() for word in header] != names:
        raise BenchError(f"{path}: the header is {' '.join(header)!r}, not {' '.join(names)!r}")

    rows, numbers = [], []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise BenchError(f"{path}: line {number} has {len(words)} values, the header names {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}: line {number} holds text where a number belongs: {' '.join(words)!r}") from None
        if not all(map(math.isfinite, values)):
            raise BenchError(f"{path}: line {number} holds a number that is not finite: {' '.join(words)!r}")
        rows.append(values)
        numbers.append(number)
    if len(rows) < MIN_ROWS:
        raise BenchError(f"{path}: the run has {len(rows)} rows; it needs {MIN_ROWS} or more")

    for k in range(1, len(rows)):
        if rows[k][0] <= rows[k - 1][0]:
            raise BenchError(f"{path}: time does not rise from line {numbers[k - 1]} to line {numbers[k]}")
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def integral(times, values, start, end):
    """Trapezoid integral of the sampled values from start to end, both within the samples."""
    parts = []
    k = max(bisect.bisect_right(times, start) - 1, 0)
    while k < len(times) - 1 and times[k] < end:
        low, high = max(times[k], start), min(times[k + 1], end)
        if high > low:
            slope = (values[k + 1] - values[k]) / (times[k + 1] - times[k])
            at_low = values[k] + slope * (low - times[k])
            at_high = values[k] + slope * (high - times[k])
            parts.append((high - low) * (at_low + at_high) / 2)
        k += 1
    return math.fsum(parts)


def cumulative(times, values):
    """The trapezoid integral of the values from the first time to each time."""
    total = [0.0]
    for k in range(1, len(times)):
        total.append(total[-1] + (times[k] - times[k - 1]) * (values[k] + values[k - 1]) / 2)
    return total


def interpolate(xs, ys, x):
    """ys at x, linear between the rising points xs."""
    # Clamp x to the points, because t - P at the first judged time t = start + P can round to just below start.
    x = min(max(x, xs[0]), xs[-1])
    k = min(max(bisect.bisect_right(xs, x), 1), len(xs) - 1)
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])


def within_limit(err_pct):
    """1 where a mismatch run's |error| meets the specification's limit, else 0."""
    return 1 if abs(err_pct) <= MISMATCH_LIMIT_PCT else 0


class Run:
    """One transient run of a bench, read from its file, with its constant settings checked."""

    def __init__(self, path, settings=()):
        self.path = Path(path)
        names = COLUMNS + list(settings)
        columns = read(self.path, names)
        self.time = columns["time"]
        self.iin = columns["iin"]
        self.iout = columns["iout"]
        self.idd = columns["idd"]
        self.end = self.time[-1]
        self.settings = {name: self.constant(name, columns[name]) for name in names[4:]}
        self.window = self.settings["window"]
        self.period = self.settings["period"]
        periods = self.window / self.period
        if round(periods) < 1 or abs(periods - round(periods)) > WHOLE_PERIODS_REL * periods:
            raise self.error(
                f"the window of {self.window:g} s is {periods:.7g} periods of {self.period:g} s, not a whole number"
            )
        self.averages = None

    def error(self, message):
        return BenchError(f"{self.path}: {message}")

    def constant(self, name, values):
        first = values[0]
        if first <= 0:
            raise self.error(f"the {name} column holds {first:g}, not a positive value")
        if max(values) - min(values) > CONSTANT_REL * first:
            raise self.error(f"the {name} column is not constant: it runs from {min(values):g} to {max(values):g}")
        return first

    def mean(self, values, start, end):
        return integral(self.time, values, start, end) / (end - start)

    def settled_output(self, end, label):
        """The mean output over the window up to end, which must agree with the window before it."""
        start = end - 2 * self.window
        if start < self.time[0]:
            raise self.error(f"the data start at {self.time[0]:g} s, after {label} less two windows ({start:g} s)")
        before = self.mean(self.iout, start, end - self.window)
        last = self.mean(self.iout, end - self.window, end)
        if last <= 0:
            raise self.error(f"the mean output over the last window before {label} is {last:g} A, not positive")
        if abs(last - before) > SETTLE_AGREE * abs(last):
            raise self.error(
                f"not settled before {label}: the mean output is {before:.6g} A over the window before last and "
                f"{last:.6g} A over the last window, {100 * (last - before) / last:+.3g} % apart, "
                f"more than {100 * SETTLE_AGREE:g} %"
            )
        return last

    def last_window(self, values):
        return self.mean(values, self.end - self.window, self.end)

    def settle_time(self, origin, stop, final, label):
        """Time from origin until the period average of the output stays within SETTLE_BAND of final.

        The average is judged at the data times from origin + P to stop, and it must end inside the band.
        """
        if origin < self.time[0]:
            raise self.error(f"{label} = {origin:g} s lies before the data start at {self.time[0]:g} s")
        if self.averages is None:
            charge = cumulative(self.time, self.iout)
            first = self.time[0] + self.period
            self.averages = [
                (t, (q - interpolate(self.time, charge, t - self.period)) / self.period)
                for t, q in zip(self.time, charge)
                if t >= first
            ]

        begin = origin + self.period
        points = [(t, average) for t, average in self.averages if begin <= t <= stop]
        if not points:
            raise self.error(f"no data from {label} + P ({begin:g} s) to {stop:g} s to judge the settling on")
        broken = [t for t, average in points if abs(average / final - 1) > SETTLE_BAND]
        if broken and broken[-1] == points[-1][0]:
            t, average = points[-1]
            raise self.error(
                f"not settled after {label}: the period average is {average:.6g} A at {t:g} s, "
                f"{100 * (average / final - 1):+.3g} % from the final {final:.6g} A, outside {100 * SETTLE_BAND:g} %"
            )
        return (broken[-1] if broken else begin) - origin


# accuracy, wide and mismatch

def case_paths(folder, bench):
    """(shape, peak, path) of every <bench>_<shape>_<peak>.dat in folder, in the bench's order."""
    folder = Path(folder)
    found = {}
    for path in sorted(folder.glob(f"{bench}_*.dat")):
        match = re.fullmatch(rf"{bench}_(sine|triangle)_([1-9][0-9]*)\.dat", path.name)
        if not match:
            raise BenchError(f"{path}: not a case of the {bench} bench, which writes {bench}_<shape>_<peak in nA>.dat")
        found[(match[1], int(match[2]))] = path
    if not found:
        raise BenchError(f"{folder}: no {bench}_*.dat files; the deck did not write them")

    wanted = [(shape, peak) for shape in SHAPES for peak in PEAKS[bench]]
    missing = [f"{shape}_{peak}" for shape, peak in wanted if (shape, peak) not in found]
    if missing:
        raise BenchError(f"{folder}: the {bench} bench has no case {', '.join(missing)}")
    unknown = [f"{shape}_{peak}" for shape, peak in found if (shape, peak) not in wanted]
    if unknown:
        raise BenchError(f"{folder}: the {bench} bench has no case {', '.join(unknown)} in its list")
    return [(shape, peak, found[(shape, peak)]) for shape, peak in wanted]


def input_rms(run):
    """The rms of iin over the last window."""
    return math.sqrt(run.last_window([current * current for current in run.iin]))


def error_pct(run):
    """Eq. 28 in percent: the rms of iin over the last window against the settled mean output."""
    output = run.settled_output(run.end, "the end of the run")
    reference = input_rms(run)
    if reference <= 0:
        raise run.error("the input has no rms over the last window")
    return 100 * (reference - output) / reference


def accuracy_figures(folder, bench):
    found = {}
    for shape, peak, path in case_paths(folder, bench):
        found[f"err_{shape}_{peak}_pct"] = error_pct(Run(path))
    found["err_max_pct"] = max(map(abs, found.values()))
    return found


def mismatch_figures(folder):
    err = error_pct(Run(Path(folder) / MISMATCH_CASE))
    return {"err_pct": err, "within_8pct": within_limit(err)}


# dynamics

def ripple_figures(run):
    """The ripple over the last window as a share of the mean output, and the tool's c_ripple against it in %."""
    output = run.settled_output(run.end, "the end of the run")
    start = run.end - run.window
    inside = [current for t, current in zip(run.time, run.iout) if start <= t <= run.end]
    ripple = (max(inside) - min(inside)) / output
    if ripple <= 0:
        raise run.error("the output has no ripple over the last window, so no capacitance for 1 % follows from it")

    # the ripple scales as 1 / C
    implied = run.settings["c_total"] * ripple / RIPPLE_TARGET
    return ripple, 100 * (run.settings["c_ripple"] - implied) / implied


def step_times(run):
    """Settling times after the step up at t_up and the step down at t_down."""
    up, down = run.settings["t_up"], run.settings["t_down"]
    if not up < down < run.end:
        raise run.error(f"t_up = {up:g} s, t_down = {down:g} s and the end at {run.end:g} s do not rise")
    final_up = run.settled_output(down, "t_down")
    final_down = run.settled_output(run.end, "the end of the run")
    span = 2 * run.window
    return (
        run.settle_time(up, down - span, final_up, "t_up"),
        run.settle_time(down, run.end - span, final_down, "t_down"),
    )


def startup_time(run):
    """Time from t_on until the output stays near its final value, starting from an empty capacitor."""
    start = run.settings["t_on"]
    if not start < run.end:
        raise run.error(f"t_on = {start:g} s is not before the end at {run.end:g} s")
    final = run.settled_output(run.end, "the end of the run")
    return run.settle_time(start, run.end - 2 * run.window, final, "t_on")


def dynamics_figures(folder):
    folder = Path(folder)
    waves = {shape: Run(folder / name, ["c_total", "c_ripple"]) for shape, name in DYNAMICS_WAVES.items()}
    step = Run(folder / DYNAMICS_STEP, ["t_up", "t_down"])
    startup = Run(folder / DYNAMICS_STARTUP, ["t_on"])

    ripples, deviations = {}, {}
    for shape, run in waves.items():
        ripples[shape], deviations[shape] = ripple_figures(run)
    supply = waves["sine"].last_window(waves["sine"].idd)
    if supply <= 0:
        raise waves["sine"].error(f"the mean supply current over the last window is {supply:g} A, not positive")
    settle_up, settle_down = step_times(step)
    start = startup_time(startup)

    found = {f"ripple_{shape}_pct": 100 * ripple for shape, ripple in ripples.items()}
    found["ripple_pct"] = 100 * max(ripples.values())
    found["idd_ua"] = supply * 1e6
    found.update({f"cap_dev_{shape}_pct": deviation for shape, deviation in deviations.items()})
    found["cap_dev_pct"] = max(map(abs, deviations.values()))
    found["settle_up_us"] = settle_up * 1e6
    found["settle_down_us"] = settle_down * 1e6
    found["startup_ms"] = start * 1e3
    return found


def bench_figures(bench, folder):
    if bench in PEAKS:
        return accuracy_figures(folder, bench)
    if bench == "mismatch":
        return mismatch_figures(folder)
    if bench == "dynamics":
        return dynamics_figures(folder)
    raise BenchError(f"unknown bench {bench!r}; the benches are {', '.join(BENCHES)}")


def main(argv=None):
    arguments = list(argv if argv is not None else sys.argv[1:])
    try:
        if not 1 <= len(arguments) <= 2:
            raise BenchError(f"usage: converter.py BENCH [FOLDER], with BENCH one of {', '.join(BENCHES)}")
        folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", "."))
        found = bench_figures(arguments[0], folder)
    except BenchError as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

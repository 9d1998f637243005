#!/usr/bin/env python3
"""Squarer figures of tl_loop from its DC sweeps at three loop currents, against eq. 8 and eq. 14.

The deck writes each sweep of Iin from -2 IB to +2 IB to squarer_1.dat ... squarer_3.dat in rising IB, as
columns Iin, IB, I2 and I4, or for the squarer cell ("sum") Iin, IB and the summed I2 + I5. Each sweep gives
the deviations from the exact solutions, the zero-input errors and the mean of the converter's squarer output
over a sine and a triangle of rms IB. Only the standard library is used, because signoff runs this with
whatever python3 is first on PATH.
"""

import bisect
import math
import os
import sys
from pathlib import Path

SWEEPS = 3  # squarer_1.dat ... squarer_3.dat, ascending IB
SAMPLES = 4000  # points over one period of each waveform
MIN_POINTS = 5
IB_CONSTANT_REL = 1e-6  # the IB column's spread, relative to its value
IB_SPAN_REL = 1e-3  # the IB column against the sweep span / 4
WAVES = {"sine": math.sqrt(2), "tri": math.sqrt(3)}  # peak over IB for an rms of IB


class BenchError(RuntimeError):
    pass


def read(path, second="i4"):
    """Rows of (iin, ib, i2, i4) from ngspice's wrdata with a single scale and vector names, or of (iin, ib, isum)
    for the squarer cell's summed output."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no sweep data; the deck did not write it")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path}: empty")
    names = ["ib", "isum"] if second == "isum" else ["ib", "i2", second]
    count = len(names) + 1
    head = [word.lower() for word in lines[0]]
    if head[1:] != names:
        raise BenchError(f"{path}: the header is {' '.join(lines[0])!r}, not a sweep scale, {', '.join(names)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}: line {number} is not {count} numbers: {' '.join(words)!r}") from None
        if len(values) != count or not all(map(math.isfinite, values)):
            raise BenchError(f"{path}: line {number} is not {count} finite numbers: {' '.join(words)!r}")
        rows.append(tuple(values))
    return rows


def eq8(current_in, bias):
    """I2 of the loop: -Iin/2 + sqrt(Iin^2/4 + IB^2)."""
    return -current_in / 2 + math.sqrt(current_in**2 + 4 * bias**2) / 2


def exact_square(current_in, bias):
    """Isq_exact = I2 + I4 - 2 IB with I2 from eq. 8 and I4 = Iin + I2."""
    return math.sqrt(current_in**2 + 4 * bias**2) - 2 * bias


def waveform(shape, peak, samples=SAMPLES):
    """One period of a sine or a triangle of the given peak, sampled at the middles of equal time steps."""
    times = [(k + 0.5) / samples for k in range(samples)]
    if shape == "sine":
        return [peak * math.sin(2 * math.pi * t) for t in times]
    if shape == "tri":
        return [peak * (1 - 4 * abs(t - 0.5)) for t in times]
    raise ValueError(f"unknown waveform {shape!r}")


def interpolate(xs, ys, x):
    """ys at x, linear between the rising points xs; x must lie within them."""
    if not xs[0] <= x <= xs[-1]:
        raise BenchError(f"Iin = {x:g} A lies outside the sweep")
    k = min(max(bisect.bisect_right(xs, x), 1), len(xs) - 1)
    x0, x1 = xs[k - 1], xs[k]
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - x0) / (x1 - x0)


def pick(values, how):
    """One value out of several (sweeps, corners, kits).

    how: "worst" the value of largest magnitude, sign kept; "magnitude" the largest magnitude;
    "least" and "greatest"; "spread" greatest minus least.
    """
    values = list(values)
    if not values:
        raise BenchError("nothing to pick from")
    if how == "worst":
        return max(values, key=abs)
    if how == "magnitude":
        return max(map(abs, values))
    if how == "least":
        return min(values)
    if how == "greatest":
        return max(values)
    if how == "spread":
        return max(values) - min(values)
    raise ValueError(f"unknown pick {how!r}")


def sweep_figures(rows, second="i4"):
    """Figures of one sweep from its rows of (iin, ib, i2, i4), or of the squarer cell's (iin, ib, isum) with
    second = "isum".

    Returns ib (A) and points, then i2_dev_pct, i4_dev_pct, isq_dev_pct (magnitudes), i2_zero_pct,
    i4_zero_pct, sine_dev_pct and tri_dev_pct (signed). The summed output gives isq_dev_pct, sum_zero_pct
    (the sum at Iin = 0 against 2 IB), sine_dev_pct and tri_dev_pct.
    """
    if len(rows) < MIN_POINTS:
        raise BenchError(f"the sweep has {len(rows)} points; it needs {MIN_POINTS} or more")
    currents = [row[0] for row in rows]
    biases = [row[1] for row in rows]
    bias = biases[0]
    if bias <= 0:
        raise BenchError(f"the IB column holds {bias:g} A, not a positive current")
    if max(biases) - min(biases) > IB_CONSTANT_REL * bias:
        raise BenchError(f"the IB column is not constant: it runs from {min(biases):g} A to {max(biases):g} A")
    for number, (before, after) in enumerate(zip(currents, currents[1:]), start=2):
        if after <= before:
            raise BenchError(f"Iin does not rise from point {number - 1} to point {number}")
    low, high = currents[0], currents[-1]
    span_bias = (high - low) / 4
    if abs(low + high) > 1e-3 * span_bias:
        raise BenchError(f"the sweep from {low:g} A to {high:g} A is not symmetric about Iin = 0")
    step = (high - low) / (len(rows) - 1)
    zero = min(rows, key=lambda row: abs(row[0]))
    if abs(zero[0]) > 1e-3 * step:
        raise BenchError("the sweep has no point at Iin = 0")
    if abs(bias - span_bias) > IB_SPAN_REL * span_bias:
        raise BenchError(
            f"the IB column, {bias:g} A, disagrees with the sweep span / 4, {span_bias:g} A, "
            f"by {100 * (bias - span_bias) / span_bias:+.3g} %, more than {100 * IB_SPAN_REL:g} %"
        )

    square_edge = exact_square(2 * bias, bias)  # (2 sqrt 2 - 2) IB
    if second == "isum":
        return summed_figures(rows, bias, zero, currents, square_edge)
    i2_dev, i4_dev, isq_dev = [], [], []
    for current_in, _, i2, i4 in rows:
        expected2 = eq8(current_in, bias)
        expected4 = current_in + expected2
        square = i2 + i4 - 2 * bias
        i2_dev.append(100 * (i2 - expected2) / expected2)
        i4_dev.append(100 * (i4 - expected4) / expected4)
        isq_dev.append(100 * (square - exact_square(current_in, bias)) / square_edge)
    found = {
        "ib": bias,
        "points": len(rows),
        "i2_dev_pct": pick(i2_dev, "magnitude"),
        "i4_dev_pct": pick(i4_dev, "magnitude"),
        "isq_dev_pct": pick(isq_dev, "magnitude"),
        "i2_zero_pct": 100 * (zero[2] - bias) / bias,
        "i4_zero_pct": 100 * (zero[3] - bias) / bias,
    }

    # The converter sums I2 of the inward loop and I5 of the outward loop. The loop cell's I5 is its I2 at
    # -Iin, and the sweep is symmetric with a point at 0, so row k and the k-th row from the end carry +Iin
    # and -Iin.
    outward = [row[2] for row in reversed(rows)]
    sums = [row[2] + mirror - 2 * bias for row, mirror in zip(rows, outward)]
    return {**found, **wave_deviations(currents, sums, bias)}


def wave_deviations(currents, sums, bias):
    """sine_dev_pct and tri_dev_pct: the mean of the squarer output over each waveform of rms IB against the
    exact loops."""
    found = {}
    for shape, crest in WAVES.items():
        wave = waveform(shape, crest * bias)
        simulated = math.fsum(interpolate(currents, sums, x) for x in wave) / len(wave)
        exact = math.fsum(exact_square(x, bias) for x in wave) / len(wave)
        found[f"{shape}_dev_pct"] = 100 * (simulated - exact) / exact
    return found


def summed_figures(rows, bias, zero, currents, square_edge):
    """Figures of one sweep of the squarer cell's summed output I2 + I5."""
    sums = [row[2] - 2 * bias for row in rows]
    deviations = [100 * (square - exact_square(current_in, bias)) / square_edge
                  for (current_in, *_), square in zip(rows, sums)]
    found = {"ib": bias, "points": len(rows), "isq_dev_pct": pick(deviations, "magnitude"),
             "sum_zero_pct": 100 * (zero[2] - 2 * bias) / (2 * bias)}
    return {**found, **wave_deviations(currents, sums, bias)}


def suffix(bias):
    """_ibN with N the loop current in nA, rounded half up."""
    return f"_ib{math.floor(bias * 1e9 + 0.5)}"


PER_IB = ["sine_dev_pct", "tri_dev_pct", "i2_zero_pct", "i4_zero_pct"]
# figure over all sweeps: (name, the per-sweep figure it is picked from, how)
OVER_IB = [
    ("isq_dev_pct", "isq_dev_pct", "greatest"),
    ("i2_dev_pct", "i2_dev_pct", "greatest"),
    ("i4_dev_pct", "i4_dev_pct", "greatest"),
    ("i2_zero_pct", "i2_zero_pct", "worst"),
    ("i4_zero_pct", "i4_zero_pct", "worst"),
]


SUM_PER_IB = ["sine_dev_pct", "tri_dev_pct", "sum_zero_pct"]
SUM_OVER_IB = [("isq_dev_pct", "isq_dev_pct", "greatest"), ("sum_zero_pct", "sum_zero_pct", "worst")]


def combine(sweeps, second="i4"):
    """The printed figures from the figures of each sweep (sweep_figures), given in ascending IB.

    Per IB, sine_dev_pct, tri_dev_pct, i2_zero_pct and i4_zero_pct with the suffix _ibN; over all sweeps,
    isq_dev_pct, i2_dev_pct and i4_dev_pct (greatest), i2_zero_pct and i4_zero_pct (worst, signed), and
    mean_dev_min_pct, mean_dev_max_pct and mean_dev_spread_pct over the sine and triangle deviations.
    """
    if not sweeps:
        raise BenchError("no sweeps to combine")
    for number, (before, after) in enumerate(zip(sweeps, sweeps[1:]), start=2):
        if after["ib"] <= before["ib"]:
            raise BenchError(
                f"the sweeps are not in ascending IB: sweep {number} has IB = {after['ib'] * 1e9:.4g} nA, "
                f"sweep {number - 1} {before['ib'] * 1e9:.4g} nA"
            )
        if suffix(after["ib"]) == suffix(before["ib"]):
            raise BenchError(
                f"sweeps {number - 1} and {number} both round to {suffix(after['ib'])} "
                f"({before['ib'] * 1e9:.4g} and {after['ib'] * 1e9:.4g} nA)"
            )
    counts = [sweep["points"] for sweep in sweeps]
    if len(set(counts)) > 1:
        raise BenchError(f"the sweeps have unequal point counts: {', '.join(map(str, counts))}")

    found = {}
    per_ib, over_ib = (SUM_PER_IB, SUM_OVER_IB) if second == "isum" else (PER_IB, OVER_IB)
    for sweep in sweeps:
        for name in per_ib:
            found[name.replace("i4", second) + suffix(sweep["ib"])] = sweep[name]
    for name, source, how in over_ib:
        found[name.replace("i4", second)] = pick((sweep[source] for sweep in sweeps), how)
    means = [sweep[f"{shape}_dev_pct"] for sweep in sweeps for shape in WAVES]
    found["mean_dev_min_pct"] = pick(means, "least")
    found["mean_dev_max_pct"] = pick(means, "greatest")
    found["mean_dev_spread_pct"] = pick(means, "spread")
    return found


def bench_figures(folder, count=SWEEPS, second="i4"):
    """The printed figures from squarer_1.dat ... squarer_<count>.dat in folder."""
    sweeps = []
    for number in range(1, count + 1):
        path = Path(folder) / f"squarer_{number}.dat"
        rows = read(path, second)
        try:
            sweeps.append(sweep_figures(rows, second))
        except BenchError as error:
            raise BenchError(f"{path}: {error}") from None
    return combine(sweeps, second)


def main(argv=None):
    arguments = list(argv if argv is not None else sys.argv[1:])
    # "sum": the squarer cell's summed output I2 + I5
    second = "i4"
    if arguments and arguments[0] == "sum":
        second = "isum"
        arguments = arguments[1:]
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = bench_figures(folder, second=second)
    except BenchError as error:
        print(f"squarer: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Squarer figures from the tl_loop DC sweep: the loop currents against eq. 8 and eq. 14's form.

The sweep runs from -2 IB to +2 IB with a point at Iin = 0, so IB is read from its span. Only the
standard library is used, because signoff runs this with whatever python3 is first on PATH.
"""

import math
import os
import sys
from pathlib import Path


class BenchError(RuntimeError):
    pass


def read(path):
    """Rows of (iin, i2, i4) from ngspice's wrdata with a single scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no sweep data; the deck did not write it")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path}: empty")
    head = [word.lower() for word in lines[0]]
    if len(head) != 3 or head[1:] != ["i2", "i4"]:
        raise BenchError(f"{path}: the header is {' '.join(lines[0])!r}, not a sweep scale, i2 and i4")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}: line {number} is not three numbers: {' '.join(words)!r}") from None
        if len(values) != 3 or not all(map(math.isfinite, values)):
            raise BenchError(f"{path}: line {number} is not three finite numbers: {' '.join(words)!r}")
        rows.append(tuple(values))
    return rows


def eq8(current_in, bias):
    return -current_in / 2 + math.sqrt(current_in**2 + 4 * bias**2) / 2


def worst(values):
    """The entry with the largest magnitude, sign kept."""
    if not values:
        raise BenchError("nothing to pick a worst case from")
    return max(values, key=abs)


def figures(rows):
    if len(rows) < 5:
        raise BenchError(f"the sweep has {len(rows)} points; it needs 5 or more")
    currents = [row[0] for row in rows]
    low, high = min(currents), max(currents)
    bias = (high - low) / 4
    if bias <= 0 or abs(low + high) > 1e-3 * bias:
        raise BenchError(f"the sweep from {low:g} A to {high:g} A is not symmetric about Iin = 0")
    step = (high - low) / (len(rows) - 1)
    zero = min(rows, key=lambda row: abs(row[0]))
    if abs(zero[0]) > 1e-3 * step:
        raise BenchError("the sweep has no point at Iin = 0")

    square_edge = (2 * math.sqrt(2) - 2) * bias
    i2_dev, i4_dev, isq_dev = [], [], []
    for current_in, i2, i4 in rows:
        expected2 = eq8(current_in, bias)
        expected4 = current_in + expected2
        i2_dev.append(100 * (i2 - expected2) / expected2)
        i4_dev.append(100 * (i4 - expected4) / expected4)
        isq_dev.append(100 * ((i2 + i4 - 2 * bias) - (expected2 + expected4 - 2 * bias)) / square_edge)
    return {
        "ib_na": bias * 1e9,
        "i2_dev_pct": abs(worst(i2_dev)),
        "i4_dev_pct": abs(worst(i4_dev)),
        "i2_zero_pct": 100 * (zero[1] - bias) / bias,
        "i4_zero_pct": 100 * (zero[2] - bias) / bias,
        "isq_dev_pct": abs(worst(isq_dev)),
        "isq_dev_signed_pct": worst(isq_dev),
    }


def main(argv=None):
    arguments = argv if argv is not None else sys.argv[1:]
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(read(folder / "squarer.dat"))
    except BenchError as error:
        print(f"squarer: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The squarer post script on sweep files written here, with no ngspice run."""

import math

import pytest
from scipy.special import ellipe

from parquad.post import squarer

IB = 50e-9  # the single-sweep hand checks
IBS = [20e-9 / math.sqrt(2), 50e-9 / math.sqrt(2), 100e-9 / math.sqrt(2)]  # 14.14, 35.36 and 70.71 nA
SUFFIXES = ["_ib14", "_ib35", "_ib71"]
POINTS = 41
EDGE = (2 * math.sqrt(2) - 2) * IB
HEADER = "i-sweep ib i2 i4"
# row columns
IIN, BIAS, I2, I4 = range(4)


def ideal_rows(bias=IB, points=POINTS, low=-2.0, high=2.0, column_bias=None):
    """Rows of Iin, IB, I2 from eq. 8 and I4 = Iin + I2 over a sweep from low IB to high IB."""
    rows = []
    for k in range(points):
        current_in = bias * (low + (high - low) * k / (points - 1))
        i2 = -current_in / 2 + math.sqrt(current_in**2 + 4 * bias**2) / 2
        rows.append([current_in, bias if column_bias is None else column_bias, i2, current_in + i2])
    return rows


def offset_rows(bias, d, points=POINTS):
    """I2 from eq. 8 plus d IB and I4 = Iin + I2, so that Isq is 2 d IB above Isq_exact everywhere."""
    rows = ideal_rows(bias, points)
    for row in rows:
        row[I2] += d * bias
        row[I4] += d * bias
    return rows


def text_of(rows, header=HEADER):
    return "\n".join([header] + [" ".join(repr(value) for value in row) for row in rows]) + "\n"


def write(folder, sweeps):
    """sweeps: rows, or the file's text, for squarer_1.dat, squarer_2.dat, ...; None leaves a file out."""
    for number, sweep in enumerate(sweeps, start=1):
        if sweep is not None:
            text = sweep if isinstance(sweep, str) else text_of(sweep)
            (folder / f"squarer_{number}.dat").write_text(text)


def run(folder, capsys, *options):
    code = squarer.main([*options, str(folder)])
    printed = capsys.readouterr()
    found = {}
    for line in printed.out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return code, found, printed.err


def of(rows):
    return squarer.sweep_figures([tuple(row) for row in rows])


# exact means, independent of the script: Isq_exact = sqrt(Iin^2 + 4 IB^2) - 2 IB

def sine_mean_exact(bias):
    # Iin = sqrt 2 IB sin t: 4 IB^2 + 2 IB^2 sin^2 t = 6 IB^2 (1 - m cos^2 t) with m = 1/3, and the mean of
    # sqrt(1 - m cos^2 t) over a period is (2 / pi) E(m), the complete elliptic integral of the second kind
    return bias * (math.sqrt(6) * 2 / math.pi * ellipe(1 / 3) - 2)


def tri_mean_exact(bias):
    # Iin uniform over -A..A with A = sqrt 3 IB and c = 2 IB: the mean of sqrt(x^2 + c^2) is
    # (1 / A) [x / 2 sqrt(x^2 + c^2) + c^2 / 2 asinh(x / c)] from 0 to A = IB (sqrt 7 / 2 + 2 / sqrt 3 asinh(sqrt 3 / 2))
    return bias * (math.sqrt(7) / 2 + 2 / math.sqrt(3) * math.asinh(math.sqrt(3) / 2) - 2)


def test_exact_means_by_hand():
    # 0.230424 IB and 0.227468 IB, both just under IB^2 / (4 IB) = 0.25 IB, the first term of the series in Iin^2
    # (the next, -Iin^4 / (64 IB^3), averages -1.5 / 64 IB for the sine and -1.8 / 64 IB for the triangle)
    assert sine_mean_exact(1.0) == pytest.approx(0.230424, abs=1e-6)
    assert tri_mean_exact(1.0) == pytest.approx(0.227468, abs=1e-6)


# mean over a sine and a triangle

def test_ideal_sweep_mean_deviation_is_interpolation_only():
    # Isq_exact is convex, so the linear interpolation lies above it, by at most h^2 / 8 max |Isq''| with
    # h = 0.1 IB and Isq'' = 4 IB^2 / (Iin^2 + 4 IB^2)^1.5 <= 1 / (2 IB): 6.25e-4 IB
    found = of(ideal_rows())
    for name, mean in (("sine_dev_pct", sine_mean_exact(IB)), ("tri_dev_pct", tri_mean_exact(IB))):
        assert 0 < found[name] < 100 * 6.25e-4 * IB / mean, name
    # with 401 points the bound is 100 times smaller
    fine = of(ideal_rows(points=401))
    assert 0 < fine["sine_dev_pct"] < 100 * 6.25e-6 * IB / sine_mean_exact(IB)
    assert 0 < fine["tri_dev_pct"] < 100 * 6.25e-6 * IB / tri_mean_exact(IB)


@pytest.mark.parametrize("d", [0.01, -0.02])
def test_mean_deviation_of_an_offset_i2(d):
    # I2 = eq. 8 + d IB puts Isq 2 d IB above Isq_exact everywhere, so on top of the ideal sweep's
    # interpolation error the sine's mean is off by 100 * 2 d IB / mean_exact: 8.680 % for d = 0.01
    bias = IBS[1]
    ideal = of(ideal_rows(bias))
    found = of(offset_rows(bias, d))
    sine = 100 * 2 * d * bias / sine_mean_exact(bias)
    tri = 100 * 2 * d * bias / tri_mean_exact(bias)
    assert found["sine_dev_pct"] - ideal["sine_dev_pct"] == pytest.approx(sine, rel=1e-6)
    assert found["tri_dev_pct"] - ideal["tri_dev_pct"] == pytest.approx(tri, rel=1e-6)
    # the triangle's exact mean is 1.3 % lower than the sine's, so the same offset is a larger share of it
    assert abs(tri) / abs(sine) == pytest.approx(sine_mean_exact(bias) / tri_mean_exact(bias), rel=1e-12)
    assert abs(found["tri_dev_pct"] - ideal["tri_dev_pct"]) > 1.01 * abs(found["sine_dev_pct"] - ideal["sine_dev_pct"])
    if d > 0:
        assert found["sine_dev_pct"] == pytest.approx(8.6796, abs=1e-3 + ideal["sine_dev_pct"])


def test_doubled_i2_is_caught():
    # The mean deviation sums I2 at +Iin and -Iin, as the converter sums I2 and I5. With I2 twice eq. 8 that sum
    # is 2 (Isq_exact + 2 IB) - 2 IB, so the sine's mean is off by 100 (mean_exact + 2 IB) / mean_exact,
    # 968.0 % (979.2 % for the triangle); 401 points keep the interpolation error under 0.01 %
    rows = ideal_rows(points=401)
    for row in rows:
        row[I2] *= 2
    found = of(rows)
    for name, mean in (("sine_dev_pct", sine_mean_exact(IB)), ("tri_dev_pct", tri_mean_exact(IB))):
        assert found[name] == pytest.approx(100 * (mean + 2 * IB) / mean, rel=1e-4), name
    assert found["sine_dev_pct"] == pytest.approx(968.0, abs=0.1)
    assert found["tri_dev_pct"] == pytest.approx(979.2, abs=0.1)
    assert found["i2_zero_pct"] == pytest.approx(100, rel=1e-9)
    assert found["i2_dev_pct"] == pytest.approx(100, rel=1e-9)


def test_mean_deviation_reads_i2_only():
    # An offset on I4 alone (a leak at M4's drain) leaves the mean deviation where the ideal loop puts it, and an
    # odd error k Iin on I2 cancels between +Iin and -Iin, as it does between the inward and outward loops.
    ideal = of(ideal_rows())
    leaky = ideal_rows()
    for row in leaky:
        row[I4] -= 0.01 * IB
    odd = ideal_rows()
    for row in odd:
        row[I2] += 0.05 * row[IIN]
        row[I4] += 0.05 * row[IIN]
    for rows in (leaky, odd):
        found = of(rows)
        assert found["sine_dev_pct"] == pytest.approx(ideal["sine_dev_pct"], abs=1e-9)
        assert found["tri_dev_pct"] == pytest.approx(ideal["tri_dev_pct"], abs=1e-9)
    assert of(leaky)["i4_zero_pct"] == pytest.approx(-1.0, rel=1e-9)
    assert of(odd)["isq_dev_pct"] > 1


def test_three_offsets_read_from_files(tmp_path, capsys):
    # a different offset at each IB lands under that IB's suffix
    offsets = [0.01, -0.005, 0.002]
    write(tmp_path, [offset_rows(bias, d) for bias, d in zip(IBS, offsets)])
    code, found, _ = run(tmp_path, capsys)
    assert code == 0
    for bias, d, tag in zip(IBS, offsets, SUFFIXES):
        ideal = of(ideal_rows(bias))
        assert found["sine_dev_pct" + tag] - ideal["sine_dev_pct"] == pytest.approx(
            100 * 2 * d * bias / sine_mean_exact(bias), rel=1e-5
        )
        assert found["tri_dev_pct" + tag] - ideal["tri_dev_pct"] == pytest.approx(
            100 * 2 * d * bias / tri_mean_exact(bias), rel=1e-5
        )
        assert found["i2_zero_pct" + tag] == pytest.approx(100 * d, rel=1e-5)
        assert found["i4_zero_pct" + tag] == pytest.approx(100 * d, rel=1e-5)


def test_printed_names(tmp_path, capsys):
    write(tmp_path, [ideal_rows(bias) for bias in IBS])
    code, found, err = run(tmp_path, capsys)
    assert code == 0 and err == ""
    per_ib = [name + tag for tag in SUFFIXES for name in ("sine_dev_pct", "tri_dev_pct", "i2_zero_pct", "i4_zero_pct")]
    over = [
        "isq_dev_pct", "i2_dev_pct", "i4_dev_pct", "i2_zero_pct", "i4_zero_pct",
        "mean_dev_min_pct", "mean_dev_max_pct", "mean_dev_spread_pct",
    ]
    assert list(found) == per_ib + over
    for name in ("isq_dev_pct", "i2_dev_pct", "i4_dev_pct", "i2_zero_pct", "i4_zero_pct"):
        assert found[name] == pytest.approx(0, abs=1e-9), name
    # 41 points: interpolation only, the same share at every IB
    assert 0 < found["mean_dev_min_pct"] <= found["mean_dev_max_pct"] < 0.2


# the old single-sweep hand values, at IB = 50 nA

def test_ideal_loop_has_no_deviation():
    found = of(ideal_rows())
    assert found["ib"] == IB
    assert found["points"] == POINTS
    for name in ("i2_dev_pct", "i4_dev_pct", "i2_zero_pct", "i4_zero_pct", "isq_dev_pct"):
        assert found[name] == pytest.approx(0, abs=1e-9), name


def test_squarer_error_just_past_limit():
    # an i2 error of 0.1001 of the squarer's edge value gives 10.01 %
    rows = ideal_rows()
    rows[10][I2] += 0.1001 * EDGE
    found = of(rows)
    assert found["isq_dev_pct"] > 10
    assert found["isq_dev_pct"] == pytest.approx(10.01, rel=1e-5)


def test_squarer_error_just_under_limit():
    # 0.0999 of the edge value gives 9.99 %
    rows = ideal_rows()
    rows[10][I2] += 0.0999 * EDGE
    found = of(rows)
    assert found["isq_dev_pct"] < 10
    assert found["isq_dev_pct"] == pytest.approx(9.99, rel=1e-5)


@pytest.mark.parametrize("sign", [1, -1])
def test_squarer_error_hand_value(sign):
    # errors of 0.01 IB in i2 and 0.02 IB in i4 at Iin = +IB sum to 0.03 IB, and 100 * 0.03 / (2 sqrt 2 - 2)
    # = 3.621320 %, with either sign
    rows = ideal_rows()
    rows[30][I2] += sign * 0.01 * IB
    rows[30][I4] += sign * 0.02 * IB
    assert of(rows)["isq_dev_pct"] == pytest.approx(3.621320, rel=1e-6)


def test_i2_and_i4_hand_values():
    # at Iin = +IB, i2 = (sqrt 5 - 1) / 2 IB = 0.618034 IB and i4 = 1.618034 IB, so an added 0.01 IB is
    # 1.618034 % of i2 and 0.618034 % of i4
    rows = ideal_rows()
    rows[30][I2] += 0.01 * IB
    rows[30][I4] += 0.01 * IB
    found = of(rows)
    assert found["i2_dev_pct"] == pytest.approx(1.618034, rel=1e-6)
    assert found["i4_dev_pct"] == pytest.approx(0.618034, rel=1e-6)


def scaled(order, column):
    """Ideal rows with -3 % and +1 % put on one column at an early and a late point, in the given order."""
    rows = ideal_rows()
    early, late = (-0.03, 0.01) if order == "large first" else (0.01, -0.03)
    rows[5][column] *= 1 + early
    rows[35][column] *= 1 + late
    return rows


@pytest.mark.parametrize("order", ["large first", "large last"])
def test_worst_i2_deviation(order):
    assert of(scaled(order, I2))["i2_dev_pct"] == pytest.approx(3.0, rel=1e-9)


@pytest.mark.parametrize("order", ["large first", "large last"])
def test_worst_i4_deviation(order):
    assert of(scaled(order, I4))["i4_dev_pct"] == pytest.approx(3.0, rel=1e-9)


@pytest.mark.parametrize("order", ["large first", "large last"])
def test_worst_squarer_deviation(order):
    # -0.05 IB and +0.02 IB on i2 are -6.035534 % and +2.414214 % of the edge value (0.05 and 0.02 over 0.828427)
    rows = ideal_rows()
    early, late = (-0.05, 0.02) if order == "large first" else (0.02, -0.05)
    rows[5][I2] += early * IB
    rows[35][I2] += late * IB
    assert of(rows)["isq_dev_pct"] == pytest.approx(6.035534, rel=1e-6)


@pytest.mark.parametrize("factor, expected", [(1.02, 2.0), (0.97, -3.0)])
def test_i2_at_zero_input(factor, expected):
    rows = ideal_rows()
    rows[20][I2] = factor * IB
    found = of(rows)
    assert found["i2_zero_pct"] == pytest.approx(expected, rel=1e-9)
    assert found["i4_zero_pct"] == pytest.approx(0, abs=1e-9)


def test_i4_at_zero_input():
    rows = ideal_rows()
    rows[20][I4] = 0.99 * IB
    assert of(rows)["i4_zero_pct"] == pytest.approx(-1.0, rel=1e-9)


# worst cases over the three IB

ORDERS = ["worst at the first IB", "worst at the last IB"]


def ordered(values, order):
    return values if order == ORDERS[0] else values[::-1]


@pytest.mark.parametrize("order", ORDERS)
def test_zero_input_picks_over_ib(order, tmp_path, capsys):
    # I2(0) off by -3 %, +1 % and +2 %, and I4(0) by +1.5 %, -0.5 % and 0.2 %: the signed worst is -3 % and +1.5 %
    i2_errors = ordered([-0.03, 0.01, 0.02], order)
    i4_errors = ordered([0.015, -0.005, 0.002], order)
    sweeps = []
    for bias, e2, e4 in zip(IBS, i2_errors, i4_errors):
        rows = ideal_rows(bias)
        rows[20][I2] *= 1 + e2
        rows[20][I4] *= 1 + e4
        sweeps.append(rows)
    write(tmp_path, sweeps)
    code, found, _ = run(tmp_path, capsys)
    assert code == 0
    assert found["i2_zero_pct"] == pytest.approx(-3.0, rel=1e-5)
    assert found["i4_zero_pct"] == pytest.approx(1.5, rel=1e-5)
    for tag, e2, e4 in zip(SUFFIXES, i2_errors, i4_errors):
        assert found["i2_zero_pct" + tag] == pytest.approx(100 * e2, rel=1e-5)
        assert found["i4_zero_pct" + tag] == pytest.approx(100 * e4, rel=1e-5)
    # at Iin = 0 eq. 8 gives IB, so the same shares are i2_dev_pct and i4_dev_pct, and the squarer error there,
    # (e2 + e4) IB, is at worst 0.022 IB (+2 % and +0.2 %), 100 * 0.022 / (2 sqrt 2 - 2) = 2.655635 % of the edge value
    assert found["i2_dev_pct"] == pytest.approx(3.0, rel=1e-5)
    assert found["i4_dev_pct"] == pytest.approx(1.5, rel=1e-5)
    assert found["isq_dev_pct"] == pytest.approx(2.655635, rel=1e-5)


@pytest.mark.parametrize("order", ORDERS)
def test_mean_deviation_picks_over_ib(order, tmp_path, capsys):
    # offsets of -0.01 IB, +0.003 IB and +0.02 IB: the least mean deviation is the triangle's at -0.01 and the
    # greatest the triangle's at +0.02 (the triangle's exact mean is the smaller); 401 points keep the
    # interpolation error under 0.002 %
    offsets = ordered([-0.01, 0.003, 0.02], order)
    write(tmp_path, [offset_rows(bias, d, points=401) for bias, d in zip(IBS, offsets)])
    code, found, _ = run(tmp_path, capsys)
    assert code == 0
    least = 100 * 2 * -0.01 / tri_mean_exact(1.0)  # -8.792 %
    greatest = 100 * 2 * 0.02 / tri_mean_exact(1.0)  # +17.585 %
    assert found["mean_dev_min_pct"] == pytest.approx(least, abs=0.002)
    assert found["mean_dev_max_pct"] == pytest.approx(greatest, abs=0.002)
    assert found["mean_dev_spread_pct"] == pytest.approx(greatest - least, abs=0.004)
    # and they are the printed per-IB values, exactly as printed
    six = [found[name + tag] for tag in SUFFIXES for name in ("sine_dev_pct", "tri_dev_pct")]
    assert found["mean_dev_min_pct"] == min(six)
    assert found["mean_dev_max_pct"] == max(six)
    low_tag = SUFFIXES[offsets.index(-0.01)]
    high_tag = SUFFIXES[offsets.index(0.02)]
    assert found["mean_dev_min_pct"] == found["tri_dev_pct" + low_tag]
    assert found["mean_dev_max_pct"] == found["tri_dev_pct" + high_tag]


@pytest.mark.parametrize("order", ORDERS)
def test_squarer_deviation_worst_over_ib(order):
    # 0.01 IB on i2 at Iin = +IB is 1.207107 % of the edge value; 0.03 IB is 3.621320 %
    shares = ordered([0.03, 0.01, 0.0], order)
    sweeps = []
    for bias, share in zip(IBS, shares):
        rows = ideal_rows(bias)
        rows[30][I2] += share * bias
        sweeps.append(of(rows))
    found = squarer.combine(sweeps)
    assert found["isq_dev_pct"] == pytest.approx(3.621320, rel=1e-6)


@pytest.mark.parametrize(
    "values, how, expected",
    [
        ([-3.0, 1.0, 2.0], "worst", -3.0),
        ([2.0, 1.0, -3.0], "worst", -3.0),
        ([3.0, -1.0, -2.0], "worst", 3.0),
        ([2.0, 1.0, -3.0], "magnitude", 3.0),
        ([-3.0, 1.0, 2.0], "least", -3.0),
        ([2.0, 1.0, -3.0], "least", -3.0),
        ([5.0, 1.0, -3.0], "greatest", 5.0),
        ([-3.0, 1.0, 5.0], "greatest", 5.0),
        ([5.0, 1.0, -3.0], "spread", 8.0),
        ([-3.0, 1.0, 5.0], "spread", 8.0),
        ([0.5], "spread", 0.0),
    ],
)
def test_pick(values, how, expected):
    assert squarer.pick(values, how) == expected
    assert squarer.pick(iter(values), how) == expected


def test_pick_refuses():
    with pytest.raises(squarer.BenchError, match="nothing to pick"):
        squarer.pick([], "worst")
    with pytest.raises(ValueError, match="unknown pick"):
        squarer.pick([1.0], "median")


# files the script must refuse

def ideal_set():
    return [ideal_rows(bias) for bias in IBS]


def replaced(sweep, line, words):
    """The text of one ideal sweep with one line (1 = the header) replaced."""
    lines = text_of(sweep).splitlines()
    lines[line - 1] = words(lines[line - 1].split())
    return "\n".join(lines) + "\n"


def with_sweep(number, sweep):
    sweeps = ideal_set()
    sweeps[number - 1] = sweep
    return sweeps


def with_nan():
    rows = ideal_rows(IBS[1])
    rows[11][I4] = float("nan")
    return text_of(rows)


def ib_drifting():
    rows = ideal_rows(IBS[1])
    rows[25][BIAS] *= 1.001
    return rows


def swapped_points():
    rows = ideal_rows(IBS[1])
    rows[3], rows[4] = rows[4], rows[3]
    return rows


BAD_SETS = {
    "one IB missing": (with_sweep(2, None), "squarer_2.dat: no sweep data"),
    "last IB missing": (with_sweep(3, None), "squarer_3.dat: no sweep data"),
    "empty file": (with_sweep(1, ""), "squarer_1.dat: empty"),
    "old header": (with_sweep(2, text_of(ideal_rows(IBS[1]), header="i-sweep i2 i4")), "squarer_2.dat: the header"),
    "wrong header": (with_sweep(2, text_of(ideal_rows(IBS[1]), header="v-sweep ib i1 i3")), "the header"),
    "garbled row": (
        with_sweep(2, replaced(ideal_rows(IBS[1]), 13, lambda w: " ".join([w[0], w[1], "7.0e-08x", w[3]]))),
        "squarer_2.dat: line 13 is not 4 numbers",
    ),
    "three columns": (
        with_sweep(3, replaced(ideal_rows(IBS[2]), 13, lambda w: " ".join(w[:3]))),
        "squarer_3.dat: line 13 is not 4 finite numbers",
    ),
    "five columns": (
        with_sweep(1, replaced(ideal_rows(IBS[0]), 13, lambda w: " ".join(w + ["0"]))),
        "squarer_1.dat: line 13 is not 4 finite numbers",
    ),
    "nan": (with_sweep(2, with_nan()), "squarer_2.dat: line 13 is not 4 finite numbers"),
    "header only": (with_sweep(1, HEADER + "\n"), "has 0 points; it needs 5 or more"),
    "three points": (with_sweep(2, ideal_rows(IBS[1], points=3)), "squarer_2.dat: the sweep has 3 points; it needs 5"),
    "IB not constant": (with_sweep(2, ib_drifting()), "squarer_2.dat: the IB column is not constant"),
    "IB zero": (with_sweep(1, ideal_rows(IBS[0], column_bias=0.0)), "not a positive current"),
    "Iin not rising": (with_sweep(2, swapped_points()), "Iin does not rise from point 4 to point 5"),
    "asymmetric sweep": (with_sweep(2, ideal_rows(IBS[1], low=-2.0, high=3.0)), "not symmetric"),
    "no zero point": ([ideal_rows(bias, points=40) for bias in IBS], "squarer_1.dat: the sweep has no point at Iin = 0"),
    "IB off the span by 0.2 %": (
        with_sweep(3, ideal_rows(IBS[2], column_bias=1.002 * IBS[2])),
        "squarer_3.dat: the IB column, 7.08521e-08 A, disagrees with the sweep span / 4, 7.07107e-08 A, by +0.2 %",
    ),
    "IB below the span by 0.2 %": (with_sweep(1, ideal_rows(IBS[0], column_bias=0.998 * IBS[0])), "by -0.2 %"),
    "descending IB": ([ideal_rows(bias) for bias in IBS[::-1]], "not in ascending IB: sweep 2 has IB = 35.36 nA"),
    "two equal IB": (with_sweep(2, ideal_rows(IBS[0])), "not in ascending IB"),
    "two IB with one name": (
        with_sweep(2, ideal_rows(14.3e-9)),
        "sweeps 1 and 2 both round to _ib14",
    ),
    "unequal lengths": (with_sweep(3, ideal_rows(IBS[2], points=43)), "unequal point counts: 41, 41, 43"),
}


@pytest.mark.parametrize("case", BAD_SETS)
def test_bad_sweep_set_is_refused(case, tmp_path, capsys):
    sweeps, phrase = BAD_SETS[case]
    write(tmp_path, sweeps)
    code, found, err = run(tmp_path, capsys)
    assert code == 1
    assert found == {}
    assert err.startswith("squarer: ")
    assert phrase in err


def test_ib_within_the_span_tolerance_is_accepted(tmp_path, capsys):
    # 0.05 % is inside the 0.1 % allowed; the figures then use the column's IB
    write(tmp_path, with_sweep(2, ideal_rows(IBS[1], column_bias=1.0005 * IBS[1])))
    code, found, _ = run(tmp_path, capsys)
    assert code == 0
    assert found["i2_zero_pct_ib35"] == pytest.approx(100 * (1 / 1.0005 - 1), rel=1e-5)


def test_signoff_dir_is_the_default_folder(tmp_path, capsys, monkeypatch):
    write(tmp_path, ideal_set())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert squarer.main([]) == 0
    assert "mean_dev_spread_pct = " in capsys.readouterr().out


# a file with I5 beside I2, as the squarer cell wrote before its sense diodes were summed

def cell_rows(bias, points=POINTS, d2=0.0, d5=0.0):
    """Rows of Iin, IB, I2 from eq. 8 and I5 from eq. 14, each shifted by its own share of IB."""
    rows = []
    for k in range(points):
        current_in = bias * (-2.0 + 4.0 * k / (points - 1))
        root = math.sqrt(current_in**2 + 4 * bias**2) / 2
        rows.append([current_in, bias, -current_in / 2 + root + d2 * bias, current_in / 2 + root + d5 * bias])
    return rows


# the squarer cell's summed output I2 + I5

SUM_HEADER = "i-sweep ib isum"
ISUM = 2


def sum_rows(bias, points=POINTS, offset=0.0):
    """Rows of Iin, IB and the exact sum sqrt(Iin^2 + 4 IB^2), raised by offset IB at every point."""
    rows = []
    for k in range(points):
        current_in = bias * (-2.0 + 4.0 * k / (points - 1))
        rows.append([current_in, bias, math.sqrt(current_in**2 + 4 * bias**2) + offset * bias])
    return rows


def summed(rows):
    return squarer.sweep_figures([tuple(row) for row in rows], second="isum")


def write_sums(folder, sweeps):
    write(folder, [sweep if isinstance(sweep, str) or sweep is None else text_of(sweep, SUM_HEADER)
                   for sweep in sweeps])


def test_an_exact_sum_has_no_deviation():
    found = summed(sum_rows(IB))
    assert found["ib"] == IB and found["points"] == POINTS
    assert found["isq_dev_pct"] == pytest.approx(0, abs=1e-9)
    assert found["sum_zero_pct"] == pytest.approx(0, abs=1e-9)

    # The means keep the interpolation error of the ideal loop sweep, under the same bound.
    for name, mean in (("sine_dev_pct", sine_mean_exact(IB)), ("tri_dev_pct", tri_mean_exact(IB))):
        assert 0 < found[name] < 100 * 6.25e-4 * IB / mean, name
    fine = summed(sum_rows(IB, points=401))
    assert 0 < fine["sine_dev_pct"] < 100 * 6.25e-6 * IB / sine_mean_exact(IB)
    assert 0 < fine["tri_dev_pct"] < 100 * 6.25e-6 * IB / tri_mean_exact(IB)


@pytest.mark.parametrize("offset, zero, isq", [(0.02, 1.0, 2.414214), (-0.01, -0.5, 1.207107)])
def test_an_offset_sum_gives_its_hand_values(offset, zero, isq):
    # The sum c IB above sqrt(Iin^2 + 4 IB^2) is 100 c / 2 % of 2 IB at Iin = 0 and 100 c / (2 sqrt 2 - 2) %
    # of the edge value everywhere. The means move by 100 c IB / mean_exact (8.680 % of the sine's for c = 0.02).
    ideal = summed(sum_rows(IBS[1]))
    found = summed(sum_rows(IBS[1], offset=offset))
    assert found["sum_zero_pct"] == pytest.approx(zero, rel=1e-9)
    assert found["isq_dev_pct"] == pytest.approx(isq, rel=1e-6)
    assert found["sine_dev_pct"] - ideal["sine_dev_pct"] == pytest.approx(
        100 * offset * IBS[1] / sine_mean_exact(IBS[1]), rel=1e-6)
    assert found["tri_dev_pct"] - ideal["tri_dev_pct"] == pytest.approx(
        100 * offset * IBS[1] / tri_mean_exact(IBS[1]), rel=1e-6)


@pytest.mark.parametrize("share, expected", [(0.1001, 10.01), (0.0999, 9.99), (-0.1001, 10.01)])
def test_sum_error_on_each_side_of_ten_percent(share, expected):
    rows = sum_rows(IB)
    rows[10][ISUM] += share * EDGE
    assert summed(rows)["isq_dev_pct"] == pytest.approx(expected, rel=1e-5)


def test_sum_mode_prints_its_own_names(tmp_path, capsys):
    write_sums(tmp_path, [sum_rows(bias) for bias in IBS])
    code, found, err = run(tmp_path, capsys, "sum")
    assert code == 0 and err == ""
    per_ib = [name + tag for tag in SUFFIXES for name in ("sine_dev_pct", "tri_dev_pct", "sum_zero_pct")]
    over = ["isq_dev_pct", "sum_zero_pct", "mean_dev_min_pct", "mean_dev_max_pct", "mean_dev_spread_pct"]
    assert list(found) == per_ib + over


@pytest.mark.parametrize("order", ORDERS)
def test_sum_mode_picks_over_ib(order, tmp_path, capsys):
    # offsets of -0.06, +0.02 and +0.04 IB: the sum at Iin = 0 is off by -3, +1 and +2 %, the worst being -3 %,
    # and the greatest Isq error is 0.06 / (2 sqrt 2 - 2) = 7.242641 %; 401 points keep the interpolation
    # error of the means under 0.002 %
    offsets = ordered([-0.06, 0.02, 0.04], order)
    write_sums(tmp_path, [sum_rows(bias, points=401, offset=offset) for bias, offset in zip(IBS, offsets)])
    code, found, _ = run(tmp_path, capsys, "sum")
    assert code == 0
    for tag, offset in zip(SUFFIXES, offsets):
        assert found["sum_zero_pct" + tag] == pytest.approx(50 * offset, rel=1e-5)
    assert found["sum_zero_pct"] == pytest.approx(-3.0, rel=1e-5)
    assert found["isq_dev_pct"] == pytest.approx(7.242641, rel=1e-5)

    least = 100 * -0.06 / tri_mean_exact(1.0)
    greatest = 100 * 0.04 / tri_mean_exact(1.0)
    assert found["mean_dev_min_pct"] == pytest.approx(least, abs=0.002)
    assert found["mean_dev_max_pct"] == pytest.approx(greatest, abs=0.002)
    assert found["mean_dev_min_pct"] == found["tri_dev_pct" + SUFFIXES[offsets.index(-0.06)]]
    assert found["mean_dev_max_pct"] == found["tri_dev_pct" + SUFFIXES[offsets.index(0.04)]]


def sum_text(bias, line, words):
    """The text of an exact summed sweep with one line (1 = the header) replaced."""
    lines = text_of(sum_rows(bias), SUM_HEADER).splitlines()
    lines[line - 1] = words(lines[line - 1].split())
    return "\n".join(lines) + "\n"


def with_sum(number, sweep):
    sweeps = [sum_rows(bias) for bias in IBS]
    sweeps[number - 1] = sweep
    return sweeps


BAD_SUMS = {
    "loop cell file": (with_sum(2, text_of(ideal_rows(IBS[1]))),
                       "squarer_2.dat: the header is 'i-sweep ib i2 i4', not a sweep scale, ib, isum"),
    "old cell file": (with_sum(1, text_of(cell_rows(IBS[0]), "i-sweep ib i2 i5")), "not a sweep scale, ib, isum"),
    "text number": (with_sum(3, sum_text(IBS[2], 13, lambda w: " ".join([w[0], w[1], "9.1e-08x"]))),
                    "squarer_3.dat: line 13 is not 3 numbers"),
    "four columns": (with_sum(2, sum_text(IBS[1], 13, lambda w: " ".join(w + ["0"]))),
                     "squarer_2.dat: line 13 is not 3 finite numbers"),
    "no sum": (with_sum(2, sum_text(IBS[1], 13, lambda w: " ".join(w[:2]))),
               "squarer_2.dat: line 13 is not 3 finite numbers"),
    "missing file": (with_sum(3, None), "squarer_3.dat: no sweep data"),
}


@pytest.mark.parametrize("case", BAD_SUMS)
def test_sum_mode_refuses_a_bad_file(case, tmp_path, capsys):
    sweeps, phrase = BAD_SUMS[case]
    write_sums(tmp_path, sweeps)
    code, found, err = run(tmp_path, capsys, "sum")
    assert code == 1 and found == {}
    assert phrase in err


def test_the_loop_mode_refuses_a_summed_file(tmp_path, capsys):
    write_sums(tmp_path, [sum_rows(bias) for bias in IBS])
    code, found, err = run(tmp_path, capsys)
    assert code == 1 and found == {}
    assert "not a sweep scale, ib, i2, i4" in err

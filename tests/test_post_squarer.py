"""The squarer post script on sweep files written here, with no ngspice run."""

import math

import pytest

from parquad.post import squarer

IB = 50e-9
POINTS = 41
EDGE = (2 * math.sqrt(2) - 2) * IB
HEADER = "i-sweep i2 i4"


def ideal_rows(points=POINTS, low=-2.0, high=2.0):
    """Loop currents from eq. 8 over a sweep from low IB to high IB."""
    rows = []
    for k in range(points):
        current_in = IB * (low + (high - low) * k / (points - 1))
        i2 = -current_in / 2 + math.sqrt(current_in**2 + 4 * IB**2) / 2
        rows.append([current_in, i2, current_in + i2])
    return rows


def write(folder, rows, header=HEADER):
    lines = [header] + [" ".join(repr(value) for value in row) for row in rows]
    (folder / "squarer.dat").write_text("\n".join(lines) + "\n")


def run(folder, capsys):
    code = squarer.main([str(folder)])
    printed = capsys.readouterr()
    found = {}
    for line in printed.out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return code, found, printed.err


# ideal loop

def test_ideal_loop_has_no_deviation(tmp_path, capsys):
    write(tmp_path, ideal_rows())
    code, found, _ = run(tmp_path, capsys)
    assert code == 0
    assert found["ib_na"] == pytest.approx(50.0, rel=1e-9)
    for name in ("i2_dev_pct", "i4_dev_pct", "i2_zero_pct", "i4_zero_pct", "isq_dev_pct", "isq_dev_signed_pct"):
        assert found[name] == pytest.approx(0, abs=1e-9), name


# around the 10 % limit

def test_squarer_error_just_past_limit(tmp_path, capsys):
    # an i2 error of 0.1001 of the squarer's edge value gives 10.01 %
    rows = ideal_rows()
    rows[10][1] += 0.1001 * EDGE
    write(tmp_path, rows)
    code, found, _ = run(tmp_path, capsys)
    assert code == 0
    assert found["isq_dev_pct"] > 10
    assert found["isq_dev_pct"] == pytest.approx(10.01, rel=1e-5)


def test_squarer_error_just_under_limit(tmp_path, capsys):
    # 0.0999 of the edge value gives 9.99 %
    rows = ideal_rows()
    rows[10][1] += 0.0999 * EDGE
    write(tmp_path, rows)
    code, found, _ = run(tmp_path, capsys)
    assert code == 0
    assert found["isq_dev_pct"] < 10
    assert found["isq_dev_pct"] == pytest.approx(9.99, rel=1e-5)


# hand check at Iin = +IB

def test_squarer_error_hand_value():
    # errors of 0.01 IB in i2 and 0.02 IB in i4 sum to 0.03 IB, and 100 * 0.03 / (2 sqrt 2 - 2) = 3.621320 %
    rows = ideal_rows()
    rows[30][1] += 0.01 * IB
    rows[30][2] += 0.02 * IB
    found = squarer.figures([tuple(row) for row in rows])
    assert found["isq_dev_pct"] == pytest.approx(3.621320, rel=1e-6)
    assert found["isq_dev_signed_pct"] == pytest.approx(3.621320, rel=1e-6)


def test_squarer_error_hand_value_negative(tmp_path, capsys):
    # the same errors taken away give -3.621320 %
    rows = ideal_rows()
    rows[30][1] -= 0.01 * IB
    rows[30][2] -= 0.02 * IB
    write(tmp_path, rows)
    code, found, _ = run(tmp_path, capsys)
    assert code == 0
    assert found["isq_dev_pct"] == pytest.approx(3.62132, rel=1e-5)
    assert found["isq_dev_signed_pct"] == pytest.approx(-3.62132, rel=1e-5)


def test_i2_and_i4_hand_values():
    # at Iin = +IB, i2 = (sqrt 5 - 1) / 2 IB = 0.618034 IB and i4 = 1.618034 IB, so an added 0.01 IB is
    # 1.618034 % of i2 and 0.618034 % of i4
    rows = ideal_rows()
    rows[30][1] += 0.01 * IB
    rows[30][2] += 0.01 * IB
    found = squarer.figures([tuple(row) for row in rows])
    assert found["i2_dev_pct"] == pytest.approx(1.618034, rel=1e-6)
    assert found["i4_dev_pct"] == pytest.approx(0.618034, rel=1e-6)


# worst case pick

def scaled(order, column):
    """Ideal rows with -3 % and +1 % put on one column at an early and a late point, in the given order."""
    rows = ideal_rows()
    early, late = (-0.03, 0.01) if order == "large first" else (0.01, -0.03)
    rows[5][column] *= 1 + early
    rows[35][column] *= 1 + late
    return [tuple(row) for row in rows]


@pytest.mark.parametrize("order", ["large first", "large last"])
def test_worst_i2_deviation(order):
    found = squarer.figures(scaled(order, 1))
    assert found["i2_dev_pct"] == pytest.approx(3.0, rel=1e-9)


@pytest.mark.parametrize("order", ["large first", "large last"])
def test_worst_i4_deviation(order):
    found = squarer.figures(scaled(order, 2))
    assert found["i4_dev_pct"] == pytest.approx(3.0, rel=1e-9)


@pytest.mark.parametrize("order", ["large first", "large last"])
def test_worst_squarer_deviation(order):
    # -0.05 IB and +0.02 IB on i2 are -6.035534 % and +2.414214 % of the edge value (0.05 and 0.02 over 0.828427)
    rows = ideal_rows()
    early, late = (-0.05, 0.02) if order == "large first" else (0.02, -0.05)
    rows[5][1] += early * IB
    rows[35][1] += late * IB
    found = squarer.figures([tuple(row) for row in rows])
    assert found["isq_dev_pct"] == pytest.approx(6.035534, rel=1e-6)
    assert found["isq_dev_signed_pct"] == pytest.approx(-6.035534, rel=1e-6)


# currents at Iin = 0

@pytest.mark.parametrize("factor, expected", [(1.02, 2.0), (0.97, -3.0)])
def test_i2_at_zero_input(factor, expected):
    rows = ideal_rows()
    rows[20][1] = factor * IB
    found = squarer.figures([tuple(row) for row in rows])
    assert found["i2_zero_pct"] == pytest.approx(expected, rel=1e-9)
    assert found["i4_zero_pct"] == pytest.approx(0, abs=1e-9)


def test_i4_at_zero_input():
    rows = ideal_rows()
    rows[20][2] = 0.99 * IB
    found = squarer.figures([tuple(row) for row in rows])
    assert found["i4_zero_pct"] == pytest.approx(-1.0, rel=1e-9)


# files the script must refuse

def text_of(rows, header=HEADER):
    return "\n".join([header] + [" ".join(repr(value) for value in row) for row in rows]) + "\n"


def garbled():
    lines = text_of(ideal_rows()).splitlines()
    words = lines[12].split()
    lines[12] = " ".join([words[0], "7.0e-08x", words[2]])
    return "\n".join(lines) + "\n"


def two_columns():
    lines = text_of(ideal_rows()).splitlines()
    lines[12] = " ".join(lines[12].split()[:2])
    return "\n".join(lines) + "\n"


def with_nan():
    rows = ideal_rows()
    rows[11][2] = float("nan")
    return text_of(rows)


BAD_FILES = {
    "missing file": (None, "no sweep data"),
    "empty file": ("", "empty"),
    "wrong header": (text_of(ideal_rows(), header="v-sweep i1 i3"), "header"),
    "garbled number": (garbled(), "line 13 is not three numbers"),
    "two columns": (two_columns(), "line 13 is not three finite numbers"),
    "nan": (with_nan(), "line 13 is not three finite numbers"),
    "three points": (text_of(ideal_rows(points=3)), "needs 5 or more"),
    "asymmetric sweep": (text_of(ideal_rows(low=-2.0, high=3.0)), "not symmetric"),
    "no zero point": (text_of(ideal_rows(points=40)), "no point at Iin = 0"),
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_bad_sweep_file_is_refused(case, tmp_path, capsys):
    text, phrase = BAD_FILES[case]
    if text is not None:
        (tmp_path / "squarer.dat").write_text(text)
    code = squarer.main([str(tmp_path)])
    printed = capsys.readouterr()
    assert code == 1
    assert printed.out == ""
    assert printed.err.startswith("squarer: ")
    assert phrase in printed.err

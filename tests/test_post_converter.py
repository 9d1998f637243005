"""The converter post script on run files written here, with no ngspice run."""

import math
import shutil
from pathlib import Path

import pytest

from parquad.post import converter

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 50e-6  # 20 kHz
WINDOW = 2 * PERIOD
STEPS = 200  # time steps per period of the steady runs
HEADER = "time iin iout idd window period"
CREST = {"sine": math.sqrt(2), "triangle": math.sqrt(3)}  # peak over rms
ACCURACY = [(shape, peak) for shape in ("sine", "triangle") for peak in (20, 50, 100)]
WIDE = [(shape, peak) for shape in ("sine", "triangle") for peak in (10, 30, 100, 300, 500)]
ORDERS = ["large first", "large last"]


def instants(end, steps):
    """Rising times from 0 to end, each step between 0.4 and 1.6 times the mean step."""
    scale = end / (steps + 0.6 * math.sin(steps))
    return [scale * (k + 0.6 * math.sin(k)) for k in range(steps + 1)]


def wave(shape, peak, t):
    """A sine or a triangle of the given peak and PERIOD, both rising through zero at t = 0."""
    phase = t / PERIOD
    if shape == "sine":
        return peak * math.sin(2 * math.pi * phase)
    return peak * (1 - 4 * abs((phase + 0.25) % 1 - 0.5))


def text_of(times, iin, iout, idd, settings, header=HEADER):
    """The text of a run: iin, iout and idd are functions of time, settings the constant columns."""
    lines = [header] + [" ".join(repr(value) for value in [t, iin(t), iout(t), idd(t), *settings]) for t in times]
    return "\n".join(lines) + "\n"


def steady_text(shape, peak_na, err_pct=0.0, drift=0.0, ripple=0.0, idd=0.9e-6, settings=(WINDOW, PERIOD),
                header=HEADER, periods=6, output=None):
    """A run whose mean output over the last window is err_pct below the rms of its input.

    drift ramps the output over the window before last from 1 + drift times its level down to the level, so that
    window's mean is drift / 2 above the last one's. ripple is the output's peak to peak at twice the input
    frequency, relative to its mean.
    """
    end = periods * PERIOD
    peak = peak_na * 1e-9
    level = peak / CREST[shape] * (1 - err_pct / 100) if output is None else output

    def iout(t):
        offset = drift * min(max((end - WINDOW - t) / WINDOW, 0), 1)
        return level * (1 + offset + ripple / 2 * math.sin(4 * math.pi * t / PERIOD))

    return text_of(
        instants(end, periods * STEPS), lambda t: wave(shape, peak, t), iout, lambda t: idd, settings, header
    )


def write_cases(folder, bench, cases, changes=None):
    """One file per (shape, peak) of cases; changes maps a case to the steady_text arguments, or to its text."""
    changes = changes or {}
    for shape, peak in cases:
        change = changes.get((shape, peak), {})
        text = change if isinstance(change, str) else steady_text(shape, peak, **change)
        (folder / f"{bench}_{shape}_{peak}.dat").write_text(text)


def run(folder, capsys, bench):
    code = converter.main([bench, str(folder)])
    printed = capsys.readouterr()
    found = {}
    for line in printed.out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return code, found, printed.err


def refused(folder, capsys, bench, phrase):
    code, found, err = run(folder, capsys, bench)
    assert code == 1
    assert found == {}
    assert err.startswith("converter: ")
    assert phrase in err, err


def ordered(values, order):
    return values if order == ORDERS[0] else values[::-1]


# the reference rms and eq. 28

@pytest.mark.parametrize("shape", ["sine", "triangle"])
@pytest.mark.parametrize("peak", [20, 500])
def test_rms_reference_by_hand(shape, peak, tmp_path):
    # uneven steps, 200 to a period: Ip / sqrt 2 for the sine and Ip / sqrt 3 for the triangle within 0.1 %
    path = tmp_path / "accuracy_sine_20.dat"
    path.write_text(steady_text(shape, peak))
    assert converter.input_rms(converter.Run(path)) == pytest.approx(peak * 1e-9 / CREST[shape], rel=1e-3)


def test_committed_good_run_by_hand(tmp_path, capsys):
    # a 50 nA sine written at its peaks and zero crossings only: the trapezoid of iin^2 gives (50 nA)^2 / 2, so
    # an output of 35 nA is 100 (35.3553 - 35) / 35.3553 = 1.00505 % low
    shutil.copy(CASES / "t_conv_good.dat", tmp_path / converter.MISMATCH_CASE)
    code, found, err = run(tmp_path, capsys, "mismatch")
    assert code == 0 and err == ""
    assert found == {"err_pct": pytest.approx(1.00505, rel=1e-5), "within_8pct": 1}


def test_accuracy_figures(tmp_path, capsys):
    errors = dict(zip(ACCURACY, [1.5, -0.5, 2.0, -2.5, 0.25, 1.0]))
    write_cases(tmp_path, "accuracy", ACCURACY, {case: {"err_pct": e, "ripple": 0.01} for case, e in errors.items()})
    code, found, err = run(tmp_path, capsys, "accuracy")
    assert code == 0 and err == ""
    assert list(found) == [f"err_{shape}_{peak}_pct" for shape, peak in ACCURACY] + ["err_max_pct"]
    # the sampled triangle's rms is about 1e-4 off Ip / sqrt 3, which moves its errors by 0.01 %
    for (shape, peak), e in errors.items():
        assert found[f"err_{shape}_{peak}_pct"] == pytest.approx(e, abs=0.02)
    assert found["err_max_pct"] == pytest.approx(2.5, abs=0.02)


@pytest.mark.parametrize("order", ORDERS)
def test_worst_accuracy_error(order, tmp_path, capsys):
    # -3 % is the largest magnitude and is printed unsigned
    errors = ordered([-3.0, 1.0, 2.0, 0.5, -1.5, 0.2], order)
    write_cases(tmp_path, "accuracy", ACCURACY, {case: {"err_pct": e} for case, e in zip(ACCURACY, errors)})
    code, found, _ = run(tmp_path, capsys, "accuracy")
    assert code == 0
    assert found["err_max_pct"] == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("order", ORDERS)
def test_worst_wide_error(order, tmp_path, capsys):
    errors = ordered([2.9, -0.4, 0.1, 1.0, -1.2, 0.0, 0.3, -2.0, 1.7, 0.6], order)
    write_cases(tmp_path, "wide", WIDE, {case: {"err_pct": e} for case, e in zip(WIDE, errors)})
    code, found, _ = run(tmp_path, capsys, "wide")
    assert code == 0
    assert len(found) == 11
    assert found["err_triangle_500_pct"] == pytest.approx(errors[-1], abs=0.02)
    assert found["err_max_pct"] == pytest.approx(2.9, abs=0.02)


# mismatch and its 8 % limit

def test_limit_of_8_pct():
    assert converter.within_limit(8.0) == 1
    assert converter.within_limit(-8.0) == 1
    assert converter.within_limit(8.000001) == 0
    assert converter.within_limit(-8.000001) == 0


@pytest.mark.parametrize("err_pct, within", [(7.99, 1), (-7.99, 1), (8.01, 0), (-8.01, 0)])
def test_mismatch_run_past_the_limit(err_pct, within, tmp_path, capsys):
    write_cases(tmp_path, "mismatch", [("sine", 50)], {("sine", 50): {"err_pct": err_pct}})
    code, found, _ = run(tmp_path, capsys, "mismatch")
    assert code == 0
    assert found["err_pct"] == pytest.approx(err_pct, abs=1e-4)
    assert found["within_8pct"] == within


# the two-window settling rule

def test_settling_just_inside(tmp_path, capsys):
    # the window before last sits 0.19 % above the last, inside 0.2 %
    write_cases(tmp_path, "mismatch", [("sine", 50)], {("sine", 50): {"drift": 0.0038}})
    code, found, _ = run(tmp_path, capsys, "mismatch")
    assert code == 0
    assert found["err_pct"] == pytest.approx(0, abs=1e-4)


def test_settling_just_outside(tmp_path, capsys):
    # 0.21 % apart: the message names the run and both means
    write_cases(tmp_path, "mismatch", [("sine", 50)], {("sine", 50): {"drift": 0.0042}})
    level = 50e-9 / math.sqrt(2)
    refused(
        tmp_path, capsys, "mismatch",
        f"mismatch_sine_50.dat: not settled before the end of the run: the mean output is {1.0021 * level:.6g} A "
        f"over the window before last and {level:.6g} A over the last window, -0.21 % apart",
    )


def test_one_unsettled_case_prints_nothing(tmp_path, capsys):
    write_cases(tmp_path, "accuracy", ACCURACY, {("triangle", 50): {"drift": -0.01}})
    refused(tmp_path, capsys, "accuracy", "accuracy_triangle_50.dat: not settled")


# dynamics

I100 = 100e-9 / math.sqrt(2)  # the output at 100 nA peak
I20 = 20e-9 / math.sqrt(2)
STEP_TIMES = (0.2e-3, 1.4e-3, 2.6e-3)  # t_up, t_down and the end
STARTUP_TIMES = (0.1e-3, 3e-3)  # t_on and the end
COARSE = 40  # time steps per period of the step and the start-up


def exponential(start, begin, final, tau):
    return lambda t: final + (begin - final) * math.exp(-(t - start) / tau)


def step_text(up_output=None, down_output=None, tau=100e-6):
    """The step bench: exponential approaches of tau to I100 after t_up and to I20 after t_down, by default."""
    up, down, end = STEP_TIMES
    rise = up_output or exponential(up, I20, I100, tau)
    fall = down_output or exponential(down, rise(down), I20, tau)

    def iout(t):
        return I20 if t < up else rise(t) if t < down else fall(t)

    def iin(t):
        return wave("sine", 100e-9 if up <= t < down else 20e-9, t)

    times = instants(end, round(end / PERIOD) * COARSE)
    return text_of(times, iin, iout, lambda t: 0.9e-6, [WINDOW, PERIOD, up, down], HEADER + " t_up t_down")


def startup_text(tau=200e-6):
    start, end = STARTUP_TIMES
    approach = exponential(start, 0.0, I20, tau)

    def iout(t):
        return 0.0 if t < start else approach(t)

    def iin(t):
        return 0.0 if t < start else wave("sine", 20e-9, t)

    times = instants(end, round(end / PERIOD) * COARSE)
    return text_of(times, iin, iout, lambda t: 0.9e-6, [WINDOW, PERIOD, start], HEADER + " t_on")


def wave_text(shape, ripple, c_total=100e-12, c_ripple=None, idd=0.9e-6, drift=0.0):
    """A steady 100 nA peak run with the given output ripple; c_ripple defaults to the one it implies."""
    if c_ripple is None:
        c_ripple = c_total * ripple / 0.01
    return steady_text(
        shape, 100, ripple=ripple, idd=idd, drift=drift, settings=(WINDOW, PERIOD, c_total, c_ripple),
        header=HEADER + " c_total c_ripple",
    )


def write_dynamics(folder, sine=None, triangle=None, step=None, startup=None):
    """The four dynamics files; each argument is a file's text, None for a default one, or "" to leave it out."""
    texts = {
        "dynamics_sine_100.dat": wave_text("sine", 0.008) if sine is None else sine,
        "dynamics_triangle_100.dat": wave_text("triangle", 0.006) if triangle is None else triangle,
        "dynamics_step.dat": step_text() if step is None else step,
        "dynamics_startup.dat": startup_text() if startup is None else startup,
    }
    for name, text in texts.items():
        if text != "":
            (folder / name).write_text(text)


def test_dynamics_figures(tmp_path, capsys):
    write_dynamics(tmp_path)
    code, found, err = run(tmp_path, capsys, "dynamics")
    assert code == 0 and err == ""
    assert list(found) == [
        "ripple_sine_pct", "ripple_triangle_pct", "ripple_pct", "idd_ua",
        "cap_dev_sine_pct", "cap_dev_triangle_pct", "cap_dev_pct",
        "settle_up_us", "settle_down_us", "startup_ms",
    ]
    # c_ripple is the capacitance that each ripple implies, so the deviation is only the sampling of the peaks
    assert found["cap_dev_pct"] < 0.1


def test_ripple_by_hand(tmp_path, capsys):
    # iout = I0 (1 + r / 2 sin(2 w t)) has a peak to peak of r I0 and a mean of I0
    write_dynamics(tmp_path, sine=wave_text("sine", 0.0075), triangle=wave_text("triangle", 0.0042))
    code, found, _ = run(tmp_path, capsys, "dynamics")
    assert code == 0
    assert found["ripple_sine_pct"] == pytest.approx(0.75, rel=1e-3)
    assert found["ripple_triangle_pct"] == pytest.approx(0.42, rel=1e-3)
    assert found["ripple_pct"] == found["ripple_sine_pct"]


@pytest.mark.parametrize("order", ORDERS)
def test_worst_ripple(order, tmp_path, capsys):
    sine, triangle = ordered([0.009, 0.004], order)
    write_dynamics(tmp_path, sine=wave_text("sine", sine), triangle=wave_text("triangle", triangle))
    code, found, _ = run(tmp_path, capsys, "dynamics")
    assert code == 0
    assert found["ripple_pct"] == pytest.approx(0.9, rel=1e-3)


def test_supply_current_by_hand(tmp_path, capsys):
    # the loop, the conveyor, the filter and the bias branches: 0.12 + 0.31 + 0.45 + 0.08 = 0.96 uA
    branches = [0.12e-6, 0.31e-6, 0.45e-6, 0.08e-6]
    write_dynamics(tmp_path, sine=wave_text("sine", 0.008, idd=math.fsum(branches)))
    code, found, _ = run(tmp_path, capsys, "dynamics")
    assert code == 0
    assert found["idd_ua"] == pytest.approx(0.96, rel=1e-9)


def test_capacitor_deviation_by_hand(tmp_path, capsys):
    # 0.8 % ripple on 100 pF implies 80 pF for 1 %, and a c_ripple of 88 pF is 10 % above it. 0.5 % on 100 pF
    # implies 50 pF, and 47.5 pF is 5 % below it.
    write_dynamics(
        tmp_path,
        sine=wave_text("sine", 0.008, c_ripple=88e-12),
        triangle=wave_text("triangle", 0.005, c_ripple=47.5e-12),
    )
    code, found, _ = run(tmp_path, capsys, "dynamics")
    assert code == 0
    assert found["cap_dev_sine_pct"] == pytest.approx(10.0, abs=0.1)
    assert found["cap_dev_triangle_pct"] == pytest.approx(-5.0, abs=0.1)
    assert found["cap_dev_pct"] == pytest.approx(10.0, abs=0.1)


@pytest.mark.parametrize("order", ORDERS)
def test_worst_capacitor_deviation(order, tmp_path, capsys):
    # -12 % and +5 %: the largest magnitude, printed unsigned
    sine, triangle = ordered([0.88, 1.05], order)
    write_dynamics(
        tmp_path,
        sine=wave_text("sine", 0.008, c_ripple=sine * 80e-12),
        triangle=wave_text("triangle", 0.006, c_ripple=triangle * 60e-12),
    )
    code, found, _ = run(tmp_path, capsys, "dynamics")
    assert code == 0
    assert found["cap_dev_pct"] == pytest.approx(12.0, abs=0.1)


def test_settle_times_by_hand(tmp_path, capsys):
    # An exponential approach from a relative offset d enters the 1 % band after -tau ln(0.01 / |d|), with d = -0.8
    # for the step up (438.2 us at tau = 100 us), +4 for the step down (599.1 us) and -1 for the start-up
    # (0.921 ms at tau = 200 us). The period average lags by less than a period.
    write_dynamics(tmp_path)
    code, found, _ = run(tmp_path, capsys, "dynamics")
    assert code == 0
    period_us = PERIOD * 1e6
    assert found["settle_up_us"] == pytest.approx(-100 * math.log(0.01 / 0.8), abs=period_us)
    assert found["settle_down_us"] == pytest.approx(-100 * math.log(0.01 / 4), abs=period_us)
    assert found["startup_ms"] == pytest.approx(-0.2 * math.log(0.01), abs=PERIOD * 1e3)


def held(excess, until):
    """After t_up, the output holds (1 + excess) I100 until t_up + until and then I100."""
    up = STEP_TIMES[0]
    return lambda t: I100 * (1 + excess) if t < up + until else I100


def test_settle_band_just_inside(tmp_path, capsys):
    # 0.99 % above the final value never leaves the band, so the settling time is one period
    write_dynamics(tmp_path, step=step_text(up_output=held(0.0099, 400e-6)))
    code, found, _ = run(tmp_path, capsys, "dynamics")
    assert code == 0
    assert found["settle_up_us"] == pytest.approx(50.0, rel=1e-9)


def test_settle_band_just_outside(tmp_path, capsys):
    # 1.01 % is outside until the period average has nearly left the held part behind
    write_dynamics(tmp_path, step=step_text(up_output=held(0.0101, 400e-6)))
    code, found, _ = run(tmp_path, capsys, "dynamics")
    assert code == 0
    assert 400.0 <= found["settle_up_us"] <= 400.0 + PERIOD * 1e6


def test_band_broken_at_the_end_of_its_span(tmp_path, capsys):
    # a 5 % dip over the period before t_down - 2 w lies outside both final windows, so only the band sees it
    up, down, _ = STEP_TIMES
    dip = (down - 2 * WINDOW - PERIOD, down - 2 * WINDOW)
    write_dynamics(tmp_path, step=step_text(up_output=lambda t: 0.95 * I100 if dip[0] <= t < dip[1] else I100))
    refused(tmp_path, capsys, "dynamics", "dynamics_step.dat: not settled after t_up: the period average is")


def test_slow_startup_is_unsettled(tmp_path, capsys):
    write_dynamics(tmp_path, startup=startup_text(tau=1e-3))
    refused(tmp_path, capsys, "dynamics", "dynamics_startup.dat: not settled before the end of the run")


def test_step_unsettled_before_t_down(tmp_path, capsys):
    write_dynamics(tmp_path, step=step_text(tau=300e-6))
    refused(tmp_path, capsys, "dynamics", "dynamics_step.dat: not settled before t_down")


@pytest.mark.parametrize(
    "name, file",
    [("sine", "dynamics_sine_100.dat"), ("triangle", "dynamics_triangle_100.dat"),
     ("step", "dynamics_step.dat"), ("startup", "dynamics_startup.dat")],
)
def test_dynamics_needs_all_four_files(name, file, tmp_path, capsys):
    write_dynamics(tmp_path, **{name: ""})
    refused(tmp_path, capsys, "dynamics", f"{file}: no run data")


# files the script must refuse

@pytest.mark.parametrize(
    "case, phrase",
    [
        ("t_conv_short_row.dat", "line 18 has 3 values, the header names 6"),
        ("t_conv_text_number.dat", "line 10 holds text where a number belongs"),
        ("t_conv_header.dat", f"the header is 'time i(vin) iout idd window period', not '{HEADER}'"),
        ("t_conv_time_repeats.dat", "time does not rise from line 7 to line 8"),
    ],
)
def test_committed_bad_run_is_refused(case, phrase, tmp_path, capsys):
    shutil.copy(CASES / case, tmp_path / converter.MISMATCH_CASE)
    refused(tmp_path, capsys, "mismatch", f"mismatch_sine_50.dat: {phrase}")


def with_nan():
    lines = steady_text("sine", 50).splitlines()
    words = lines[40].split()
    words[2] = "nan"
    lines[40] = " ".join(words)
    return "\n".join(lines) + "\n"


def drifting_window():
    lines = steady_text("sine", 50).splitlines()
    words = lines[40].split()
    words[4] = repr(1.001 * WINDOW)
    lines[40] = " ".join(words)
    return "\n".join(lines) + "\n"


BAD_MISMATCH = {
    "missing file": (None, "mismatch_sine_50.dat: no run data; the deck did not write it"),
    "empty file": ("", "mismatch_sine_50.dat: empty"),
    "header only": (HEADER + "\n", "the run has 0 rows; it needs 2 or more"),
    "nan": (with_nan(), "line 41 holds a number that is not finite"),
    "window not constant": (drifting_window(), "the window column is not constant"),
    "window of 2.5 periods": (
        steady_text("sine", 50, settings=(2.5 * PERIOD, PERIOD)), "is 2.5 periods of 5e-05 s, not a whole number"
    ),
    "period of zero": (steady_text("sine", 50, settings=(WINDOW, 0.0)), "the period column holds 0, not a positive"),
    "too short for two windows": (steady_text("sine", 50, periods=3), "after the end of the run less two windows"),
    "output of the wrong sign": (steady_text("sine", 50, output=-30e-9), "is -3e-08 A, not positive"),
}


@pytest.mark.parametrize("case", BAD_MISMATCH)
def test_bad_mismatch_run_is_refused(case, tmp_path, capsys):
    text, phrase = BAD_MISMATCH[case]
    if text is not None:
        (tmp_path / converter.MISMATCH_CASE).write_text(text)
    refused(tmp_path, capsys, "mismatch", phrase)


def test_missing_accuracy_case(tmp_path, capsys):
    write_cases(tmp_path, "accuracy", [case for case in ACCURACY if case != ("triangle", 100)])
    refused(tmp_path, capsys, "accuracy", "the accuracy bench has no case triangle_100")


def test_accuracy_case_out_of_list(tmp_path, capsys):
    write_cases(tmp_path, "accuracy", ACCURACY + [("sine", 30)])
    refused(tmp_path, capsys, "accuracy", "has no case sine_30 in its list")


def test_accuracy_file_with_a_strange_name(tmp_path, capsys):
    write_cases(tmp_path, "accuracy", ACCURACY)
    (tmp_path / "accuracy_square_20.dat").write_text(steady_text("sine", 20))
    refused(tmp_path, capsys, "accuracy", "accuracy_square_20.dat: not a case of the accuracy bench")


def test_no_accuracy_files(tmp_path, capsys):
    write_cases(tmp_path, "wide", WIDE)
    refused(tmp_path, capsys, "accuracy", "no accuracy_*.dat files; the deck did not write them")


def test_non_rising_time_in_a_case(tmp_path, capsys):
    lines = steady_text("triangle", 20).splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    write_cases(tmp_path, "accuracy", ACCURACY, {("triangle", 20): "\n".join(lines) + "\n"})
    refused(tmp_path, capsys, "accuracy", "accuracy_triangle_20.dat: time does not rise from line 101 to line 102")


def test_truncated_case_prints_nothing(tmp_path, capsys):
    # a run cut short while wrdata wrote its last row
    text = steady_text("sine", 100)
    write_cases(tmp_path, "accuracy", ACCURACY, {("sine", 100): text[: text.rstrip().rfind(" ")] + "\n"})
    refused(tmp_path, capsys, "accuracy", "accuracy_sine_100.dat: line 1202 has 5 values, the header names 6")


@pytest.mark.parametrize(
    "arguments, phrase",
    [
        ([], "usage: converter.py BENCH [FOLDER]"),
        (["squarer", "."], "unknown bench 'squarer'"),
        (["accuracy", ".", "extra"], "usage"),
    ],
)
def test_bad_arguments(arguments, phrase, capsys):
    assert converter.main(arguments) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("converter: ") and phrase in printed.err


def test_signoff_dir_is_the_default_folder(tmp_path, capsys, monkeypatch):
    write_cases(tmp_path, "mismatch", [("sine", 50)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert converter.main(["mismatch"]) == 0
    assert "within_8pct = 1" in capsys.readouterr().out

"""Slope factors and diode checks of single devices, against hand figures from the same sweeps."""

import math

import pytest

from parquad import kits, spice
from parquad.sizing import slope
from parquad.sizing.loop import thermal_voltage


def device(name, model, width, length, fingers, polarity, current, vds, bulk="source", **extra):
    return {"name": name, "model": model, "w": width, "l": length, "fingers": fingers, "polarity": polarity,
            "current": current, "vds": vds, "bulk": bulk, **extra}


# sizes, currents and drain voltages like the converter's
SKY130 = [
    device("nfet 16.12/4.71", "sky130_fd_pr__nfet_01v8", 16.12, 4.71, 4, 1, 50e-9, 0.1),
    device("pfet 185.04/1.43", "sky130_fd_pr__pfet_01v8", 185.04, 1.43, 12, -1, 50e-9, 0.8),
    device("pfet 1/8", "sky130_fd_pr__pfet_01v8", 1.0, 8.0, 1, -1, 1e-9, 0.5),
]
SG13G2 = [
    device("nmos 10/2", "sg13_lv_nmos", 10.0, 2.0, 1, 1, 20e-9, 0.1),
    device("pmos 2.5/10", "sg13_lv_pmos", 2.5, 10.0, 1, -1, 1e-9, 0.5),
    device("pmos 25.12/2.5", "sg13_lv_pmos", 25.12, 2.5, 4, -1, 50e-9, 0.8),
]
KITS = {"sky130": (1.8, SKY130), "sg13g2": (1.2, SG13G2)}

# The simulated xi of these two rises across the decade above 50 nA (by about 14 % on SKY130 and 6 % on
# SG13G2), so their hand check is held to xi at the middle of that decade instead.
RISING = {"pfet 185.04/1.43", "pmos 25.12/2.5"}

# SG13G2's thin-oxide nmos 10/2 carries about 30 nA at Vgs = 0 at 85 C, more than its 20 nA.
UNBIASED_HOT = {"nmos 10/2"}

# the loop's lower nmos, its source about 0.8 V over VSS
RAIL = device("nfet 16.12/4.71, bulk on VSS", "sky130_fd_pr__nfet_01v8", 16.12, 4.71, 4, 1, 50e-9, 0.1, "rail",
              vsb=0.8)


def middle(item):
    return {**item, "name": f"{item['name']} at sqrt(10) I", "current": item["current"] * math.sqrt(10)}


@pytest.fixture(scope="module")
def figures():
    found = {}

    def at(kit, celsius):
        if (kit, celsius) not in found:
            supply, devices = KITS[kit]
            devices = [item for item in devices if celsius < 85 or item["name"] not in UNBIASED_HOT]
            devices += [middle(item) for item in devices]
            if kit == "sky130":
                devices.append(RAIL)
            found[kit, celsius] = slope.slope_factors(kit, "tt", celsius, supply, devices)
        return found[kit, celsius]

    return at


def table(found):
    return "\n".join(f"{name}: xi {value['xi']:.4f}, xi_hand {value['xi_hand']:.4f}, Vgs {value['vgs'] * 1e3:.1f} mV, "
                     f"I(Vgs = 0) {value['i_zero']:.3g} A" for name, value in found.items())


# slope factor against the hand check
@pytest.mark.parametrize("kit", KITS)
def test_xi_agrees_with_the_hand_check(figures, kit):
    found = figures(kit, 27)
    for item in KITS[kit][1]:
        if item["name"] in RISING:
            continue
        value = found[item["name"]]
        assert value["xi_hand"] == pytest.approx(value["xi"], rel=0.05), table(found)


@pytest.mark.parametrize("kit", KITS)
def test_hand_check_meets_xi_at_the_middle_of_its_decade(figures, kit):
    found = figures(kit, 27)
    for item in KITS[kit][1]:
        value = found[item["name"]]
        assert value["xi_hand"] == pytest.approx(found[middle(item)["name"]]["xi"], rel=0.05), table(found)
        if item["name"] in RISING:
            assert value["xi"] < value["xi_hand"], table(found)


@pytest.mark.parametrize("kit", KITS)
def test_xi_is_plausible(figures, kit):
    found = figures(kit, 27)
    for item in KITS[kit][1]:
        value = found[item["name"]]
        assert 1.0 < value["xi"] < 2.5, table(found)
        assert 0 < value["i_zero"] < item["current"], table(found)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("celsius", [0, 85])
def test_xi_is_taken_at_the_given_temperature(figures, kit, celsius):
    typical, found = figures(kit, 27), figures(kit, celsius)
    for item in KITS[kit][1]:
        if celsius == 85 and item["name"] in UNBIASED_HOT:
            continue
        name = item["name"]
        report = f"at {celsius} C:\n{table(found)}\nat 27 C:\n{table(typical)}"
        assert 1.0 < found[name]["xi"] < 2.5, report
        assert found[name]["xi"] != pytest.approx(typical[name]["xi"], rel=1e-4), report
        # at a fixed weak-inversion current, Vgs falls as the temperature rises
        shift = found[name]["vgs"] - typical[name]["vgs"]
        assert (shift > 0.01) if celsius < 27 else (shift < -0.01), report


def test_bulk_on_the_rail_lowers_xi(figures):
    found = figures("sky130", 27)
    assert found[RAIL["name"]]["xi"] < found["nfet 16.12/4.71"]["xi"] - 0.05, table(found)
    assert found[RAIL["name"]]["vgs"] > found["nfet 16.12/4.71"]["vgs"] + 0.1, table(found)


def test_slope_of_an_exact_exponential():
    celsius, xi = 27, 1.4
    volts = [k * slope.STEP_V for k in range(601)]
    amps = [1e-12 * math.exp(v / (xi * thermal_voltage(celsius))) for v in volts]
    found = slope.slope_of(volts, amps, celsius, 1e-9, "exponential")
    assert found["xi"] == pytest.approx(xi, rel=1e-6)
    assert found["xi_hand"] == pytest.approx(xi, rel=1e-6)
    assert found["vgs"] == pytest.approx(xi * thermal_voltage(celsius) * math.log(1e3), abs=1e-6)


# refused inputs
def test_missing_key_is_refused():
    item = dict(SG13G2[0])
    del item["vds"]
    with pytest.raises(ValueError, match="'nmos 10/2' lacks vds"):
        slope.slope_factors("sg13g2", "tt", 27, 1.2, [item])


def test_zero_width_is_refused():
    with pytest.raises(ValueError, match="w must be a positive number, not 0"):
        slope.slope_factors("sg13g2", "tt", 27, 1.2, [{**SG13G2[0], "w": 0}])


def test_unknown_polarity_and_bulk_are_refused():
    with pytest.raises(ValueError, match="polarity must be"):
        slope.slope_factors("sg13g2", "tt", 27, 1.2, [{**SG13G2[0], "polarity": 0}])
    with pytest.raises(ValueError, match="bulk must be"):
        slope.slope_factors("sg13g2", "tt", 27, 1.2, [{**SG13G2[0], "bulk": "well"}])


def test_bulk_on_the_rail_needs_the_source_height():
    with pytest.raises(ValueError, match="needs vsb"):
        slope.slope_factors("sg13g2", "tt", 27, 1.2, [{**SG13G2[0], "bulk": "rail"}])


def test_drain_beyond_the_supply_is_refused():
    with pytest.raises(ValueError, match="within the 1.2 V supply"):
        slope.slope_factors("sg13g2", "tt", 27, 1.2, [{**SG13G2[0], "bulk": "rail", "vsb": 0.7, "vds": 0.51}])


def test_unknown_kit_is_refused():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        slope.slope_factors("nokit", "tt", 27, 1.2, SG13G2)


def test_unreachable_current_is_refused():
    with pytest.raises(ValueError, match="never reaches its current of 0.001 A"):
        slope.slope_factors("sg13g2", "tt", 27, 1.2, [{**SG13G2[1], "current": 1e-3}])


def test_current_below_vgs_zero_is_refused():
    with pytest.raises(ValueError, match="'nmos 10/2' carries .* A at Vgs = 0"):
        slope.slope_factors("sg13g2", "tt", 85, 1.2, [SG13G2[0]])


# sweep table from ngspice
def written(path, text):
    path.write_text(text)
    return path


def test_table_is_read_by_column(tmp_path):
    path = written(tmp_path / "sweep.txt", " v-sweep i(vd0) i(vd1)\n 0 -1e-12 2e-12\n 1e-3 -2e-12 3e-12\n")
    volts, columns = slope.read_table(path, ["i(vd1)"], 0.001)
    assert volts == [0.0, 0.001]
    assert columns == {"i(vd1)": [2e-12, 3e-12]}


def test_short_table_fails(tmp_path):
    path = written(tmp_path / "sweep.txt", " v-sweep i(vd0)\n 0 -1e-12\n 1e-3 -2e-12\n")
    with pytest.raises(spice.SpiceError, match="stops at 0.001 V, short of 0.002 V"):
        slope.read_table(path, ["i(vd0)"], 0.002)


def test_missing_column_fails(tmp_path):
    path = written(tmp_path / "sweep.txt", " v-sweep i(vd0)\n 0 -1e-12\n 1e-3 -2e-12\n")
    with pytest.raises(spice.SpiceError, match=r"no column i\(vd1\)"):
        slope.read_table(path, ["i(vd0)", "i(vd1)"], 0.001)


def test_garbled_table_fails(tmp_path):
    path = written(tmp_path / "sweep.txt", " v-sweep i(vd0)\n 0 -1e-12\n 1e-3 nonsense\n")
    with pytest.raises(spice.SpiceError, match="line 3 .* not a number"):
        slope.read_table(path, ["i(vd0)"], 0.001)
    path = written(tmp_path / "sweep.txt", " v-sweep i(vd0)\n 0 -1e-12\n 1e-3\n")
    with pytest.raises(spice.SpiceError, match="line 3 .* 1 fields, not 2"):
        slope.read_table(path, ["i(vd0)"], 0.001)


def test_absent_table_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no sweep table"):
        slope.read_table(tmp_path / "sweep.txt", ["i(vd0)"], 0.001)


# diode limits
HAIR = 1e-6


def test_diode_vgs_just_past_4_vt():
    floor = 4 * thermal_voltage(85)
    assert slope.judge_diode(floor - HAIR, 1.0, 85) == (False, True)
    assert slope.judge_diode(floor + HAIR, 1.0, 85) == (True, True)


def test_diode_ratio_just_past_half_a_percent_on_both_sides():
    vgs = 0.2
    assert slope.judge_diode(vgs, 1.0051, 85) == (True, False)
    assert slope.judge_diode(vgs, 0.9949, 85) == (True, False)
    assert slope.judge_diode(vgs, 1.0049, 85) == (True, True)
    assert slope.judge_diode(vgs, 0.9951, 85) == (True, True)


def test_diode_judgement_refuses_a_missing_figure():
    with pytest.raises(ValueError, match="finite number for ratio"):
        slope.judge_diode(0.2, None, 85)
    with pytest.raises(ValueError, match="finite number for vgs"):
        slope.judge_diode(math.nan, 1.0, 85)


def test_diode_missing_copy_voltage_is_refused():
    with pytest.raises(ValueError, match="lacks copy_vds"):
        slope.diode_checks("sg13g2", "ff", 85, 1.26, [{"name": "D", "model": "sg13_lv_nmos", "w": 10.0, "l": 0.5,
                                                       "fingers": 1, "polarity": 1, "current": 1e-9}])


def test_sg13g2_diodes_at_ff_and_85_c():
    diodes = [
        {"name": "nmos 10/0.5", "model": "sg13_lv_nmos", "w": 10.0, "l": 0.5, "fingers": 1, "polarity": 1,
         "current": 1e-9, "copy_vds": 0.6},
        {"name": "pmos 0.5/10", "model": "sg13_lv_pmos", "w": 0.5, "l": 10.0, "fingers": 1, "polarity": -1,
         "current": 1e-9, "copy_vds": 0.6},
    ]
    found = slope.diode_checks("sg13g2", "ff", 85, 1.26, diodes)
    report = "\n".join(f"{name}: Vgs {value['vgs'] * 1e3:.2f} mV, ratio {value['ratio']:.5g}, "
                       f"judged {slope.judge_diode(value['vgs'], value['ratio'], 85)}" for name, value in found.items())
    assert slope.judge_diode(found["nmos 10/0.5"]["vgs"], found["nmos 10/0.5"]["ratio"], 85)[0] is False, report
    assert slope.judge_diode(found["pmos 0.5/10"]["vgs"], found["pmos 0.5/10"]["ratio"], 85)[0] is True, report

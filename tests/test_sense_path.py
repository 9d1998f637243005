"""The summed sense path's cells and drain-voltage picks, from hand-made groups and node voltages."""

import pytest

from parquad.sizing import circuit, sense

TABLE = circuit.CIRCUIT["sky130"]
GROUPS = {
    "sense": {"model": "sky130_fd_pr__pfet_01v8_lvt", "w": 30.0, "l": 12.0, "fingers": 1, "segments": 2},
    "delivery": {"model": "sky130_fd_pr__nfet_01v8", "w": 10.0, "l": 4.0, "fingers": 1},
    "filter": {"model": "sky130_fd_pr__pfet_01v8", "w": 2.0, "l": 8.0, "fingers": 1},
}
PATH = {"cascode_w": 20.0, "cascode_l": 10.0, "replica_units": 3, "replica_share": 0.2}
UNITS = {"mf1": 7, "subtraction": 56, "ib": 210, "sum": 15, "delivery": 2, "output": 225}
NO_MIM = {"model": "sky130_fd_pr__cap_mim_m3_1", "area_um2": 0.0}


def nets(item):
    return tuple(item[key] for key in "dgsb")


def filter_devices(mim=NO_MIM, path=PATH):
    return circuit.lp_filter(TABLE, GROUPS, UNITS, 45e-9, 0.1e-9, 0.2, mim, path)


# squarer cell

def test_both_loops_hang_from_one_sense_diode():
    devices, instances = circuit.squarer(TABLE, GROUPS, PATH)
    assert instances == {"Xin": ("tl_loop", ["BI", "XI", "S", "VSS", "VSS", "G", "VSS"]),
                         "Xout": ("tl_loop", ["BO", "YI", "S", "VSS", "VSS", "G", "VSS"])}
    _, grounded = circuit.squarer(TABLE, GROUPS, PATH, gate="VSS")
    assert grounded["Xin"][1] == ["BI", "XI", "S", "VSS", "VSS", "VSS", "VSS"]
    assert nets(devices["PS"]) == ("S", "S", "VDD", "VDD")
    assert nets(devices["PC"]) == ("PC_m", "S", "VDD", "VDD")
    for name in ("PS", "PC"):
        assert (devices[name]["w"], devices[name]["l"], devices[name]["segments"]) == (30.0, 12.0, 2)


def test_the_copy_reaches_sum_through_a_cascode_on_vcl():
    devices, _ = circuit.squarer(TABLE, GROUPS, PATH)
    assert nets(devices["PCk"]) == ("SUM", "VCL", "PC_m", "VDD")
    assert (devices["PCk"]["w"], devices["PCk"]["l"]) == (20.0, 10.0)
    assert "segments" not in devices["PCk"]


@pytest.mark.parametrize("share", [0.2, 1 / 3])
def test_the_replica_is_scaled_by_its_share(share):
    devices, _ = circuit.squarer(TABLE, GROUPS, dict(PATH, replica_share=share))
    assert nets(devices["PL"]) == ("PL_m", "PL_m", "VDD", "VDD")
    assert nets(devices["PLk"]) == ("VCL", "VCL", "PL_m", "VDD")
    assert devices["PL"]["w"] == pytest.approx(30.0 * share, abs=5e-4)
    assert (devices["PL"]["l"], devices["PL"]["segments"]) == (12.0, 2)
    assert devices["PLk"]["w"] == pytest.approx(20.0 * share, abs=5e-4)
    assert devices["PLk"]["l"] == 10.0


def test_the_cascodes_take_the_kits_widest_finger():
    # SG13G2's 10 um finger: the 20 um cascode is two fingers, its 4 um replica one
    devices, _ = circuit.squarer(circuit.SENSE["sg13g2"], GROUPS, PATH)
    assert devices["PCk"]["fingers"] == 2
    assert "fingers" not in devices["PLk"]


def test_a_squarer_without_a_replica_share_is_refused():
    with pytest.raises(KeyError, match="replica_share"):
        circuit.squarer(TABLE, GROUPS, {key: value for key, value in PATH.items() if key != "replica_share"})


# filter side of the sense path

def test_the_replica_sink_copies_the_summing_diode_without_a_cascode():
    devices = filter_devices()
    assert nets(devices["Ns"]) == ("NSM", "NSM", "VSS", "VSS")
    assert nets(devices["Nl"]) == ("VCL", "NSM", "VSS", "VSS")
    assert devices["Nl"]["count"] == 3 and devices["Ns"]["count"] == 15
    assert (devices["Nl"]["w"], devices["Nl"]["l"]) == (devices["Ns"]["w"], devices["Ns"]["l"])
    assert [name for name, item in devices.items() if "VCL" in nets(item)] == ["Nl"]


def test_a_filter_without_replica_units_is_refused():
    with pytest.raises(KeyError, match="replica_units"):
        filter_devices(path={key: value for key, value in PATH.items() if key != "replica_units"})


@pytest.mark.parametrize("area, count, side", [(0.0, 0, None), (0.04, 4, 0.1), (100.0, 4, 5.0)])
def test_mim_units_are_drawn_only_for_a_positive_area(area, count, side):
    devices = filter_devices(mim=dict(NO_MIM, area_um2=area))
    units = [item for item in devices.values() if "c0" in item]
    assert len(units) == count
    assert all((item["w"], item["l"], item["c0"], item["c1"]) == (side, side, "F", "VDD") for item in units)


def test_a_negative_mim_area_is_refused():
    with pytest.raises(ValueError):
        filter_devices(mim=dict(NO_MIM, area_um2=-1.0))


# drain voltages of the squarer cell

VOLTS = {"vdd": 1.8, "s": 1.45, "pc_m": 1.44, "sum": 0.9, "pl_m": 1.42, "vcl": 0.6, "nsm": 0.5, "in_mid2": 1.1,
         "out_mid2": 1.2}
# a second operating point, lower than VOLTS for PC, PLk, Nsc and M2C in only
OTHER = {"vdd": 1.8, "s": 1.40, "pc_m": 1.46, "sum": 0.85, "pl_m": 1.40, "vcl": 0.65, "nsm": 0.52, "in_mid2": 1.2,
         "out_mid2": 1.0}
LEAST = {"PS": 0.35, "PC": 0.34, "PCk": 0.54, "PL": 0.38, "PLk": 0.75, "Nl": 0.6, "Nsc": 0.33, "Ns": 0.5,
         "M2C in": 0.2, "M2C out": 0.25}


def test_drain_voltages_of_one_operating_point():
    found = sense.drain_voltages(VOLTS)
    assert found == pytest.approx({"PS": 0.35, "PC": 0.36, "PCk": 0.54, "PL": 0.38, "PLk": 0.82, "Nl": 0.6,
                                   "Nsc": 0.4, "Ns": 0.5, "M2C in": 0.35, "M2C out": 0.25}, abs=1e-12)


def test_a_plain_summing_diode_has_no_cascode_and_no_nsm_node():
    volts = {key: value for key, value in VOLTS.items() if key != "nsm"}
    found = sense.drain_voltages(volts, cascoded=False)
    assert "Nsc" not in found
    assert found["Ns"] == pytest.approx(0.9, abs=1e-12)


@pytest.mark.parametrize("runs", [[VOLTS, OTHER], [OTHER, VOLTS]])
def test_least_drain_voltages_in_either_order(runs):
    assert sense.least_drain_voltages(runs) == pytest.approx(LEAST, abs=1e-12)


def test_least_drain_voltages_name_a_missing_node():
    broken = {key: value for key, value in OTHER.items() if key != "pc_m"}
    with pytest.raises(ValueError, match="pc_m"):
        sense.least_drain_voltages([VOLTS, broken])


def test_least_drain_voltages_refuse_no_runs():
    with pytest.raises(ValueError):
        sense.least_drain_voltages([])


# the copy's drain against the diode's

def offset_runs(*offsets):
    return [{"s": 1.2, "pc_m": 1.2 + offset} for offset in offsets]


@pytest.mark.parametrize("offsets, worst", [((-0.0201, 0.02), -0.0201), ((0.02, -0.0201), -0.0201),
                                            ((0.0201, -0.02), 0.0201), ((-0.02, 0.0201), 0.0201)])
def test_copy_offset_keeps_the_sign_of_the_largest(offsets, worst):
    assert sense.copy_offset(offset_runs(*offsets)) == pytest.approx(worst, abs=1e-12)


def test_copy_offset_names_a_missing_node():
    with pytest.raises(ValueError, match="pc_m"):
        sense.copy_offset(offset_runs(0.01) + [{"s": 1.2}])


def test_copy_offset_refuses_no_runs():
    with pytest.raises(ValueError, match="no operating point"):
        sense.copy_offset([])

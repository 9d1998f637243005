"""The loop netlist and the squarer bench rendered from the committed sizing cases of both kits, and single devices."""

import copy
import json
import re
from pathlib import Path

import pytest

from parquad import benches, netlist

CASES = Path(__file__).resolve().parent / "cases"
PREFIX = {"sky130": "sky130_fd_pr__", "sg13g2": "sg13_"}


def case(kit):
    return json.loads((CASES / f"sizing_{kit}_tl_loop.json").read_text())


def instances(text):
    """(name, nets, model, parameters) of every X line; the model is the last word before the parameters."""
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            end = next((index for index, word in enumerate(words) if "=" in word), len(words))
            parameters = dict(word.split("=") for word in words[end:])
            found.append((words[0], words[1:end - 1], words[end - 1], parameters))
    return found


@pytest.mark.parametrize("kit, other", [("sky130", "sg13g2"), ("sg13g2", "sky130")])
def test_netlist_names_only_its_own_kit(kit, other):
    text = netlist.render("tl_loop", case(kit), "case")
    models = {model for _, _, model, _ in instances(text)}
    assert models and all(model.startswith(PREFIX[kit]) for model in models), models
    assert PREFIX[other] not in text


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_bench_names_only_its_own_kit(kit):
    text = benches.loop(case(kit), "case")
    models = [model for _, _, model, _ in instances(text) if model != "tl_loop"]
    assert len(models) == 1 and models[0].startswith(PREFIX[kit])


def test_sky130_devices_are_netlisted_finger_by_finger():
    data = case("sky130")
    text = netlist.render("tl_loop", data, "case")
    for name, item in data["cells"]["tl_loop"]["devices"].items():
        fingers = [found for found in instances(text) if found[0].startswith(f"X{name}_")]
        assert len(fingers) == item["fingers"], name
        total = sum(float(parameters["w"]) for _, _, _, parameters in fingers)
        assert total == pytest.approx(item["w"], abs=0.001 * item["fingers"]), name
        assert {parameters["l"] for _, _, _, parameters in fingers} == {f"{item['l']:.3f}"}
        assert all(nets == [item[key] for key in "dgsb"] for _, nets, _, _ in fingers), name


def test_sg13g2_devices_carry_their_fingers():
    data = case("sg13g2")
    found = {name: parameters for name, _, _, parameters in instances(netlist.render("tl_loop", data, "case"))}
    for name, item in data["cells"]["tl_loop"]["devices"].items():
        assert found[f"X{name}"] == {"w": f"{item['w']:.3f}u", "l": f"{item['l']:.3f}u", "ng": str(item["fingers"])}


def test_bench_sweeps_three_loop_currents_through_zero():
    data = case("sky130")
    text = benches.loop(data, "case")
    sweeps = re.findall(r"^dc Iin (\S+) (\S+) (\S+)$", text, re.M)
    assert len(sweeps) == 3
    for (start, stop, step), ib in zip(sweeps, data["benches"]["squarer"]["ib_a"]):
        start, stop, step = float(start), float(stop), float(step)
        assert start == pytest.approx(-2 * ib, rel=1e-6)
        assert round((0 - start) / step, 3) == (data["benches"]["squarer"]["points"] - 1) / 2
        assert 2 * ib < stop < 2 * ib + step
    assert re.findall(r"^wrdata (\S+) ib i2 i4$", text, re.M) == [f"squarer_{k}.dat" for k in (1, 2, 3)]


@pytest.mark.parametrize("currents", [[14e-9, 70e-9], [70e-9, 35e-9, 14e-9], [14e-9, 14e-9, 70e-9]])
def test_bench_refuses_other_than_three_rising_currents(currents):
    data = copy.deepcopy(case("sky130"))
    data["benches"]["squarer"]["ib_a"] = currents
    with pytest.raises(ValueError, match="three rising loop currents"):
        benches.loop(data, "case")


@pytest.mark.parametrize("points", [4, 40, 3])
def test_bench_refuses_a_sweep_that_misses_zero(points):
    data = copy.deepcopy(case("sg13g2"))
    data["benches"]["squarer"]["points"] = points
    with pytest.raises(ValueError, match="odd number of points"):
        benches.loop(data, "case")


# devices drawn as segments in series

LONG = {"model": "sg13_lv_pmos", "w": 12.0, "l": 8.0, "fingers": 2, "segments": 3}


def test_segments_chain_from_source_to_drain():
    found = instances(netlist.device("sg13g2", "PS", "S S VDD VDD", LONG))
    assert [name for name, _, _, _ in found] == ["XPS_0", "XPS_1", "XPS_2"]
    assert [nets for _, nets, _, _ in found] == [["PS_s1", "S", "VDD", "VDD"], ["PS_s2", "S", "PS_s1", "VDD"],
                                                 ["S", "S", "PS_s2", "VDD"]]
    for _, _, model, parameters in found:
        assert model == "sg13_lv_pmos"
        assert parameters == {"w": "12.000u", "l": "8.000u", "ng": "2"}


def test_sky130_segments_hold_their_fingers_in_parallel():
    item = dict(LONG, model="sky130_fd_pr__pfet_01v8_lvt", segments=2)
    found = instances(netlist.device("sky130", "PC", "PC_m S VDD VDD", item))
    assert [name for name, _, _, _ in found] == ["XPC_0_0", "XPC_0_1", "XPC_1_0", "XPC_1_1"]
    assert [nets[:3] for _, nets, _, _ in found] == [["PC_s1", "S", "VDD"]] * 2 + [["PC_m", "S", "PC_s1"]] * 2
    assert {(parameters["w"], parameters["l"]) for _, _, _, parameters in found} == {("6.000", "8.000")}


@pytest.mark.parametrize("item", [dict(LONG, segments=1),
                                  {key: value for key, value in LONG.items() if key != "segments"}])
def test_one_segment_is_the_plain_device(item):
    found = instances(netlist.device("sg13g2", "PS", "S S VDD VDD", item))
    assert [(name, nets) for name, nets, _, _ in found] == [("XPS", ["S", "S", "VDD", "VDD"])]


@pytest.mark.parametrize("segments", [0, 1.5, -2])
def test_a_segment_count_that_is_not_whole_and_positive_is_refused(segments):
    with pytest.raises(ValueError, match="whole count of one or more segments"):
        netlist.device("sg13g2", "PS", "S S VDD VDD", dict(LONG, segments=segments))


def test_a_segment_count_given_as_text_is_refused():
    with pytest.raises((TypeError, ValueError)):
        netlist.device("sg13g2", "PS", "S S VDD VDD", dict(LONG, segments="3"))


@pytest.mark.parametrize("count, extra", [(3, {"mult": "3", "m": "3"}), (1, {})])
def test_an_array_puts_its_count_on_every_segment(count, extra):
    entry = {"model": "sky130_fd_pr__nfet_01v8", "w": 5.0, "l": 20.0, "count": count, "segments": 2, "d": "VCL",
             "g": "NSM", "s": "VSS", "b": "VSS"}
    found = instances(netlist.array_line("sky130", "Nl", entry))
    assert [(name, nets) for name, nets, _, _ in found] == [("XNl_0", ["Nl_s1", "NSM", "VSS", "VSS"]),
                                                            ("XNl_1", ["VCL", "NSM", "Nl_s1", "VSS"])]
    for _, _, _, parameters in found:
        assert {key: parameters[key] for key in ("mult", "m") if key in parameters} == extra

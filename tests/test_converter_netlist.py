"""The converter's cells and transient benches rendered from the SKY130 sizing that make builds."""

import json
import math
import re
from pathlib import Path

import pytest

from parquad import benches, netlist, spec as specs
from parquad.post import converter as post
from parquad.sizing import circuit

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sky130" / "sizing.json"


@pytest.fixture(scope="module")
def sizing():
    # make test builds the sizing first; a missing one fails here
    return json.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def spec():
    return specs.read(ROOT / "specs" / "sky130.toml")


def cell_text(sizing, cell):
    return netlist.render_cell(cell, sizing, "test")


@pytest.mark.parametrize("cell", circuit.CELLS)
def test_a_cell_holds_no_ideal_element_and_no_multiplier_on_our_own_cells(sizing, cell):
    text = cell_text(sizing, cell)
    body = [line for line in text.splitlines() if line and not line.startswith(("*", ".subckt", ".ends"))]
    assert body
    for line in body:
        assert line.startswith("X"), line
        words = line.split()
        model = next(word for word in reversed(words) if "=" not in word)
        if model in circuit.CELLS or model == "tl_loop":
            assert not any(word.startswith(("m=", "mult=")) for word in words), line
        else:
            assert model.startswith("sky130_fd_pr__"), line


def test_a_unit_array_carries_its_count_as_m_and_mult(sizing):
    text = cell_text(sizing, "lp_filter")
    units = sizing["converter"]["units"]
    line = next(line for line in text.splitlines() if line.startswith("XMout "))
    assert f"m={units['output']}" in line.split() and f"mult={units['output']}" in line.split()
    single = next(line for line in text.splitlines() if line.startswith("XNf "))
    assert "m=" not in single


def test_the_output_and_ib_copies_give_the_trimmed_gain(sizing):
    units = sizing["converter"]["units"]
    devices = sizing["circuit"]["lp_filter"]["devices"]
    # the IB copies carry m N a units and the output N a (1 + g)
    gain, m = sizing["converter"]["gain"], sizing["converter"]["m"]
    assert devices["Mout"]["count"] / devices["Mib_in"]["count"] * m == pytest.approx(gain, abs=0.005)
    assert devices["Mib_in"]["count"] == devices["Mib_out"]["count"] == units["ib"]


def chain(devices, name):
    """W and total L of a series chain, checked to run from VDD to its drain node."""
    links = [devices[key] for key in sorted((key for key in devices if key.startswith(name + "_")),
                                            key=lambda key: int(key.rsplit("_", 1)[1]))]
    assert links[0]["s"] == "VDD"
    for before, after in zip(links, links[1:]):
        assert before["d"] == after["s"]
    return links[0]["w"], sum(link["l"] for link in links), links[-1]["d"]


def test_the_trickle_chains_scale_from_the_bias_diode(sizing):
    # a chain carries Iq times its W over its total L, over the diode's W/L, less the narrow-device factor
    devices = sizing["circuit"]["lp_filter"]["devices"]
    bias = sizing["circuit"]["input_stage"]["devices"]["Pq"]
    iq, trickle, k = (sizing["converter"][key] for key in ("iq_a", "trickle_a", "k"))
    narrow = circuit.CIRCUIT["sky130"]["trickle_narrow"]
    for name, drain, current in (("Pt_in", "BI", trickle), ("Pt_f", "F", 2 * k * trickle)):
        width, length, end = chain(devices, name)
        assert end == drain
        assert iq * width / length / (bias["w"] / bias["l"]) * narrow == pytest.approx(current, rel=0.01)
        assert all(item["l"] <= circuit.CIRCUIT["sky130"]["length_max"] for key, item in devices.items()
                   if key.startswith(name))


def test_the_mim_units_add_up_to_the_sized_area(sizing):
    devices = sizing["circuit"]["lp_filter"]["devices"]
    area = sum(item["w"] * item["l"] for item in devices.values() if "c0" in item)
    assert area == pytest.approx(sizing["converter"]["mim"]["area_um2"], rel=0.001)


def test_every_mirror_copy_has_a_cascode_on_the_bias_of_its_diode(sizing):
    devices = sizing["circuit"]["input_stage"]["devices"]
    for name in ("Ptn", "Pxn", "Pyn", "Nbp", "Nxp", "Nyp", "Nfn", "Nyn", "Pfp", "Pyp"):
        lower, cascode = devices[name], devices[f"{name}k"]
        assert cascode["s"] == lower["d"] == f"{name}_m"
        assert cascode["g"] == ("VCN" if name.startswith("N") else "VCP")


def instance_nets(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " ")).split()[1:-1]


def test_the_squarer_joins_both_loops_on_one_sense_node(sizing):
    text = cell_text(sizing, "squarer")
    assert instance_nets(text, "Xin")[2] == instance_nets(text, "Xout")[2] == "S"
    devices = sizing["circuit"]["squarer"]["devices"]
    assert (devices["PS"]["d"], devices["PS"]["g"]) == ("S", "S")
    assert devices["PC"]["g"] == "S" and devices["PCk"]["d"] == "SUM"


def test_the_top_cell_shares_sum_and_vcl_between_its_cells(sizing):
    text = cell_text(sizing, "rms_converter")
    nets = {}
    for name, child in (("Xinput", "input_stage"), ("Xsquarer", "squarer"), ("Xfilter", "lp_filter")):
        found = instance_nets(text, name)
        assert len(found) == len(circuit.PORTS[child]), name
        nets[name] = dict(zip(circuit.PORTS[child], found))
    assert nets["Xsquarer"]["SUM"] == nets["Xfilter"]["SUM"] == "SUM"
    assert nets["Xinput"]["VCL"] == nets["Xsquarer"]["VCL"] == nets["Xfilter"]["VCL"] == "VCL"


def test_the_squarer_cell_bench_writes_the_summed_output(sizing):
    deck = benches.squarer(sizing, "test")
    assert re.findall(r"^wrdata (\S+) ib isum$", deck, re.M) == [f"squarer_{k}.dat" for k in (1, 2, 3)]
    dut = re.search(r"^Xdut (.*) squarer$", deck, re.M)[1].split()
    assert len(dut) == len(circuit.PORTS["squarer"])
    share = float(re.search(r"^Fl vcl 0 Vsum (\S+)$", deck, re.M)[1])
    assert share == pytest.approx(sizing["converter"]["sense"]["replica_share"], rel=1e-5)


def test_a_kit_without_a_circuit_gives_none():
    assert circuit.build("nokit", {}, {}) is None


def test_a_loop_port_that_the_squarer_does_not_know_is_refused(sizing):
    loop = dict(sizing["cells"]["tl_loop"], ports=["A", "X", "D2", "D3", "D4", "Q", "VSS"])
    with pytest.raises(ValueError, match="no net for tl_loop port Q"):
        circuit.build("sky130", sizing["converter"], loop)


def test_the_sky130_loops_take_their_pmos_gates_from_vss(sizing):
    nets = {name: dict(zip(sizing["cells"]["tl_loop"]["ports"], found))
            for name, (_, found) in sizing["circuit"]["squarer"]["instances"].items()}
    assert nets["Xin"]["G"] == nets["Xout"]["G"] == "VSS"
    assert "Mb" not in sizing["circuit"]["squarer"]["devices"]


def test_both_sg13g2_loops_share_the_servo_gate_and_the_loop_benches_ground_it():
    sizing = json.loads((ROOT / "build" / "sg13g2" / "sizing.json").read_text())
    cells = sizing["circuit"]
    nets = {name: dict(zip(sizing["cells"]["tl_loop"]["ports"], found))
            for name, (_, found) in cells["squarer"]["instances"].items()}
    assert nets["Xin"]["G"] == nets["Xout"]["G"] == "G"
    devices = cells["squarer"]["devices"]
    assert devices["Pg"]["d"] == devices["Ng"]["d"] == devices["Mr"]["g"] == "G"
    assert (devices["Mb"]["s"], devices["Mr"]["s"], devices["Mr"]["b"]) == ("R", "R", "R")
    assert "Xdut A X D2 D3 D4 0 0 tl_loop" in benches.loop(sizing, "test")


def test_a_unit_count_that_is_not_whole_is_refused():
    with pytest.raises(ValueError, match="whole count"):
        circuit.item("model", 1, 1, "d", "g", "s", "b", count=2.5)


# transient benches

def cases_of(deck):
    return re.findall(r"^wrdata (\S+)", deck, re.M)


@pytest.mark.parametrize("bench, count", [("accuracy", 6), ("wide", 10), ("mismatch", 1), ("dynamics", 4)])
def test_each_corner_writes_the_files_the_post_script_reads(sizing, spec, bench, count):
    deck = benches.transient(sizing, spec, "test", bench)
    files = cases_of(deck)
    assert len(files) == 3 * count
    names = set(files)
    if bench in post.PEAKS:
        assert names == {f"{bench}_{shape}_{peak}.dat" for shape in post.SHAPES for peak in post.PEAKS[bench]}
    if bench == "mismatch":
        assert names == {post.MISMATCH_CASE}
    if bench == "dynamics":
        assert names == {*post.DYNAMICS_WAVES.values(), post.DYNAMICS_STEP, post.DYNAMICS_STARTUP}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("bench", benches.TRANSIENT)
def test_every_transient_deck_runs_at_reltol_1e_4_with_a_1_us_step(kit, bench):
    sizing = json.loads((ROOT / "build" / kit / "sizing.json").read_text())
    deck = benches.transient(sizing, specs.read(ROOT / "specs" / f"{kit}.toml"), "test", bench)
    options = re.findall(r"^\.option (.*)$", deck, re.M)
    assert options == ["gmin=1e-15 reltol=1e-4"]
    steps = {line.split()[1] for line in re.findall(r"^tran .*$", deck, re.M)}
    assert steps == {"1e-06"}


def test_every_run_is_a_whole_number_of_periods_and_holds_two_windows(sizing, spec):
    deck = benches.transient(sizing, spec, "test", "accuracy")
    period = 1 / spec.f_min_hz
    stops = [float(value) for value in re.findall(r"^tran \S+ (\S+)", deck, re.M)]
    windows = [float(value) for value in re.findall(r"^let window = 0 \* time \+ (\S+)", deck, re.M)]
    assert len(stops) == len(windows) == 18
    for stop, window in zip(stops, windows):
        assert stop / period == pytest.approx(round(stop / period), abs=1e-6)
        assert stop >= 2 * window + 4 * period


def test_the_start_up_run_begins_from_an_empty_capacitor_at_each_supply(sizing, spec):
    deck = benches.transient(sizing, spec, "test", "dynamics")
    blocks = deck.split("* start-up at ")[1:]
    supplies = {"ss": spec.supply_low_v, "ff": spec.supply_high_v, "tt": spec.supply_v}
    assert len(blocks) == 3
    for block in blocks:
        corner = block.split()[0]
        value = float(re.search(r"alterparam icf = (\S+)", block)[1])
        assert value == pytest.approx(supplies[corner], abs=1e-4)


def test_the_step_returns_to_the_low_amplitude(sizing, spec):
    deck = benches.transient(sizing, spec, "test", "dynamics")
    block = deck.split("* step at tt")[1]
    low = float(re.search(r"alterparam low = (\S+)", block)[1])
    high = float(re.search(r"alterparam ipk_step = (\S+)", block)[1])
    assert low * high == pytest.approx(min(spec.input_peak_a), rel=1e-6)
    assert high == pytest.approx(max(spec.input_peak_a), rel=1e-6)


def test_the_corner_tests_split_the_supplies_between_the_corners(sizing, spec):
    deck = benches.transient(sizing, spec, "test", "mismatch")
    low = float(re.search(r"^if supply < (\S+)", deck, re.M)[1])
    high = float(re.search(r"^if supply > (\S+)", deck, re.M)[1])
    assert spec.supply_low_v < low < spec.supply_v < high < spec.supply_high_v


def test_a_bench_start_missing_from_the_sizing_is_refused(sizing, spec):
    broken = json.loads(json.dumps(sizing))
    broken["benches"]["converter"]["tt"] = [item for item in broken["benches"]["converter"]["tt"]
                                            if not math.isclose(item["peak_a"], spec.mismatch_peak_a)]
    with pytest.raises(ValueError, match="no bench start"):
        benches.transient(broken, spec, "test", "mismatch")


def sg13g2_devices(cell):
    return json.loads((ROOT / "build" / "sg13g2" / "sizing.json").read_text())["circuit"][cell]["devices"]


def test_the_wide_swing_bias_sets_its_ratio_and_feeds_the_pmos_bias_from_its_own_diode():
    devices = sg13g2_devices("input_stage")
    replica, narrow = devices["Nb2"], devices["Nb1"]
    ratio = (replica["w"] / replica["l"]) / (narrow["w"] / narrow["l"])
    assert ratio == pytest.approx(circuit.CIRCUIT["sg13g2"]["wide_swing_ratio"], rel=0.01)
    assert (narrow["g"], narrow["d"], replica["s"]) == ("VCN", "VCNM", "VCNM")
    assert devices["Nbs"]["g"] == devices["Nbq"]["d"] == devices["Nsu"]["g"] == "NQ"


def test_the_sky130_bias_stays_stacked_and_has_no_kick(sizing):
    devices = sizing["circuit"]["input_stage"]["devices"]
    assert devices["Nb1"]["g"] == devices["Nb1"]["d"] == "VCNM" and "Nbq" not in devices
    assert not any(name.startswith(("Pks", "Nk", "Pkr")) for name in sizing["circuit"]["lp_filter"]["devices"])


def test_the_sg13g2_kick_pulls_f_and_is_thick_oxide():
    devices = sg13g2_devices("lp_filter")
    assert (devices["Nkick"]["d"], devices["Nkick"]["g"]) == ("F", "K")
    assert {devices[name]["model"] for name in ("Nkd", "Nkc", "Nkick")} == {"sg13_hv_nmos"}
    assert devices["Pks"]["g"] == "F" and devices["Pks"]["count"] == circuit.CIRCUIT["sg13g2"]["kick_units"]
    assert [entry["d"] for name, entry in devices.items() if name.startswith("Pkr")][-1] == "K"


def test_an_unknown_cascode_bias_is_refused():
    table = dict(circuit.CIRCUIT["sg13g2"], nmos_cascode_bias="folded")
    bottom = {"model": "sg13_hv_nmos", "w": 10.0, "l": 1.0}
    with pytest.raises(ValueError, match="unknown nmos cascode bias 'folded'"):
        circuit.nmos_cascode_bias(table, bottom, 45e-9)

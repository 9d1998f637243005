"""Unit arrays that read the layout factor from drawn layout."""

import math

import klayout.db as kdb
import pytest

from parquad.layout import rules_sky130
from parquad.layout.tl_loop import SizingError
from parquad.layout.units import SG13G2_RULES, centroid_order, choose_rows, draw_unit_array, row_lengths

SKY = rules_sky130.RULES
SG = SG13G2_RULES
QUAD = [("A", 2), ("B", 2)]


def sky130_column(nets):
    """Left edge of the ring past the met1 trunk column and its gap, and how far met2 reaches left of the column."""
    strip = SKY["via.1a"] + 2 * SKY["via.4a"]
    width = nets * (strip + SKY["m1.2"]) - SKY["m1.2"]
    overhang = SKY["via.1a"] / 2 + SKY["m2.5"] - strip / 2
    return width + SKY["m1.2"], overhang


def sky130_row(width, source_drain_nets, gate_nets):
    """Height of one row from the tap bar below it to the top of the tap bar above it."""
    landing = SKY["via.1a"] / 2 + SKY["via.5a"]
    pitch = SKY["via.1a"] + 2 * SKY["m2.4"] + SKY["m2.2"]
    # the li1 spacing sets the gate contact's height over the diffusion
    head = SKY["li.5"] - SKY["licon.5c"] + SKY["li.3"] + SKY["li.5"]
    pad = SKY["ct.1"] + SKY["m1.5"]
    bar = SKY["licon.1"] + 2 * SKY["licon.7"]
    return (2 * SKY["m1.2"] + 2 * landing + (source_drain_nets - 1) * pitch + SKY["poly.8"] + width + head + pad
            + 2 * landing + (gate_nets - 1) * pitch + bar)


def sky130_ring_width(fingers, length):
    bar = SKY["licon.1"] + 2 * SKY["licon.7"]
    clear = SKY["difftap.3"] + SKY["nsd.5a"]
    finger = 2 * (SKY["licon.5c"] + SKY["licon.1"] + SKY["licon.11"]) + length
    return 2 * bar + 2 * clear + fingers * finger + (fingers - 1) * SKY["difftap.3"]


# hand counts

def test_sky130_quad_matches_hand_count():
    drawn = draw_unit_array("sky130", {"model": "nfet_01v8", "w": 2.0, "l": 1.0}, QUAD)

    # two rows of dummy, two units, dummy; nets b, s, A_d, B_d below a row and b, g above it
    assert (drawn.rows, drawn.per_row, drawn.dummies) == (2, [2, 2], 4)
    bar = SKY["licon.1"] + 2 * SKY["licon.7"]
    column, overhang = sky130_column(5)
    ring_width = sky130_ring_width(4, 1.0)
    ring_height = bar + 2 * sky130_row(2.0, 4, 2)
    assert ring_width == pytest.approx(8.70)
    assert ring_height == pytest.approx(11.53)

    # the p+ tap implant reaches psd.5b past the ring
    width = overhang + column + ring_width + SKY["psd.5b"]
    height = ring_height + 2 * SKY["psd.5b"]
    assert drawn.width == pytest.approx(width, abs=1e-6)
    assert drawn.height == pytest.approx(height, abs=1e-6)
    assert drawn.gate_area == pytest.approx(4 * 2.0 * 1.0)
    assert drawn.factor == pytest.approx(width * height / 8.0)
    assert drawn.factor == pytest.approx(15.98, abs=0.01)


def test_sg13g2_quad_matches_hand_count():
    drawn = draw_unit_array("sg13g2", {"model": "sg13_lv_nmos", "w": 2.0, "l": 1.0}, QUAD)

    assert (drawn.rows, drawn.per_row, drawn.dummies) == (2, [2, 2], 4)
    bar = SG["Cnt.a"] + 2 * SG["Cnt.c"]
    gap = SG["M1.e"]
    landing = SG["V1.a"] / 2 + SG["V1.c1"]
    pitch = SG["V1.a"] + 2 * SG["M2.c"] + SG["M2.b"]
    strip = SG["V1.a"] + 2 * SG["V1.c"]
    column = 5 * (strip + gap) - gap
    overhang = landing - strip / 2

    # The PCell's Activ runs Cnt.c, a contact and Cnt.f past the gate on both sides. The ring keeps the
    # tighter of Act.b and pSD.d from the dummies, with its own pSD.c1 around it.
    activ = 2 * (SG["Cnt.c"] + SG["Cnt.a"] + SG["Cnt.f"]) + 1.0
    side = max(SG["Act.b"], SG["pSD.c1"] + SG["pSD.d"])
    ring_width = 2 * bar + 2 * side + 4 * activ + 3 * SG["Act.b"]
    assert ring_width == pytest.approx(8.37)

    # channel of four nets, the Activ, the gate strap and its contacts, the gate channel of two nets
    pads = SG["Gat.c"] + SG["Cnt.d"] + SG["Cnt.a"]
    row = bar + gap + 2 * landing + 3 * pitch + 2.0 + pads + 2 * landing + pitch + gap
    ring_height = 2 * row + bar
    assert ring_height == pytest.approx(11.04)

    width = overhang + column + gap + ring_width + SG["pSD.c1"]
    height = ring_height + 2 * SG["pSD.c1"]
    assert drawn.width == pytest.approx(width, abs=1e-6)
    assert drawn.height == pytest.approx(height, abs=1e-6)
    assert drawn.gate_area == pytest.approx(8.0)
    assert drawn.factor == pytest.approx(14.69, abs=0.01)


def test_pmos_array_includes_its_well():
    drawn = draw_unit_array("sky130", {"model": "pfet_01v8", "w": 2.0, "l": 1.0}, QUAD)
    ring_width = sky130_ring_width(4, 1.0)
    column, overhang = sky130_column(5)
    assert drawn.width == pytest.approx(overhang + column + ring_width + SKY["difftap.10"], abs=1e-6)


def test_gds_holds_the_drawn_box(tmp_path):
    path = tmp_path / "quad.gds"
    drawn = draw_unit_array("sg13g2", {"model": "sg13_hv_pmos", "w": 3.46, "l": 4.66}, QUAD, gds=path)
    layout = kdb.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    assert (box.width(), box.height()) == pytest.approx((drawn.width, drawn.height))


# limits

def test_rows_change_where_two_rows_come_nearer_square():
    def ratio(width, height):
        return max(width / height, height / width)

    def two_rows_win(count):
        row = sky130_row(10.0, 3, 2)
        bar = SKY["licon.1"] + 2 * SKY["licon.7"]
        one = ratio(sky130_ring_width(count + 2, 1.0), bar + row)
        two = ratio(sky130_ring_width(math.ceil(count / 2) + 2, 1.0), bar + 2 * row)
        return two < one

    boundary = next(count for count in range(1, 40) if two_rows_win(count))
    assert boundary == 11
    unit = {"model": "nfet_01v8", "w": 10.0, "l": 1.0}
    assert draw_unit_array("sky130", unit, [("A", boundary - 1)]).rows == 1
    assert draw_unit_array("sky130", unit, [("A", boundary)]).rows == 2


def test_row_counts_that_leave_rows_nearly_empty_are_passed_over():
    def ring(rows):
        return math.ceil(17 / rows) * 100.0, rows * 14.0

    # 16 rows of one or two pieces would be the squarest, 200 by 224
    assert choose_rows(17, ring) == 9


def test_sky130_finger_splits_just_past_the_tap_reach():
    at = draw_unit_array("sky130", {"model": "nfet_01v8", "w": 15.0, "l": 1.0}, [("A", 1)])
    past = draw_unit_array("sky130", {"model": "nfet_01v8", "w": 15.01, "l": 1.0}, [("A", 1)])
    assert (at.fingers, at.finger_w) == (1, 15.0)
    assert (past.fingers, past.finger_w) == (2, 7.505)
    assert past.gate_area == pytest.approx(15.01)


def test_sg13g2_segments_are_placed_as_pieces():
    drawn = draw_unit_array("sg13g2", {"model": "sg13_lv_pmos", "w": 38.76, "l": 6.46, "fingers": 4,
                                       "segments": 2}, [("PS", 1), ("PC", 1)])
    assert (drawn.finger_w, drawn.piece_fingers) == (9.69, 4)
    assert sum(drawn.per_row) == 4
    assert drawn.gate_area == pytest.approx(2 * 38.76 * 6.46 * 2, rel=1e-6)


def test_own_gates_add_a_track_to_each_gate_channel():
    unit = {"model": "nfet_01v8", "w": 2.0, "l": 1.0}
    mirror = draw_unit_array("sky130", unit, QUAD)
    quad = draw_unit_array("sky130", unit, QUAD, nets={"A": {"g": "ga"}, "B": {"g": "gb"}})
    pitch = SKY["via.1a"] + 2 * SKY["m2.4"] + SKY["m2.2"]
    assert quad.rows == 2
    assert quad.height - mirror.height == pytest.approx(2 * pitch, abs=1e-6)


# placement

def test_unequal_counts_place_alike_in_both_orders():
    forward = centroid_order([("A", 2), ("B", 4)], [6])
    backward = centroid_order([("B", 4), ("A", 2)], [6])
    # the larger device takes the first pair on a tie
    assert forward == backward == [["B", "A", "B", "B", "A", "B"]]

    forward = centroid_order([("A", 3), ("B", 1), ("C", 5)], [9])
    backward = centroid_order([("C", 5), ("B", 1), ("A", 3)], [9])
    # the least odd device takes the centre
    assert forward == backward
    assert forward[0][4] == "B"
    assert sorted(forward[0]) == sorted("AAABCCCCC")

    unit = {"model": "nfet_01v8", "w": 2.0, "l": 1.0}
    assert draw_unit_array("sky130", unit, [("A", 1), ("B", 3)]) == \
        draw_unit_array("sky130", unit, [("B", 3), ("A", 1)])


def test_even_counts_share_the_centre():
    order = centroid_order([("A", 4), ("B", 8), ("C", 6)], row_lengths(18, 3))
    for name in "ABC":
        places = [(index - (len(row) - 1) / 2, level - 1)
                  for level, row in enumerate(order) for index, placed in enumerate(row) if placed == name]
        assert sum(x for x, _ in places) == pytest.approx(0)
        assert sum(y for _, y in places) == pytest.approx(0)


def test_longer_rows_pair_about_the_middle():
    assert row_lengths(11, 3) == [4, 3, 4]
    assert row_lengths(10, 3) == [3, 4, 3]
    assert row_lengths(14, 4) == [3, 4, 4, 3]
    assert row_lengths(7, 2) == [4, 3]


# refused inputs

@pytest.mark.parametrize("kit, unit, devices, phrase", [
    ("nokit", {"model": "nfet_01v8", "w": 2.0, "l": 1.0}, QUAD, "unknown kit 'nokit'"),
    ("sky130", {"model": "nfet_01v8", "w": 2.0, "l": 1.0}, [("A", 0)], "unit count of A"),
    ("sky130", {"model": "nfet_01v8", "w": 2.0, "l": 1.0}, [], "at least one"),
    ("sky130", {"model": "nfet_05v0", "w": 2.0, "l": 1.0}, QUAD, "has no model 'nfet_05v0'"),
    ("sg13g2", {"model": "sky130_fd_pr__nfet_01v8", "w": 2.0, "l": 1.0}, QUAD, "kit sg13g2 has no model"),
    ("sky130", {"model": "nfet_01v8", "w": 0.0, "l": 1.0}, QUAD, "w must be a positive number"),
    ("sky130", {"model": "nfet_01v8", "w": 2.0}, QUAD, "l must be a positive number"),
    ("sky130", {"model": "nfet_01v8", "w": 2.0, "l": 1.001}, QUAD, "off the 5 nm grid"),
    ("sky130", {"model": "nfet_01v8", "w": 2.0, "l": 1.0, "fingers": 0}, QUAD, "fingers must be a whole"),
    ("sky130", {"model": "nfet_01v8", "w": 2.0, "l": 1.0}, [("A", 2), ("A", 1)], "listed twice"),
    ("sky130", {"model": "nfet_01v8", "w": 2.0, "l": 1.0}, [("A", True)], "unit count of A"),
])
def test_refuses(kit, unit, devices, phrase):
    with pytest.raises(SizingError, match=phrase):
        draw_unit_array(kit, unit, devices)


def test_refuses_nets_of_a_device_not_drawn():
    unit = {"model": "nfet_01v8", "w": 2.0, "l": 1.0}
    with pytest.raises(SizingError, match="device 'C', which is not in the array"):
        draw_unit_array("sky130", unit, QUAD, nets={"C": {"g": "gc"}})
    with pytest.raises(SizingError, match="the nets of A must map d, g or s"):
        draw_unit_array("sky130", unit, QUAD, nets={"A": {"dg": "x"}})

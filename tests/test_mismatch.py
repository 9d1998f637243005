"""The committed mismatch probe result and its parsing. No probe is run here."""

import csv
import math

import pytest

from parquad import kits
from parquad.probes import mismatch

CSV = kits.data_file("sky130_mismatch.csv")
HEADER = "model,w_um,l_um,vgs_v,id_a"


def raw_samples():
    """{model: (w, l, currents)} read from the committed CSV with the csv module."""
    lines = [line for line in CSV.read_text().splitlines() if line and not line.startswith("#")]
    grouped = {}
    for row in csv.DictReader(lines):
        grouped.setdefault(row["model"], (float(row["w_um"]), float(row["l_um"]), []))[2].append(float(row["id_a"]))
    return grouped


def spread_figure(currents, width, length):
    """Sample standard deviation (n - 1) of ln(id), times sqrt(W L), in percent um."""
    logs = [math.log(value) for value in currents]
    mean = sum(logs) / len(logs)
    deviation = math.sqrt(sum((value - mean) ** 2 for value in logs) / (len(logs) - 1))
    return 100 * deviation * math.sqrt(width * length)


# committed result

def test_read_gives_a_figure_per_model():
    found = mismatch.read("sky130")
    table = kits.kit("sky130")
    assert set(found) == {table["nmos"], table["pmos"], table["pmos_lvt"]}
    for model, (figure, currents) in found.items():
        assert len(currents) == mismatch.SAMPLES, model
        assert figure > 0, model


def test_figures_match_raw_samples():
    found = mismatch.read("sky130")
    raw = raw_samples()
    assert set(found) == set(raw)
    for model, (width, length, currents) in raw.items():
        assert found[model][1] == currents
        assert found[model][0] == pytest.approx(spread_figure(currents, width, length), rel=1e-9), model


# figure on its own

def test_figure_hand_value():
    # ln(id) of 0, 1 and 2 has a sample deviation of 1, and sqrt(1 um x 4 um) = 2 um, so 100 x 1 x 2 = 200 % um
    assert mismatch.figure([1.0, math.e, math.e**2], 1.0, 4.0) == pytest.approx(200.0, rel=1e-12)


@pytest.mark.parametrize("currents", [[], [7e-8], [7e-8, 7.1e-8], [7e-8, 0.0, 7.1e-8], [7e-8, -7e-8, 7.1e-8]])
def test_figure_refuses_bad_samples(currents):
    with pytest.raises(ValueError):
        mismatch.figure(currents, 29.4, 8.7)


# garbled copies of the CSV

def copy_with(tmp_path, monkeypatch, change):
    """Write a changed copy of the committed CSV and point kits.data_file at it."""
    lines = CSV.read_text().splitlines()
    change(lines)
    (tmp_path / "sky130_mismatch.csv").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(kits, "data_file", lambda name: tmp_path / name)


def row_index(lines, number):
    """Index in lines of the given data row, counting from 1 after the header."""
    return lines.index(HEADER) + number


def test_unchanged_copy_reads(tmp_path, monkeypatch):
    copy_with(tmp_path, monkeypatch, lambda lines: None)
    assert mismatch.read("sky130").keys() == raw_samples().keys()


def test_wrong_header_is_refused(tmp_path, monkeypatch):
    def change(lines):
        lines[lines.index(HEADER)] = "model,w_um,l_um,vgs_v,current"
    copy_with(tmp_path, monkeypatch, change)
    with pytest.raises(ValueError, match="header"):
        mismatch.read("sky130")


def drop_last_field(lines):
    index = row_index(lines, 5)
    lines[index] = lines[index].rsplit(",", 1)[0]


def garble_current(lines):
    index = row_index(lines, 5)
    lines[index] = lines[index].rsplit(",", 1)[0] + ",7.0e-08nA"


def zero_current(lines):
    index = row_index(lines, 5)
    lines[index] = lines[index].rsplit(",", 1)[0] + ",0"


@pytest.mark.parametrize("change, message", [(drop_last_field, "4 fields"), (garble_current, "not a number"),
                                             (zero_current, "positive")])
def test_garbled_row_is_refused(tmp_path, monkeypatch, change, message):
    copy_with(tmp_path, monkeypatch, change)
    with pytest.raises(ValueError, match=message):
        mismatch.read("sky130")



def test_missing_result_names_the_probe(tmp_path, monkeypatch):
    monkeypatch.setattr(kits, "data_file", lambda name: tmp_path / name)
    with pytest.raises(FileNotFoundError, match="parquad.probes.mismatch sky130"):
        mismatch.read("sky130")

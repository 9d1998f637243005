"""Pending rows of parquad size: keys, the pending list, excused misses and the exit code."""

from pathlib import Path

import pytest

from parquad import cli
from parquad.sizing import converter, loop, report

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

REASON = "the mismatch bench of the whole converter is not built yet"


def missed(*names):
    rows = report.Report()
    for name in names:
        rows.add(name, "stand-in", {}, 0.5, "", limit=(">=", 0.9), passed=False)
    return rows.misses


def names(rows):
    return [row["name"] for row in rows]


# keys

def test_row_key_joins_words():
    assert cli.row_key("sky130", "P(36 of 40)") == "parquad:sizing:sky130:p_36_of_40"
    assert cli.row_key("sg13g2", "diode P2, ff") == "parquad:sizing:sg13g2:diode_p2_ff"


# the pending list

def test_pending_rows_reads_list():
    assert cli.pending_rows(CASES / "t_pending_sizing.txt") == {
        "parquad:sizing:sky130:p_36_of_40": REASON,
        "parquad:sizing:sky130:diode_*": "the diode checks wait for the extracted filter",
        "rms_sky130:spec:ripple": "the dynamics bench is not built yet",
    }


def test_pending_rows_refuses_key_without_reason():
    with pytest.raises(ValueError, match=":3: a pending row needs a key and a reason"):
        cli.pending_rows(CASES / "t_pending_no_reason.txt")


def test_pending_rows_missing_file():
    with pytest.raises(FileNotFoundError):
        cli.pending_rows(CASES / "t_pending_absent.txt")


# excused misses

def test_exact_row_lists_its_miss():
    misses = missed("P(36 of 40)", "supply current, ss")
    listed, unlisted, stale = cli.excused("sky130", misses, {"parquad:sizing:sky130:p_36_of_40": REASON})
    assert names(listed) == ["P(36 of 40)"]
    assert names(unlisted) == ["supply current, ss"]
    assert stale == []


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_sizing_wildcard_excuses_every_miss(kit):
    misses = missed("P(36 of 40)", "diode P2, ff", "supply current, ss")
    listed, unlisted, stale = cli.excused(kit, misses, {"parquad:sizing:*": REASON})
    assert names(listed) == names(misses)
    assert unlisted == []
    assert stale == []


def test_sizing_wildcard_without_misses_is_not_stale():
    assert cli.excused("sky130", [], {"parquad:sizing:*": REASON}) == ([], [], [])


def test_row_of_this_kit_without_miss_is_stale():
    misses = missed("P(36 of 40)")
    pending = {"parquad:sizing:sky130:p_36_of_40": REASON, "parquad:sizing:sky130:diode_p2_ff": "filter"}
    listed, unlisted, stale = cli.excused("sky130", misses, pending)
    assert names(listed) == ["P(36 of 40)"]
    assert unlisted == []
    assert stale == ["parquad:sizing:sky130:diode_p2_ff"]


def test_row_of_other_kit_is_ignored():
    misses = missed("P(36 of 40)")
    pending = {"parquad:sizing:sky130:p_36_of_40": REASON, "parquad:sizing:sky130:diode_p2_ff": "filter",
               "rms_sg13g2:spec:ripple": "the dynamics bench is not built yet"}
    listed, unlisted, stale = cli.excused("sg13g2", misses, pending)
    assert listed == []
    assert names(unlisted) == ["P(36 of 40)"]
    assert stale == []


def test_diode_wildcard_excuses_both_diodes():
    misses = missed("diode P2, ff", "diode Ns, ff", "P(36 of 40)")
    listed, unlisted, stale = cli.excused("sky130", misses, {"parquad:sizing:sky130:diode_*": "filter"})
    assert names(listed) == ["diode P2, ff", "diode Ns, ff"]
    assert names(unlisted) == ["P(36 of 40)"]
    assert stale == []


@pytest.mark.parametrize("result, miss", [(0.8999, True), (0.9, False)])
def test_row_at_its_limit(result, miss):
    rows = report.Report()
    rows.add("P(36 of 40)", "binomial tail of p(run)", {}, result, "", limit=(">=", 0.9), passed=result >= 0.9)
    assert names(rows.misses) == (["P(36 of 40)"] if miss else [])

    listed, unlisted, stale = cli.excused("sg13g2", rows.misses, {})
    assert (names(listed), names(unlisted), stale) == ([], names(rows.misses), [])


# exit code of parquad size, with stand-ins for both sizing steps

def stand_in_loop(spec):
    return {"kit": spec.kit}, report.Report()


def stand_in_converter(spec, sizing, rows):
    rows.add("P(36 of 40)", "binomial tail of p(run)", {}, 0.8999, "", limit=(">=", 0.9), passed=False)
    rows.add("p(run)", "P(abs(err) <= 8 %)", {}, 0.95, "", limit=(">=", 0.9), passed=True)
    return sizing


@pytest.fixture
def stand_ins(monkeypatch):
    # cli.size imports both modules when it runs, so the module attributes are what it calls
    monkeypatch.setattr(loop, "size", stand_in_loop)
    monkeypatch.setattr(converter, "size", stand_in_converter)


MISS = "MISS P(36 of 40): 0.8999 against >= 0.9"
LISTED = f"{MISS}, listed as parquad:sizing:sg13g2:p_36_of_40"
STALE = "STALE parquad:sizing:sg13g2:diode_p2_ff: no sizing row of sg13g2 misses under it"


@pytest.mark.parametrize("pending, code, lines", [
    ("t_pending_sizing.txt", 1, [MISS]),
    ("t_pending_sg13g2_listed.txt", 0, [LISTED]),
    ("t_pending_sg13g2_stale.txt", 1, [LISTED, STALE]),
])
def test_size_exit_code(pending, code, lines, stand_ins, tmp_path, capsys):
    found = cli.main(["size", str(ROOT / "specs" / "sg13g2.toml"), "--out", str(tmp_path),
                      "--pending", str(CASES / pending)])
    printed = capsys.readouterr()
    assert found == code, printed.err
    assert [line for line in printed.out.splitlines() if line.startswith(("MISS ", "STALE "))] == lines
    assert (tmp_path / "sg13g2" / "sizing.json").is_file()


def test_size_without_pending_list(stand_ins, tmp_path, capsys):
    found = cli.main(["size", str(ROOT / "specs" / "sg13g2.toml"), "--out", str(tmp_path)])
    assert found == 1
    assert MISS in capsys.readouterr().out.splitlines()


def test_size_refuses_missing_pending_list(stand_ins, tmp_path, capsys):
    found = cli.main(["size", str(ROOT / "specs" / "sg13g2.toml"), "--out", str(tmp_path),
                      "--pending", str(CASES / "t_pending_absent.txt")])
    printed = capsys.readouterr()
    assert found == 2
    assert printed.err.startswith("parquad: ")
    assert "t_pending_absent.txt" in printed.err

"""The schematic residual: its table from accuracy runs, and the sizing's reading of it."""

import json

import pytest

from parquad.sizing import converter
from parquad.study import residual

CASES = [("sine", 20), ("sine", 100), ("triangle", 20), ("triangle", 100)]


def sizing_of(errors):
    """A sizing holding the model's errors for every corner and case."""
    table = {f"{corner} {shape} {peak}": errors.get((corner, shape, peak), 0.01)
             for corner in residual.CORNERS for shape, peak in CASES}
    return {"converter": {"predictions": {"relative_error_model": table}}}


def write_run(folder, corner, errors):
    place = folder / "spec" / "accuracy" / corner
    place.mkdir(parents=True, exist_ok=True)
    lines = [f"err_{shape}_{peak}_pct = {100 * errors.get((shape, peak), 0.01):.6g}" for shape, peak in CASES]
    (place / "post.log").write_text("\n".join(lines + ["err_max_pct = 1"]) + "\n")


def test_the_ratio_is_the_readings_quotient(tmp_path):
    # a schematic that reads 3 % low where the model reads 1 % low: (1 - 0.03) / (1 - 0.01)
    for corner in residual.CORNERS:
        write_run(tmp_path, corner, {("sine", 20): 0.03} if corner == "ss" else {})
    rows = residual.ratios("sky130", sizing_of({}), residual.run_folders(tmp_path))
    found = {(corner, shape, peak): ratio for _, corner, shape, peak, ratio in rows}
    assert found[("ss", "sine", 20)] == pytest.approx(0.97 / 0.99, rel=1e-9)
    assert found[("tt", "sine", 20)] == pytest.approx(1.0, rel=1e-9)
    assert len(rows) == 3 * len(CASES)


def test_separate_corner_runs_are_found(tmp_path):
    for corner in residual.CORNERS:
        write_run(tmp_path / corner, corner, {})
    folders = residual.run_folders(tmp_path)
    assert folders["ff"] == tmp_path / "ff" / "spec"


def test_a_missing_corner_fails(tmp_path):
    for corner in ("tt", "ss"):
        write_run(tmp_path, corner, {})
    with pytest.raises(residual.ResidualError, match="is missing"):
        residual.ratios("sky130", sizing_of({}), residual.run_folders(tmp_path))


def test_a_garbled_figure_fails(tmp_path):
    for corner in residual.CORNERS:
        write_run(tmp_path, corner, {})
    path = tmp_path / "spec" / "accuracy" / "tt" / "post.log"
    path.write_text(path.read_text().replace("err_sine_20_pct = 1", "err_sine_20_pct = one"))
    with pytest.raises(residual.ResidualError, match="cannot read"):
        residual.ratios("sky130", sizing_of({}), residual.run_folders(tmp_path))


def test_cases_that_differ_from_the_sizing_fail(tmp_path):
    for corner in residual.CORNERS:
        write_run(tmp_path, corner, {})
    sizing = sizing_of({})
    del sizing["converter"]["predictions"]["relative_error_model"]["ff triangle 100"]
    with pytest.raises(residual.ResidualError, match="not the sizing's"):
        residual.ratios("sky130", sizing, residual.run_folders(tmp_path))


def test_a_sizing_without_model_errors_fails(tmp_path):
    for corner in residual.CORNERS:
        write_run(tmp_path, corner, {})
    with pytest.raises(residual.ResidualError, match="relative_error_model"):
        residual.ratios("sky130", {"converter": {"predictions": {}}}, residual.run_folders(tmp_path))


def test_main_writes_the_table_the_sizing_reads(tmp_path):
    for corner in residual.CORNERS:
        write_run(tmp_path, corner, {("triangle", 100): 0.02})
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps(sizing_of({})))
    table = tmp_path / "residual.csv"
    assert residual.main(["sky130", str(tmp_path), "--sizing", str(sizing), "--output", str(table)]) == 0
    read = converter.converter_residual("sky130", table)
    assert read[("ff", "triangle", 100)] == pytest.approx(0.98 / 0.99, rel=1e-4)
    assert converter.residual_of(read, "ff", "triangle", 100e-9) == read[("ff", "triangle", 100)]
    assert converter.converter_residual("nokit", table) == {}


def test_writing_one_kit_keeps_the_other_kits_rows(tmp_path):
    table = tmp_path / "residual.csv"
    residual.write([("sky130", "tt", "sine", 20, 0.99)], table)
    residual.write([("sg13g2", "tt", "sine", 20, 0.95)], table)
    residual.write([("sky130", "tt", "sine", 20, 0.97)], table)
    assert converter.converter_residual("sky130", table) == {("tt", "sine", 20): pytest.approx(0.97)}
    assert converter.converter_residual("sg13g2", table) == {("tt", "sine", 20): pytest.approx(0.95)}


def test_writing_over_a_garbled_table_fails(tmp_path):
    table = table_file(tmp_path, [], header="kit,corner,ratio")
    with pytest.raises(residual.ResidualError, match="header"):
        residual.write([("sky130", "tt", "sine", 20, 0.99)], table)


# the sizing's side

def table_file(tmp_path, rows, header="kit,corner,shape,peak_na,reading_ratio"):
    path = tmp_path / "residual.csv"
    path.write_text("\n".join(["# test table", header, *rows]) + "\n")
    return path


def test_a_kit_without_rows_keeps_the_model():
    assert converter.residual_of({}, "tt", "sine", 20e-9) == 1.0


def test_a_kit_with_rows_needs_every_case(tmp_path):
    read = converter.converter_residual("sky130", table_file(tmp_path, ["sky130,tt,sine,20,0.98"]))
    with pytest.raises(ValueError, match="no row"):
        converter.residual_of(read, "ss", "sine", 20e-9)


@pytest.mark.parametrize("ratio, accepted", [("0.501", True), ("0.5", False), ("1.999", True), ("2", False)])
def test_a_ratio_just_past_its_range_fails(tmp_path, ratio, accepted):
    path = table_file(tmp_path, [f"sky130,tt,sine,20,{ratio}"])
    if accepted:
        assert converter.converter_residual("sky130", path)[("tt", "sine", 20)] == float(ratio)
    else:
        with pytest.raises(ValueError, match="out of range"):
            converter.converter_residual("sky130", path)


@pytest.mark.parametrize("rows, header, message", [
    (["sky130,tt,sine,20,high"], "kit,corner,shape,peak_na,reading_ratio", "not a number"),
    (["sky130,tt,sine,20,0.98"], "kit,corner,shape,peak,reading_ratio", "header"),
    (["sky130,hot,sine,20,0.98"], "kit,corner,shape,peak_na,reading_ratio", "out of range"),
    (["sky130,tt,square,20,0.98"], "kit,corner,shape,peak_na,reading_ratio", "out of range"),
])
def test_a_garbled_table_fails(tmp_path, rows, header, message):
    with pytest.raises(ValueError, match=message):
        converter.converter_residual("sky130", table_file(tmp_path, rows, header))


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="converter-residual"):
        converter.converter_residual("sky130", tmp_path / "none.csv")

"""Reading the spec file, good and bad."""

from pathlib import Path

import pytest

from parquad import spec

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

from conftest import BAD_SPECS as BAD


def test_sky130_spec_reads():
    found = spec.read(ROOT / "specs" / "sky130.toml")
    assert found.kit == "sky130"
    assert found.supply_v == 1.8
    assert found.temp_range_c == (0.0, 85.0)
    assert found.input_peak_a == (20e-9, 100e-9)
    assert found.mismatch_runs == 40
    # 1.8 V +- 5 %
    assert found.supply_low_v == pytest.approx(1.71)
    assert found.supply_high_v == pytest.approx(1.89)


def test_sg13g2_spec_reads():
    found = spec.read(ROOT / "specs" / "sg13g2.toml")
    assert found.kit == "sg13g2"
    assert found.supply_v == 1.2
    assert found.supply_low_v == pytest.approx(1.14)
    assert found.temp_range_c == (0.0, 85.0)
    assert found.input_peak_a == (20e-9, 100e-9)
    assert (found.mismatch_error, found.mismatch_yield, found.mismatch_runs) == (0.08, 0.9, 40)


def test_absent_case_file_is_absent():
    assert not (CASES / "t_spec_absent.toml").exists()


@pytest.mark.parametrize("name, phrase", BAD)
def test_bad_spec_raises(name, phrase):
    path = CASES / name
    with pytest.raises(spec.SpecError) as caught:
        spec.read(path)
    assert phrase in str(caught.value)
    assert str(path) in str(caught.value)

"""The kit table, its ngspice set-up and the sg13g2 mismatch probe result."""

import copy
import subprocess
import sys
from pathlib import Path

import pytest

from parquad import kits, spec, spice
from parquad.probes import mismatch

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# figures printed by python -m parquad.probes.mismatch sg13g2, in percent um
SG13G2_FIGURES = {"sg13_lv_nmos": 13.27, "sg13_lv_pmos": 7.53, "sg13_hv_nmos": 20.19, "sg13_hv_pmos": 10.98}


# kit names

def test_unknown_kit_names_both_kits():
    with pytest.raises(spec.SpecError) as caught:
        spec.read(CASES / "t_spec_nokit.toml")
    assert "sky130" in str(caught.value) and "sg13g2" in str(caught.value)


# model lines and start-up lines

@pytest.mark.parametrize("kit, corner, mismatch_draw, path, section", [
    ("sky130", "tt", False, "sky130A/libs.tech/combined/sky130.lib.spice", "tt"),
    ("sky130", "ss", False, "sky130A/libs.tech/combined/sky130.lib.spice", "ss"),
    ("sky130", "ff", False, "sky130A/libs.tech/combined/sky130.lib.spice", "ff"),
    ("sky130", "tt", True, "sky130A/libs.tech/combined/sky130.lib.spice", "tt_mm"),
    ("sg13g2", "tt", False, "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib", "mos_tt"),
    ("sg13g2", "ss", False, "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib", "mos_ss"),
    ("sg13g2", "ff", False, "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib", "mos_ff"),
    ("sg13g2", "tt", True, "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib", "mos_tt_mismatch"),
])
def test_model_lines(kit, corner, mismatch_draw, path, section):
    lines = kits.model_lines(kit, corner, mismatch=mismatch_draw)
    assert lines[0] == f".lib {kits.pdk_root() / path} {section}"
    if kit == "sg13g2":
        # the thick-oxide nmos of the loop comes from the same section of the hv library, mismatch included,
        # and cap_cmim from its own library at the corner's passive section
        passive = {"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs"}[corner]
        capacitors = kits.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"
        assert lines[1:] == [f".lib {kits.pdk_root() / path.replace('MOSlv', 'MOShv')} {section}",
                             f".lib {capacitors} {passive}"]
    else:
        assert len(lines) == 1


@pytest.mark.parametrize("corner", ["sf", "TT", "tt_mm"])
def test_unknown_corner_is_refused(corner):
    with pytest.raises(kits.KitError, match="unknown corner"):
        kits.model_lines("sg13g2", corner)


def test_missing_model_library_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kits.KitError, match="cornerMOSlv.lib is missing"):
        kits.model_lines("sg13g2", "tt")
    with pytest.raises(kits.KitError, match="psp103.osdi is missing"):
        kits.startup_lines("sg13g2")


def test_sg13g2_deck_runs_with_psp(tmp_path):
    deck = "\n".join(["* one nmos at 0.6 V", *kits.model_lines("sg13g2", "tt"), "Vd d 0 0.6",
                      kits.device_line("sg13g2", 1, "d d 0 0", "sg13_lv_nmos", 1.0, 1.0), ".control", "op",
                      "print i(vd)", ".endc", ".end", ""])
    current = -spice.last(spice.run("sg13g2", deck, folder=tmp_path), "i(vd)")
    assert 1e-6 < current < 1e-3
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[0] == "set num_threads=1"
    assert f"osdi '{kits.pdk_root() / 'ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'}'" in lines


# device lines and probe geometry

def test_device_lines():
    # one finger's junctions on sky130: 29.4148 x 0.29 = 8.5303 um2 and 2 (29.4148 + 0.29) = 59.410 um
    assert kits.device_line("sky130", 3, "d g 0 0", "sky130_fd_pr__nfet_01v8", 29.4148, 8.7034) == \
        "X3 d g 0 0 sky130_fd_pr__nfet_01v8 w=29.415 l=8.703 ad=8.5303 as=8.5303 pd=59.410 ps=59.410"
    assert kits.device_line("sg13g2", 3, "d g 0 0", "sg13_lv_pmos", 64, 4, fingers=8) == \
        "X3 d g 0 0 sg13_lv_pmos w=64.000u l=4.000u ng=8"
    with pytest.raises(kits.KitError, match="one finger"):
        kits.device_line("sky130", 3, "d g 0 0", "sky130_fd_pr__nfet_01v8", 20, 1, fingers=2)


def test_probe_geometry_matches_the_committed_csvs():
    for kit in ("sky130", "sg13g2"):
        table = kits.kit(kit)
        rows = [line.split(",") for line in kits.data_file(f"{kit}_mismatch.csv").read_text().splitlines()[2:]]
        for role in ("nmos", "pmos"):
            width, length, _ = mismatch.geometry(kit, role)
            assert {(row[1], row[2]) for row in rows if row[0] == table[role]} == {(f"{width:.3f}", f"{length:.3f}")}
    assert mismatch.geometry("sg13g2", "nmos") == (32.0, 8.0, 4)
    assert mismatch.geometry("sg13g2", "pmos") == (64.0, 4.0, 8)


@pytest.mark.parametrize("area, aspect, fingers, refusal", [
    (256.0, 2.5601, 3, None), (256.0, 2.55, 3, "length"),                    # 9.9998 um and 10.02 um
    (100.0, 1.0, 1, None), (100.0, 1.002, 1, "finger width"),                # 10 um and 10.01 um
    (2 * 0.131 ** 2, 2.0, 1, None), (2 * 0.129 ** 2, 2.0, 1, "length"),      # 0.131 um and 0.129 um
    (2 * 0.151 ** 2, 0.5, 1, None), (2 * 0.149 ** 2, 0.5, 1, "finger width"),  # 0.151 um and 0.149 um
])
def test_probe_geometry_limits(monkeypatch, area, aspect, fingers, refusal):
    table = copy.deepcopy(kits.KITS["sg13g2"])
    table["probe"].update(area_um2=area, aspect={"nmos": aspect}, fingers={"nmos": fingers})
    monkeypatch.setitem(kits.KITS, "sg13g2", table)
    if refusal is None:
        mismatch.geometry("sg13g2", "nmos")
    else:
        with pytest.raises(kits.KitError, match=f"probe {refusal} .* outside the kit's range"):
            mismatch.geometry("sg13g2", "nmos")


# mismatch probe

def test_probe_runs_without_the_sizing(tmp_path):
    # The probe is run in a fresh interpreter so that sys.modules shows only what the probe itself imports.
    output = tmp_path / "sg13g2_mismatch.csv"
    code = ("import sys; from parquad.probes import mismatch; mismatch.main(sys.argv[1:]); "
            "print(sorted(name for name in sys.modules if name.startswith('parquad.sizing')))")
    done = subprocess.run([sys.executable, "-c", code, "sg13g2", "--output", str(output)], capture_output=True,
                          text=True, cwd=ROOT, check=True)
    assert done.stdout.splitlines()[-1] == "[]"
    assert output.read_text() == kits.data_file("sg13g2_mismatch.csv").read_text()


def test_sg13g2_figures():
    found = mismatch.read("sg13g2")
    assert set(found) == set(SG13G2_FIGURES)
    for model, figure in SG13G2_FIGURES.items():
        assert found[model][0] == pytest.approx(figure, abs=0.005), model
        assert len(set(found[model][1])) > 90, model


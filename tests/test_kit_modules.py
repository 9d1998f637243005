"""The kit modules: kits by name, the design keys of both kits, and what the kits and the probe import."""

import subprocess
import sys
from pathlib import Path

import pytest

from parquad import kits
from parquad.kits import sg13g2, sky130
from parquad.sizing import circuit, converter, loop

ROOT = Path(__file__).resolve().parents[1]

# The sizing reads these keys with a default, or one in place of another, and the circuit reads the level
# servo's, the wide-swing bias's and the start kick's sizes only where level_servo, nmos_cascode_bias or
# start_kick asks for them, so one kit can leave them out.
OPTIONAL = {
    "LOOP": {"device_sigma", "cascode_vds_vt", "cascode_role", "cascode_ratio"},
    "CONVERTER": {"delivery_density_a", "sense_area_cap_um2"},
    "CIRCUIT": {"floor_diode", "floor_sense", "wide_swing_ratio", "wide_swing_width", "kick_units", "kick_mirror",
                "kick_nmos", "kick_sink", "kick_reference"},
    "SENSE": set(),
}


def key_paths(table, prefix=()):
    """Every key of a nested dictionary as a tuple path."""
    found = set()
    for key, value in table.items():
        found.add(prefix + (key,))
        if isinstance(value, dict):
            found |= key_paths(value, prefix + (key,))
    return found


def fresh_modules(module):
    """The parquad modules in a fresh interpreter after it imports module."""
    code = f"import sys, {module}; print('\\n'.join(name for name in sys.modules if name.startswith('parquad')))"
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT, check=True)
    return done.stdout.split()


# kits by name

@pytest.mark.parametrize("name, module, nmos", [
    ("sky130", sky130, "sky130_fd_pr__nfet_01v8"),
    ("sg13g2", sg13g2, "sg13_lv_nmos"),
])
def test_kit_by_name(name, module, nmos):
    assert kits.kit(name) is module.TABLE
    assert kits.kit(name)["nmos"] == nmos


def test_unknown_kit_lists_the_known_kits():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'; this tool knows: sg13g2, sky130"):
        kits.kit("nokit")


# design keys

@pytest.mark.parametrize("name", sorted(OPTIONAL))
def test_both_kits_carry_the_same_design_keys(name):
    first, second = ({path for path in key_paths(getattr(module, name)) if path[0] not in OPTIONAL[name]}
                     for module in (sky130, sg13g2))
    assert first ^ second == set()


def test_sizing_reads_the_kit_modules():
    for name, module in kits.MODULES.items():
        assert loop.DESIGN[name] is module.LOOP
        assert converter.DESIGN[name] is module.CONVERTER
        assert circuit.CIRCUIT[name] is module.CIRCUIT
        assert circuit.SENSE[name] is module.SENSE


# imports

@pytest.mark.parametrize("module", ["parquad.kits", "parquad.probes.mismatch"])
def test_import_leaves_out_the_sizing(module):
    loaded = fresh_modules(module)
    assert module in loaded
    assert [name for name in loaded if name.startswith("parquad.sizing")] == []

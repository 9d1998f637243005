"""The sizing's predicted Monte Carlo sigma against a hand sum of its terms, from the built sizing."""

import json
import math
import sys
from pathlib import Path

import pytest

from parquad.probes import mismatch

ROOT = Path(__file__).resolve().parents[1]


def terms(kit):
    sizing = json.loads((ROOT / "build" / kit / "sizing.json").read_text())
    converter = sizing["converter"]
    figures = mismatch.read(kit)
    loop = sizing["cells"]["tl_loop"]["devices"]
    found = {}
    for name, device in converter["devices"].items():
        if device["group"] == "loop":
            model = loop[name.split("_")[0]]["model"]
        else:
            model = converter["groups"][device["group"]]["model"]
        found[name] = device["gain"] * figures[model][0] / 100 / math.sqrt(device["area_um2"])
    return found, converter["predictions"]["mismatch"]["sigma"], converter


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_sigma_is_the_root_sum_of_its_terms(kit):
    found, sigma, converter = terms(kit)
    by_hand = math.sqrt(sum(value**2 for value in found.values()))
    assert sigma == pytest.approx(by_hand, rel=0.005)

    # every conveyor device is counted, and a dropped or doubled term would show
    conveyor = [name for name, device in converter["devices"].items() if device["group"].startswith("conveyor")]
    assert len(conveyor) == 10
    largest = max(conveyor, key=lambda name: abs(found[name]))
    dropped = math.sqrt(by_hand**2 - found[largest] ** 2)
    doubled = math.sqrt(by_hand**2 + 3 * found[largest] ** 2)
    assert abs(dropped / sigma - 1) > 0.01 and abs(doubled / sigma - 1) > 0.01


def test_a_missing_sizing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError):
        terms("sky130")

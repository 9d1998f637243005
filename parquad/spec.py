"""The short spec file: kit, supply, temperature range and the input the converter must measure."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kits


class SpecError(ValueError):
    pass


FIELDS = {
    "kit": str,
    "supply_v": float,
    "supply_tolerance": float,
    "temp_range_c": list,
    "f_min_hz": float,
    "input_peak_a": list,
    "ripple_pp": float,
    "error_max": float,
    "supply_current_max_a": float,
    "area_max_um2": float,
    "mismatch_peak_a": float,
    "mismatch_error": float,
    "mismatch_yield": float,
    "mismatch_runs": int,
}


@dataclass(frozen=True)
class Spec:
    path: Path
    kit: str
    supply_v: float
    supply_tolerance: float
    temp_range_c: tuple
    f_min_hz: float
    input_peak_a: tuple
    ripple_pp: float
    error_max: float
    supply_current_max_a: float
    area_max_um2: float
    mismatch_peak_a: float
    mismatch_error: float
    mismatch_yield: float
    mismatch_runs: int

    @property
    def supply_low_v(self):
        return self.supply_v * (1 - self.supply_tolerance)

    @property
    def supply_high_v(self):
        return self.supply_v * (1 + self.supply_tolerance)


def _number(name, value, kind):
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise SpecError(f"{name} must be a whole number, not {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{name} must be a number, not {value!r}")
    return float(value)


def _pair(name, value):
    if not isinstance(value, list) or len(value) != 2:
        raise SpecError(f"{name} must be a list of two numbers, low and high, not {value!r}")
    low, high = (_number(name, item, float) for item in value)
    if not low < high:
        raise SpecError(f"{name} must rise from low to high, not {value!r}")
    return low, high


def read(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such spec file") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None

    missing = [name for name in FIELDS if name not in table]
    if missing:
        raise SpecError(f"{path}: missing field(s) {', '.join(missing)}")
    unknown = sorted(set(table) - set(FIELDS))
    if unknown:
        raise SpecError(f"{path}: unknown field(s) {', '.join(unknown)}")

    try:
        if not isinstance(table["kit"], str):
            raise SpecError(f"kit must be a name, not {table['kit']!r}")
        kits.kit(table["kit"])
        values = {"kit": table["kit"]}
        for name, kind in FIELDS.items():
            if kind in (float, int):
                values[name] = _number(name, table[name], kind)
        values["temp_range_c"] = _pair("temp_range_c", table["temp_range_c"])
        values["input_peak_a"] = _pair("input_peak_a", table["input_peak_a"])
    except (SpecError, kits.KitError) as error:
        raise SpecError(f"{path}: {error}") from None

    bounds = {"supply_v": (0, 10), "supply_tolerance": (0, 0.5), "f_min_hz": (0, math.inf), "ripple_pp": (0, 1), "error_max": (0, 1),
              "supply_current_max_a": (0, 1), "area_max_um2": (0, math.inf),
              "mismatch_error": (0, 1), "mismatch_yield": (0, 1), "mismatch_runs": (0, 100000)}
    for name, (low, high) in bounds.items():
        if not low < values[name] < high:
            raise SpecError(f"{path}: {name} = {values[name]} lies outside ({low}, {high})")
    if values["input_peak_a"][0] <= 0:
        raise SpecError(f"{path}: input_peak_a must be positive currents")
    low, high = values["input_peak_a"]
    if not low <= values["mismatch_peak_a"] <= high:
        raise SpecError(f"{path}: mismatch_peak_a = {values['mismatch_peak_a']} lies outside input_peak_a")
    return Spec(path=path, **values)

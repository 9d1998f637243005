"""A second estimate of the SG13G2 mismatch figures, from the sigmas that the kit's mismatch models draw."""

import csv
import math
import re
from pathlib import Path

import pytest

from parquad import kits
from parquad.probes import mismatch
from parquad.sizing import slope
from parquad.sizing.loop import thermal_voltage

CASES = Path(__file__).parent / "cases"
KIT = "sg13g2"
CELSIUS = 27
SUPPLY_V = 1.2

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.I)
DRAW = re.compile(r"\b(delvto|factuo)\s*=\s*'agauss\((.*)\)'", re.I)
AREA_SCALED = re.compile(r"(\w+)/sqrt\(m\*l\*w\*1e12\)")
SWITCH = re.compile(r"\((\w+)!=([^?]+)\?([^:]+):(.+)\)")
NOMINAL = {"delvto": 0.0, "factuo": 1.0}


class KitParseError(ValueError):
    pass


# kit file parser

def number(text, what):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise KitParseError(f"{what} is not a number: {text.strip()!r}")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def file_lines(path):
    """(file, line number, text) of each line of a model file, with its .include files read in place."""
    path = Path(path)
    if not path.is_file():
        raise KitParseError(f"no such model file {path}")
    found = []
    for index, text in enumerate(path.read_text().splitlines(), start=1):
        include = re.match(r"\s*\.include\s+(\S+)", text, re.I)
        if include:
            found += file_lines(path.parent / include[1].strip("'\""))
        else:
            found.append((path, index, text))
    return found


def section_lines(path, section):
    """The lines of one .LIB section, with its .include files read in place."""
    lines = file_lines(path)
    start = next((k for k, (_, _, text) in enumerate(lines)
                  if re.fullmatch(rf"\s*\.lib\s+{section}\s*", text, re.I)), None)
    if start is None:
        raise KitParseError(f"{Path(path).name} has no section {section}")
    for k in range(start + 1, len(lines)):
        if re.match(r"\s*\.endl\b", lines[k][2], re.I):
            return lines[start + 1:k]
    raise KitParseError(f"section {section} of {Path(path).name} has no .ENDL")


def parameter(lines, name):
    """Value, file and line of the one .param that sets name."""
    pattern = re.compile(rf"\s*\.param\s+{name}\s*=\s*(.*?)\s*$", re.I)
    hits = [(path, index, match[1]) for path, index, text in lines if (match := pattern.match(text))]
    if not hits:
        raise KitParseError(f"parameter {name} is not set in the mismatch section")
    if len(hits) > 1:
        places = ", ".join(f"{path.name} line {index}" for path, index, _ in hits)
        raise KitParseError(f"parameter {name} is set more than once ({places})")
    path, index, text = hits[0]
    return number(text, f"parameter {name} in {path.name} line {index}"), path, index


def subcircuit(lines, model):
    start = next((k for k, (_, _, text) in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{model}\s", text, re.I)), None)
    if start is None:
        raise KitParseError(f"the mismatch section defines no subcircuit {model}")
    end = next((k for k in range(start, len(lines)) if re.match(r"\s*\.ends\b", lines[k][2], re.I)), None)
    if end is None:
        raise KitParseError(f"subcircuit {model} has no .ends")
    return lines[start:end]


def defaults(body):
    """Parameter defaults on the .subckt line and its continuation lines."""
    header = [body[0][2]]
    for _, _, text in body[1:]:
        if not text.lstrip().startswith("+"):
            break
        header.append(text.lstrip()[1:])
    return {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(header))}


def sigma_divisor(text, header, where):
    """The third argument of agauss, which divides the variation, with an on/off switch resolved."""
    switch = SWITCH.fullmatch(text)
    if switch:
        name, against, unequal, equal = switch.groups()
        if name.lower() not in header:
            raise KitParseError(f"{where}: the switch {name} has no default on the .subckt line")
        text = unequal if number(header[name.lower()], name) != number(against, name) else equal
    value = number(text, f"{where}: the sigma argument")
    if value <= 0:
        raise KitParseError(f"{where}: the draw is switched off (sigma argument {text})")
    return value


def area_sigma(lines, model, quantity):
    """Sigma of delvto or factuo times sqrt(W L), with W and L in um, and the file and line of its parameter.

    Every branch of the subcircuit must draw the quantity the same way.
    """
    body = subcircuit(lines, model)
    forms = {}
    for path, index, text in body:
        match = DRAW.search(text)
        if match and match[1].lower() == quantity:
            forms.setdefault(re.sub(r"\s", "", match[2]), (path, index))
    if not forms:
        raise KitParseError(f"subcircuit {model} draws no {quantity} with agauss")
    if len(forms) > 1:
        raise KitParseError(f"subcircuit {model} draws {quantity} in {len(forms)} different ways")
    (form, (path, index)), = forms.items()
    where = f"{quantity} of {model} in {path.name} line {index}"

    arguments = form.split(",")
    if len(arguments) != 3:
        raise KitParseError(f"{where} is not agauss(nominal, variation, sigma)")
    nominal, variation, divisor = arguments
    if number(nominal, f"{where}: the nominal value") != NOMINAL[quantity]:
        raise KitParseError(f"{where} is not centred on {NOMINAL[quantity]:g}")
    scaled = AREA_SCALED.fullmatch(variation)
    if not scaled:
        raise KitParseError(f"{where} does not scale its sigma as name/sqrt(m*l*w*1e12)")

    # sqrt(m*l*w*1e12) is sqrt(W L) in um for m = 1, so the parameter over the divisor is the area figure
    value, source, line = parameter(lines, scaled[1])
    return value / sigma_divisor(divisor, defaults(body), where), source, line


def kit_sigmas(libraries, section, model):
    """{"delvto": (V um, file, line), "factuo": (fraction um, file, line)} of one model."""
    lines = [line for library in libraries for line in section_lines(library, section)]
    return {quantity: area_sigma(lines, model, quantity) for quantity in NOMINAL}


def estimate(threshold, factor, xi, celsius):
    """Current mismatch in percent um in weak inversion, where dI/I = -dVt / (xi V_T) + d(beta)/beta."""
    return 100 * math.hypot(threshold / (xi * thermal_voltage(celsius)), factor)


# parser on case files

def test_parser_reads_the_good_case():
    found = kit_sigmas([CASES / "t_avt_good.lib"], "mos_tt_mismatch", "sg13_lv_nmos")
    assert found["delvto"] == (pytest.approx(4e-3, rel=1e-12), CASES / "t_avt_good_params.lib", 2)
    assert found["factuo"] == (pytest.approx(2e-3, rel=1e-12), CASES / "t_avt_good_params.lib", 3)


def test_estimate_hand_value():
    # 4 mV um over 1.25 x 25.865 mV is 12.372 % um, and 0.2 % um adds in quadrature
    assert estimate(4e-3, 2e-3, 1.25, 27) == pytest.approx(12.3736, rel=1e-4)


@pytest.mark.parametrize("name, section, message", [
    ("t_avt_missing_param.lib", "mos_tt_mismatch", "parameter sg13g2_lv_nmos_delvto_mm is not set"),
    ("t_avt_garbled_param.lib", "mos_tt_mismatch", "sg13g2_lv_nmos_delvto_mm in t_avt_garbled_param.lib line 4 "
                                                   "is not a number: '0,0039'"),
    ("t_avt_no_factuo.lib", "mos_tt_mismatch", "subcircuit sg13_lv_nmos draws no factuo"),
    ("t_avt_length_scaled.lib", "mos_tt_mismatch", "does not scale its sigma as name/sqrt(m*l*w*1e12)"),
    ("t_avt_lost_include.lib", "mos_tt_mismatch", "no such model file"),
    ("t_avt_good.lib", "mos_xx_mismatch", "t_avt_good.lib has no section mos_xx_mismatch"),
    ("t_avt_absent.lib", "mos_tt_mismatch", "no such model file"),
])
def test_parser_refuses_bad_files(name, section, message):
    with pytest.raises(KitParseError) as caught:
        kit_sigmas([CASES / name], section, "sg13_lv_nmos")
    assert message in str(caught.value)


# kit sigmas against the committed probe

@pytest.fixture(scope="module")
def probe():
    """{model: (committed figure, csv gate voltage, device dict)} at the probe's geometry and mean current."""
    table = kits.kit(KIT)
    found = mismatch.read(KIT)
    lines = [line for line in kits.data_file(f"{KIT}_mismatch.csv").read_text().splitlines()
             if line and not line.startswith("#")]
    gates = {row["model"]: float(row["vgs_v"]) for row in csv.DictReader(lines)}
    result = {}
    for role in table["probe"]["aspect"]:
        model = table[role]
        width, length, fingers = mismatch.geometry(KIT, role)
        figure, currents = found[model]
        mean = math.exp(sum(math.log(value) for value in currents) / len(currents))
        device = {"name": model, "model": model, "w": width, "l": length, "fingers": fingers,
                  "polarity": -1 if role.startswith("p") else 1, "current": mean, "vds": mismatch.DRAIN_V,
                  "bulk": "source"}
        result[model] = (figure, gates[model], device)
    return result


@pytest.fixture(scope="module")
def slopes(probe):
    return slope.slope_factors(KIT, "tt", CELSIUS, SUPPLY_V, [device for _, _, device in probe.values()])


def test_probe_covers_four_device_types(probe):
    assert set(probe) == {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


def test_slope_is_read_at_the_probe_bias(probe, slopes):
    # A factor of 2 in current moves the gate by xi V_T ln 2 (about 22 mV), and the sweep's interpolation
    # is good to a small part of its 1 mV step.
    for model, (_, gate, _) in probe.items():
        assert slopes[model]["vgs"] == pytest.approx(abs(gate), abs=1e-3), model


def test_kit_sigmas_give_the_probe_figures(probe, slopes):
    libraries = [kits.pdk_root() / relative for relative in kits.kit(KIT)["models"]]
    section = kits.kit(KIT)["mismatch_sections"]["tt"]
    for model, (figure, _, _) in probe.items():
        sigmas = kit_sigmas(libraries, section, model)
        xi = slopes[model]["xi"]
        second = estimate(sigmas["delvto"][0], sigmas["factuo"][0], xi, CELSIUS)
        print(f"{model}: delvto {1e3 * sigmas['delvto'][0]:.2f} mV um ({sigmas['delvto'][1].name} line "
              f"{sigmas['delvto'][2]}), factuo {100 * sigmas['factuo'][0]:.2f} % um, xi {xi:.3f}, "
              f"estimate {second:.2f} % um, probe {figure:.2f} % um")

        # The standard deviation of 100 samples is uncertain by 7 % (one sigma), and the probe draws the same
        # random sequence for every model, so all four figures share one sampling error. The weak-inversion
        # formula also leaves out the small w and l draws. 25 % covers three sigma of the sampling and still
        # catches a factor of sqrt(2) (one device against a pair's difference) or 2.
        assert second == pytest.approx(figure, rel=0.25), model

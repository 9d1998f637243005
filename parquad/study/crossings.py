"""Crossings of the SKY130 converter that the signoff corners leave out, run once outside CI.

Each crossing runs the accuracy and dynamics benches on the schematic with one corner's start points and run
lengths, under the crossing's models, temperature and supply. The passive crossings are simulated only where
the netlists hold MIM capacitors, whose area is then scaled in a copy of the netlist. The figures come from
the benches' post script, and `python -m parquad.study.crossings` writes them to doc/crossings.md.
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import benches, kits, spec as specs, spice
from ..netlist import TEMPLATES
from ..post import converter as post
from ..sizing.converter import DESIGN

ROOT = Path(__file__).resolve().parents[2]
KIT = "sky130"
COMMAND = "python -m parquad.study.crossings"
BENCHES = ("accuracy", "dynamics")
BUILD = Path("build") / KIT
RUNS = Path("build") / "crossings"
POST = Path("parquad") / "post" / "converter.py"
TEMPLATE = Path("parquad") / "templates" / "converter.sp.j2"
# half width of the supply test that lets the deck run its cases
SUPPLY_BAND_V = 0.005

MIM = re.compile(r"sky130_fd_pr__cap_mim\w*", re.I)
RESISTOR = re.compile(r"sky130_fd_pr__res\w*", re.I)
SIZE = re.compile(r"(?<=\s)([wl])=(\S+)", re.I)
VALUE = re.compile(r"^(\w+) = (\S+)$")


@dataclass(frozen=True)
class Crossing:
    name: str
    folder: str
    process: str
    corner: str
    supply: str
    celsius: float
    passives: str | None = None


HOT_LOW = Crossing("ff hot low", "ff_hot_low", "ff", "ff", "low", 85)
PASSIVE = (Crossing("ss devices, low passives", "ss_low_passives", "ss", "ss", "low", 0, "low"),
           Crossing("ff devices, high passives", "ff_high_passives", "ff", "ff", "high", 85, "high"))


class NetlistError(ValueError):
    pass


# figures and limits

def expected(bench):
    """The figures that the post script prints for a bench, in its order."""
    if bench == "accuracy":
        return [f"err_{shape}_{peak}_pct" for shape in post.SHAPES for peak in post.PEAKS["accuracy"]] + ["err_max_pct"]
    if bench == "dynamics":
        return ["ripple_sine_pct", "ripple_triangle_pct", "ripple_pct", "idd_ua", "cap_dev_sine_pct",
                "cap_dev_triangle_pct", "cap_dev_pct", "settle_up_us", "settle_down_us", "startup_ms"]
    raise ValueError(f"the crossings run no {bench!r} bench")


def limits(spec):
    """{figure: (kind, limit)} of the specification's rows that apply to the benches' figures."""
    found = {name: ("abs", 100 * spec.error_max) for name in expected("accuracy")}
    found.update({name: ("max", 100 * spec.ripple_pp) for name in ("ripple_sine_pct", "ripple_triangle_pct",
                                                                 "ripple_pct")})
    found["idd_ua"] = ("max", spec.supply_current_max_a * 1e6)
    return found


def unit(name):
    for ending, text in (("_pct", "%"), ("_ua", "uA"), ("_us", "us"), ("_ms", "ms")):
        if name.endswith(ending):
            return text
    return ""


def limit_text(name, limit):
    if not limit:
        return ""
    kind, value = limit
    prefix = "abs " if kind == "abs" else ""
    return f"{prefix}<= {value:g} {unit(name)}".strip()


def rows(crossing, bench, outcome, spec_limits):
    """(crossing, bench, figure, value, limit, result) lines of one run. A failed run and a missing or
    unreadable figure each give a line that fails."""
    if outcome.get("failure"):
        return [(crossing, bench, "run", outcome["failure"], "", "fail")]
    figures = outcome.get("figures") or {}
    lines = []
    for name in expected(bench) + [name for name in figures if name not in expected(bench)]:
        limit = spec_limits.get(name)
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            shown = "missing" if value is None else "not a number"
            lines.append((crossing, bench, name, shown, limit_text(name, limit), "fail"))
            continue
        if limit is None:
            result = "no limit"
        else:
            kind, bound = limit
            result = "pass" if (abs(value) if kind == "abs" else value) <= bound else "fail"
        lines.append((crossing, bench, name, f"{value:.4g} {unit(name)}".strip(), limit_text(name, limit), result))
    return lines


def printed(text):
    """{name: value} of the post script's 'name = value' lines; a value that is not a number is nan."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                found[match[1]] = math.nan
    return found


# passive scan

def statements(text, name):
    """(line number, statement) of a netlist, with continuation lines joined and comments left out."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise NetlistError(f"{name}: line {number} continues no line")
            found[-1] = (found[-1][0], f"{found[-1][1]} {line[1:].strip()}")
            continue
        found.append((number, line))
    return found


def passives(text, name="netlist"):
    """{"mim": [statements], "resistor": [statements]} of one netlist of closed subcircuits."""
    if "\0" in text:
        raise NetlistError(f"{name}: binary data, not a netlist")
    found = {"mim": [], "resistor": []}
    inside, cells = None, 0
    for number, line in statements(text, name):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside or len(words) < 2:
                raise NetlistError(f"{name}: line {number} opens a subcircuit inside {inside} or with no name")
            inside, cells = words[1], cells + 1
        elif head == ".ends":
            if not inside:
                raise NetlistError(f"{name}: line {number} closes no subcircuit")
            inside = None
        elif head.startswith("."):
            continue
        elif not inside:
            raise NetlistError(f"{name}: line {number} lies outside any subcircuit: {line!r}")
        elif len(words) < 3 or not re.fullmatch(r"[a-z]\S*", head):
            raise NetlistError(f"{name}: line {number} is not an element: {line!r}")
        else:
            names = [word for word in words[1:] if "=" not in word]
            for kind, pattern in (("mim", MIM), ("resistor", RESISTOR)):
                if any(pattern.fullmatch(word) for word in names):
                    found[kind].append(line)
    if inside:
        raise NetlistError(f"{name}: the subcircuit {inside} has no .ends")
    if not cells:
        raise NetlistError(f"{name}: no subcircuit")
    return found


def scan(paths):
    """{"mim": count, "resistor": count} over netlist files."""
    totals = {"mim": 0, "resistor": 0}
    for path in paths:
        try:
            text = Path(path).read_text()
        except UnicodeDecodeError:
            raise NetlistError(f"{path}: not a text file") from None
        for kind, lines in passives(text, str(path)).items():
            totals[kind] += len(lines)
    return totals


def scaled(text, factor):
    """The netlist with the width and length of every MIM unit times the root of factor, which scales its
    area and capacitance by factor."""
    side = math.sqrt(factor)

    def one(line):
        if line.lstrip().startswith("*") or not any(MIM.fullmatch(word) for word in line.split()):
            return line
        sizes = SIZE.findall(line)
        if sorted(key.lower() for key, _ in sizes) != ["l", "w"]:
            raise NetlistError(f"a MIM line needs one w and one l on the line: {line!r}")
        try:
            return SIZE.sub(lambda match: f"{match[1]}={float(match[2]) * side:.4f}", line)
        except ValueError:
            raise NetlistError(f"a MIM size is not a plain number in um: {line!r}") from None

    return "\n".join(one(line) for line in text.split("\n"))


def mim_factor(crossing):
    factors = DESIGN[KIT]["mim"]["corner"].values()
    return {None: 1.0, "low": min(factors), "high": max(factors)}[crossing.passives]


# decks

def supply_of(spec, crossing):
    return {"low": spec.supply_low_v, "high": spec.supply_high_v, "nominal": spec.supply_v}[crossing.supply]


def bench_text(sizing, spec, bench, crossing, source):
    """The converter bench with the cases of the crossing's start corner only, run at the crossing's supply."""
    supply = supply_of(spec, crossing)
    corner_supply = {"tt": spec.supply_v, "ss": spec.supply_low_v, "ff": spec.supply_high_v}[crossing.corner]
    period = 1 / spec.f_min_hz
    cases = benches.cases(sizing, spec, bench, crossing.corner, period, supply)

    # A start point is V(F) = vdd - Vsg of the filter array. We move it with the supply so that Vsg, and with
    # it the filter's current, starts where the sizing found it. The start-up case already starts at vdd.
    for case in cases:
        if case["name"] != "start-up":
            case["ic"] = f"{float(case['ic']) + supply - corner_supply:.6f}"

    # Two nested tests match the template's two closing ends, and they run the cases only at this supply.
    test = f"if supply > {supply - SUPPLY_BAND_V:.4f}\nif supply < {supply + SUPPLY_BAND_V:.4f}"
    corner = {"name": crossing.name, "test": test, "supply": supply, "cases": cases}
    return TEMPLATES.get_template("converter.sp.j2").render(
        bench=bench, source=source, frequency=f"{spec.f_min_hz:g}", period=period, step=f"{benches.STEP_S:g}",
        c_mux=f"{sizing['converter']['mux_f']:.4e}", iq=f"{sizing['converter']['iq_a']:.6e}", corners=[corner])


def deck(sizing, spec, bench, crossing, cells, models, source="the sizing"):
    """The whole deck: title, models, temperature, supply, the cells and the bench."""
    _, body = bench_text(sizing, spec, bench, crossing, source).split("\n", 1)
    header = [f"* rms_converter {bench} bench at {crossing.name}, written by {COMMAND} from {source}", *models,
              f".temp {crossing.celsius:g}", f".param vdd={supply_of(spec, crossing):.4g}"]
    return "\n".join([*header, cells, body])


# runs

def run(job):
    """Run one deck in its folder, then the post script on what it wrote. Returns {"figures"} or {"failure"}."""
    folder, bench, text = job
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *kits.startup_lines(KIT)]) + "\n")
    (folder / f"{bench}.sp").write_text(text)

    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if spice.ERROR.search(line)]
    if done.returncode != 0 or bad:
        return {"failure": f"ngspice failed (exit {done.returncode}): {'; '.join(bad[:2]) or log[-200:].strip()}"}

    checked = subprocess.run(["python3", str(POST), bench, str(folder.relative_to(ROOT))], cwd=ROOT,
                             capture_output=True, text=True)
    (folder / "post.txt").write_text(checked.stdout + checked.stderr)
    if checked.returncode != 0:
        message = checked.stderr.strip().splitlines()[-1:] or [f"exit {checked.returncode} with no message"]
        return {"failure": f"the post script failed: {message[0]}"}
    return {"figures": printed(checked.stdout)}


def command(folder, bench):
    return f"`ngspice -b {bench}.sp` in {folder}, then `python3 {POST} {bench} {folder}`"


def stamps():
    paths = [ROOT / BUILD / "sizing.json", ROOT / "parquad" / "benches.py", ROOT / TEMPLATE, ROOT / POST,
             *sorted((ROOT / BUILD / "spice").glob("*.spice"))]
    return {path: path.stat().st_mtime_ns for path in paths}


# document

def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def table(head, lines):
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head),
            *("| " + " | ".join(cell(item) for item in line) + " |" for line in lines)]


def document(spec, runs, results, totals, files, minutes, jobs):
    """The text of doc/crossings.md."""
    supply = f"{supply_of(spec, HOT_LOW):.4g} V"
    lines = [f"<!-- generated by {COMMAND}; do not edit -->", "", "# Crossings outside CI", "",
             f"The signoff corners run fast devices hot at the high supply and slow devices cold at the low one. "
             f"Here we run the SKY130 converter's accuracy and dynamics benches on the schematic at crossings "
             f"that the corners leave out: ff models at {HOT_LOW.celsius:g} C and {supply} (ff hot low), ss "
             f"devices with low passives and ff devices with high passives. Each run takes the start points and "
             f"run lengths of its corner from the sizing. At a supply other than the corner's, the start points "
             f"are moved with the supply so that the filter array starts at the Vsg that the sizing found.", "",
             "## Runs", "",
             f"ngspice ran each deck in its run folder with one thread (OMP_NUM_THREADS=1, and a .spiceinit with "
             f"`set num_threads=1` and `set ngbehavior=hsa`). The post script then read the data files there "
             f"and printed the figures. The {len(runs)} runs took {minutes:.1f} minutes, with up to {jobs} at "
             f"once.", ""]
    lines += table(["Crossing", "Models", "Temperature", "Supply", "MIM area", "Bench", "Command"],
                   [(item.name, item.process, f"{item.celsius:g} C", f"{supply_of(spec, item):.4g} V",
                     f"x {mim_factor(item):g}" if item.passives else "as drawn", bench, command(folder, bench))
                    for item, bench, folder in runs])
    lines += ["", "## Results", "",
              "A run whose deck or post script failed, and a figure that is missing, count as failed.", ""]
    lines += table(["Crossing", "Bench", "Figure", "Value", "Limit", "Result"], results)

    mim, resistors = totals["mim"], totals["resistor"]
    lines += ["", "## Passive crossings", ""]
    if mim + resistors == 0:
        lines.append(f"The SKY130 netlists ({files} files in {BUILD / 'spice'}) hold {mim} MIM capacitors "
                     f"(sky130_fd_pr__cap_mim*) and {resistors} resistors (sky130_fd_pr__res*). Without passives, "
                     f"ss devices with low passives are the plain ss corner and ff devices with high passives "
                     f"are the plain ff corner, so these crossings were not simulated.")
    else:
        factors = DESIGN[KIT]["mim"]["corner"]
        lines.append(f"The SKY130 netlists ({files} files in {BUILD / 'spice'}) hold {mim} MIM capacitors and "
                     f"{resistors} resistors.")
        if resistors:
            lines.append("The sizing gives no corner factor for resistors, so the passive crossings were not run "
                         "and their rows fail.")
        else:
            lines.append(f"The MIM units' area was scaled in a copy of the netlist by the sizing's corner factors "
                         f"({min(factors.values()):g} low, {max(factors.values()):g} high).")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "crossings.md")
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    # inputs, read once
    before = stamps()
    spec = specs.read(ROOT / "specs" / f"{KIT}.toml")
    sizing_path = BUILD / "sizing.json"
    sizing = json.loads((ROOT / sizing_path).read_text())
    netlists = sorted((ROOT / BUILD / "spice").glob("*.spice"))
    if not netlists:
        raise SystemExit(f"no netlists in {BUILD / 'spice'}: run make all")
    totals = scan(netlists)
    cells = "\n".join(path.read_text() for path in netlists)

    # decks
    crossings = [HOT_LOW] + (list(PASSIVE) if totals["mim"] and not totals["resistor"] else [])
    jobs, runs = [], []
    shutil.rmtree(ROOT / RUNS, ignore_errors=True)
    for crossing in crossings:
        text = scaled(cells, mim_factor(crossing)) if crossing.passives else cells
        models = kits.model_lines(KIT, crossing.process)
        for bench in BENCHES:
            folder = RUNS / crossing.folder / bench
            jobs.append((ROOT / folder, bench, deck(sizing, spec, bench, crossing, text, models, sizing_path)))
            runs.append((crossing, bench, folder))

    with ThreadPoolExecutor(arguments.jobs) as pool:
        outcomes = list(pool.map(run, jobs))

    spec_limits = limits(spec)
    results = []
    for (crossing, bench, _), outcome in zip(runs, outcomes):
        results += rows(crossing.name, bench, outcome, spec_limits)

    # The sizing has corner factors for the MIM only.
    if totals["resistor"]:
        results += [(crossing.name, bench, "run", f"not run: {totals['resistor']} resistors and no corner factor "
                     "for them", "", "fail") for crossing in PASSIVE for bench in BENCHES]
    minutes = (time.monotonic() - started) / 60

    for line in table(["Crossing", "Bench", "Figure", "Value", "Limit", "Result"], results):
        print(line)
    print(f"{len(runs)} runs in {minutes:.1f} minutes")
    if stamps() != before:
        print("the sizing, the netlists or the bench changed during the run; run again", file=sys.stderr)
        return 1
    arguments.output.write_text(document(spec, runs, results, totals, len(netlists), minutes, arguments.jobs))
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

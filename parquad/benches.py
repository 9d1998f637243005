"""ngspice benches rendered from the sizing."""

from pathlib import Path

from .netlist import TEMPLATES, device


def squarer(sizing, source):
    bench = sizing["benches"]["squarer"]
    currents, points = bench["ib_a"], bench["points"]
    if points < 5 or points % 2 == 0:
        raise ValueError(f"the squarer sweep needs an odd number of points (5 or more) to hit Iin = 0, not {points}")
    if len(currents) != 3 or sorted(currents) != currents or len(set(currents)) != 3:
        raise ValueError(f"the squarer bench needs three rising loop currents, not {currents}")
    sweeps = []
    for ib in currents:
        step = 4 * ib / (points - 1)
        sweeps.append({"ib": f"{ib:.6e}", "label": f"{ib * 1e9:.2f} nA", "start": f"{-2 * ib:.6e}",
                       "stop": f"{2 * ib + step / 2:.6e}", "step": f"{step:.6e}"})
    sense = device(sizing["kit"], "sense", "top top vdd vdd", bench["sense"])
    return TEMPLATES.get_template("squarer.sp.j2").render(source=source, sweeps=sweeps, sense=sense)


def build(sizing, folder):
    folder = Path(folder)
    (folder / "benches").mkdir(parents=True, exist_ok=True)
    path = folder / "benches" / "squarer.sp"
    path.write_text(squarer(sizing, folder / "sizing.json"))
    return [path]

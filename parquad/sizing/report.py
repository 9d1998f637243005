"""The sizing report: each derived value with its equation, inputs, result, limit and margin."""

import math


def quantity(value, unit):
    if isinstance(value, str):
        return f"{value} {unit}".strip()
    if unit == "A":
        return f"{value * 1e9:.4g} nA"
    if unit == "V":
        return f"{value * 1e3:.1f} mV"
    return f"{value:.4g} {unit}".strip()


JUDGED = (">=", "<=", "abs <=")


def judge(result, sense, bound):
    """Whether a result meets its limit; a result that is not a finite number never does."""
    if sense not in JUDGED:
        raise ValueError(f"no judgement for a limit of sense {sense!r}")
    if isinstance(result, bool) or not isinstance(result, (int, float)) or not isinstance(bound, (int, float)):
        raise ValueError(f"a limit compares numbers, not {result!r} and {bound!r}")
    if not math.isfinite(result):
        return False
    if sense == ">=":
        return result >= bound
    if sense == "<=":
        return result <= bound
    return abs(result) <= bound


class Report:
    def __init__(self):
        self.rows = []

    def add(self, name, equation, inputs, result, unit, limit=None, passed=None):
        if passed is None and limit is not None and limit[0] in JUDGED:
            passed = judge(result, *limit)
        self.rows.append({"name": name, "equation": equation, "inputs": inputs, "result": result, "unit": unit,
                          "limit": limit, "passed": passed})

    @property
    def misses(self):
        return [row for row in self.rows if row["passed"] is False]

    def margin(self, row):
        if row["limit"] is None or isinstance(row["result"], str):
            return ""
        sense, bound = row["limit"]
        if sense == ">=":
            return quantity(row["result"] - bound, row["unit"])
        if sense == "<=":
            return quantity(bound - row["result"], row["unit"])
        if sense == "abs <=":
            return quantity(bound - abs(row["result"]), row["unit"])
        return quantity(abs(row["result"] - bound), row["unit"]) + " apart"

    def lines(self):
        yield "| Quantity | Equation | Inputs | Result | Limit | Margin | |"
        yield "|---|---|---|---|---|---|---|"
        for row in self.rows:
            inputs = ", ".join(f"{name} = {quantity(value, unit)}" for name, (value, unit) in row["inputs"].items())
            limit = "" if row["limit"] is None else f"{row['limit'][0]} {quantity(row['limit'][1], row['unit'])}"
            verdict = {True: "met", False: "MISS", None: ""}[row["passed"]]
            yield (f"| {row['name']} | `{row['equation']}` | {inputs} | {quantity(row['result'], row['unit'])} | "
                   f"{limit} | {self.margin(row)} | {verdict} |")

    def as_list(self):
        plain = []
        for row in self.rows:
            item = dict(row)
            item["inputs"] = {name: [value, unit] for name, (value, unit) in row["inputs"].items()}
            item["limit"] = None if row["limit"] is None else list(row["limit"])
            if isinstance(item["result"], float) and not math.isfinite(item["result"]):
                item["result"] = str(item["result"])
            plain.append(item)
        return plain

"""CSA mismatch summary"""

import argparse
import csv
import dataclasses
import math
import re
import statistics
import sys
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
WHERE = re.compile(r"(?P<corner>[\w.+-]+)(?P<changes>(?: [\w.+-]+=[^\s,]+)*)"
                   r"(?: sample (?P<sample>[1-9]\d*)|, (?P<statistic>mean|sigma|sigma/mean|3sigma) of (?P<count>\d+) samples)?")

# Summed rows: signoff's row, the figure's name, and the statistic that stands for one sample
ROWS = (
    ("charge_gain_mismatch", "gain", "least"),
    ("baseline_shift_mismatch", "shift", "greatest"),
    ("return_mismatch", "return", "greatest"),
)
PICK = {"least": min, "greatest": max}


class SummaryError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    corner: str
    changes: tuple
    sample: int
    value: float
    unit: str
    statistic: str = ""

    @property
    def place(self):
        return (self.corner, self.changes)


def number(text, what):
    """A finite float from text that is one plain number and nothing else."""
    if not NUMBER.fullmatch(text.strip()):
        raise SummaryError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise SummaryError(f"{what}: {text!r} is not finite")
    return value


def conditions(changes):
    """The changes of a place as words: 85 C, vdd=1.1."""
    words = []
    for name, value in changes:
        words.append(f"{float(value):g} C" if name == "temp" and NUMBER.fullmatch(value) else f"{name}={value}")
    return " ".join(words) or "as the corner"


def read_values(path):
    """Every value of a signoff values.csv; a missing file, a garbled line or a garbled value raises SummaryError."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path}: no such file; run make mc first")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise SummaryError(f"{path}: the first line is not {','.join(HEADER)}")

    values = []
    for index, fields in enumerate(lines[1:], start=2):
        what = f"{path} line {index}"
        if len(fields) != len(HEADER):
            raise SummaryError(f"{what}: {len(fields)} fields, not {len(HEADER)}: {','.join(fields)!r}")
        row, where, text, unit, _ = fields
        if not re.fullmatch(r"\w[\w.+-]*", row):
            raise SummaryError(f"{what}: garbled row name {row!r}")
        match = WHERE.fullmatch(where)
        if not match:
            raise SummaryError(f"{what}: garbled place {where!r}")
        changes = tuple(tuple(word.split("=", 1)) for word in match["changes"].split())
        sample = int(match["sample"]) if match["sample"] else None
        values.append(Value(row, match["corner"], changes, sample, number(text, what), unit, match["statistic"] or ""))
    return values


def summary(values, samples):
    """Least, greatest, sigma and count of each row's sample statistic at each place, in ROWS order."""
    if samples < 2:
        raise SummaryError(f"{samples} samples asked; a sigma needs two or more")
    results = []
    places = None
    for row, figure, statistic in ROWS:
        found = [value for value in values if value.row == row]
        if not found:
            raise SummaryError(f"no values of the row {row}; signoff writes none for a row when any of its runs gave no value")
        units = {value.unit for value in found}
        if len(units) != 1:
            raise SummaryError(f"{row} is given in {sorted(units)}")
        unit = units.pop()
        unsampled = [value for value in found if value.sample is None]
        if unsampled:
            first = unsampled[0]
            kind = f"a {first.statistic} over samples" if first.statistic else "a value without a sample"
            raise SummaryError(f"{row} has {kind} at {first.corner} {conditions(first.changes)}")

        # Gather each sample's values at each place
        grouped = {}
        for value in found:
            grouped.setdefault(value.place, {}).setdefault(value.sample, []).append(value.value)
        if places is None:
            places = list(grouped)
        if set(grouped) != set(places):
            missing = sorted(set(places) ^ set(grouped))
            raise SummaryError(f"{row} and {ROWS[0][0]} differ in places: {', '.join(f'{c} {conditions(t)}' for c, t in missing)}")

        for place in places:
            by_sample = grouped[place]
            label = f"{row} at {place[0]} {conditions(place[1])}"
            if len(by_sample) < samples:
                raise SummaryError(f"{label}: {len(by_sample)} samples, fewer than the {samples} asked")
            figures = [PICK[statistic](numbers) for numbers in by_sample.values()]
            results.append({
                "row": row, "figure": figure, "statistic": f"{statistic} {figure}", "corner": place[0],
                "conditions": conditions(place[1]), "least": min(figures), "greatest": max(figures),
                "sigma": statistics.stdev(figures), "samples": len(figures), "unit": unit,
            })
    return results


def table(results):
    """The summary as lines of text."""
    lines = [f"{'figure':8} {'of each sample':16} {'corner':8} {'temp':>6} {'least':>10} {'greatest':>10} {'sigma':>10} {'samples':>8}  unit"]
    for r in results:
        lines.append(f"{r['figure']:8} {r['statistic']:16} {r['corner']:8} {r['conditions']:>6} {r['least']:>10.4g} "
                     f"{r['greatest']:>10.4g} {r['sigma']:>10.3g} {r['samples']:>8}  {r['unit']}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="summarise the CSA's mismatch runs from a signoff values.csv")
    parser.add_argument("values", help="values.csv of signoff sim, such as build/mc/spec/values.csv")
    parser.add_argument("--samples", type=int, default=500, help="samples asked at each corner and temperature")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples takes 2 or more, as a sigma needs two samples")

    try:
        results = summary(read_values(args.values), args.samples)
    except SummaryError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1

    print(f"mismatch summary of {args.values}, {args.samples} samples asked at each corner and temperature")
    for line in table(results):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

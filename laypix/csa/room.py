"""CSA leak bench room check"""

import argparse
import dataclasses
import re
import sys
import tomllib
from pathlib import Path

from laypix.csa.mc import NUMBER, SummaryError, conditions, number

# Least allowed value of each figure, in mV
LIMITS = {"mr_room_mv": 100.0, "replica_vds_mv": 150.0}
FOLDER = re.compile(rf"(?P<corner>[\w.+-]+?)_temp_(?P<temp>{NUMBER.pattern})(?:_sample_(?P<sample>[1-9]\d*))?")
FIGURE = re.compile(r"\s*(?P<name>\w+)\b(?P<rest>.*)")


@dataclasses.dataclass
class Run:
    corner: str
    temp: float
    sample: int
    figures: dict

    @property
    def place(self):
        return (self.corner, self.temp)

    @property
    def where(self):
        kind = f"sample {self.sample}" if self.sample else "nominal"
        return f"{self.corner} {conditions([('temp', repr(self.temp))])} {kind}"


def read_log(path):
    """Each figure of LIMITS from one run.log, where it must be printed exactly once."""
    found = {name: [] for name in LIMITS}
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.match(line)
        if not match or match["name"].lower() not in found:
            continue
        value = re.fullmatch(r"\s*=\s*(.*?)\s*", match["rest"])
        if not value:
            raise SummaryError(f"{path} line {index}: garbled line {line.strip()!r}")
        found[match["name"].lower()].append(number(value[1], f"{path} line {index}"))

    for name, values in found.items():
        if not values:
            raise SummaryError(f"{path}: {name} is not printed")
        if len(values) > 1:
            raise SummaryError(f"{path}: {name} is printed {len(values)} times, not once")
    return {name: values[0] for name, values in found.items()}


def read_runs(folder):
    """Every leak run of a signoff output folder, in order of corner, temperature and sample."""
    leak = Path(folder) / "spec" / "leak"
    if not leak.is_dir():
        raise SummaryError(f"{leak}: no such folder, so no leak bench was run in {folder}")

    runs = []
    for path in sorted(leak.iterdir()):
        match = FOLDER.fullmatch(path.name)
        if not match or not path.is_dir():
            raise SummaryError(f"{path}: not a run folder <corner>_temp_<T>[_sample_<n>]")
        log = path / "run.log"
        if not log.is_file():
            raise SummaryError(f"{path}: no run.log")
        sample = int(match["sample"]) if match["sample"] else 0
        runs.append(Run(match["corner"], number(match["temp"], path), sample, read_log(log)))

    if not runs:
        raise SummaryError(f"{leak}: no runs")
    return sorted(runs, key=lambda run: (run.corner, run.temp, run.sample))


def demanded(limits):
    """Corners of a signoff limits file and the temperatures of its leak rows."""
    try:
        with open(limits, "rb") as handle:
            spec = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SummaryError(f"{limits}: {error}")

    corners = [corner["name"] for corner in spec.get("corner", [])]
    temps = set()
    for row in spec.get("spec", []):
        if row.get("figure", "").startswith("leak."):
            temp = row.get("at", {}).get("temp", [])
            temps.update(float(t) for t in (temp if isinstance(temp, list) else [temp]))
    if not corners or not temps:
        raise SummaryError(f"{limits}: no corners, or no temperatures of a leak row")
    return corners, sorted(temps)


def missing(runs, corners, temps, samples):
    """Places among corners and temperatures without a nominal run or with too few samples."""
    nominal = {run.place for run in runs if not run.sample}
    counts = {}
    for run in runs:
        if run.sample:
            counts[run.place] = counts.get(run.place, 0) + 1

    lines = []
    for corner in corners:
        for temp in temps:
            words = f"{corner} {conditions([('temp', repr(temp))])}"
            if (corner, temp) not in nominal:
                lines.append(f"{words}: no nominal run")
            if counts.get((corner, temp), 0) < samples:
                lines.append(f"{words}: {counts.get((corner, temp), 0)} samples, fewer than {samples}")
    return lines


def least(runs):
    """The run with the least value of each figure; the first in order on a tie."""
    return {name: min(runs, key=lambda run: run.figures[name]) for name in LIMITS}


def least_of_samples(runs):
    """{(corner, temp): (samples, least run of each figure)} over the mismatch samples."""
    grouped = {}
    for run in runs:
        if run.sample:
            grouped.setdefault(run.place, []).append(run)
    return {place: (len(group), least(group)) for place, group in grouped.items()}


def check(folder, corners=(), temps=(), samples=0):
    """Lines to print and whether every run holds each limit; a check that can't run raises SummaryError."""
    runs = read_runs(folder)
    gaps = missing(runs, corners, temps, samples)
    if gaps:
        raise SummaryError(f"{Path(folder) / 'spec' / 'leak'}: " + "; ".join(gaps))

    # Judge every run
    nominal = sum(1 for run in runs if not run.sample)
    lines = [f"leak runs of {folder}: {len(runs)} read, {nominal} nominal and {len(runs) - nominal} samples"]
    passed = True
    for name, run in least(runs).items():
        under = sum(1 for other in runs if other.figures[name] < LIMITS[name])
        verdict = "met" if not under else f"MISSED in {under} runs"
        lines.append(f"{name:15} least {run.figures[name]:8.2f} mV at {run.where}, at least {LIMITS[name]:g}: {verdict}")
        passed = passed and not under

    # List the least of the samples at each place
    for (corner, temp), (count, runs) in sorted(least_of_samples(runs).items()):
        for name, run in runs.items():
            lines.append(f"{name:15} least {run.figures[name]:8.2f} mV over {count} samples at {corner} "
                         f"{conditions([('temp', repr(temp))])}, in sample {run.sample}")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="check Mr's room and the feedback replica's drain-source voltage in every leak run")
    parser.add_argument("folder", help="output folder of signoff run or sim, such as build/signoff/csa or build/mc")
    parser.add_argument("--limits", help="limits file whose every corner needs a nominal run at every temperature of its leak rows")
    parser.add_argument("--corners", help="corners that need a nominal run, such as ss_low,sf_low")
    parser.add_argument("--temps", help="temperatures that need a nominal run at each corner, written --temps=-40,85")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples that each corner and temperature needs at least")
    args = parser.parse_args(argv)
    if args.limits and args.corners:
        parser.error("give the corners either by --limits or by --corners")
    if args.corners and not args.temps:
        parser.error("--corners needs --temps")
    if args.temps and not (args.corners or args.limits):
        parser.error("--temps needs --corners or --limits")
    if args.samples < 0 or args.samples and not (args.corners or args.limits):
        parser.error("--samples takes a count of 0 or more, and needs the corners and temperatures")

    try:
        corners, temps = demanded(args.limits) if args.limits else ([], [])
        if args.corners:
            corners = args.corners.split(",")
        if args.temps:
            temps = [number(text, "--temps") for text in args.temps.split(",")]
        lines, passed = check(args.folder, corners, temps, args.samples)
    except SummaryError as error:
        print(f"room: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

"""Random draw of primitive sizes: build them, run DRC and LVS on what built, and print a score

    python -m laypix.random_draw --seed 7

draws sizes of every family (mirror, pair, stack, ring, MIM) from one seed, writes the cells that build
under build/draw/, runs `signoff run --only drc,lvs` on a configuration of them and prints how many were
drawn, built, refused, DRC-clean and LVS-clean, with each refusal and failure. It is a score, not a gate:
it exits 0 whatever the cells' verdicts are, and 1 only when it could not judge them (no report, a cell
missing from it, a garbled item).
"""

import argparse
import importlib
import json
import math
import os
import random
import subprocess
import sys
from dataclasses import dataclass, field

from laypix.primitives import swept
from laypix.tech import GRID, ParameterError, pcell_minimum, rules, template

# Generator of each family, as the swept set names them: (module, function)
FAMILIES = {family: (module, function) for family, (_, module, function) in swept.FAMILIES.items()}

# Largest sizes drawn, in nm; the least are the kit's
MOST_W = 10000
MOST_L = 5000
MOST_SIDE = 10000


class DrawError(RuntimeError):
    """The draw could not be judged: no report, or one that does not cover every built cell."""


def on_grid(rng, low, high):
    """A length in nm on the 5 nm grid, log-uniform from low to high (both on the grid)."""
    value = math.exp(rng.uniform(math.log(low), math.log(high)))
    return min(high, max(low, GRID * round(value / GRID)))


def um(nm):
    return nm / 1000


def device(rng):
    """Polarity, flavour and the kit's least W and L of a drawn device."""
    polarity = rng.choice("np")
    flavour = rng.choice(("lv", "hv"))
    w_min, l_min = pcell_minimum(template(polarity, flavour).cellname)
    return polarity, flavour, w_min, l_min


def width(rng, w_min):
    """A finger width: one in three from the kit's least up to 0.3 um, where the PCell's contacts change."""
    if w_min < 300 and rng.random() < 1 / 3:
        return on_grid(rng, w_min, 295)
    return on_grid(rng, max(w_min, 300), MOST_W)


def draw_one(rng, family):
    """Keyword arguments of one drawn size of a family."""
    if family == "mim":
        least = rules()["Mim_a"]
        side = on_grid(rng, least, MOST_SIDE)
        other = side if rng.random() < 0.5 else on_grid(rng, least, MOST_SIDE)
        return dict(w=um(side), l=um(other), rows=rng.randint(1, 3), columns=rng.randint(1, 4),
                    dummies=rng.random() < 0.5)
    polarity, flavour, w_min, l_min = device(rng)
    size = dict(polarity=polarity, flavour=flavour)
    if family == "stack":
        stages = tuple((um(width(rng, w_min)), um(on_grid(rng, l_min, MOST_L))) for _ in range(rng.randint(1, 3)))
        size["stages"] = stages
        if polarity == "p" and rng.random() < 0.5:
            size["well"] = "own"
        return size
    size.update(w=um(width(rng, w_min)), l=um(on_grid(rng, l_min, MOST_L)))
    if family == "mirror":
        size.update(fingers=rng.randint(1, 4), ratio=rng.randint(1, 8))
    elif family == "pair":
        size.update(fingers=rng.choice((2, 4, 6)))
    elif family == "ring":
        size.update(contacts=rng.randint(1, 2))
    return size


def draw(seed, count):
    """count sizes of every family from one seed, as (cell name, family, keyword arguments)."""
    rng = random.Random(seed)
    drawn = []
    for family in FAMILIES:
        for index in range(count):
            drawn.append((f"draw{seed}_{family}_{index}", family, draw_one(rng, family)))
    return drawn


def describe(size):
    return ", ".join(f"{key} {value}" for key, value in size.items())


@dataclass
class Outcome:
    """What became of each drawn size."""

    built: list = field(default_factory=list)
    refused: dict = field(default_factory=dict)


def build(drawn, out):
    """Write the GDS and schematic of every size that builds; a refusal keeps its message."""
    from laypix.build import write

    outcome = Outcome()
    for name, family, size in drawn:
        module, function = FAMILIES[family]
        try:
            built = getattr(importlib.import_module(module), function)(name, **size)
        except ParameterError as error:
            outcome.refused[name] = str(error)
            continue
        write(built, name, out)
        outcome.built.append(name)
    return outcome


def write_config(path, cells, out, root):
    """A sign-off configuration of the built cells, its paths relative to the project's root."""
    folder = os.path.relpath(os.path.abspath(out), root)
    listed = ", ".join(f'"{cell}"' for cell in cells)
    text = (
        "# Written by laypix.random_draw: the cells of one random draw, for DRC and LVS only\n"
        'kind = "analog"\n'
        'kit = "ihp-sg13g2"\n'
        "\n"
        "[library]\n"
        f"cells = [{listed}]\n"
        f'layout = "{folder}/gds/{{cell}}.gds"\n'
        f'schematic = "{folder}/netlist/{{cell}}.spice"\n'
    )
    with open(path, "w") as handle:
        handle.write(text)
    return path


def verdicts(report, cells):
    """{check: {cell: (passed, text)}} for drc and lvs from a signoff report, every built cell in both.

    signoff reports a clean cell as one passed item named after it, and a failing one as an item
    per broken rule, named CELL/RULE.
    """
    found = {}
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise DrawError("the sign-off report has no checks")
    for check in ("drc", "lvs"):
        section = checks.get(check)
        if not isinstance(section, dict) or not isinstance(section.get("items"), list):
            raise DrawError(f"the sign-off report has no {check} items")
        passed, failed = set(), {}
        for item in section["items"]:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str) or item.get("status") not in ("pass", "fail"):
                raise DrawError(f"{check}: item {item!r} is not a cell's pass or fail")
            cell, _, rule = item["name"].partition("/")
            if cell not in cells:
                raise DrawError(f"{check}: {item['name']} is no cell of the draw")
            if item["status"] == "pass":
                if rule or cell in passed:
                    raise DrawError(f"{check}: {item['name']} passes as a rule or twice")
                passed.add(cell)
            else:
                failed.setdefault(cell, []).append(f"{rule or check}: {item.get('text', '')}")
        both = sorted(passed & set(failed))
        if both:
            raise DrawError(f"{check}: {', '.join(both)} both passed and failed")
        missing = [cell for cell in cells if cell not in passed and cell not in failed]
        if missing:
            raise DrawError(f"{check}: no verdict for {', '.join(missing)}")
        found[check] = {cell: (True, "") if cell in passed else (False, "; ".join(failed[cell])) for cell in cells}
    return found


def score(drawn, outcome, judged):
    """Lines of the score: counts first, then every refusal and failure with its size."""
    sizes = {name: (family, size) for name, family, size in drawn}
    drc = [cell for cell in outcome.built if judged["drc"][cell][0]]
    lvs = [cell for cell in outcome.built if judged["lvs"][cell][0]]
    lines = [f"drawn {len(drawn)}, built {len(outcome.built)}, refused {len(outcome.refused)}, "
             f"DRC-clean {len(drc)}, LVS-clean {len(lvs)}"]
    for name, message in outcome.refused.items():
        family, size = sizes[name]
        lines.append(f"refused {name}: {family} {describe(size)}: {message}")
    for check in ("drc", "lvs"):
        for cell in outcome.built:
            passed, text = judged[check][cell]
            if not passed:
                family, size = sizes[cell]
                lines.append(f"{check} fails {cell}: {family} {describe(size)}: {text}")
    return lines


def run_signoff(config, root):
    """Run DRC and LVS on the configuration; returns the parsed report."""
    name = os.path.splitext(os.path.basename(config))[0]
    command = ["signoff", "run", os.path.relpath(config, root), "--only", "drc,lvs"]
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=root)
    path = os.path.join(root, "build", "signoff", name, "report.json")
    if not os.path.isfile(path):
        raise DrawError(f"signoff wrote no report at {path} (exit {result.returncode})")
    with open(path) as handle:
        try:
            return json.load(handle)
        except json.JSONDecodeError as error:
            raise DrawError(f"the sign-off report {path} is not JSON: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw random primitive sizes, build them and score DRC and LVS")
    parser.add_argument("--seed", type=int, required=True, help="seed of the draw")
    parser.add_argument("--count", type=int, default=5, help="sizes drawn of each family")
    parser.add_argument("--out", default="build/draw", help="folder for the cells and the configuration")
    args = parser.parse_args(argv)
    if args.count < 1:
        parser.error("--count must be at least 1")
    root = os.getcwd()
    os.makedirs(args.out, exist_ok=True)
    drawn = draw(args.seed, args.count)
    with open(os.path.join(args.out, "sizes.json"), "w") as handle:
        json.dump([dict(name=name, family=family, size=size) for name, family, size in drawn], handle, indent=1)
    outcome = build(drawn, args.out)
    try:
        if outcome.built:
            config = write_config(os.path.join(args.out, f"draw{args.seed}.toml"), outcome.built, args.out, root)
            judged = verdicts(run_signoff(config, root), outcome.built)
        else:
            judged = {"drc": {}, "lvs": {}}
    except DrawError as error:
        print(f"draw {args.seed}: not judged: {error}", file=sys.stderr)
        return 1
    print(f"--- draw of seed {args.seed}")
    for line in score(drawn, outcome, judged):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

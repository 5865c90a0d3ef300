"""ngspice runs for the bench tests"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT_S = 300
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|no simulations run|unknown subckt", re.I | re.M)


class BenchFailed(Exception):
    pass


class GarbledFigure(Exception):
    pass


def say(text):
    print(text, flush=True)


def run_module(module, *args):
    """A laypix command line run from the project's root, its output printed."""
    done = subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    say(done.stdout + done.stderr)
    return done


def ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH"
    return path


def simulate(deck, folder, kit=False):
    """Output of ngspice -b on a deck text; raises BenchFailed on any ngspice error."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ)
    environment.pop("SPICE_USERINIT_DIR", None)

    # Copy the kit's init beside the deck, or an empty one so that no other is read
    if kit:
        pdk_root = os.environ.get("PDK_ROOT")
        assert pdk_root, "PDK_ROOT is not set"
        shutil.copy(Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
        environment["PDK"] = "ihp-sg13g2"
    else:
        (folder / ".spiceinit").write_text("* no kit\n")

    done = subprocess.run([ngspice(), "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=TIMEOUT_S)
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    found = ERROR.search(output)
    if done.returncode != 0 or found:
        raise BenchFailed(f"ngspice exit {done.returncode}: {found[0].strip() if found else 'no error line'}; see {folder / 'ngspice.log'}")
    return output


def printed(text, name):
    """Every value printed as 'name = number'; a garbled or non-finite value raises GarbledFigure."""
    values = []
    for line in text.splitlines():
        if not re.match(rf"\s*{name}\b", line, re.I):
            continue
        match = re.fullmatch(rf"\s*{name}\s*=\s*({NUMBER})\s*", line, re.I)
        if not match or not math.isfinite(float(match[1])):
            raise GarbledFigure(line)
        values.append(float(match[1]))
    return values


def bench_deck(bench, inserted):
    """A bench with lines put after its title, as signoff puts models, parameters and cells."""
    title, body = bench.read_text().split("\n", 1)
    return f"{title}\n{inserted}\n{body}"


def build_netlists(folder, names):
    """Schematic netlists of swept cells, written by laypix.build into a folder; {name: path}."""
    say(f"building {len(names)} netlists into {folder}")
    done = subprocess.run([sys.executable, "-m", "laypix.build", "--out", str(folder), *names],
                          cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    assert done.returncode == 0, done.stdout + done.stderr
    paths = {name: folder / "netlist" / f"{name}.spice" for name in names}
    for path in paths.values():
        assert path.is_file(), f"{path} was not written"
    return paths


def single_values(output, names):
    """{name: value} of figures that a deck must print exactly once each."""
    result = {}
    for name in names:
        values = printed(output, name)
        assert len(values) == 1, f"{name}: {values}"
        result[name] = values[0]
    return result


def run_alone(netlist, deck, names, folder):
    """Figures of a cell's own deck with the kit's models, its schematic netlist copied beside the deck."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(netlist, folder)
    return single_values(simulate(Path(deck).read_text(), folder, kit=True), names)


def require_cells(found, cells, kind):
    """Raise GarbledFigure unless figures were read for exactly these cells."""
    missing = sorted(set(cells) - set(found))
    extra = sorted(set(found) - set(cells))
    if missing or extra:
        raise GarbledFigure(f"{kind} missing {missing}, not expected {extra}")
    return found


def read_figures(text, head, figure, cells, kind):
    """{cell: (head value, figure)} from 'HEADcell = x' lines each followed by 'figure = y'.

    Every cell must appear once, and a figure line without its own head line is garbled.
    """
    found, cell = {}, None
    for line in text.splitlines():
        current = re.match(rf"\s*{head}(\w+)\b", line, re.I)
        if current:
            cell = current[1].lower()
            value = printed(line, current[0].strip())[0]
        elif re.match(rf"\s*{figure}\b", line, re.I):
            result = printed(line, figure)[0]
            if cell is None or cell in found:
                raise GarbledFigure(f"{figure} without its own {head} line: {line}")
            found[cell] = (value, result)
            cell = None
    return require_cells(found, cells, kind)


def worst(figures):
    """Cell with the greatest figure, the last of each value tuple, and that figure."""
    cell = max(figures, key=lambda name: figures[name][-1])
    return cell, figures[cell][-1]

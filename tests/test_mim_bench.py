"""MIM array bench"""

import re

import pytest
from benchlib import BenchFailed, GarbledFigure, ROOT, bench_deck, build_netlists, printed, require_cells, say, simulate, worst
from laypix.primitives.swept import MIMS
from laypix.tech import mim_template

BENCH = ROOT / "benches" / "mim.sp"
CASES = ROOT / "tests" / "cases" / "mim_bench"
LIMIT_PCT = 5.0
MODELS = ".lib cornerCAP.lib cap_typ\n.temp 27"
PARAMS = ".param vdd=1.2"
FIRST, LAST = list(MIMS)[0], list(MIMS)[-1]


def read_bench(text):
    """{cell: (array fF, unit fF, error %)} with exactly one triple of lines for every swept array."""
    found, pending = {}, None
    for line in text.splitlines():
        head = re.match(r"\s*(cap_ff|unit_ff)_(mim_\w+)\b", line, re.I)
        if head:
            kind, cell = head[1].lower(), head[2].lower()
            value = printed(line, head[0].strip())[0]
            if kind == "cap_ff":
                if pending is not None:
                    raise GarbledFigure(f"cap_ff line without its figure: {pending}")
                pending = {"cell": cell, "array": value}
            elif pending is None or pending["cell"] != cell or "unit" in pending:
                raise GarbledFigure(f"unit_ff line out of place: {line}")
            else:
                pending["unit"] = value
        elif re.match(r"\s*cap_error_pct\b", line, re.I):
            error = printed(line, "cap_error_pct")[0]
            if pending is None or "unit" not in pending or pending["cell"] in found:
                raise GarbledFigure(f"cap_error_pct without its own cap_ff and unit_ff lines: {line}")
            found[pending["cell"]] = (pending["array"], pending["unit"], error)
            pending = None
    if pending is not None:
        raise GarbledFigure(f"{pending['cell']} has no cap_error_pct line")
    return require_cells(found, MIMS, "arrays")


def over_limit(figures):
    return sorted(cell for cell, (_, _, error) in figures.items() if error > LIMIT_PCT)


def sides(name):
    """Unit width and length in um; a unit without l is square."""
    sizes = MIMS[name]
    return sizes["w"], sizes.get("l", sizes["w"])


def unit_ff(name):
    w, l = sides(name)
    return mim_template().capacitance_ff({"w": round(1000 * w), "l": round(1000 * l)})


def units(name):
    return MIMS[name]["rows"] * MIMS[name]["columns"]


def stand_ins(errors=None, skip=()):
    """Arrays under the swept names: their kit units in parallel and an ideal capacitor of error x the total."""
    errors = errors or {}
    parts = []
    for name, sizes in MIMS.items():
        if name in skip:
            continue
        lines = [f".subckt {name} top bot b"]
        for k in range(units(name)):
            lines.append(f"XU{k} top bot cap_cmim w={sides(name)[0]}u l={sides(name)[1]}u")
        if errors.get(name):
            lines.append(f"Cextra top bot {errors[name] * units(name) * unit_ff(name)!r}f")
        lines.append(f".ends {name}")
        parts.append("\n".join(lines))
    return "\n".join(parts)


def run_stand_ins(folder, errors=None, skip=()):
    return simulate(bench_deck(BENCH, f"{MODELS}\n{PARAMS}\n{stand_ins(errors, skip)}"), folder, kit=True)


@pytest.fixture(scope="module")
def exact(tmp_path_factory):
    """Figures of stand-ins with no extra capacitance."""
    folder = tmp_path_factory.mktemp("mim_exact")
    say("stand-in arrays of kit units alone, tt, 27 C")
    figures = read_bench(run_stand_ins(folder))
    for name, (array, unit, error) in figures.items():
        say(f"  {name}: array {array} fF, unit {unit} fF, {error} %")
    return figures


# Bench and swept set

def test_bench_places_every_swept_array_and_its_unit():
    deck = BENCH.read_text().lower()
    for name, sizes in MIMS.items():
        suffix = name[len("mim_"):]
        say(f"{name}: unit {sides(name)[0]} x {sides(name)[1]} um")
        assert len(re.findall(rf"(?m)^x\S* top_{suffix} bot_{suffix} 0 {name}\s*$", deck)) == 1, f"{name} is not placed once"
        lone = re.findall(rf"(?m)^x\S* topu_{suffix} botu_{suffix} cap_cmim w=(\S+)u l=(\S+)u\s*$", deck)
        assert [tuple(float(v) for v in pair) for pair in lone] == [sides(name)]


def test_bench_counts_units_in_cell_order():
    deck = BENCH.read_text()
    counts = [int(v) for v in re.search(r"set units = \(([^)]*)\)", deck)[1].split()]
    cells = re.search(r"foreach cell (.*)", deck)[1].split()
    assert [f"mim_{cell}" for cell in cells] == list(MIMS)
    assert counts == [units(name) for name in MIMS]


# Known answers with stand-in arrays

def test_exact_stand_ins_read_zero(exact):
    for name, (array, unit, error) in exact.items():
        assert error < 1e-6
        # ngspice prints six significant digits, so the array and units x unit agree to a few 1e-6
        assert array == pytest.approx(units(name) * unit, rel=1e-5)
    assert over_limit(exact) == []


def test_unit_capacitance_matches_the_model_formula(exact):
    # 1.5 fF/um2 of area and 0.04 fF/um of edge: 6.32 fF for a 2 um unit
    name = "mim_w2_r2c2_d"
    hand = 1.5 * 2.0 * 2.0 + 0.04 * 4 * 2.0
    say(f"{name}: bench unit {exact[name][1]} fF, model formula {hand} fF")
    assert hand == pytest.approx(unit_ff(name), rel=1e-12)
    assert exact[name][1] == pytest.approx(hand, rel=0.01)
    for other in MIMS:
        assert exact[other][1] == pytest.approx(unit_ff(other), rel=0.01)


@pytest.mark.parametrize("error", [0.051, -0.051, 0.049])
def test_stand_ins_read_their_error_as_a_magnitude(tmp_path, error):
    say(f"stand-in arrays with {100 * error:+.1f} % of their capacitance added")
    figures = read_bench(run_stand_ins(tmp_path, dict.fromkeys(MIMS, error)))
    for name, (array, unit, found) in figures.items():
        say(f"  {name}: array {array} fF, {found} %")
        assert found == pytest.approx(100 * abs(error), abs=1e-3)
        assert array == pytest.approx((1 + error) * units(name) * unit_ff(name), rel=1e-4)
    assert over_limit(figures) == (sorted(MIMS) if abs(error) > LIMIT_PCT / 100 else [])


@pytest.mark.parametrize("errors", [{FIRST: 0.07, LAST: -0.051}, {FIRST: -0.051, LAST: 0.07}])
def test_each_array_is_judged_alone(tmp_path, errors):
    say(f"stand-in arrays with errors {errors}")
    figures = read_bench(run_stand_ins(tmp_path, errors))
    for name, (_, _, found) in figures.items():
        expected = 100 * abs(errors.get(name, 0.0))
        say(f"  {name}: {found} %, expected {expected:g} %")
        assert found == pytest.approx(expected, abs=1e-3)
    assert over_limit(figures) == sorted(errors)
    bad = max(errors, key=lambda name: abs(errors[name]))
    assert worst(figures) == (bad, pytest.approx(7.0, abs=1e-3))


# The arrays' own schematics with the kit model

def test_bench_on_schematic_netlists(tmp_path):
    netlists = build_netlists(tmp_path / "build", list(MIMS))
    includes = "\n".join(f".include {path}" for path in netlists.values())
    figures = read_bench(simulate(bench_deck(BENCH, f"{MODELS}\n{PARAMS}\n{includes}"), tmp_path / "run", kit=True))
    for name, (array, unit, error) in figures.items():
        say(f"  {name}: array {array} fF, unit {unit} fF, {error} %")
        assert error < 1e-6
        assert array == pytest.approx(units(name) * unit_ff(name), rel=0.01)


# Missing and garbled input

@pytest.mark.parametrize("missing", [FIRST, LAST])
def test_missing_array_fails(tmp_path, missing):
    say(f"bench without a stand-in for {missing}")
    with pytest.raises(BenchFailed):
        run_stand_ins(tmp_path, skip=[missing])
    output = (tmp_path / "ngspice.log").read_text()
    assert not re.search(r"(?m)^\s*cap_error_pct\s*=", output)


def well_formed():
    return (CASES / "well_formed_tt.txt").read_text()


def test_well_formed_lines_are_read():
    figures = read_bench(well_formed())
    say(f"{FIRST}: {figures[FIRST]}")
    assert figures[FIRST] == (26.0202, 6.32, 2.92789)


@pytest.mark.parametrize("old, new", [
    ("cap_error_pct = 2.92789", "cap_error_pct = nan"),
    ("cap_error_pct = 2.92789", "cap_error_pct = -nan"),
    ("cap_error_pct = 2.92789", "cap_error_pct = inf"),
    ("cap_error_pct = 2.92789", "cap_error_pct = "),
    ("cap_error_pct = 2.92789", "cap_error_pct = 2.9%"),
    ("cap_error_pct = 2.92789", "cap_error_pct 2.9"),
    ("cap_error_pct = 2.92789", "cap_error_pct = 2_9"),
    ("cap_ff_mim_w2_r2c2_d = 26.0202", "cap_ff_mim_w2_r2c2_d = 26.0.202"),
    ("unit_ff_mim_w2_r2c2_d = 6.32", "unit_ff_mim_w2_r2c2_d = 6.32,0"),
    ("unit_ff_mim_w2_r2c2_d = 6.32", "unit_ff_mim_w3_r3c3_d = 6.32"),
])
def test_garbled_line_is_rejected(old, new):
    say(f"garbled: {new!r}")
    text = well_formed()
    changed = text.replace(old, new, 1)
    assert changed != text
    with pytest.raises(GarbledFigure):
        read_bench(changed)


@pytest.mark.parametrize("kind", [f"cap_ff_{LAST}", f"unit_ff_{LAST}", "cap_error_pct"])
def test_missing_line_is_rejected(kind):
    say(f"last {kind} line taken out")
    lines = well_formed().splitlines()
    last = max(i for i, line in enumerate(lines) if line.startswith(kind))
    with pytest.raises(GarbledFigure):
        read_bench("\n".join(lines[:last] + lines[last + 1:]))


def test_figure_alone_is_rejected():
    with pytest.raises(GarbledFigure):
        read_bench("cap_error_pct = 0.1\n")


@pytest.mark.parametrize("error_pct, inside", [(5.01, False), (4.99, True)])
def test_limit_edges(error_pct, inside):
    figures = {name: (1.0, 1.0, 0.0) for name in MIMS}
    figures[LAST] = (1.0, 1.0, error_pct)
    say(f"{LAST} at {error_pct} % against {LIMIT_PCT} %")
    assert (over_limit(figures) == []) is inside

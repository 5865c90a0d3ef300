"""Mirror bench"""

import re
import shutil
import tomllib

import pytest
from benchlib import BenchFailed, GarbledFigure, ROOT, bench_deck, build_netlists, printed, read_figures, say, simulate, single_values, worst
from laypix.primitives.swept import MIRRORS

BENCH = ROOT / "benches" / "mirror.sp"
CASES = ROOT / "tests" / "cases" / "mirror_bench"
LIMIT_PCT = 1.0
PARAMS = ".param vdd=1.2 vdd_hv=3.3"
FIRST, LAST = list(MIRRORS)[0], list(MIRRORS)[-1]


def read_bench(text):
    """{cell: (output uA, error %)} from a bench's output, with exactly one pair for every swept mirror."""
    return read_figures(text, "iout_ua_", "ratio_error_pct", MIRRORS, "mirrors")


def over_limit(figures):
    return sorted(cell for cell, (_, error) in figures.items() if error > LIMIT_PCT)


def within_pct(value, target, tolerance_pct):
    return abs(value / target - 1) * 100 <= tolerance_pct


def stand_ins(offsets=None, skip=()):
    """Ideal mirrors under the swept names, each copying ratio * (1 + offset)."""
    offsets = offsets or {}
    parts = [(CASES / "ideal_mirror.spice").read_text()]
    for name, parameters in MIRRORS.items():
        if name in skip:
            continue
        gain = parameters["ratio"] * (1 + offsets.get(name, 0.0))
        parts.append(f".subckt {name} in out s b\nXideal in out s b ideal_mirror gain={gain!r}\n.ends {name}\n")
    return "\n".join(parts)


def well_formed():
    return "".join(f"iout_ua_{name} = {float(expected_current_ua(name))}\nratio_error_pct = 5.63811E-05\n" for name in MIRRORS)


def run_ideal(folder, offsets=None, skip=()):
    return simulate(bench_deck(BENCH, f"{PARAMS}\n{stand_ins(offsets, skip)}"), folder)


def expected_current_ua(name, offset=0.0):
    parameters = MIRRORS[name]
    return parameters["fingers"] * parameters["ratio"] * (1 + offset)


@pytest.fixture(scope="module")
def kit_netlists(tmp_path_factory):
    """Schematic netlists of every swept mirror, built into a temporary folder."""
    folder = tmp_path_factory.mktemp("mirror_build")
    return build_netlists(folder, MIRRORS)


@pytest.fixture(scope="module")
def lone(kit_netlists, tmp_path_factory):
    """Output current and node voltages of mirror_nlv_r4_f1 from its own deck with the kit's models."""
    folder = tmp_path_factory.mktemp("mirror_lone")
    shutil.copy(kit_netlists["mirror_nlv_r4_f1"], folder)
    say("simulating mirror_nlv_r4_f1 alone at 1 uA, tt, 27 C")
    output = simulate((CASES / "lone_nlv_r4_f1.sp").read_text(), folder, kit=True)
    result = single_values(output, ("lone_iout", "lone_vin", "lone_vout"))
    say(f"  iout {result['lone_iout'] * 1e6:.6f} uA, in {result['lone_vin']:.6f} V, out {result['lone_vout']:.6f} V")
    return result


# Bench and library

def test_bench_covers_every_swept_mirror():
    listed = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]
    mirrors = [name for name in listed if name.startswith("mirror_")]
    say(f"{len(mirrors)} mirrors in primitives.toml")
    assert sorted(mirrors) == sorted(MIRRORS)
    deck = BENCH.read_text().lower()
    for name in mirrors:
        assert len(re.findall(rf"(?m)^x\S* .* {name}\s*$", deck)) == 1, f"{name} is not placed once"


# Known answers with ideal mirrors

def test_ideal_mirrors_read_zero(tmp_path):
    say("ideal mirrors at their exact ratio")
    figures = read_bench(run_ideal(tmp_path))
    for name, (iout, error) in figures.items():
        say(f"  {name}: {iout} uA, {error} %")
        assert error < 1e-6
        assert iout == pytest.approx(expected_current_ua(name), rel=1e-5)
    assert over_limit(figures) == []


@pytest.mark.parametrize("offset", [0.011, -0.011, 0.009])
def test_ideal_mirrors_read_their_offset(tmp_path, offset):
    say(f"ideal mirrors copying {100 * (1 + offset):.1f} % of their ratio")
    figures = read_bench(run_ideal(tmp_path, dict.fromkeys(MIRRORS, offset)))
    for name, (iout, error) in figures.items():
        say(f"  {name}: {iout} uA, {error} %")
        assert error == pytest.approx(100 * abs(offset), abs=1e-4)
        assert iout == pytest.approx(expected_current_ua(name, offset), rel=1e-5)
    assert over_limit(figures) == (sorted(MIRRORS) if abs(offset) > 0.01 else [])


@pytest.mark.parametrize("offsets", [{FIRST: 0.015, LAST: -0.011}, {FIRST: -0.011, LAST: 0.015}])
def test_each_mirror_is_judged_alone(tmp_path, offsets):
    say(f"ideal mirrors with offsets {offsets}")
    figures = read_bench(run_ideal(tmp_path, offsets))
    for name, (_, error) in figures.items():
        expected = 100 * abs(offsets.get(name, 0.0))
        say(f"  {name}: {error} %, expected {expected:g} %")
        assert error == pytest.approx(expected, abs=1e-4)
    assert over_limit(figures) == sorted(offsets)
    bad = max(offsets, key=lambda name: abs(offsets[name]))
    assert worst(figures) == (bad, pytest.approx(1.5, abs=1e-4))


# Kit models

def test_lone_mirror_gives_four_microamps(lone):
    assert abs(lone["lone_vout"] - lone["lone_vin"]) < 1e-5, "output not held at the reference drain"
    assert within_pct(lone["lone_iout"], 4e-6, LIMIT_PCT)


@pytest.mark.parametrize("current_ua, inside", [(4.0404, False), (3.9596, False), (4.0396, True), (3.9604, True)])
def test_tolerance_edges(current_ua, inside):
    say(f"{current_ua} uA against 4 uA within {LIMIT_PCT} %")
    assert within_pct(current_ua * 1e-6, 4e-6, LIMIT_PCT) is inside


def test_bench_with_kit_models(tmp_path, kit_netlists, lone):
    say("mirror bench on the schematic netlists at tt, 27 C")
    models = ".lib cornerMOSlv.lib mos_tt\n.lib cornerMOShv.lib mos_tt\n.temp 27"
    includes = "\n".join(f".include {path}" for path in kit_netlists.values())
    figures = read_bench(simulate(bench_deck(BENCH, f"{models}\n{PARAMS}\n{includes}"), tmp_path, kit=True))
    for name, (iout, error) in figures.items():
        say(f"  {name}: {iout} uA, {error} %")
    assert over_limit(figures) == []

    # Compare the 1:4 mirror with its own deck
    iout, error = figures["mirror_nlv_r4_f1"]
    lone_error = 100 * abs(lone["lone_iout"] / 4e-6 - 1)
    say(f"  mirror_nlv_r4_f1 bench {error} %, own deck {lone_error:.6g} %")
    assert iout == pytest.approx(lone["lone_iout"] * 1e6, rel=1e-4)
    assert error == pytest.approx(lone_error, abs=0.01)


# Missing and garbled input

@pytest.mark.parametrize("missing", [FIRST, LAST])
def test_missing_mirror_fails(tmp_path, missing):
    say(f"bench without a stand-in for {missing}")
    with pytest.raises(BenchFailed):
        run_ideal(tmp_path, skip=[missing])
    output = (tmp_path / "ngspice.log").read_text()
    assert printed(output, "ratio_error_pct") == []


@pytest.mark.parametrize("line", [
    "ratio_error_pct = nan",
    "ratio_error_pct = -nan",
    "ratio_error_pct = inf",
    "ratio_error_pct = ",
    "ratio_error_pct = 0.5%",
    "ratio_error_pct = 1_0",
    "ratio_error_pct 0.5",
    "iout_ua_mirror_nlv_r4_f1 = 4.0.1",
])
def test_garbled_line_is_rejected(line):
    say(f"garbled: {line!r}")
    text = well_formed()
    changed = text.replace("iout_ua_mirror_nlv_r4_f1 = 4.0\nratio_error_pct = 5.63811E-05", f"iout_ua_mirror_nlv_r4_f1 = 4.0\n{line}")
    if line.startswith("iout_ua_"):
        changed = text.replace("iout_ua_mirror_nlv_r4_f1 = 4.0", line)
    assert changed != text
    with pytest.raises(GarbledFigure):
        read_bench(changed)


def test_well_formed_lines_are_read():
    figures = read_bench(well_formed())
    assert figures["mirror_nlv_r4_f1"] == (4.0, 5.63811e-05)


def test_missing_figure_is_rejected(tmp_path):
    say("ideal run with one mirror's lines taken out")
    output = run_ideal(tmp_path)
    cut = re.sub(rf"(?m)^iout_ua_{LAST} = .*\n.*\n", "", output)
    assert cut != output
    with pytest.raises(GarbledFigure):
        read_bench(cut)


def test_figure_without_its_current_is_rejected():
    with pytest.raises(GarbledFigure):
        read_bench("ratio_error_pct = 0.1\n")

"""Pair bench"""

import re

import pytest
from benchlib import BenchFailed, GarbledFigure, ROOT, bench_deck, build_netlists, printed, read_figures, run_alone, say, simulate, worst
from laypix.primitives.swept import PAIRS

BENCH = ROOT / "benches" / "pair.sp"
CASES = ROOT / "tests" / "cases" / "pair_bench"
LIMIT_MV = 0.5
PARAMS = ".param vdd=1.2 vdd_hv=3.3"
MODELS = ".lib cornerMOSlv.lib mos_tt\n.lib cornerMOShv.lib mos_tt\n.temp 27"
FIRST, LAST = list(PAIRS)[0], list(PAIRS)[-1]
WIDE = "pair_nlv_w2_f4"
WIDER_BY = 0.02


def read_bench(text):
    """{cell: (tail V, offset mV)} from a bench's output, with exactly one pair for every swept pair."""
    found = read_figures(text, "vtail_", "offset_mv", PAIRS, "pairs")
    for cell, (_, offset) in found.items():
        if offset < 0:
            raise GarbledFigure(f"{cell}: offset_mv {offset} is not a magnitude")
    return found


def over_limit(figures):
    return sorted(cell for cell, (_, offset) in figures.items() if offset > LIMIT_MV)


def crossing(text, name):
    """Signed input in V at which the loads of one pair cross, from the bench's measure line."""
    values = printed(text, f"crossing_{name.removeprefix('pair_')}")
    assert len(values) == 1, f"{name}: {values}"
    return values[0]


def stand_ins(offsets_mv=None, skip=()):
    """Ideal pairs under the swept names, each with its own input offset in mV."""
    offsets_mv = offsets_mv or {}
    parts = [(CASES / "ideal_pair.spice").read_text()]
    for name, parameters in PAIRS.items():
        if name in skip:
            continue
        kind = f"ideal_{parameters['polarity']}pair"
        offset = offsets_mv.get(name, 0.0) / 1000
        parts.append(f".subckt {name} inp inn outp outn tail b\nXideal inp inn outp outn tail b {kind} offset={offset!r}\n.ends {name}\n")
    return "\n".join(parts)


def well_formed():
    return "".join(f"vtail_{name} = 0.3\noffset_mv = 2.5E-05\n" for name in PAIRS)


def run_ideal(folder, offsets_mv=None, skip=()):
    return simulate(bench_deck(BENCH, f"{PARAMS}\n{stand_ins(offsets_mv, skip)}"), folder)


@pytest.fixture(scope="module")
def kit_netlists(tmp_path_factory):
    """Schematic netlists of every swept pair, built into a temporary folder."""
    folder = tmp_path_factory.mktemp("pair_build")
    return build_netlists(folder, PAIRS)


@pytest.fixture(scope="module")
def lone(kit_netlists, tmp_path_factory):
    """Drain current and transconductance of device A of the plain pair_nlv_w2_f4 at zero input."""
    say(f"simulating {WIDE} alone at the bench's bias, tt, 27 C")
    result = run_alone(kit_netlists[WIDE], CASES / "lone_nlv_w2_f4.sp", ("lone_id", "lone_gm"), tmp_path_factory.mktemp("pair_lone"))
    say(f"  id {result['lone_id'] * 1e6:.6f} uA, gm {result['lone_gm'] * 1e6:.4f} uS")
    return result


# Bench

def test_bench_places_every_swept_pair_once():
    deck = BENCH.read_text().lower()
    say(f"{len(PAIRS)} swept pairs")
    for name in PAIRS:
        assert len(re.findall(rf"(?m)^x\S* .* {name}\s*$", deck)) == 1, f"{name} is not placed once"


def test_bench_starts_with_its_title():
    first = BENCH.read_text().splitlines()[0]
    assert first.strip() and not first.startswith(("*", "."))


def test_lone_deck_copies_the_bench_bias():
    bench = BENCH.read_text().splitlines()
    key = WIDE.removeprefix("pair_")
    copied = [line for line in (CASES / "lone_nlv_w2_f4.sp").read_text().splitlines() if line.endswith(key) or f"_{key} " in line]
    say(f"{len(copied)} bias lines of {WIDE} in the lone deck")
    assert len(copied) == 7
    for line in copied:
        assert line in bench, f"not in the bench: {line}"


def test_wide_case_differs_from_the_generator_only_in_a():
    from laypix.primitives.swept import build

    plain = build(WIDE).schematic.text().splitlines()
    wide = (CASES / "pair_nlv_w2_f4_wide_a.spice").read_text().splitlines()
    plain_devices = [line for line in plain if not line.startswith("*")]
    wide_devices = [line for line in wide if not line.startswith("*")]
    changed = [(a, b) for a, b in zip(plain_devices, wide_devices) if a != b]
    say(f"changed lines: {changed}")
    assert len(plain_devices) == len(wide_devices)
    assert changed == [(
        "XA outp inp tail b sg13_lv_nmos w=2.000u l=1.000u ng=1 m=4",
        "XA outp inp tail b sg13_lv_nmos w=2.000u l=1.000u ng=1 m=4.08",
    )]


# Known answers with ideal pairs

def test_ideal_pairs_read_zero(tmp_path):
    say("ideal pairs without offset")
    figures = read_bench(run_ideal(tmp_path))
    for name, (tail, offset) in figures.items():
        say(f"  {name}: tail {tail} V, {offset} mV")
        assert offset < 1e-4
    assert over_limit(figures) == []


@pytest.mark.parametrize("offset_mv", [0.3, -0.3, 0.51, -0.51, 0.49, -0.49])
def test_ideal_pairs_read_their_offset_as_a_magnitude(tmp_path, offset_mv):
    say(f"ideal pairs with {offset_mv} mV of input offset")
    output = run_ideal(tmp_path, dict.fromkeys(PAIRS, offset_mv))
    figures = read_bench(output)
    for name, (tail, offset) in figures.items():
        say(f"  {name}: tail {tail} V, {offset} mV, crossing {crossing(output, name)} V")
        assert offset == pytest.approx(abs(offset_mv), abs=1e-4)
        assert crossing(output, name) == pytest.approx(offset_mv / 1000, abs=1e-7)
    assert over_limit(figures) == (sorted(PAIRS) if abs(offset_mv) > LIMIT_MV else [])


@pytest.mark.parametrize("offsets_mv", [{FIRST: 0.6, LAST: -0.4}, {FIRST: -0.4, LAST: 0.6}])
def test_each_pair_is_judged_alone(tmp_path, offsets_mv):
    say(f"ideal pairs with offsets {offsets_mv} mV")
    figures = read_bench(run_ideal(tmp_path, offsets_mv))
    for name, (_, offset) in figures.items():
        expected = abs(offsets_mv.get(name, 0.0))
        say(f"  {name}: {offset} mV, expected {expected:g} mV")
        assert offset == pytest.approx(expected, abs=1e-4)
    bad = max(offsets_mv, key=lambda name: abs(offsets_mv[name]))
    assert over_limit(figures) == [bad]
    assert worst(figures) == (bad, pytest.approx(0.6, abs=1e-4))


# Kit models

def test_bench_with_kit_models_reads_under_the_limit(tmp_path, kit_netlists):
    say("pair bench on the schematic netlists at tt, 27 C")
    includes = "\n".join(f".include {path}" for path in kit_netlists.values())
    figures = read_bench(simulate(bench_deck(BENCH, f"{MODELS}\n{PARAMS}\n{includes}"), tmp_path, kit=True))
    for name, (tail, offset) in figures.items():
        say(f"  {name}: tail {tail} V, {offset} mV")
    assert over_limit(figures) == []


@pytest.mark.parametrize("process, vdd, vdd_hv, temp", [("tt", 1.2, 3.3, 27), ("ss", 1.14, 2.7, 85), ("ff", 1.26, 3.6, -40)])
def test_tail_keeps_its_headroom_at_every_corner(tmp_path, kit_netlists, process, vdd, vdd_hv, temp):
    say(f"pair bench on the schematic netlists at {process}, {vdd} V, {vdd_hv} V, {temp} C")
    models = f".lib cornerMOSlv.lib mos_{process}\n.lib cornerMOShv.lib mos_{process}\n.temp {temp}"
    includes = "\n".join(f".include {path}" for path in kit_netlists.values())
    figures = read_bench(simulate(bench_deck(BENCH, f"{models}\n.param vdd={vdd} vdd_hv={vdd_hv}\n{includes}"), tmp_path, kit=True))
    for name, (tail, offset) in figures.items():
        rail = vdd if PAIRS[name]["flavour"] == "lv" else vdd_hv
        room = tail if PAIRS[name]["polarity"] == "n" else rail - tail
        say(f"  {name}: tail {tail} V, {room:.3f} V from its rail, {offset} mV")
        assert room >= 0.2
    assert over_limit(figures) == []


def test_wider_a_gives_the_hand_offset(tmp_path, kit_netlists, lone):
    say(f"pair bench with {WIDE} replaced by a copy whose device A is {100 * WIDER_BY:g} % wider in total")
    paths = dict(kit_netlists)
    paths[WIDE] = CASES / "pair_nlv_w2_f4_wide_a.spice"
    includes = "\n".join(f".include {path}" for path in paths.values())
    output = simulate(bench_deck(BENCH, f"{MODELS}\n{PARAMS}\n{includes}"), tmp_path, kit=True)
    figures = read_bench(output)
    _, offset = figures[WIDE]

    # Hand figure (Id / gm) (dW / W), in mV
    hand = 1000 * WIDER_BY * lone["lone_id"] / lone["lone_gm"]
    say(f"  bench {offset:.6f} mV, hand {hand:.6f} mV, crossing {crossing(output, WIDE)} V")
    assert offset == pytest.approx(hand, rel=0.10)

    # A wider device A needs inp below inn to balance the currents
    assert crossing(output, WIDE) < 0
    assert over_limit(figures) == [WIDE]


# Missing and garbled input

@pytest.mark.parametrize("missing", [FIRST, LAST])
def test_missing_pair_fails(tmp_path, missing):
    say(f"bench without a stand-in for {missing}")
    with pytest.raises(BenchFailed):
        run_ideal(tmp_path, skip=[missing])
    output = (tmp_path / "ngspice.log").read_text()
    assert printed(output, "offset_mv") == []


@pytest.mark.parametrize("line", [
    "offset_mv = nan",
    "offset_mv = -nan",
    "offset_mv = inf",
    "offset_mv = ",
    "offset_mv = 0.3mV",
    "offset_mv = 1_0",
    "offset_mv 0.3",
    "offset_mv = -0.3",
    "vtail_pair_nlv_w2_f4 = 0.3.1",
])
def test_garbled_line_is_rejected(line):
    say(f"garbled: {line!r}")
    text = well_formed()
    pattern = "vtail_pair_nlv_w2_f4 = 0.3\noffset_mv = 2.5E-05"
    if line.startswith("vtail_"):
        changed = text.replace("vtail_pair_nlv_w2_f4 = 0.3", line)
    else:
        changed = text.replace(pattern, f"vtail_pair_nlv_w2_f4 = 0.3\n{line}")
    assert changed != text
    with pytest.raises(GarbledFigure):
        read_bench(changed)


def test_well_formed_lines_are_read():
    figures = read_bench(well_formed())
    assert figures["pair_nlv_w2_f4"] == (0.3, 2.5e-05)


def test_missing_figure_is_rejected(tmp_path):
    say("ideal run with one pair's lines taken out")
    output = run_ideal(tmp_path)
    cut = re.sub(rf"(?m)^vtail_{LAST} = .*\n.*\n", "", output)
    assert cut != output
    with pytest.raises(GarbledFigure):
        read_bench(cut)


def test_figure_without_its_tail_line_is_rejected():
    with pytest.raises(GarbledFigure):
        read_bench("offset_mv = 0.1\n")


def test_repeated_figure_is_rejected():
    text = well_formed().replace(f"vtail_{LAST} = 0.3\n", "")
    with pytest.raises(GarbledFigure):
        read_bench(text)

"""Mirror bench"""

import re
import tomllib

import pytest
from benchlib import BenchFailed, GarbledFigure, ROOT, bench_deck, build_netlists, printed, read_figures, run_alone, say, simulate, single_values, worst
from laypix.primitives.swept import BLOCKS, MIRRORS

BENCH = ROOT / "benches" / "mirror.sp"
CASES = ROOT / "tests" / "cases" / "mirror_bench"
LIMIT_PCT = 1.0
PARAMS = ".param vdd=1.2 vdd_hv=3.3"
FIRST, LAST = list(MIRRORS)[0], list(MIRRORS)[-1]

# The block whose n mirror the bench also measures, by the current its p stack draws from the block's vdd
BLOCK = "block_mirror_nlv_r2_stack_plv_s2"

# Measured cells in the bench's order: every swept mirror, then the block; (reference fingers, ratio) each
CELLS = {name: (parameters["fingers"], parameters["ratio"]) for name, parameters in MIRRORS.items()}
CELLS[BLOCK] = (BLOCKS[BLOCK][1]["fingers"], BLOCKS[BLOCK][1]["ratio"])


def read_bench(text):
    """{cell: (output uA, error %)} from a bench's output, with exactly one pair for every swept mirror and the block."""
    return read_figures(text, "iout_ua_", "ratio_error_pct", CELLS, "mirrors and block")


def over_limit(figures):
    return sorted(cell for cell, (_, error) in figures.items() if error > LIMIT_PCT)


def within_pct(value, target, tolerance_pct):
    return abs(value / target - 1) * 100 <= tolerance_pct


def stand_ins(offsets=None, skip=()):
    """Ideal mirrors under the swept names and an ideal block under the block's, each copying ratio * (1 + offset)."""
    offsets = offsets or {}
    parts = [(CASES / "ideal_mirror.spice").read_text(), (CASES / "ideal_block.spice").read_text()]
    for name, parameters in MIRRORS.items():
        if name in skip:
            continue
        gain = parameters["ratio"] * (1 + offsets.get(name, 0.0))
        parts.append(f".subckt {name} in out s b\nXideal in out s b ideal_mirror gain={gain!r}\n.ends {name}\n")
    if BLOCK not in skip:
        gain = CELLS[BLOCK][1] * (1 + offsets.get(BLOCK, 0.0))
        parts.append(f".subckt {BLOCK} in out g1 g2 vdd vss\nXideal in out g1 g2 vdd vss ideal_block gain={gain!r}\n.ends {BLOCK}\n")
    return "\n".join(parts)


def well_formed():
    return "".join(f"iout_ua_{name} = {float(expected_current_ua(name))}\nratio_error_pct = 5.63811E-05\n" for name in CELLS)


def run_ideal(folder, offsets=None, skip=()):
    return simulate(bench_deck(BENCH, f"{PARAMS}\n{stand_ins(offsets, skip)}"), folder)


def expected_current_ua(name, offset=0.0):
    """Output current of a measured cell at 1 uA per reference finger."""
    fingers, ratio = CELLS[name]
    return fingers * ratio * (1 + offset)


@pytest.fixture(scope="module")
def kit_netlists(tmp_path_factory):
    """Schematic netlists of every swept mirror and of the block, built into a temporary folder."""
    folder = tmp_path_factory.mktemp("mirror_build")
    return build_netlists(folder, list(CELLS))


@pytest.fixture(scope="module")
def lone(kit_netlists, tmp_path_factory):
    """Output current and node voltages of mirror_nlv_r4_f1 from its own deck with the kit's models."""
    say("simulating mirror_nlv_r4_f1 alone at 1 uA, tt, 27 C")
    result = run_alone(kit_netlists["mirror_nlv_r4_f1"], CASES / "lone_nlv_r4_f1.sp", ("lone_iout", "lone_vin", "lone_vout"),
                       tmp_path_factory.mktemp("mirror_lone"))
    say(f"  iout {result['lone_iout'] * 1e6:.6f} uA, in {result['lone_vin']:.6f} V, out {result['lone_vout']:.6f} V")
    return result


@pytest.fixture(scope="module")
def lone_block(kit_netlists, tmp_path_factory):
    """The block's mirror current with its output held at its input by a source and its stack off, from its own deck."""
    say(f"simulating {BLOCK} alone at 2 uA, stack off, tt, 27 C")
    result = run_alone(kit_netlists[BLOCK], CASES / "lone_block.sp", ("block_iout", "block_istack", "block_vin", "block_vout"),
                       tmp_path_factory.mktemp("mirror_lone_block"))
    say(f"  mirror {result['block_iout'] * 1e6:.6f} uA, stack {result['block_istack'] * 1e6:.3g} uA, "
        f"in {result['block_vin']:.6f} V, out {result['block_vout']:.6f} V")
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


def test_bench_places_the_block_once():
    listed = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]
    assert BLOCK in listed and BLOCK in BLOCKS
    deck = BENCH.read_text().lower()
    placed = re.findall(rf"(?m)^x\S* (.*) {BLOCK}\s*$", deck)
    assert len(placed) == 1, f"{BLOCK} is not placed once"
    # Six nodes for in out g1 g2 vdd vss, the supply through the ammeter that the bench reads
    assert placed[0].split() == ["in_block", "out_block", "g1_block", "g2_block", "supply_block", "0"]
    assert re.search(r"(?m)^vout_block vdd supply_block 0\s*$", deck)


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
    figures = read_bench(run_ideal(tmp_path, dict.fromkeys(CELLS, offset)))
    for name, (iout, error) in figures.items():
        say(f"  {name}: {iout} uA, {error} %")
        assert error == pytest.approx(100 * abs(offset), abs=1e-4)
        assert iout == pytest.approx(expected_current_ua(name, offset), rel=1e-5)
    assert over_limit(figures) == (sorted(CELLS) if abs(offset) > 0.01 else [])


@pytest.mark.parametrize("offset", [0.011, -0.011])
def test_ideal_block_reads_its_offset_alone(tmp_path, offset):
    say(f"ideal block copying {100 * (1 + offset):.1f} % of its ratio, ideal mirrors exact")
    figures = read_bench(run_ideal(tmp_path, {BLOCK: offset}))
    iout, error = figures[BLOCK]
    say(f"  {BLOCK}: {iout} uA, {error} %")
    assert iout == pytest.approx(expected_current_ua(BLOCK, offset), rel=1e-5)
    assert error == pytest.approx(100 * abs(offset), abs=1e-4)
    assert over_limit(figures) == [BLOCK]


@pytest.mark.parametrize("offset", [0.0, 0.011, -0.011])
def test_ideal_block_settles_its_gate_loop(tmp_path, offset):
    # The stand-in's stack passes 10 uS * (vdd - g1), so the loop must put g1 at vdd - 4 uA * (1 + offset) / 10 uS,
    # and its gain of 1000 V/V about vdd / 2 holds out (g1 - vdd / 2) / 1000 above in
    say(f"ideal block copying {100 * (1 + offset):.1f} % of its ratio, its gate loop read")
    probe = "let block_g1 = v(g1_block)\nlet block_hold = v(out_block) - v(in_block)\nprint block_g1 block_hold\n.endc"
    deck = bench_deck(BENCH, f"{PARAMS}\n{stand_ins({BLOCK: offset})}")
    assert deck.count(".endc") == 1
    output = simulate(deck.replace(".endc", probe), tmp_path)
    loop = single_values(output, ("block_g1", "block_hold"))
    g1 = 1.2 - expected_current_ua(BLOCK, offset) * 1e-6 / 10e-6
    say(f"  g1 {loop['block_g1']:.6f} V (hand {g1:.6f} V), out - in {loop['block_hold'] * 1e3:.6f} mV")
    assert loop["block_g1"] == pytest.approx(g1, abs=1e-6)
    assert loop["block_hold"] == pytest.approx((g1 - 0.6) / 1000, abs=1e-9)
    assert read_bench(output)[BLOCK][0] == pytest.approx(expected_current_ua(BLOCK, offset), rel=1e-5)


@pytest.mark.parametrize("offsets", [{FIRST: 0.015, LAST: -0.011}, {FIRST: -0.011, LAST: 0.015},
                                     {LAST: 0.015, BLOCK: -0.011}, {LAST: -0.011, BLOCK: 0.015},
                                     {FIRST: 0.015, BLOCK: -0.011}, {FIRST: -0.011, BLOCK: 0.015}])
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


def test_lone_block_mirror_gives_four_microamps(lone_block):
    assert abs(lone_block["block_vout"] - lone_block["block_vin"]) < 1e-5, "output not held at the reference drain"
    assert abs(lone_block["block_istack"]) < 1e-4 * lone_block["block_iout"], "the stack is not off"
    assert within_pct(lone_block["block_iout"], 4e-6, LIMIT_PCT)


def test_bench_with_kit_models(tmp_path, kit_netlists, lone, lone_block):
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

    # Compare the block's stack current, steered by the bench's gate loop, with its mirror's current in its own deck;
    # the loop's gain of 1000 V/V leaves out about 0.1 mV above in, some 0.01 % of current at tt
    iout, error = figures[BLOCK]
    lone_error = 100 * abs(lone_block["block_iout"] / 4e-6 - 1)
    say(f"  {BLOCK} bench {iout} uA, {error} %, own deck {lone_block['block_iout'] * 1e6:.6f} uA, {lone_error:.6g} %")
    assert iout == pytest.approx(lone_block["block_iout"] * 1e6, rel=1e-3)
    assert error == pytest.approx(lone_error, abs=0.02)


# Missing and garbled input

@pytest.mark.parametrize("missing", [FIRST, LAST, BLOCK])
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


@pytest.mark.parametrize("line", [
    "ratio_error_pct = nan",
    "ratio_error_pct = inf",
    "ratio_error_pct = ",
    "ratio_error_pct 0.5",
    f"iout_ua_{BLOCK} = 4.0.1",
    f"iout_ua_{BLOCK} = -nan",
    f"iout_ua_{BLOCK} = ",
    f"iout_ua_{BLOCK} 4.0",
    "iout_ua_block_mirror_nlv_r2_stack = 4.0",
    f"iout_ua_{BLOCK} = 4.0\nratio_error_pct = 5.63811E-05\niout_ua_{BLOCK} = 4.0",
])
def test_garbled_block_line_is_rejected(line):
    say(f"garbled: {line!r}")
    text = well_formed()
    pair = f"iout_ua_{BLOCK} = 4.0\nratio_error_pct = 5.63811E-05\n"
    assert text.endswith(pair)
    head = line.startswith("iout_ua_")
    changed = text[:-len(pair)] + (f"{line}\nratio_error_pct = 5.63811E-05\n" if head else f"iout_ua_{BLOCK} = 4.0\n{line}\n")
    assert changed != text
    with pytest.raises(GarbledFigure):
        read_bench(changed)


def test_well_formed_lines_are_read():
    figures = read_bench(well_formed())
    assert figures["mirror_nlv_r4_f1"] == (4.0, 5.63811e-05)
    assert figures[BLOCK] == (4.0, 5.63811e-05)


@pytest.mark.parametrize("cell, cut", [
    (LAST, "pair"), (BLOCK, "pair"), (BLOCK, "head"), (BLOCK, "figure"),
])
def test_missing_figure_is_rejected(tmp_path, cell, cut):
    say(f"ideal run with the {cut} of {cell} taken out")
    output = run_ideal(tmp_path)
    pattern, kept = {"pair": (rf"(?m)^iout_ua_{cell} = .*\n.*\n", ""), "head": (rf"(?m)^iout_ua_{cell} = .*\n", ""),
                     "figure": (rf"(?m)^(iout_ua_{cell} = .*\n)ratio_error_pct = .*\n", r"\1")}[cut]
    cut_output, count = re.subn(pattern, kept, output)
    assert count == 1
    assert len(output.splitlines()) - len(cut_output.splitlines()) == (2 if cut == "pair" else 1)
    with pytest.raises(GarbledFigure):
        read_bench(cut_output)


def test_figure_without_its_current_is_rejected():
    with pytest.raises(GarbledFigure):
        read_bench("ratio_error_pct = 0.1\n")

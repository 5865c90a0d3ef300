"""Cascode bench"""

import re
import shutil

import pytest
from benchlib import BenchFailed, GarbledFigure, ROOT, bench_deck, build_netlists, printed, read_figures, say, simulate, single_values
from laypix.primitives.stack import ports
from laypix.primitives.swept import STACKS

BENCH = ROOT / "benches" / "cascode.sp"
CASES = ROOT / "tests" / "cases" / "cascode_bench"
PARAMS = ".param vdd=1.2 vdd_hv=3.3"
AGREEMENT_PCT = 15.0

# Stacks of two or three stages; a lone device's ratio is 1 by definition
BENCHED = [name for name, sizes in STACKS.items() if len(sizes["stages"]) > 1]
FIRST, LAST = BENCHED[0], BENCHED[-1]


def read_bench(text):
    """{cell: (stack rout in Mohm, rout ratio)} with exactly one pair for every benched stack."""
    found = read_figures(text, "rout_mohm_", "rout_ratio", BENCHED, "stacks")
    for cell, (rout, ratio) in found.items():
        if rout <= 0 or ratio <= 0:
            raise GarbledFigure(f"{cell}: rout {rout} Mohm, ratio {ratio} are not both positive")
    return found


def cascade(stages):
    """Output resistance in ohm of linear stages (gm, ro) from the source up, and its ratio to ro of the first.

    A stage of (None, None) is a wire.
    """
    rout = 0.0
    for gm, ro in stages:
        if gm is not None:
            rout = rout + ro + gm * ro * rout
    return rout, rout / stages[0][1]


def stand_in(name, stages, polarity, own=False):
    """Linear stand-in for one stack: each stage a VCCS gm from its gate plus ro; (None, None) is a wire.

    The lower stage conducts from 0.5 V of gate drive on, so that the bench's sweep finds its current
    on a rising edge whatever the resistances. A stack in its own well has the ring's port sub too.
    """
    count = len(stages)
    lines = [f".subckt {name} {' '.join(ports(count, own))}", "Rbulk b 0 1g"]
    if own:
        lines.append("Rsub sub 0 1g")
    if polarity == "n":
        lines.append("Voffset g1 g1x 0.5")
    else:
        lines.append("Voffset g1x g1 0.5")
    for k, (gm, ro) in enumerate(stages, 1):
        drain = "d" if k == count else f"n{k}"
        source = "s" if k == 1 else f"n{k - 1}"
        gate = "g1x" if k == 1 else f"g{k}"
        if gm is None:
            lines.append(f"Vwire{k} {drain} {source} 0")
            continue
        if polarity == "n":
            lines.append(f"G{k} {drain} {source} {gate} {source} {gm!r}")
        else:
            lines.append(f"G{k} {source} {drain} {source} {gate} {gm!r}")
        lines.append(f"R{k} {drain} {source} {ro!r}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def stand_ins(two, three, skip=()):
    """Stand-ins for every benched stack, with the stages given for two- and three-stage stacks."""
    parts = []
    for name in BENCHED:
        if name in skip:
            continue
        sizes = STACKS[name]
        parts.append(stand_in(name, two if len(sizes["stages"]) == 2 else three, sizes["polarity"],
                              own=sizes.get("well") == "own"))
    return "\n".join(parts)


def run_ideal(folder, two, three, skip=()):
    return simulate(bench_deck(BENCH, f"{PARAMS}\n{stand_ins(two, three, skip)}"), folder)


def well_formed():
    return "".join(f"rout_mohm_{name} = 15.3686\nrout_ratio = 32.2708\n" for name in BENCHED)


def deviation_pct(value, target):
    return abs(value / target - 1) * 100


@pytest.fixture(scope="module")
def kit_netlists(tmp_path_factory):
    """Schematic netlists of every benched stack, built into a temporary folder."""
    folder = tmp_path_factory.mktemp("stack_build")
    return build_netlists(folder, BENCHED)


@pytest.fixture(scope="module")
def lone(kit_netlists, tmp_path_factory):
    """Small-signal parameters of stack_nlv_s2's devices at 2 uA from their own deck, tt 27 C."""
    folder = tmp_path_factory.mktemp("stack_lone")
    shutil.copy(kit_netlists["stack_nlv_s2"], folder)
    say("simulating stack_nlv_s2 alone at 2 uA, tt, 27 C")
    output = simulate((CASES / "lone_nlv_s2.sp").read_text(), folder, kit=True)
    result = single_values(output, ("lone_gm2", "lone_gmb2", "lone_gds2", "lone_gds1", "lone_id"))
    say("  " + ", ".join(f"{name} {value:.6g}" for name, value in result.items()))
    return result


# Bench and swept set

def test_bench_places_every_multi_stage_stack_twice():
    deck = BENCH.read_text().lower()
    say(f"benched: {BENCHED}")
    assert sorted(BENCHED) == sorted(name for name in STACKS if not name.endswith(("_s1", "_s1_own")))
    for name in BENCHED:
        assert len(re.findall(rf"(?m)^x\S* .* {name}\s*$", deck)) == 2, f"{name} is not placed twice"
    for name in set(STACKS) - set(BENCHED):
        assert not re.search(rf"\b{name}\b", deck), f"{name} is in the bench"


# Known answers with linear stand-ins

@pytest.mark.parametrize("two, three", [
    # ratio 11 and 21, lower ro equal to, under and over the upper
    ([(20e-6, 1e6), (9e-6, 1e6)], [(20e-6, 1e6), (9e-6, 1e6), (4e-6, 0.5e6)]),
    ([(20e-6, 2e6), (19.5e-6, 1e6)], [(20e-6, 2e6), (5e-6, 1e6), (2e-6, 1e6)]),
    ([(20e-6, 1e6), (9e-6, 2e6)], [(20e-6, 0.5e6), (9e-6, 2e6), (1e-6, 3e6)]),
    # just under and just over a ratio of 10
    ([(20e-6, 1e6), (7.99e-6, 1e6)], [(20e-6, 1e6), (7.99e-6, 1e6), (None, None)]),
    ([(20e-6, 1e6), (8.01e-6, 1e6)], [(20e-6, 1e6), (8.01e-6, 1e6), (None, None)]),
])
def test_stand_ins_read_the_hand_ratio(tmp_path, two, three):
    say(f"stand-ins, two stages {two}, three stages {three}")
    figures = read_bench(run_ideal(tmp_path, two, three))
    for name, (rout, ratio) in figures.items():
        stages = two if len(STACKS[name]["stages"]) == 2 else three
        hand_rout, hand_ratio = cascade(stages)
        say(f"  {name}: {rout} Mohm, ratio {ratio}; formula {hand_rout / 1e6:.6g} Mohm, {hand_ratio:.6g}")
        assert ratio == pytest.approx(hand_ratio, rel=1e-4)
        assert rout == pytest.approx(hand_rout / 1e6, rel=1e-4)


def test_hand_ratio_of_two_stages():
    assert cascade([(1e-6, 1e6), (9e-6, 1e6)])[1] == pytest.approx(11.0)
    assert cascade([(1e-6, 2e6), (19.5e-6, 1e6)])[1] == pytest.approx(21.0)
    assert cascade([(1e-6, 1e6), (9e-6, 2e6)])[1] == pytest.approx(21.0)


def test_wire_above_the_lower_stage_reads_one(tmp_path):
    say("stand-ins whose upper stages are wires")
    figures = read_bench(run_ideal(tmp_path, [(20e-6, 1e6), (None, None)], [(20e-6, 1e6), (None, None), (None, None)]))
    for name, (rout, ratio) in figures.items():
        say(f"  {name}: {rout} Mohm, ratio {ratio}")
        assert ratio == pytest.approx(1.0, rel=1e-4)
        assert rout == pytest.approx(1.0, rel=1e-4)


# Kit models

def test_bench_agrees_with_operating_point(tmp_path, kit_netlists, lone):
    say("cascode bench on the schematic netlists at tt, 27 C")
    models = ".lib cornerMOSlv.lib mos_tt\n.lib cornerMOShv.lib mos_tt\n.temp 27"
    includes = "\n".join(f".include {path}" for path in kit_netlists.values())
    figures = read_bench(simulate(bench_deck(BENCH, f"{models}\n{PARAMS}\n{includes}"), tmp_path, kit=True))
    for name, (rout, ratio) in figures.items():
        say(f"  {name}: {rout} Mohm, ratio {ratio}")

    # Compare stack_nlv_s2 with its devices' operating point
    assert lone["lone_id"] == pytest.approx(2e-6, rel=0.01)
    ro1, ro2 = 1 / lone["lone_gds1"], 1 / lone["lone_gds2"]
    hand = 1 + ro2 / ro1 + (lone["lone_gm2"] + lone["lone_gmb2"]) * ro2
    _, ratio = figures["stack_nlv_s2"]
    say(f"  stack_nlv_s2 bench {ratio}, operating point {hand:.6g}, {deviation_pct(ratio, hand):.3g} % apart")
    assert deviation_pct(ratio, hand) <= AGREEMENT_PCT


@pytest.mark.parametrize("value, inside", [(11.51, False), (8.49, False), (11.49, True), (8.51, True)])
def test_agreement_edges(value, inside):
    say(f"{value} against 10 within {AGREEMENT_PCT} %")
    assert (deviation_pct(value, 10.0) <= AGREEMENT_PCT) is inside


# Missing and garbled input

@pytest.mark.parametrize("missing", [FIRST, LAST])
def test_missing_stack_fails(tmp_path, missing):
    say(f"bench without a stand-in for {missing}")
    with pytest.raises(BenchFailed):
        run_ideal(tmp_path, [(20e-6, 1e6), (9e-6, 1e6)], [(20e-6, 1e6), (9e-6, 1e6), (4e-6, 1e6)], skip=[missing])
    output = (tmp_path / "ngspice.log").read_text()
    assert printed(output, "rout_ratio") == []


@pytest.mark.parametrize("line", [
    "rout_ratio = nan",
    "rout_ratio = -nan",
    "rout_ratio = inf",
    "rout_ratio = ",
    "rout_ratio = 32x",
    "rout_ratio = 3_2",
    "rout_ratio 32.27",
    "rout_ratio = -32.27",
    "rout_ratio = 0",
    "rout_mohm_stack_nlv_s2 = 15.3.6",
])
def test_garbled_line_is_rejected(line):
    say(f"garbled: {line!r}")
    text = well_formed()
    if line.startswith("rout_mohm_"):
        changed = text.replace("rout_mohm_stack_nlv_s2 = 15.3686", line)
    else:
        changed = text.replace("rout_mohm_stack_nlv_s2 = 15.3686\nrout_ratio = 32.2708", f"rout_mohm_stack_nlv_s2 = 15.3686\n{line}")
    assert changed != text
    with pytest.raises(GarbledFigure):
        read_bench(changed)


def test_well_formed_lines_are_read():
    figures = read_bench(well_formed())
    assert figures["stack_nlv_s2"] == (15.3686, 32.2708)


def test_missing_figure_is_rejected(tmp_path):
    say("stand-in run with one stack's lines taken out")
    output = run_ideal(tmp_path, [(20e-6, 1e6), (9e-6, 1e6)], [(20e-6, 1e6), (9e-6, 1e6), (4e-6, 1e6)])
    cut = re.sub(rf"(?m)^rout_mohm_{LAST} = .*\n.*\n", "", output)
    assert cut != output
    with pytest.raises(GarbledFigure):
        read_bench(cut)


def test_ratio_without_its_stack_is_rejected():
    with pytest.raises(GarbledFigure):
        read_bench("rout_ratio = 12.0\n")

"""Random draw of primitive sizes: the draw, the reading of signoff's report, and the score"""

import pytest

from laypix import random_draw
from laypix.random_draw import DrawError, Outcome, draw, score, verdicts
from laypix.tech import GRID, pcell_minimum, rules, template

CELLS = ["draw9_pair_0", "draw9_mim_0"]


def item(name, status, text="no violation"):
    return {"name": name, "status": status, "text": text}


def report(drc, lvs):
    return {"checks": {"drc": {"status": "pass", "items": drc}, "lvs": {"status": "pass", "items": lvs}}}


# The draw

def test_same_seed_draws_the_same_sizes():
    assert draw(3, 4) == draw(3, 4)
    assert draw(3, 4) != draw(4, 4)


def test_every_family_is_drawn_count_times():
    drawn = draw(1, 3)
    families = [family for _, family, _ in drawn]
    assert {family: families.count(family) for family in set(families)} == {f: 3 for f in random_draw.FAMILIES}
    assert len({name for name, _, _ in drawn}) == len(drawn)


def nm(um):
    return round(um * 1000, 6)


@pytest.mark.parametrize("seed", [1, 2, 3, 4])
def test_drawn_sizes_are_on_the_grid_at_or_above_the_kits_least(seed):
    for name, family, size in draw(seed, 20):
        if family == "mim":
            sides = [size["w"], size["l"]]
            assert all(nm(side) % GRID == 0 and nm(side) >= rules()["Mim_a"] for side in sides), (name, size)
            continue
        w_min, l_min = pcell_minimum(template(size["polarity"], size["flavour"]).cellname)
        pairs = size["stages"] if family == "stack" else [(size["w"], size["l"])]
        for w, l in pairs:
            assert nm(w) % GRID == 0 and nm(l) % GRID == 0, (name, size)
            assert nm(w) >= w_min and nm(l) >= l_min, (name, size)
        if size.get("well") == "own":
            assert size["polarity"] == "p"


def test_lengths_reach_odd_multiples_of_5_nm():
    lengths = [nm(s["l"]) for _, family, s in draw(1, 20) if family in ("mirror", "pair", "ring")]
    assert any(length % 10 for length in lengths)


# Reading the report

def test_clean_and_failing_cells_are_read_in_both_orders():
    drc = [item("draw9_pair_0", "pass"), item("draw9_mim_0/MIM.e", "fail", "1 of MIM.e")]
    lvs = [item("draw9_mim_0", "pass"), item("draw9_pair_0", "fail", "1 device differs")]
    for order in (1, -1):
        judged = verdicts(report(drc[::order], lvs[::order]), CELLS)
        assert judged["drc"] == {"draw9_pair_0": (True, ""), "draw9_mim_0": (False, "MIM.e: 1 of MIM.e")}
        assert judged["lvs"] == {"draw9_pair_0": (False, "lvs: 1 device differs"), "draw9_mim_0": (True, "")}


def test_two_broken_rules_of_one_cell_are_both_kept():
    drc = [item("draw9_pair_0/M1.b", "fail", "a"), item("draw9_pair_0/NW.e1", "fail", "b"), item("draw9_mim_0", "pass")]
    lvs = [item(cell, "pass") for cell in CELLS]
    judged = verdicts(report(drc, lvs), CELLS)
    assert judged["drc"]["draw9_pair_0"] == (False, "M1.b: a; NW.e1: b")


@pytest.mark.parametrize("broken, words", [
    ({}, "has no checks"),
    ({"checks": {"drc": {"items": [item(c, "pass") for c in CELLS]}}}, "no lvs items"),
    ({"checks": {"lvs": {"items": []}, "drc": {"status": "fail"}}}, "no drc items"),
    (report([item("draw9_pair_0", "pass")], [item(c, "pass") for c in CELLS]), "drc: no verdict for draw9_mim_0"),
    (report([item(c, "pass") for c in CELLS] + [item("draw9_other", "pass")], [item(c, "pass") for c in CELLS]),
     "no cell of the draw"),
    (report([item(c, "pass") for c in CELLS] + [item("draw9_mim_0/M1.b", "fail")], [item(c, "pass") for c in CELLS]),
     "both passed and failed"),
    (report([item(c, "pass") for c in CELLS] + [item("draw9_mim_0", "pass")], [item(c, "pass") for c in CELLS]),
     "passes as a rule or twice"),
    (report([item("draw9_pair_0", "skip"), item("draw9_mim_0", "pass")], [item(c, "pass") for c in CELLS]),
     "is not a cell's pass or fail"),
    (report(["draw9_pair_0 pass"], [item(c, "pass") for c in CELLS]), "is not a cell's pass or fail"),
    ([], "has no checks"),
])
def test_garbled_or_short_reports_fail(broken, words):
    with pytest.raises(DrawError, match=words):
        verdicts(broken, CELLS)


def test_missing_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(random_draw.subprocess, "run", lambda *a, **k: type("Done", (), {"returncode": 2})())
    config = tmp_path / "draw9.toml"
    config.write_text("")
    with pytest.raises(DrawError, match="wrote no report"):
        random_draw.run_signoff(str(config), str(tmp_path))


def test_unreadable_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(random_draw.subprocess, "run", lambda *a, **k: type("Done", (), {"returncode": 1})())
    folder = tmp_path / "build" / "signoff" / "draw9"
    folder.mkdir(parents=True)
    (folder / "report.json").write_text('{"checks": ')
    config = tmp_path / "draw9.toml"
    config.write_text("")
    with pytest.raises(DrawError, match="not JSON"):
        random_draw.run_signoff(str(config), str(tmp_path))


# The score

def test_score_counts_and_lists_each_failure():
    drawn = [("draw9_pair_0", "pair", {"w": 1.0}), ("draw9_mim_0", "mim", {"w": 2.0}), ("draw9_ring_0", "ring", {"w": 0.1})]
    outcome = Outcome(built=CELLS, refused={"draw9_ring_0": "W 0.1 um is under the kit's minimum 0.15 um"})
    judged = {"drc": {"draw9_pair_0": (True, ""), "draw9_mim_0": (False, "MIM.e: 4 of MIM.e")},
              "lvs": {"draw9_pair_0": (False, "lvs: ports differ"), "draw9_mim_0": (True, "")}}
    lines = score(drawn, outcome, judged)
    print("\n".join(lines))
    assert lines[0] == "drawn 3, built 2, refused 1, DRC-clean 1, LVS-clean 1"
    assert lines[1] == "refused draw9_ring_0: ring w 0.1: W 0.1 um is under the kit's minimum 0.15 um"
    assert lines[2] == "drc fails draw9_mim_0: mim w 2.0: MIM.e: 4 of MIM.e"
    assert lines[3] == "lvs fails draw9_pair_0: pair w 1.0: lvs: ports differ"
    assert len(lines) == 4


def test_configuration_lists_the_built_cells(tmp_path):
    path = random_draw.write_config(str(tmp_path / "draw9.toml"), CELLS, str(tmp_path / "out"), str(tmp_path))
    text = open(path).read()
    assert 'cells = ["draw9_pair_0", "draw9_mim_0"]' in text
    assert 'layout = "out/gds/{cell}.gds"' in text
    assert 'schematic = "out/netlist/{cell}.spice"' in text


"""MIM unit array generator"""

import pytest

from laypix.export import to_layout
from laypix.primitives.mim import mim
from laypix.primitives.swept import MIMS, build
from laypix.tech import LAYERS, ParameterError

DUMMY_GAP_NM = 1410


def say(text):
    print(text, flush=True)


def region(layout, layer):
    import klayout.db as db

    index = layout.layer(*LAYERS[layer])
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def labels(layout, layer):
    """Label texts of a layer in the top cell, with their points."""
    import klayout.db as db

    index = layout.layer(*LAYERS[layer])
    found = {}
    for shape in layout.top_cell().shapes(index).each():
        if shape.is_text():
            found[shape.text_string] = db.Point(shape.text.x, shape.text.y)
    return found


def array_shapes(layout):
    """MIMs of the active array and the dummies, and their Metal5, read from the written layout.

    A MIM is active when the TopMetal1 polygon labelled top lies over its centre.
    """
    import klayout.db as db

    mims = [p.bbox() for p in region(layout, "MIM").each()]
    topmetal = list(region(layout, "TopMetal1").each())
    metal5 = list(region(layout, "Metal5").each())
    top = labels(layout, "TopMetal1.text").get("top")
    if top is None:
        raise AssertionError("no top label on TopMetal1")
    top_plate = [p for p in topmetal if p.inside(top)]
    if len(top_plate) != 1:
        raise AssertionError(f"the top label sits on {len(top_plate)} TopMetal1 polygons")
    active = [m for m in mims if top_plate[0].inside(m.center())]
    dummies = [m for m in mims if not top_plate[0].inside(m.center())]
    active_metal5 = {id(p): p for m in active for p in metal5 if p.inside(m.center())}
    summary = {"active": active, "dummies": dummies, "active_metal5": list(active_metal5.values()), "gaps": []}
    if len(active_metal5) != 1:
        return summary

    # Gap from each dummy's Metal5 to the active plate, and what else that Metal5 holds
    plate = db.Region(summary["active_metal5"][0])
    summary["shared"] = []
    for m in dummies:
        own = [p for p in metal5 if p.inside(m.center())]
        assert len(own) == 1, f"dummy at {m} lies on {len(own)} Metal5 polygons"
        holds = [other for other in mims if other != m and own[0].inside(other.center())]
        summary["shared"].append(len(holds))
        dummy = db.Region(own[0])
        if dummy.interacting(plate).count():
            summary["gaps"].append(0)
            continue
        pairs = plate.separation_check(dummy, 100 * DUMMY_GAP_NM)
        summary["gaps"].append(min(pair.distance() for pair in pairs.each()))
    return summary


def check_dummies(summary, rows, columns):
    """Faults of an array with dummies, as text; empty when it is sound."""
    faults = []
    if len(summary["active"]) != rows * columns:
        faults.append(f"{len(summary['active'])} active MIMs, not {rows * columns}")
    if len(summary["active_metal5"]) != 1:
        faults.append(f"active Metal5 in {len(summary['active_metal5'])} polygons")
        return faults
    if not summary["dummies"]:
        faults.append("no dummies")
    for gap in summary["gaps"]:
        if gap < DUMMY_GAP_NM:
            faults.append(f"dummy Metal5 {gap} nm from the active plate")
    for shared in summary["shared"]:
        if shared:
            faults.append(f"a dummy's Metal5 holds {shared} more MIMs")
    return faults


@pytest.fixture(scope="module")
def swept_layouts():
    say(f"building {len(MIMS)} swept arrays")
    found = {}
    for name in MIMS:
        built = build(name)
        found[name] = (built, to_layout(built.cell.design))
    return found


# Swept set

@pytest.mark.parametrize("name", list(MIMS))
def test_swept_array_builds_with_its_ports(swept_layouts, name):
    built, _ = swept_layouts[name]
    say(f"{name}: ports {built.cell.ports}")
    assert set(built.cell.ports) == {"top", "bot", "b"}
    text = built.schematic.text()
    assert f".subckt {name} top bot b\n" in text


@pytest.mark.parametrize("name", [n for n, p in MIMS.items() if p["dummies"]])
def test_dummies_sit_on_their_own_metal5(swept_layouts, name):
    _, layout = swept_layouts[name]
    sizes = MIMS[name]
    summary = array_shapes(layout)
    say(f"{name}: {len(summary['active'])} active, {len(summary['dummies'])} dummies, "
        f"least gap {min(summary['gaps'])} nm")
    assert check_dummies(summary, sizes["rows"], sizes["columns"]) == []
    assert len(summary["dummies"]) == (sizes["rows"] + 2) * (sizes["columns"] + 2) - sizes["rows"] * sizes["columns"]
    assert "bot" in labels(layout, "Metal5.text")


@pytest.mark.parametrize("name", [n for n, p in MIMS.items() if not p["dummies"]])
def test_array_without_dummies_has_only_its_units(swept_layouts, name):
    _, layout = swept_layouts[name]
    sizes = MIMS[name]
    count = region(layout, "MIM").count()
    say(f"{name}: {count} MIM shapes")
    assert count == sizes["rows"] * sizes["columns"]
    summary = array_shapes(layout)
    assert len(summary["active"]) == count and len(summary["active_metal5"]) == 1


# Faults planted in a written layout must be caught

def test_dummy_metal5_just_inside_the_gap_is_caught(swept_layouts):
    import klayout.db as db

    _, layout = swept_layouts["mim_w2_r2c2_d"]
    layout = layout.dup()
    plate = array_shapes(layout)["active_metal5"][0].bbox()
    dummy = array_shapes(layout)["dummies"]
    below = max((m for m in dummy if m.top < plate.bottom and plate.left <= m.left and m.right <= plate.right),
                key=lambda m: m.top, default=None)
    assert below is not None, "no dummy below the plate"

    # Grow that dummy's Metal5 up to 1.40 um from the plate
    patch = db.Box(below.left, below.top, below.right, plate.bottom - DUMMY_GAP_NM + 10)
    layout.top_cell().shapes(layout.layer(*LAYERS["Metal5"])).insert(patch)
    summary = array_shapes(layout)
    faults = check_dummies(summary, 2, 2)
    say(f"patched: {faults}")
    assert faults == ["dummy Metal5 1400 nm from the active plate"]


def test_split_active_plate_is_caught(swept_layouts):
    import klayout.db as db

    _, layout = swept_layouts["mim_w1p8_r1c2"]
    layout = layout.dup()
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)
    index = layout.layer(*LAYERS["Metal5"])
    metal5 = db.Region(top.shapes(index))
    mims = sorted(region(layout, "MIM").each(), key=lambda p: p.bbox().left)
    gap = (mims[0].bbox().right + mims[1].bbox().left) // 2
    cut = db.Region(db.Box(gap - 105, metal5.bbox().bottom, gap + 105, metal5.bbox().top))
    top.shapes(index).clear()
    top.shapes(index).insert(metal5 - cut)
    faults = check_dummies(array_shapes(layout), 1, 2)
    say(f"split: {faults}")
    assert faults == ["active Metal5 in 2 polygons"]


# Options

@pytest.mark.parametrize("dummies, ring, ports", [
    (True, True, ["top", "bot", "b"]),
    (True, False, ["top", "bot", "b"]),
    (False, True, ["top", "bot", "b"]),
    (False, False, ["top", "bot"]),
])
def test_ports_follow_dummies_and_ring(dummies, ring, ports):
    built = mim("mim_x", w=2.0, rows=1, columns=2, dummies=dummies, ring=ring)
    text = built.schematic.text()
    say(f"dummies={dummies} ring={ring}: {built.cell.ports}")
    assert sorted(built.cell.ports) == sorted(ports)
    assert f".subckt mim_x {' '.join(ports)}\n" in text
    layout = to_layout(built.cell.design)
    assert "top" in labels(layout, "TopMetal1.text")
    assert "bot" in labels(layout, "Metal5.text")
    assert ("b" in labels(layout, "Metal1.text")) == ("b" in ports)


def test_schematic_lists_units_and_dummies():
    built = mim("mim_x", w=3.0, rows=3, columns=3)
    text = built.schematic.text()
    say(text)
    assert "XCA top bot cap_cmim w=3.000u l=3.000u m=9" in text
    assert "XCD b b cap_cmim w=3.000u l=3.000u m=16" in text


def test_oblong_units_keep_their_sides():
    built = mim("mim_x", w=2.0, l=3.0, rows=2, columns=1, dummies=False)
    assert "XCA top bot cap_cmim w=2.000u l=3.000u m=2" in built.schematic.text()
    boxes = [p.bbox() for p in region(to_layout(built.cell.design), "MIM").each()]
    assert sorted((b.width(), b.height()) for b in boxes) == [(2000, 3000), (2000, 3000)]


# Refused parameters

@pytest.mark.parametrize("kwargs, words", [
    (dict(w=1.13), "unit w 1.13 um is under the kit's minimum MIM side of 1.14 um"),
    (dict(w=1.14), "under the kit's minimum MIM area"),
    (dict(w=2.0, l=1.0), "unit l 1.0 um is under the kit's minimum MIM side"),
    (dict(w=80.0), "over the kit's maximum MIM area"),
    (dict(w=2.0001), "unit w 2.0001 um is off the 5 nm grid"),
    (dict(w=2.0, l=3.0025), "unit l 3.0025 um is off the 5 nm grid"),
    (dict(w="2"), "must be a number"),
    (dict(rows=0), "rows must be at least 1"),
    (dict(columns=1.5), "columns must be a whole number"),
    (dict(rows=True), "rows must be a whole number"),
    (dict(columns=-2), "columns must be at least 1"),
    (dict(dummies="yes"), "dummies and ring must be True or False"),
])
def test_refused_parameters(kwargs, words):
    with pytest.raises(ParameterError) as raised:
        mim("mim_x", **kwargs)
    say(f"{kwargs}: {raised.value}")
    assert words in str(raised.value)

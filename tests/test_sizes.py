"""Sizes on the grid: odd multiples of 5 nm, the least lv finger, the hv own well, and refused sizes"""

import math

import pytest

from laypix.checks import centroid, load, region
from laypix.export import to_layout, write_gds
from laypix.primitives.mim import mim
from laypix.primitives.mirror import mirror
from laypix.primitives.pair import pair
from laypix.primitives.ring import ringed_device
from laypix.primitives.stack import stack
from laypix.tech import GRID, ParameterError, rules, template

# Lengths and MIM sides that are odd multiples of 5 nm, so that their middle falls between grid points
ODD_LENGTHS = {("n", "lv"): 0.135, ("p", "lv"): 2.475, ("n", "hv"): 0.455, ("p", "hv"): 3.025}


def gds_of(built, tmp_path):
    path = tmp_path / f"{built.cell.name}.gds"
    write_gds(built.cell.design, str(path))
    return path


def every_box_on_grid(built):
    layout = to_layout(built.cell.design)
    top = layout.top_cell()
    off = []
    for index in layout.layer_indexes():
        for found in top.begin_shapes_rec(index):
            if found.shape().is_text():
                continue
            box = found.shape().bbox().transformed(found.trans())
            if any(v % GRID for v in (box.left, box.bottom, box.right, box.top)):
                off.append(box)
    return off


# Each family at an odd-5-nm length or side

@pytest.mark.parametrize("polarity, flavour", list(ODD_LENGTHS))
def test_mirror_builds_at_an_odd_5_nm_length(polarity, flavour):
    length = ODD_LENGTHS[(polarity, flavour)]
    built = mirror("m", polarity=polarity, flavour=flavour, w=1.0, l=length, fingers=2, ratio=3)
    print(polarity, flavour, length, built.schematic.text())
    assert f"l={length:.3f}u" in built.schematic.text()
    assert every_box_on_grid(built) == []


@pytest.mark.parametrize("polarity, flavour", list(ODD_LENGTHS))
def test_pair_builds_at_an_odd_5_nm_length(polarity, flavour):
    length = ODD_LENGTHS[(polarity, flavour)]
    built = pair("p", polarity=polarity, flavour=flavour, w=1.0, l=length, fingers=2)
    assert f"l={length:.3f}u" in built.schematic.text()
    assert every_box_on_grid(built) == []


def test_pair_at_an_odd_5_nm_length_keeps_its_centroids(tmp_path):
    # Every finger's gate contact sits the same half grid unit left, so the groups stay alike
    built = pair("pair_odd", polarity="p", flavour="lv", w=2.885, l=2.475, fingers=4)
    result = centroid.check(str(gds_of(built, tmp_path)), "pair_odd", "tail", ("outp", "outn"))
    print(result.line())
    assert result.passed, result.failures


@pytest.mark.parametrize("polarity, flavour", list(ODD_LENGTHS))
def test_stack_builds_at_an_odd_5_nm_length(polarity, flavour):
    length = ODD_LENGTHS[(polarity, flavour)]
    built = stack("s", polarity=polarity, flavour=flavour, stages=((1.0, length), (1.0, length)))
    text = built.schematic.text()
    print(text)
    assert text.count(f"l={length:.3f}u") == 3
    assert every_box_on_grid(built) == []


@pytest.mark.parametrize("polarity, flavour", list(ODD_LENGTHS))
def test_ring_builds_at_an_odd_5_nm_length(polarity, flavour):
    length = ODD_LENGTHS[(polarity, flavour)]
    built = ringed_device("r", polarity=polarity, flavour=flavour, w=1.0, l=length)
    assert f"l={length:.3f}u" in built.schematic.text()
    assert every_box_on_grid(built) == []


@pytest.mark.parametrize("w, l, dummies", [(1.145, None, False), (1.14, 4.965, True), (4.965, 1.14, True), (3.335, 2.005, False)])
def test_mim_builds_at_an_odd_5_nm_side(w, l, dummies):
    built = mim("c", w=w, l=l, rows=2, columns=2, dummies=dummies)
    line = next(line for line in built.schematic.text().splitlines() if line.startswith("XCA"))
    print(line)
    assert f"w={w:.3f}u l={(w if l is None else l):.3f}u m=4" in line
    assert every_box_on_grid(built) == []


@pytest.mark.parametrize("w, l, rows, columns, dummies", [
    # Drawn by make draw SEED=4 COUNT=20, where its column strap came 0.48 um from the next column's MIM
    (1.4, 2.265, 3, 2, False),
    (1.145, 1.145, 2, 2, True),
    (1.5, 1.5, 2, 3, False),
    (1.14, 4.965, 2, 2, True),
])
def test_narrow_units_keep_topmetal1_space_to_mim(w, l, rows, columns, dummies):
    built = mim("c", w=w, l=l, rows=rows, columns=columns, dummies=dummies)
    layout = to_layout(built.cell.design)
    cell = layout.top_cell()
    near = region(layout, cell, "TopMetal1").separation_check(region(layout, cell, "MIM"), rules()["Mim_e"])
    print(w, l, rows, columns, f"{near.count()} TopMetal1 edges nearer than {rules()['Mim_e']} nm to a MIM")
    assert near.count() == 0


# The least lv finger: the gate contact keeps Metal1 space below the strips (D2)

def gap(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_gate_contact_keeps_metal1_space_from_the_strips(polarity):
    tmpl = template(polarity, "lv")
    space = rules()["M1_b"]
    for w in range(150, 310, 10):
        params = {"w": w, "l": 130}
        strips = tmpl.geometry(params).boxes("Metal1")
        pad = dict(tmpl.gate_contact(params))["Metal1"]
        nearest = min(gap(pad, strip) for strip in strips)
        print(polarity, w, pad, f"{nearest:.1f} nm")
        assert nearest >= space


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_gate_contact_poly_reaches_the_gate(polarity):
    tmpl = template(polarity, "lv")
    params = {"w": 150, "l": 130}
    gate = tmpl.geometry(params).boxes("GatPoly")[0]
    shapes = dict(tmpl.gate_contact(params))
    poly, cut = shapes["GatPoly"], shapes["Cont"]
    assert poly[3] == gate[1]
    assert poly[1] <= cut[1] - rules()["Cnt_d"] and poly[0] <= cut[0] - rules()["Cnt_d"]


def test_narrow_mirror_gate_bar_keeps_metal1_space(tmp_path):
    built = mirror("m", polarity="p", flavour="lv", w=0.15, l=0.13, fingers=5, ratio=6)
    layout, cell = load(str(gds_of(built, tmp_path)), "m")
    metal1 = region(layout, cell, "Metal1")
    narrow = metal1.space_check(rules()["M1_b"])
    print(f"{narrow.count()} Metal1 spaces under {rules()['M1_b']} nm")
    assert narrow.count() == 0


# A thick-oxide PMOS stack in its own well keeps the hv n-well enclosure round its tap (D3)

def test_hv_own_well_encloses_its_tap_by_nw_e1(tmp_path):
    built = stack("s", polarity="p", flavour="hv", stages=((4.33, 3.025), (1.445, 1.7)), well="own")
    layout, cell = load(str(gds_of(built, tmp_path)), "s")
    nwell = region(layout, cell, "NWell")
    tap = region(layout, cell, "Activ") - region(layout, cell, "pSD")
    inside = tap & nwell
    assert not inside.is_empty()
    r = rules()
    short = inside.enclosed_check(nwell, r["NW_e1"])
    print(f"tap inside NWell: {inside.count()} shapes, {short.count()} enclosures under {r['NW_e1']} nm")
    assert short.count() == 0
    assert not (region(layout, cell, "ThickGateOx") & inside).is_empty()


def test_lv_own_well_keeps_its_tap_enclosure():
    built = stack("s", polarity="p", flavour="lv", stages=((4.0, 0.3),), well="own")
    layout = to_layout(built.cell.design)
    cell = layout.top_cell()
    nwell = region(layout, cell, "NWell")
    tap = (region(layout, cell, "Activ") - region(layout, cell, "pSD")) & nwell
    assert tap.enclosed_check(nwell, rules()["NW_e"]).count() == 0


# Refused sizes name their parameter

@pytest.mark.parametrize("build, words", [
    (lambda: mirror("m", w=0.1), "W 0.1 um is under the kit's minimum 0.15 um"),
    (lambda: mirror("m", l=0.125), "L 0.125 um is under the kit's minimum 0.13 um"),
    (lambda: pair("p", flavour="hv", w=0.25), "W 0.25 um is under the kit's minimum 0.3 um"),
    (lambda: pair("p", flavour="hv", l=0.445), "L 0.445 um is under the kit's minimum 0.45 um"),
    (lambda: stack("s", polarity="p", flavour="hv", stages=((1.0, 1.0), (1.0, 0.395))), "stage 2: pmosHV: L 0.395 um"),
    (lambda: stack("s", stages=((0.135, 1.0),)), "stage 1: nmos: W 0.14 um"),
    (lambda: ringed_device("r", polarity="p", flavour="hv", l=0.35), "L 0.35 um"),
    (lambda: mim("c", w=2.0, l=1.135), "unit l 1.135 um is under the kit's minimum MIM side"),
    (lambda: mim("c", w=1.135, l=2.0), "unit w 1.135 um is under the kit's minimum MIM side"),
    (lambda: mirror("m", fingers=3, ratio=5), "fingers 3 with ratio 5"),
])
def test_refused_size_names_its_parameter(build, words):
    with pytest.raises(ParameterError) as raised:
        build()
    print(raised.value)
    assert words in str(raised.value)

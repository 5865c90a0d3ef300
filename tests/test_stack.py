"""Cascode stack generator"""

import klayout.db as db
import pytest

from laypix.export import to_layout, write_gds
from laypix.primitives import swept
from laypix.primitives.stack import stack
from laypix.primitives.swept import STACKS
from laypix.tech import LAYERS, ParameterError

WELL_SPACE = 1800


def say(text):
    print(text, flush=True)


def read_gds(built, folder):
    """The cell as written to GDS and read back, flattened."""
    path = write_gds(built.cell.design, str(folder / f"{built.cell.name}.gds"))
    layout = db.Layout()
    layout.read(path)
    layout.top_cell().flatten(True)
    return layout


def region(layout, name, cell=None):
    cell = cell or layout.top_cell()
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def channels_and_actives(layout):
    """Channels sorted left to right, and for each the index of the merged Activ polygon under it."""
    active = list(region(layout, "Activ").each())
    channels = sorted((region(layout, "Activ") & region(layout, "GatPoly")).each(), key=lambda p: p.bbox().left)
    owners = []
    for channel in channels:
        under = [k for k, polygon in enumerate(active) if db.Region(polygon).interacting(db.Region(channel)).count()]
        assert len(under) == 1
        owners.append(under[0])
    return channels, owners


# Swept set

@pytest.mark.parametrize("name", list(STACKS))
def test_swept_stack_builds(name):
    built = swept.build(name)
    count = len(STACKS[name]["stages"])
    text = built.schematic.text()
    say(text)
    header = text.splitlines()[1].split()
    expected = ["d", *(f"g{k}" for k in range(1, count + 1)), "s", "b", *(f"n{k}" for k in range(1, count))]
    if STACKS[name].get("well") == "own":
        expected.append("sub")
    assert header[2:] == expected
    assert sorted(built.cell.ports) == sorted(expected)


# Refusals

@pytest.mark.parametrize("stages, word", [
    ((), "at least one stage"),
    ([], "at least one stage"),
    (((1.0, 1.0),) * 4, "1 to 3 stages"),
    (((1.0,),), "pair"),
    (((1.0, 1.0, 1.0),), "pair"),
    ((("1.0", 1.0),), "pair"),
    (((1.0, None),), "pair"),
    (((True, 1.0),), "pair"),
    ((1.0, 1.0), "pair"),
    ("1.0,1.0", "list"),
    (None, "list"),
    (((-1.0, 1.0),), "width"),
    (((1.0, 0.0),), "length"),
])
def test_garbled_stages_fail(stages, word):
    say(f"stages {stages!r}")
    with pytest.raises(ParameterError, match=word):
        stack("s", stages=stages)


def test_nmos_in_its_own_well_fails():
    with pytest.raises(ParameterError, match="only a PMOS stack"):
        stack("s", polarity="n", stages=((1.0, 1.0),), well="own")


@pytest.mark.parametrize("kwargs, word", [
    (dict(well="deep"), "well"), (dict(dummies=0), "dummies"), (dict(polarity="q"), "device type"),
    (dict(flavour="xv"), "flavour"), (dict(ring="yes"), "ring"),
])
def test_garbled_options_fail(kwargs, word):
    with pytest.raises(ParameterError, match=word):
        stack("s", **{"stages": ((1.0, 1.0), (1.0, 1.0)), **kwargs})


# Schematic

def test_two_stage_netlist_has_its_inner_node_as_port():
    text = stack("stack_x", stages=((2.0, 0.5), (2.0, 0.5))).schematic.text()
    say(text)
    assert ".subckt stack_x d g1 g2 s b n1\n" in text
    assert "XM1 n1 g1 s b sg13_lv_nmos w=2.000u l=0.500u ng=1 m=1" in text
    assert "XM2 d g2 n1 b sg13_lv_nmos w=2.000u l=0.500u ng=1 m=1" in text
    assert "XD b b b b sg13_lv_nmos w=2.000u l=0.500u ng=1 m=2" in text


def test_unequal_end_stages_list_both_dummy_sizes():
    text = stack("stack_x", polarity="p", flavour="hv", stages=((1.0, 1.0), (1.0, 0.5)), dummies=2).schematic.text()
    assert "XDS b b b b sg13_hv_pmos w=1.000u l=1.000u ng=1 m=2" in text
    assert "XDD b b b b sg13_hv_pmos w=1.000u l=0.500u ng=1 m=2" in text


# Layout

def test_equal_widths_share_one_active(tmp_path):
    layout = read_gds(swept.build("stack_nhv_s3"), tmp_path)
    channels, owners = channels_and_actives(layout)
    say(f"channels {len(channels)}, Activ polygons under them {owners}")
    assert len(channels) == 5
    dummy_left, *stages, dummy_right = owners
    assert len(set(stages)) == 1
    assert len({dummy_left, stages[0], dummy_right}) == 3


def test_unequal_widths_sit_on_separate_actives(tmp_path):
    layout = read_gds(swept.build("stack_nlv_s2_taper"), tmp_path)
    channels, owners = channels_and_actives(layout)
    say(f"channels {len(channels)}, Activ polygons under them {owners}")
    assert len(channels) == 4 and len(set(owners)) == 4


def test_inner_node_of_a_taper_is_one_metal_piece(tmp_path):
    built = swept.build("stack_nlv_s2_taper")
    layout = read_gds(built, tmp_path)
    metal = region(layout, "Metal1")
    contacts = region(layout, "Cont")
    channels, _ = channels_and_actives(layout)
    lower, upper = channels[1].bbox(), channels[2].bbox()

    # Contacts between the two channels must all sit on one Metal1 polygon
    between = contacts & db.Region(db.Box(lower.right, lower.bottom, upper.left, lower.top))
    touched = [k for k, polygon in enumerate(metal.each()) if db.Region(polygon).interacting(between).count()]
    say(f"{between.count()} inner contacts on Metal1 polygons {touched}")
    assert between.count() >= 2 and len(touched) == 1


def test_own_well_pmos_keeps_its_spacing_beside_a_ring_well_stack(tmp_path):
    own = to_layout(swept.build("stack_plv_s1_own").cell.design)
    ring = to_layout(swept.build("stack_plv_s2").cell.design)

    # Put both cells in one layout, bounding boxes abutting
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    for source, name in ((own, "own"), (ring, "ring")):
        target = layout.create_cell(name)
        target.copy_tree(source.top_cell())
    own_cell, ring_cell = layout.cell("own"), layout.cell("ring")
    shift = own_cell.bbox().right - ring_cell.bbox().left
    top.insert(db.CellInstArray(own_cell.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(ring_cell.cell_index(), db.Trans(db.Vector(shift, 0))))
    assert own_cell.bbox().right == ring_cell.bbox().left + shift

    wells = region(layout, "NWell", top)
    gaps = wells.space_check(WELL_SPACE)
    say(f"{wells.count()} NWell polygons, {gaps.count()} gaps under {WELL_SPACE} nm")
    assert wells.count() == 2
    assert gaps.is_empty()

    # Moved one grid step closer, the same check must find the gap
    pieces = sorted(wells.each(), key=lambda p: p.bbox().left)
    near = db.Region(pieces[0]) + db.Region(pieces[1]).moved(-5, 0)
    assert not near.space_check(WELL_SPACE).is_empty()


def test_own_well_has_its_tap_without_implant(tmp_path):
    built = swept.build("stack_plv_s1_own")
    layout = read_gds(built, tmp_path)
    well = region(layout, "NWell")
    taps = region(layout, "Activ").interacting(region(layout, "Cont")) - region(layout, "pSD")
    inside = taps & well
    say(f"{well.count()} NWell, {inside.count()} n-tap pieces inside it")
    assert well.count() == 1 and not inside.is_empty()
    assert "sub" in built.cell.ports and "b" in built.cell.ports


def test_no_ring_labels_bulk_on_the_dummy_tie():
    for polarity, well in (("n", "ring"), ("p", "ring"), ("p", "own")):
        built = stack("s", polarity=polarity, stages=((1.0, 1.0), (1.0, 1.0)), well=well, ring=False)
        layers = {rect.layer[0] for rect in built.cell.design.rects.values()}
        say(f"{polarity} {well}: ports {built.cell.ports}")
        assert "b" in built.cell.ports and "sub" not in built.cell.ports
        assert "pSD" not in layers
        assert ".subckt s d g1 g2 s b n1\n" in built.schematic.text()


def test_hv_stack_is_under_thick_oxide(tmp_path):
    layout = read_gds(swept.build("stack_phv_s2"), tmp_path)
    oxide = region(layout, "ThickGateOx")
    channels = region(layout, "Activ") & region(layout, "GatPoly")
    assert oxide.count() == 1 and (channels - oxide).is_empty()

"""Guard-ring closure check"""

import klayout.db as db
import pytest

from laypix.checks import CheckError, labels, load, region
from laypix.checks.rings import check
from laypix.export import write_gds
from laypix.primitives import swept
from layoutlib import case

damage = case("rings", "damage.py")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Write swept cells on first use, once per test module."""
    folder = tmp_path_factory.mktemp("rings")
    paths = {}

    def get(name):
        if name not in paths:
            paths[name] = write_gds(swept.build(name).cell.design, str(folder / f"{name}.gds"))
        return paths[name]

    return get


def judge(path, name, rings=None):
    results = check(path, name, rings or swept.rings(name))
    for result in results:
        print(("PASS " if result.passed else "FAIL ") + result.line())
    return results


@pytest.mark.parametrize("name", swept.names())
def test_every_swept_ring_passes(built, name):
    results = judge(built(name), name)
    assert results and all(result.passed for result in results)


@pytest.mark.parametrize("name", ["pair_nlv_w1_f2", "mim_w2_r2c2_d"])
def test_straps_to_dummies_close_loops_that_pass(built, name):
    # Straps to the dummies give the Metal1 at the label more holes than one
    path = built(name)
    layout, cell = load(path, name)
    point = labels(layout, cell, "Metal1.text")["b"][0]
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    metal = next(region(layout, cell, "Metal1").interacting(probe).each())
    print(f"{name} Metal1 holes at the ring's label: {metal.holes()}")
    assert metal.holes() > 1
    assert judge(path, name)[0].passed


@pytest.mark.parametrize("name,layer,gap", [
    ("ring_p_nlv", "Activ", 1000),
    ("ring_p_nlv", "Activ", 5),
    ("ring_p_nlv", "pSD", 1000),
    ("mirror_nlv_r1_f2", "Activ", 1000),
    ("ring_n_plv", "Metal1", 1000),
    ("ring_n_plv", "Metal1", 5),
    ("mirror_plv_r1_f2", "Metal1", 1000),
    ("ring_n_plv", "Activ", 1000),
    ("pair_nlv_w1_f2", "Metal1", 1000),
    ("mim_w2_r2c2_d", "Metal1", 1000),
    ("mim_w2_r2c2_d", "pSD", 1000),
])
def test_gap_on_one_layer_fails(built, tmp_path, name, layer, gap):
    path = damage.cut(built(name), name, str(tmp_path / "gap.gds"), layer, gap)
    result = judge(path, name)[0]
    assert not result.passed
    assert f"{layer} band is open" in result.line()
    assert all(f"{other} band" not in result.line() for other in ("Activ", "pSD", "Metal1") if other != layer)


def test_well_with_a_hole_leaves_pmos_untied(built, tmp_path):
    path = damage.well_over_band_only(built("mirror_plv_r1_f2"), "mirror_plv_r1_f2", str(tmp_path / "hole.gds"))
    line = judge(path, "mirror_plv_r1_f2")[0].line()
    assert "NWell has 1 hole;" in line and "NWell leaves a PMOS uncovered" in line


def test_well_notch_leaves_pmos_uncovered(built, tmp_path):
    path = damage.well_notch(built("ring_n_plv"), "ring_n_plv", str(tmp_path / "notch.gds"))
    result = judge(path, "ring_n_plv")[0]
    assert not result.passed and "NWell leaves a PMOS uncovered" in result.line()


@pytest.mark.parametrize("name", ["ring_n_plv", "pair_plv_w1_f4"])
def test_implant_on_n_well_ring_fails(built, tmp_path, name):
    path = damage.patch(built(name), name, str(tmp_path / "psd.gds"), "pSD")
    result = judge(path, name)[0]
    assert not result.passed and "pSD lies on the band's Activ" in result.line()


def test_device_outside_the_ring_fails(built, tmp_path):
    path = damage.gate_outside(built("ring_p_nlv"), "ring_p_nlv", str(tmp_path / "outside.gds"))
    result = judge(path, "ring_p_nlv")[0]
    assert not result.passed and "Activ band has no hole around every device" in result.line()


def test_wrong_kind_fails(built):
    # A p+ ring judged as an n-well ring has implant on its band and no well
    result = judge(built("ring_p_nlv"), "ring_p_nlv", [("ring", "n")])[0]
    assert "pSD lies on the band's Activ" in result.line() and "NWell missing" in result.line()
    result = judge(built("ring_n_plv"), "ring_n_plv", [("ring", "p")])[0]
    assert "pSD band missing" in result.line()


def test_unreadable_inputs_fail(built, tmp_path):
    print("missing, empty, cell-less and garbled GDS, missing cell, missing label, no ring named")
    with pytest.raises(CheckError, match="no such GDS file"):
        check(str(tmp_path / "none.gds"), "ring_p_nlv", [("ring", "p")])
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(CheckError, match="is empty"):
        check(str(empty), "ring_p_nlv", [("ring", "p")])
    bare = tmp_path / "bare.gds"
    db.Layout().write(str(bare))
    with pytest.raises(CheckError, match="holds no cell"):
        check(str(bare), "ring_p_nlv", [("ring", "p")])
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream\n")
    with pytest.raises(CheckError, match="not a readable GDS"):
        check(str(garbled), "ring_p_nlv", [("ring", "p")])
    with pytest.raises(CheckError, match="no cell named 'ring_n_plv'"):
        check(built("ring_p_nlv"), "ring_n_plv", [("ring", "n")])
    with pytest.raises(CheckError, match="exactly one label"):
        check(built("ring_p_nlv"), "ring_p_nlv", [("guard", "p")])
    with pytest.raises(CheckError, match="no ring named"):
        check(built("ring_p_nlv"), "ring_p_nlv", [])
    with pytest.raises(CheckError, match="kind"):
        check(built("ring_p_nlv"), "ring_p_nlv", [("ring", "x")])


def test_cell_without_devices_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lonely")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 300))
    cell.shapes(layout.layer(8, 25)).insert(db.Text("ring", db.Trans(db.Point(500, 150))))
    path = str(tmp_path / "lonely.gds")
    layout.write(path)
    with pytest.raises(CheckError, match="no device"):
        check(path, "lonely", [("ring", "p")])


# Blocks that ring each group of devices: the scope of each ring

BLOCK = "block_mirror_nlv_r2_stack_plv_s2"


def test_block_rings_pass_with_their_scopes(built):
    rings = swept.rings(BLOCK)
    assert sorted(rings) == [("vdd", "n", "pmos"), ("vss", "p", "nmos")]
    # The block's GDS holds its members as cells of their own, which the check judges flattened
    layout, cell = load(built(BLOCK), BLOCK)
    assert cell.child_cells() >= 2
    results = judge(built(BLOCK), BLOCK)
    assert [result.passed for result in results] == [True, True]
    lines = {result.name: result.line() for result in results}
    assert lines["vss"].endswith("encloses every NMOS device")
    assert lines["vdd"].endswith("encloses every PMOS device")


@pytest.mark.parametrize("label, kind", [("vss", "p"), ("vdd", "n")])
@pytest.mark.parametrize("scope", ["all", None])
def test_block_ring_judged_on_every_device_fails(built, label, kind, scope):
    # Each ring holds one group, so neither encloses the other group's devices; None is the two-part form
    ring = (label, kind) if scope is None else (label, kind, scope)
    result = judge(built(BLOCK), BLOCK, [ring])[0]
    assert not result.passed
    assert "Activ band has no hole around every device" in result.line()


@pytest.mark.parametrize("label, kind, scope", [("vss", "p", "pmos"), ("vdd", "n", "nmos")])
def test_block_ring_judged_on_the_other_group_fails(built, label, kind, scope):
    result = judge(built(BLOCK), BLOCK, [(label, kind, scope)])[0]
    assert not result.passed
    assert "Activ band has no hole around every device" in result.line()


@pytest.mark.parametrize("moved, other", [("vdd", "vss"), ("vss", "vdd")])
def test_block_group_outside_its_ring_fails(built, tmp_path, moved, other):
    # The group a ring holds moved clear of the whole block, the ring left in place
    path = damage.group_outside(built(BLOCK), BLOCK, str(tmp_path / "outside.gds"), moved)
    results = {result.name: result for result in judge(path, BLOCK)}
    assert not results[moved].passed
    assert "Activ band has no hole around every device" in results[moved].line()
    assert results[other].passed
    if moved == "vdd":
        assert "NWell leaves a PMOS uncovered" in results[moved].line()


@pytest.mark.parametrize("name, ring, scope", [
    ("ring_p_nlv", ("ring", "p"), "pmos"),
    ("mirror_nlv_r1_f2", ("b", "p"), "pmos"),
    ("abut_x_nlv_w0p5_l4", ("vss", "p"), "pmos"),
    ("ring_n_plv", ("ring", "n"), "nmos"),
    ("mim_w2_r2c2_d", ("b", "p"), "pmos"),
    ("mim_w2_r2c2_d", ("b", "p"), "nmos"),
])
def test_scope_without_its_devices_raises(built, name, ring, scope):
    with pytest.raises(CheckError, match=f"no device to enclose of type {scope}"):
        check(built(name), name, [(*ring, scope)])


@pytest.mark.parametrize("scope", ["both", "PMOS", "p", "", None])
def test_unknown_scope_raises(built, scope):
    with pytest.raises(CheckError, match="ring scope must be one of all, nmos, pmos"):
        check(built(BLOCK), BLOCK, [("vss", "p", "nmos"), ("vdd", "n", scope)])


@pytest.mark.parametrize("ring", [
    ("vss",),
    ("vss", "p", "nmos", "all"),
    (),
    "vss",
    "vsp",
    {"label": "vss", "kind": "p"},
    None,
])
def test_malformed_ring_entry_raises(built, ring):
    with pytest.raises(CheckError, match=r"a ring is \(label, kind\) or \(label, kind, scope\)"):
        check(built(BLOCK), BLOCK, [("vdd", "n", "pmos"), ring])

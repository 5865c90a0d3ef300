"""Centroid check"""

import pytest

from laypix.checks import CheckError, load
from laypix.checks import centroid
from laypix.export import write_gds
from laypix.primitives import swept
from layoutlib import case

layouts = case("centroid", "layouts.py")

CELL = layouts.CELL
ORDERS = [("in", "out"), ("out", "in")]


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_shared_row_mirror_passes_and_groups_by_the_other_net(tmp_path, polarity):
    path = layouts.mirror(tmp_path / "mirror.gds", polarity=polarity)
    result = centroid.check(str(path), CELL, "s", ("in", "out"))
    print(result.line())
    assert result.passed, result.failures

    # Group every signal finger by its other net, though half carry drain on s
    layout, cell = load(str(path), CELL)
    found = centroid.fingers(layout, cell)
    groups, strays = centroid.group(found, "s")
    places = {net: sorted(round(f.position()[0], 3) for f in members) for net, members in groups.items()}
    drains = [f.nets for f in found if f.nets[1] == "s"]
    print(polarity, places, "drain on s:", drains)
    assert places == {"in": [1.75, 2.75], "out": [0.75, 3.75]}
    assert not strays
    assert drains
    assert {f.kind for f in found} == {f"sg13_lv_{polarity}mos"}


def test_mirror_with_reference_moved_two_grid_units_fails(tmp_path):
    path = layouts.mirror(tmp_path / "moved.gds", shift=10)
    result = centroid.check(str(path), CELL, "s", ("in", "out"))
    print(result.line())
    assert not result.passed
    assert result.distances[("in", "out")] == pytest.approx(10.0)
    assert "in and out 10.00 nm apart" in result.failures[0]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("dx,dy,passes", [(6, 0, False), (5, 0, True), (3, 4, True), (4, 4, False)])
def test_tolerance_edge_in_both_orders(tmp_path, dx, dy, passes, order):
    path = layouts.apart(tmp_path / "apart.gds", dx, dy)
    result = centroid.check(str(path), CELL, "s", order)
    print(dx, dy, order, result.line())
    assert result.passed is passes
    assert result.distances[order] == pytest.approx((dx * dx + dy * dy) ** 0.5)
    if not passes:
        assert f"centroids of {order[0]} and {order[1]}" in result.failures[0]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such GDS file"):
        centroid.check(str(tmp_path / "absent.gds"), CELL, "s", ("in", "out"))
    print("missing GDS refused")


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(CheckError, match="the GDS file is empty"):
        centroid.check(str(path), CELL, "s", ("in", "out"))
    print("empty GDS refused")


def test_gds_without_cells_fails(tmp_path):
    path = layouts.no_cell(tmp_path / "bare.gds")
    with pytest.raises(CheckError, match="holds no cell"):
        centroid.check(str(path), CELL, "s", ("in", "out"))
    print("cell-less GDS refused")


def test_gds_without_the_named_cell_fails(tmp_path):
    path = layouts.mirror(tmp_path / "mirror.gds")
    with pytest.raises(CheckError, match="no cell named 'other'"):
        centroid.check(str(path), "other", "s", ("in", "out"))
    print("unknown cell refused")


def test_group_with_no_finger_fails(tmp_path):
    path = layouts.mirror(tmp_path / "mirror.gds")
    with pytest.raises(CheckError, match="no finger in group mid"):
        centroid.check(str(path), CELL, "s", ("in", "out", "mid"))
    print("empty group refused")


def test_finger_off_the_common_net_fails(tmp_path):
    path = layouts.mirror(tmp_path / "stray.gds", stray=True)
    result = centroid.check(str(path), CELL, "s", ("in", "out"))
    print(result.line())
    assert not result.passed
    assert result.failures == ["sg13_lv_nmos finger at (0.750, 3.500) um has neither diffusion on s (in, out)"]


def test_layout_with_no_transistor_fails(tmp_path):
    path = layouts.no_devices(tmp_path / "metal.gds")
    with pytest.raises(CheckError, match="no transistor found"):
        centroid.check(str(path), CELL, "s", ("in", "out"))
    print("device-less layout refused")


def test_common_net_without_label_fails(tmp_path):
    path = layouts.mirror(tmp_path / "unlabelled.gds", labelled=("in", "out", "b"))
    with pytest.raises(CheckError, match="no label for the common net 's'"):
        centroid.check(str(path), CELL, "s", ("in", "out"))
    print("unlabelled common net refused")


@pytest.mark.parametrize("groups", [("in",), ("in", "in"), ()])
def test_fewer_than_two_groups_fail(tmp_path, groups):
    path = layouts.mirror(tmp_path / "mirror.gds")
    with pytest.raises(CheckError, match="at least two distinct groups"):
        centroid.check(str(path), CELL, "s", groups)
    print(groups, "refused")


SWEPT = [(name, "s", ("in", "out")) for name in swept.MIRRORS] + [(name, "tail", ("outp", "outn")) for name in swept.PAIRS]


@pytest.mark.parametrize("name,common,groups", SWEPT, ids=[name for name, _, _ in SWEPT])
def test_swept_cell_passes(tmp_path, name, common, groups):
    built = swept.build(name)
    path = tmp_path / f"{name}.gds"
    write_gds(built.cell.design, str(path))
    result = centroid.check(str(path), name, common, groups)
    print(result.line())
    assert result.passed, result.failures

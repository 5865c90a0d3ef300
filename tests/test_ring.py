"""Guard rings"""

import klayout.db as db
import pytest

from laypix.draw import Cell
from laypix.export import to_layout
from laypix.primitives.ring import draw_ring, ringed_device
from laypix.tech import LAYERS, ParameterError


def merged(layout, name):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


@pytest.mark.parametrize("kind,layers", [("p", ["Activ", "Metal1", "pSD"]), ("n", ["Activ", "Metal1"])])
def test_ring_layers_close_around_the_box(kind, layers):
    cell = Cell("ring_only")
    outer, hole = draw_ring(cell, kind, (0, 0, 3000, 2000), contacts=2)
    layout = to_layout(cell.design)
    for name in layers:
        region = merged(layout, name)
        polygons = list(region.each())
        print(kind, name, len(polygons), [p.holes() for p in polygons])
        assert len(polygons) == 1 and polygons[0].holes() == 1
    assert hole[0] < 0 and hole[1] < 0 and hole[2] > 3000 and hole[3] > 2000


def test_n_ring_draws_well_over_its_inside_and_no_implant():
    cell = Cell("ring_only")
    outer, _ = draw_ring(cell, "n", (0, 0, 3000, 2000))
    layout = to_layout(cell.design)
    assert merged(layout, "pSD").is_empty()
    well = merged(layout, "NWell")
    assert well.bbox().contains(db.Point(1500, 1000)) and well.bbox().left < outer[0]


@pytest.mark.parametrize("contacts", [0, -1, 1.5])
def test_garbled_ring_width_fails(contacts):
    with pytest.raises(ParameterError, match="contact"):
        draw_ring(Cell("r"), "p", (0, 0, 1000, 1000), contacts=contacts)


def test_unknown_ring_kind_and_empty_box_fail():
    with pytest.raises(ParameterError, match="kind"):
        draw_ring(Cell("r"), "x", (0, 0, 1000, 1000))
    with pytest.raises(ParameterError, match="empty"):
        draw_ring(Cell("r"), "p", (0, 0, 0, 1000))


def test_ringed_device_has_one_ring_port():
    built = ringed_device("ring_p_nlv", "n", "lv", w=0.5, l=0.13)
    assert built.cell.ports.count("ring") == 1
    assert ".subckt ring_p_nlv d g s ring" in built.schematic.text()

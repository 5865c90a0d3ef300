"""GDS export"""

import klayout.db as db
import numpy as np
import pytest
from laygo2.object.physical import Pin

from laypix.export import to_layout, write_gds
from laypix.primitives.mirror import mirror
from laypix.tech import LAYERS, KitError


def labels(layout, cell):
    found = {}
    for name in ("Metal1.text", "Metal2.text", "Metal3.text"):
        for shape in cell.shapes(layout.layer(*LAYERS[name])).each():
            if shape.is_text():
                found[shape.text.string] = name
    return found


def test_every_port_is_labelled_on_metal_in_the_top_cell(tmp_path):
    built = mirror("mirror_x", fingers=2, ratio=3)
    path = write_gds(built.cell.design, str(tmp_path / "mirror_x.gds"))
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    found = labels(layout, top)
    print(found)
    assert top.name == "mirror_x"
    assert found == {"in": "Metal1.text", "b": "Metal1.text", "s": "Metal2.text", "out": "Metal2.text"}


def test_devices_are_kit_pcell_variants():
    built = mirror("mirror_x", fingers=2, ratio=1)
    layout = to_layout(built.cell.design)
    top = layout.top_cell()
    names = {layout.cell(i.cell_index).pcell_declaration().name() for i in top.each_inst()}
    libraries = {layout.cell(i.cell_index).library().name() for i in top.each_inst()}
    assert names == {"nmos"} and libraries == {"SG13_dev"}
    assert top.child_instances() == 6


def test_pin_off_a_pin_layer_fails():
    built = mirror("mirror_x", fingers=2, ratio=1)
    built.cell.design.append(Pin(xy=np.array([[0, 0], [200, 200]]), layer=["Metal1", "drawing"], name="bad", netname="bad"))
    with pytest.raises(KitError, match="not a pin layer"):
        to_layout(built.cell.design)


def test_unknown_layer_fails():
    built = mirror("mirror_x", fingers=2, ratio=1)
    built.cell.rect("Activ", (0, 0, 100, 100))
    rect = list(built.cell.design.rects.values())[-1]
    rect.layer = ["Metal9", "drawing"]
    with pytest.raises(KitError, match="not in the SG13G2 layer map"):
        to_layout(built.cell.design)


def test_off_grid_shape_fails():
    from laypix.draw import Cell
    from laypix.tech import ParameterError

    with pytest.raises(ParameterError, match="off the 5 nm grid"):
        Cell("c").rect("Metal1", (0, 0, 161, 200))

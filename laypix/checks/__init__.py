"""Own layout checks on written GDS"""

import os

import klayout.db as db

from laypix.tech import LAYERS


class CheckError(RuntimeError):
    """A check that could not read what it must judge."""


class Verdict:
    """A check's result on one cell, passed while it lists no failure."""

    @property
    def passed(self):
        return not self.failures


def load(path, cell_name):
    """The layout of a GDS file and its named cell; a missing, empty or cell-less file raises CheckError."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such GDS file")
    if os.path.getsize(path) == 0:
        raise CheckError(f"{path}: the GDS file is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable GDS file ({error})") from None
    if layout.cells() == 0:
        raise CheckError(f"{path}: the GDS file holds no cell")
    cell = layout.cell(cell_name)
    if cell is None:
        found = ", ".join(sorted(c.name for c in layout.each_cell()))
        raise CheckError(f"{path}: no cell named {cell_name!r} (found {found})")
    return layout, cell


def region(layout, cell, name):
    """Every shape of a layer under the cell, flattened and merged."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, name):
    """Points of the cell's own labels on one text layer, by text."""
    found = {}
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return found
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found.setdefault(shape.text_string, []).append(shape.text_pos)
    return found

"""Raw-shape layouts for the centroid check"""

import klayout.db as db

from laypix.tech import LAYERS

CELL = "centroid_case"
WIDTH = 1000
LENGTH = 500
DIFFUSION = 500
CONTACT = 160
ENCLOSURE = 70
EXTENSION = 180


def _layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(CELL)


def _box(layout, cell, name, box):
    cell.shapes(layout.layer(*LAYERS[name])).insert(box)


def strip(layout, cell, x, y, nets, shifts=None, labelled=None, polarity="n"):
    """One Activ strip at (x, y) with a diffusion per net and a gate between each pair.

    A shift moves one gate along the strip in nm, so that its diffusions on either side
    change width by the same amount.
    """
    shifts = shifts or [0] * (len(nets) - 1)
    pitch = DIFFUSION + LENGTH
    right = x + len(nets) * DIFFUSION + (len(nets) - 1) * LENGTH
    _box(layout, cell, "Activ", db.Box(x, y, right, y + WIDTH))
    if polarity == "p":
        _box(layout, cell, "pSD", db.Box(x - 200, y - 200, right + 200, y + WIDTH + 200))

    # Draw gates
    gates = []
    for i, shift in enumerate(shifts):
        left = x + DIFFUSION + i * pitch + shift
        _box(layout, cell, "GatPoly", db.Box(left, y - EXTENSION, left + LENGTH, y + WIDTH + EXTENSION))
        gates.append((left, left + LENGTH))

    # Contact each diffusion and label its pad
    edges = [x] + [edge for gate in gates for edge in gate] + [right]
    for i, net in enumerate(nets):
        centre = (edges[2 * i] + edges[2 * i + 1]) // 2
        middle = y + WIDTH // 2
        half = CONTACT // 2
        _box(layout, cell, "Cont", db.Box(centre - half, middle - half, centre + half, middle + half))
        pad = half + ENCLOSURE
        _box(layout, cell, "Metal1", db.Box(centre - pad, middle - pad, centre + pad, middle + pad))
        if labelled is None or net in labelled:
            text = db.Text(net, db.Trans(db.Point(centre, middle)))
            cell.shapes(layout.layer(*LAYERS["Metal1.text"])).insert(text)
    return gates


def mirror(path, shift=0, polarity="n", stray=False, labelled=None):
    """O R R O on one shared strip, a dummy on its own strip at each end."""
    layout, cell = _layout()
    nets = ["out", "s", "in", "s", "out"]
    strip(layout, cell, 0, 0, nets, [0, shift, shift, 0], labelled, polarity)
    strip(layout, cell, -2000, 0, ["b", "b"], labelled=labelled, polarity=polarity)
    strip(layout, cell, 6000, 0, ["b", "b"], labelled=labelled, polarity=polarity)
    if stray:
        strip(layout, cell, 0, 3000, ["in", "out"], labelled=labelled, polarity=polarity)
    layout.write(str(path))
    return path


def apart(path, dx, dy):
    """Two 'in' fingers symmetric about x = 0 and one 'out' finger offset by (dx, dy) nm."""
    layout, cell = _layout()
    half = (2 * DIFFUSION + LENGTH) // 2
    strip(layout, cell, -3000 - half, 0, ["s", "in"])
    strip(layout, cell, 3000 - half, 0, ["in", "s"])
    strip(layout, cell, -half + dx, dy, ["out", "s"])
    layout.write(str(path))
    return path


def no_devices(path):
    """Labelled Metal1 with no transistor."""
    layout, cell = _layout()
    for i, net in enumerate(["in", "out", "s"]):
        _box(layout, cell, "Metal1", db.Box(i * 1000, 0, i * 1000 + 300, 300))
        cell.shapes(layout.layer(*LAYERS["Metal1.text"])).insert(db.Text(net, db.Trans(db.Point(i * 1000 + 150, 150))))
    layout.write(str(path))
    return path


def no_cell(path):
    """A GDS whose layout holds no cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.write(str(path))
    return path

"""Damaged guard rings"""

import klayout.db as db

from laypix.tech import LAYERS


def _layer(layout, name):
    return layout.layer(*LAYERS[name])


def _replace(layout, cell, name, region):
    index = _layer(layout, name)
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(_layer(layout, name))).merged()


def open_layout(source, cell_name):
    """A flat copy of a built cell."""
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell(cell_name)
    cell.flatten(True)
    return layout, cell


def band_geometry(layout, cell):
    """Outer box of the ring's Activ band, and the box of every gate and MIM inside it."""
    active = _region(layout, cell, "Activ")
    inside = (_region(layout, cell, "GatPoly") & active) + _region(layout, cell, "MIM")
    return active.bbox(), inside.bbox()


def right_side(layout, cell, gap):
    """A box across the ring's right side, gap tall, clear of every device."""
    outer, devices = band_geometry(layout, cell)
    x0 = (devices.right + outer.right) // 2
    middle = (outer.bottom + outer.top) // 2
    return db.Box(x0, middle - gap // 2, outer.right + 2000, middle + gap - gap // 2)


def cut(source, cell_name, target, layer, gap=1000):
    """Open the ring's right side on one layer only."""
    layout, cell = open_layout(source, cell_name)
    box = right_side(layout, cell, gap)
    _replace(layout, cell, layer, _region(layout, cell, layer) - db.Region(box))
    layout.write(target)
    return target


def patch(source, cell_name, target, layer, size=600):
    """Draw a square of a layer on the middle of the ring's right side."""
    layout, cell = open_layout(source, cell_name)
    outer, _ = band_geometry(layout, cell)
    x = outer.right - 150
    y = (outer.bottom + outer.top) // 2
    cell.shapes(_layer(layout, layer)).insert(db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))
    layout.write(target)
    return target


def well_over_band_only(source, cell_name, target):
    """Shrink the NWell to a band over the ring's Activ, so the devices inside sit in islands."""
    layout, cell = open_layout(source, cell_name)
    outer, devices = band_geometry(layout, cell)
    well = _region(layout, cell, "NWell")
    hole = db.Box(devices.left - 400, devices.bottom - 400, devices.right + 400, devices.top + 400)
    _replace(layout, cell, "NWell", well - db.Region(hole))
    layout.write(target)
    return target


def well_notch(source, cell_name, target):
    """Cut the NWell back from the right, through the band, past the rightmost PMOS."""
    layout, cell = open_layout(source, cell_name)
    outer, devices = band_geometry(layout, cell)
    middle = (devices.bottom + devices.top) // 2
    notch = db.Box(devices.right - 100, middle - 50, outer.right + 2000, middle + 50)
    _replace(layout, cell, "NWell", _region(layout, cell, "NWell") - db.Region(notch))
    layout.write(target)
    return target


def gate_outside(source, cell_name, target):
    """Add a small transistor, Activ crossed by GatPoly, to the left of the ring."""
    layout, cell = open_layout(source, cell_name)
    outer, _ = band_geometry(layout, cell)
    x = outer.left - 2000
    cell.shapes(_layer(layout, "Activ")).insert(db.Box(x - 300, 0, x + 300, 500))
    cell.shapes(_layer(layout, "GatPoly")).insert(db.Box(x - 65, -180, x + 65, 680))
    layout.write(target)
    return target


def ring_band(layout, cell, label):
    """The Activ band polygon of the ring labelled on Metal1 in a flat cell, and its hole."""
    points = [shape.text_pos for shape in cell.shapes(_layer(layout, "Metal1.text")).each()
              if shape.is_text() and shape.text_string == label]
    assert len(points) == 1, f"{cell.name}: {len(points)} labels '{label}' on Metal1"
    point = points[0]
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    bands = list(_region(layout, cell, "Activ").interacting(probe).each())
    assert len(bands) == 1 and bands[0].holes() == 1, f"{cell.name}: no one-hole Activ band at '{label}'"
    return bands[0], db.Region(db.Polygon(list(bands[0].each_point_hole(0))))


def group_outside(source, cell_name, target, label, margin=2000):
    """Move everything inside the ring labelled on Metal1, on every layer, to the right of the whole cell.

    The ring stays where it is, so the group it held lies outside it; shapes that cross the band
    (wires onto the ring, the well under it) are cut at the band's inner edge.
    """
    layout, cell = open_layout(source, cell_name)
    _, hole = ring_band(layout, cell, label)
    shift = cell.bbox().right - hole.bbox().left + margin
    for index in layout.layer_indexes():
        shapes = db.Region(cell.shapes(index)).merged()
        inside = shapes & hole
        if inside.is_empty():
            continue
        texts = [shape.text for shape in cell.shapes(index).each() if shape.is_text()]
        cell.shapes(index).clear()
        cell.shapes(index).insert((shapes - hole) + inside.moved(shift, 0))
        for text in texts:
            cell.shapes(index).insert(text)
    layout.write(target)
    return target

"""laygo2 design to GDS"""

import os

from laypix.draw import rect_box
from laypix.tech import CELL_LIBRARY, LAYERS, LIBRARY, VIA_LIBRARY, KitError, kit_library, templates, via_shapes


def to_layout(design):
    """A klayout.db Layout holding the design as its top cell.

    Kit devices become SG13_dev PCell variants. A block's primitives become one cell each, named
    after the primitive, with their PCell variants under them, and its routing vias plain shapes.
    Ports are labelled in the top cell only.
    """
    import klayout.db as db

    kit_library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(design.name)
    _draw(layout, top, design, (0, 0), variants={}, parts={})

    # Label every port on its metal, in the top cell
    for pin in design.pins.values():
        name, purpose = pin.layer
        if purpose != "pin":
            raise KitError(f"port {pin.netname} is on {pin.layer}, not a pin layer")
        (x0, y0), (x1, y1) = pin.xy
        box = db.Box(int(x0), int(y0), int(x1), int(y1))
        top.shapes(layer_index(layout, [name, "pin"])).insert(box)
        top.shapes(layer_index(layout, [name, "text"])).insert(db.Text(pin.netname, db.Trans(box.center())))
    return layout


def _draw(layout, target, design, offset, variants, parts):
    """Draw a design's shapes and instances into a cell, moved by offset."""
    import klayout.db as db

    dx, dy = offset

    # Rectangles, routed wires grown by their extensions
    for rect in design.rects.values():
        x0, y0, x1, y1 = rect_box(rect)
        target.shapes(layer_index(layout, rect.layer)).insert(db.Box(x0 + dx, y0 + dy, x1 + dx, y1 + dy))

    for instance in design.instances.values():
        x, y = (int(v) for v in instance.xy)
        if instance.transform != "R0":
            raise KitError(f"instance {instance.name} is turned ({instance.transform}); laypix places instances upright")

        # Routing vias as plain shapes
        if instance.libname == VIA_LIBRARY:
            for layer, (bx0, by0, bx1, by1) in via_shapes(instance.cellname):
                target.shapes(layer_index(layout, [layer, "drawing"])).insert(
                    db.Box(bx0 + x + dx, by0 + y + dy, bx1 + x + dx, by1 + y + dy))
            continue

        # A primitive of a block: one cell for each, drawn once, its origin at its template's
        if instance.libname == CELL_LIBRARY:
            template = getattr(instance, "template", None)
            if template is None:
                raise KitError(f"instance {instance.name} of {instance.cellname} carries no template to draw")
            if instance.cellname not in parts:
                if layout.has_cell(instance.cellname):
                    raise KitError(f"cell name {instance.cellname} is taken twice")
                cell = layout.create_cell(instance.cellname)
                _draw(layout, cell, template.built.cell.design, template.offset, variants, parts)
                parts[instance.cellname] = cell.cell_index()
            target.insert(db.CellInstArray(parts[instance.cellname], db.Trans(db.Point(x + dx, y + dy))))
            continue

        # Kit devices as PCell variants, one per parameter set
        if instance.libname != LIBRARY:
            raise KitError(f"instance {instance.name} is of library {instance.libname}, not {LIBRARY}")
        template = templates()[instance.cellname]
        params = template.pcell_params({k: instance.params[k] for k in ("w", "l")})
        key = (instance.cellname, tuple(sorted(params.items())))
        if key not in variants:
            cell = layout.create_cell(instance.cellname, LIBRARY, params)
            if cell is None:
                raise KitError(f"{LIBRARY} has no PCell {instance.cellname!r}")
            variants[key] = cell.cell_index()
        target.insert(db.CellInstArray(variants[key], db.Trans(db.Point(x + dx, y + dy))))


def layer_index(layout, layer):
    name, purpose = layer
    key = name if purpose == "drawing" else f"{name}.{purpose}"
    if key not in LAYERS:
        raise KitError(f"layer {name}/{purpose} is not in the SG13G2 layer map")
    return layout.layer(*LAYERS[key])


def write_gds(design, path):
    """Write the design, PCells flattened into static cells, as GDS."""
    layout = to_layout(design)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    return path

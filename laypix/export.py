"""laygo2 design to GDS"""

import os

from laypix.tech import LAYERS, LIBRARY, KitError, kit_library, templates


def to_layout(design):
    """A klayout.db Layout holding the design as its top cell, PCells as SG13_dev variants."""
    import klayout.db as db

    kit_library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(design.name)

    # Draw rectangles
    for rect in design.rects.values():
        layer = layer_index(layout, rect.layer)
        (x0, y0), (x1, y1) = rect.xy
        top.shapes(layer).insert(db.Box(int(x0), int(y0), int(x1), int(y1)))

    # Place PCell variants, one per parameter set
    variants = {}
    for instance in design.instances.values():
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
        x, y = (int(v) for v in instance.xy)
        top.insert(db.CellInstArray(variants[key], db.Trans(db.Point(x, y))))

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

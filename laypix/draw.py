"""Drawing on a laygo2 design"""

import math

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from laypix.tech import (CELL_LIBRARY, GRID, LAYERS, LIBRARY, MARKERS, SPACING, VIA_LIBRARY, ParameterError, rules,
                         templates, via_shapes)

# Metals from bottom to top, and the cut above each
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")


def _box(box):
    x0, y0, x1, y1 = (int(v) for v in box)
    if x0 > x1:
        x0, x1 = x1, x0
    if y0 > y1:
        y0, y1 = y1, y0
    for v in (x0, y0, x1, y1):
        if v % GRID:
            raise ParameterError(f"shape {box} is off the {GRID} nm grid")
    return x0, y0, x1, y1


def rect_box(rect):
    """A rectangle's box, a routed wire's grown by its extensions."""
    (x0, y0), (x1, y1) = rect.bbox
    hx, hy = int(rect.hextension), int(rect.vextension)
    return (int(x0) - hx, int(y0) - hy, int(x1) + hx, int(y1) + hy)


def _placed_shapes(owner, instance):
    """Shapes of a routing via or of a placed cell, as layer name -> boxes in the owner's coordinates."""
    x, y = (int(v) for v in instance.xy)
    found = {}
    if instance.libname == VIA_LIBRARY:
        for layer, box in via_shapes(instance.cellname):
            found.setdefault(layer, []).append((box[0] + x, box[1] + y, box[2] + x, box[3] + y))
        return found
    template = getattr(instance, "template", None)
    if instance.libname != CELL_LIBRARY or template is None:
        raise ParameterError(f"{owner}: instance {instance.name} is neither a kit PCell, a placed cell nor a via")
    dx, dy = template.offset[0] + x, template.offset[1] + y
    for layer, boxes in template.built.cell.shapes_by_layer().items():
        found[layer] = [(b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy) for b in boxes]
    return found


def union(boxes):
    """Smallest box holding every box."""
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def grow(box, by):
    """A box grown by a margin on every side."""
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def length_for_area(width, area_nm2):
    """Length in nm, on the grid, that gives a wire of this width at least an area."""
    return GRID * -(-area_nm2 // (width * GRID))


def contacts_along(start, stop, size, space):
    """Centres of a row of cuts, each size wide, spread over start..stop."""
    pitch = size + space
    count = max(1, (stop - start - size) // pitch + 1)
    used = (count - 1) * pitch + size
    first = start + GRID * round((stop - start - used) / 2 / GRID) + size // 2
    return [first + i * pitch for i in range(count)]


class Cell:
    """A laygo2 design with the helpers the primitives share."""

    def __init__(self, name):
        self.name = name
        self.design = Design(name=name, libname="laypix")
        self.count = 0
        self.ports = []

    def _name(self, prefix):
        self.count += 1
        return f"{prefix}{self.count}"

    def rect(self, layer, box, net=None):
        x0, y0, x1, y1 = _box(box)
        self.design.append(Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"], name=self._name("r"), netname=net))
        return (x0, y0, x1, y1)

    def place(self, template, params, xy, name):
        """An instance of a transistor template with its PCell origin at xy."""
        instance = template.generate(name=name, params=params, transform="R0")
        template.geometry(params)
        x, y = (int(v) for v in xy)
        if x % GRID or y % GRID:
            raise ParameterError(f"instance {name} at {xy} is off the {GRID} nm grid")
        instance.xy = np.array([x, y])
        instance.params = dict(params)
        self.design.append(instance)
        return instance

    def via1(self, x, y, net=None):
        """Via1 centred at x, y with Metal1 and Metal2 enclosure."""
        r = rules()
        half = r["V1_a"] // 2
        cut = (x - half, y - half, x + half, y + half)
        self.rect("Via1", cut)
        self.rect("Metal1", (cut[0] - r["V1_c"], cut[1] - r["V1_c1"], cut[2] + r["V1_c"], cut[3] + r["V1_c1"]), net)
        self.rect("Metal2", (cut[0] - r["V1_c1"], cut[1] - r["Vn_c"], cut[2] + r["V1_c1"], cut[3] + r["Vn_c"]), net)

    def via_stack(self, x, y, bottom="Metal1", top="Metal2", net=None):
        """Stacked vias centred at x, y from one metal up to another, each metal a square pad.

        Every pad meets its metal's minimum width and area, so a stack can land on a wire or stand alone.
        Returns the pad box of each metal.
        """
        if bottom not in METALS or top not in METALS or METALS.index(bottom) >= METALS.index(top):
            raise ParameterError(f"no via stack from {bottom} up to {top}")
        low, high = METALS.index(bottom), METALS.index(top)
        r = rules()
        cut = {"Via1": r["V1_a"], "Via2": r["Vn_a"], "Via3": r["Vn_a"], "Via4": r["Vn_a"], "TopVia1": r["TV1_a"]}
        below = {"Via1": r["V1_c1"], "Via2": r["Vn_c1"], "Via3": r["Vn_c1"], "Via4": r["Vn_c1"], "TopVia1": r["TV1_c"]}
        above = {"Via1": r["Vn_c1"], "Via2": r["Vn_c1"], "Via3": r["Vn_c1"], "Via4": r["Vn_c1"], "TopVia1": r["TV1_d"]}
        # Minimum width and area (areas in the table read 1000 times too large, so nm2 / 1000)
        width = {"Metal1": (r["M1_a"], r["M1_d"]), "TopMetal1": (r["TM1_a"], 0)}
        pads = {}
        for level in range(low, high + 1):
            metal = METALS[level]
            need = 0
            if level > low:
                via = CUTS[level - 1]
                need = max(need, cut[via] + 2 * above[via])
            if level < high:
                via = CUTS[level]
                need = max(need, cut[via] + 2 * below[via])
            least, area = width.get(metal, (r["Mn_a"], r["Mn_d"]))
            side = max(need, least, math.ceil(math.sqrt(area * 1000)))
            half = 2 * GRID * -(-side // (2 * GRID)) // 2
            pads[metal] = self.rect(metal, (x - half, y - half, x + half, y + half), net)
        for level in range(low, high):
            via = CUTS[level]
            half = cut[via] // 2
            self.rect(via, (x - half, y - half, x + half, y + half))
        return pads

    def port(self, name, layer, box):
        """A port: its pin shape and, on export, its label in the top cell."""
        if name in self.ports:
            raise ParameterError(f"{self.name}: port {name} is drawn twice")
        x0, y0, x1, y1 = _box(box)
        self.design.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "pin"], name=name, netname=name))
        self.ports.append(name)

    def instance_boxes(self, layer):
        """Boxes of a layer inside the placed PCells, in cell coordinates."""
        found = []
        for instance in self.design.instances.values():
            template = templates()[instance.cellname]
            params = {k: instance.params[k] for k in ("w", "l")}
            geometry = template.geometry(params)
            x, y = (int(v) for v in instance.xy)
            for b in geometry.shapes.get(LAYERS[layer], []):
                found.append((b[0] + x, b[1] + y, b[2] + x, b[3] + y))
        return found

    def cover(self, layer):
        """One rectangle of a layer over all of it that the placed PCells draw."""
        boxes = self.instance_boxes(layer)
        if not boxes:
            raise ParameterError(f"{self.name}: no placed device draws {layer}")
        return self.rect(layer, (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes)))

    def extent(self):
        """Bounding box of everything drawn so far, PCells, placed cells and vias included."""
        boxes = [rect_box(rect) for rect in self.design.rects.values()]
        for instance in self.design.instances.values():
            x, y = (int(v) for v in instance.xy)
            if instance.libname == LIBRARY:
                template = templates()[instance.cellname]
                bbox = template.geometry({k: instance.params[k] for k in ("w", "l")}).bbox
                boxes.append((bbox[0][0] + x, bbox[0][1] + y, bbox[1][0] + x, bbox[1][1] + y))
            else:
                boxes.extend(box for shapes in _placed_shapes(self.name, instance).values() for box in shapes)
        if not boxes:
            raise ParameterError(f"{self.name} is empty")
        array = np.array(boxes)
        return (int(array[:, 0].min()), int(array[:, 1].min()), int(array[:, 2].max()), int(array[:, 3].max()))

    def shapes_by_layer(self):
        """Every drawn shape, PCells, placed cells and vias included, as layer name -> boxes in cell coordinates."""
        names = {value: key for key, value in LAYERS.items()}
        found = {}
        for rect in self.design.rects.values():
            found.setdefault(rect.layer[0], []).append(rect_box(rect))
        for instance in self.design.instances.values():
            if instance.libname != LIBRARY:
                for layer, boxes in _placed_shapes(self.name, instance).items():
                    found.setdefault(layer, []).extend(boxes)
                continue
            template = templates()[instance.cellname]
            geometry = template.geometry({k: instance.params[k] for k in ("w", "l")})
            x, y = (int(v) for v in instance.xy)
            for key, boxes in geometry.shapes.items():
                # Skip markers, and pins and labels (datatypes 2 and 25), which lie on drawn shapes
                if key in MARKERS.values() or key[1] in (2, 25):
                    continue
                name = names.get(key)
                if name is None:
                    raise ParameterError(f"{self.name}: {instance.cellname} draws layer {key[0]}/{key[1]}, which laypix can't space")
                found.setdefault(name, []).extend((b[0] + x, b[1] + y, b[2] + x, b[3] + y) for b in boxes)
        return found

    def keep_out(self, wider=None):
        """Box that holds every drawn shape grown by half of its layer's spacing rule.

        wider gives a layer a margin of its own in nm, such as a well on a net of its own.
        """
        r = rules()
        wider = wider or {}
        boxes = []
        for layer, shapes in self.shapes_by_layer().items():
            if layer not in SPACING:
                raise ParameterError(f"{self.name}: no spacing rule is known for {layer}")
            margin = wider.get(layer, GRID * -(-r[SPACING[layer]] // (2 * GRID)))
            boxes.extend(grow(box, margin) for box in shapes)
        if not boxes:
            raise ParameterError(f"{self.name} is empty")
        return union(boxes)

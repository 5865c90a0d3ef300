"""Guard-ring closure check"""

from dataclasses import dataclass, field

import klayout.db as db

from laypix.checks import CheckError, Verdict, labels, load, region

# Band layers of each ring kind; the kit's n-well tap draws no implant
BANDS = {"p": ("Activ", "pSD", "Metal1"), "n": ("Activ", "Metal1")}
KIND_NAMES = {"p": "p+", "n": "n-well"}


@dataclass
class RingResult(Verdict):
    """Verdict on one ring of a cell: failures empty when the ring is closed and encloses every device."""

    cell: str
    name: str
    kind: str
    scope: str = "all"
    failures: list = field(default_factory=list)

    def line(self):
        head = f"{self.cell}: ring '{self.name}' ({KIND_NAMES[self.kind]})"
        if self.passed:
            layers = list(BANDS[self.kind]) + (["NWell"] if self.kind == "n" else [])
            bands = ", ".join(layers[:-1]) + " and " + layers[-1]
            every = "every device" if self.scope == "all" else f"every {self.scope.upper()} device"
            return f"{head} closed on {bands}, encloses {every}"
        return f"{head} " + "; ".join(self.failures)


# Devices a ring must enclose: every one, or the transistors of one type where a block rings each group
SCOPES = ("all", "nmos", "pmos")


def devices(layout, cell, scope="all"):
    """Gate regions of every transistor and the MIM of every capacitor, or the gates of one type, merged."""
    if scope not in SCOPES:
        raise CheckError(f"ring scope must be one of {', '.join(SCOPES)}, got {scope!r}")
    gates = region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
    if scope == "nmos":
        return gates - region(layout, cell, "pSD")
    if scope == "pmos":
        return gates & region(layout, cell, "pSD")
    return gates + region(layout, cell, "MIM")


def _hole(polygon, index):
    return db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def _under(layer_region, point):
    """The merged polygons of a layer that touch a label point."""
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return layer_region.interacting(probe)


def check_ring(layout, cell, name, kind, scope="all"):
    """Judge one ring, found by its label on Metal1, layer by layer, round every device of its scope."""
    if kind not in BANDS:
        raise CheckError(f"ring kind must be 'p' or 'n', got {kind!r}")
    result = RingResult(cell.name, name, kind, scope)
    points = labels(layout, cell, "Metal1.text").get(name, [])
    if len(points) != 1:
        raise CheckError(f"{cell.name}: ring '{name}' needs exactly one label on Metal1, found {len(points)}")
    point = points[0]
    inside = devices(layout, cell, scope)
    if inside.is_empty():
        raise CheckError(f"{cell.name}: no device to enclose" + ("" if scope == "all" else f" of type {scope}"))

    # Each band layer: one polygon at the label with exactly one hole, around every device.
    # Metal1 straps from the band to dummies close loops of their own, which can even run
    # round every device, so the other layers are judged only where the Activ band lies.
    bands = {}
    footprint = None
    for layer in BANDS[kind]:
        shapes = region(layout, cell, layer)
        if footprint is not None:
            shapes = shapes & footprint
        found = _under(shapes, point)
        if found.count() != 1:
            result.failures.append(f"{layer} band missing at the label")
            continue
        polygon = next(found.each())
        if polygon.holes() == 0:
            result.failures.append(f"{layer} band is open (no hole)")
            continue
        holding = [h for h in range(polygon.holes()) if (inside - _hole(polygon, h)).is_empty()]
        if not holding:
            box = inside.bbox()
            result.failures.append(f"{layer} band has no hole around every device (devices span {box.left}..{box.right}, {box.bottom}..{box.top} nm)")
            continue
        strict = layer == "Activ" or footprint is not None
        if strict and polygon.holes() != 1:
            result.failures.append(f"{layer} band has {polygon.holes()} holes")
            continue
        bands[layer] = (polygon, holding[0])
        if layer == "Activ":
            footprint = db.Region(db.Polygon(list(polygon.each_point_hull()))) - _hole(polygon, holding[0])

    # n-well ring: no implant on its Activ, one hole-free NWell over the band and every PMOS
    if kind == "n":
        if "Activ" in bands:
            active = db.Region(bands["Activ"][0])
            if not (active & region(layout, cell, "pSD")).is_empty():
                result.failures.append("pSD lies on the band's Activ")
        well = _under(region(layout, cell, "NWell"), point)
        if well.count() != 1:
            result.failures.append("NWell missing at the label")
        else:
            polygon = next(well.each())
            if polygon.holes():
                result.failures.append(f"NWell has {polygon.holes()} hole{'s' if polygon.holes() > 1 else ''}")
            band = db.Region(bands["Activ"][0]) if "Activ" in bands else db.Region()
            if not (band - well).is_empty():
                result.failures.append("NWell leaves part of the band's Activ uncovered")
            pmos = pmos_active(layout, cell)
            if "Activ" in bands:
                pmos = pmos & _hole(*bands["Activ"])
            bare = pmos - well
            if not bare.is_empty():
                box = bare.bbox()
                result.failures.append(f"NWell leaves a PMOS uncovered near ({box.center().x}, {box.center().y}) nm")
    return result


def pmos_active(layout, cell):
    """Activ of every PMOS device: diffusion in pSD that a gate crosses."""
    active = region(layout, cell, "Activ")
    gates = region(layout, cell, "GatPoly") & active & region(layout, cell, "pSD")
    return active.interacting(gates) & region(layout, cell, "pSD")


def check(path, cell_name, rings):
    """Judge every named ring of a cell in a GDS; rings is a list of (label, kind) or (label, kind, scope)."""
    if not rings:
        raise CheckError(f"{cell_name}: no ring named to check")
    for ring in rings:
        if not isinstance(ring, (tuple, list)) or len(ring) not in (2, 3):
            raise CheckError(f"{cell_name}: a ring is (label, kind) or (label, kind, scope), got {ring!r}")
    layout, cell = load(path, cell_name)
    return [check_ring(layout, cell, *ring) for ring in rings]

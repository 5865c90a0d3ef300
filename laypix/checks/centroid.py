"""Gate-area centroid check"""

import itertools
import math
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from laypix.checks import CheckError, Verdict, labels, load, region

# Conducting layers from diffusion up, and the cuts between them
CONDUCTORS = ("Diffusion", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
CUTS = (("Diffusion", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"),
        ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3"))
TEXTS = {"Metal1": "Metal1.text", "Metal2": "Metal2.text", "Metal3": "Metal3.text"}


@dataclass
class Finger:
    """One extracted transistor: its class, diffusion nets and gate-area moments in database units.

    area2 is twice the gate area, moment_x and moment_y are six times its first moments, so
    that every figure stays an exact integer.
    """

    kind: str
    nets: tuple
    area2: int
    moment_x: int
    moment_y: int
    dbu: float

    def position(self):
        """Gate centroid in um."""
        return (self.moment_x / (3 * self.area2) * self.dbu, self.moment_y / (3 * self.area2) * self.dbu)

    def place(self):
        x, y = self.position()
        return f"{self.kind} finger at ({x:.3f}, {y:.3f}) um"


@dataclass
class CentroidResult(Verdict):
    """Verdict on one cell: failures empty when every pair of groups meets the tolerance."""

    cell: str
    common: str
    groups: tuple
    tolerance: float
    centroids: dict
    distances: dict
    failures: list = field(default_factory=list)

    @property
    def worst(self):
        return max(self.distances.values())

    def line(self):
        names = ", ".join(self.groups)
        if self.passed:
            return f"{self.cell}: centroids of {names} within {self.worst:.1f} nm"
        return f"{self.cell}: " + "; ".join(self.failures)


def _moments(polygon):
    """Twice the area and six times the first moments of a polygon, holes taken out."""
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
    totals = []
    for contour in contours:
        area2 = moment_x = moment_y = 0
        for a, b in zip(contour, contour[1:] + contour[:1]):
            cross = a.x * b.y - b.x * a.y
            area2 += cross
            moment_x += (a.x + b.x) * cross
            moment_y += (a.y + b.y) * cross
        sign = 1 if area2 >= 0 else -1
        totals.append((sign * area2, sign * moment_x, sign * moment_y))
    hull, holes = totals[0], totals[1:]
    return tuple(hull[i] - sum(hole[i] for hole in holes) for i in range(3))


def fingers(layout, cell):
    """Every transistor of a cell, extracted flat with net names from the top cell's labels."""
    extractor = db.LayoutToNetlist(cell.name, layout.dbu)
    layers = {name: region(layout, cell, name) for name in
              ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "pSD", "ThickGateOx")}

    # Derive gates and diffusion
    gate = layers["Activ"] & layers["GatPoly"]
    layers["Diffusion"] = layers["Activ"] - layers["GatPoly"]
    for name, shapes in layers.items():
        extractor.register(shapes, name)

    # Split gates by type and oxide
    kinds = {}
    for flavour, oxide in (("lv", gate - layers["ThickGateOx"]), ("hv", gate & layers["ThickGateOx"])):
        kinds[f"sg13_{flavour}_nmos"] = oxide - layers["pSD"]
        kinds[f"sg13_{flavour}_pmos"] = oxide & layers["pSD"]
    for kind, gates in kinds.items():
        extractor.register(gates, kind)

    # Extract devices with gate terminals on GatPoly
    for kind, gates in kinds.items():
        extractor.extract_devices(db.DeviceExtractorMOS3Transistor(kind),
                                  {"SD": layers["Diffusion"], "G": gates, "P": layers["GatPoly"], "tG": layers["GatPoly"]})

    # Connect conductors and attach labels
    for name in CONDUCTORS:
        extractor.connect(layers[name])
    for lower, upper in CUTS:
        extractor.connect(layers[lower], layers[upper])
    for metal, text_layer in TEXTS.items():
        texts = db.Texts()
        for text, points in labels(layout, cell, text_layer).items():
            for point in points:
                texts.insert(db.Text(text, db.Trans(point)))
        extractor.register(texts, text_layer)
        extractor.connect(layers[metal], texts)

    # Extract nets
    extractor.extract_netlist()
    try:
        extractor.check_extraction_errors()
    except RuntimeError as error:
        raise CheckError(f"{cell.name}: extraction failed ({error})") from None
    circuit = extractor.netlist().circuit_by_name(cell.name)
    poly = extractor.layer_of(layers["GatPoly"])

    # Read each device's gate shapes back from its gate terminal
    found = []
    for device in circuit.each_device() if circuit else ():
        nets = tuple(device.net_for_terminal(t) for t in ("S", "D"))
        nets = (nets[0].expanded_name() if nets[0] else "(open source)", nets[1].expanded_name() if nets[1] else "(open drain)")
        reference = device.terminal_ref("G")
        shapes = extractor.shapes_of_terminal(reference).get(poly) if reference else None
        if shapes is None or shapes.is_empty():
            raise CheckError(f"{cell.name}: device {device.expanded_name()} has no gate shapes")
        moments = [_moments(polygon) for polygon in shapes.merged().each()]
        area2, moment_x, moment_y = (sum(m[i] for m in moments) for i in range(3))
        found.append(Finger(device.device_class().name, nets, area2, moment_x, moment_y, layout.dbu))
    return found


def group(found, common):
    """Fingers by the diffusion net that is not the common one, and those with neither on it.

    KLayout names source and drain by geometry, so the drain of half the fingers in a shared
    row lies on the common net. A finger is grouped by its other diffusion net instead.
    """
    groups, strays = {}, []
    for finger in found:
        first, second = finger.nets
        if first == second:
            continue
        if common not in finger.nets:
            strays.append(finger)
            continue
        other = second if first == common else first
        groups.setdefault(other, []).append(finger)
    return groups, strays


def _centroid(members):
    """Exact area-weighted centroid in database units and twice the total area."""
    area2 = sum(f.area2 for f in members)
    return (Fraction(sum(f.moment_x for f in members), 3 * area2),
            Fraction(sum(f.moment_y for f in members), 3 * area2), area2)


def centroids(layout, cell, common):
    """Gate-area centroid of every group as net -> (x nm, y nm, area nm2), and the stray fingers."""
    groups, strays = group(fingers(layout, cell), common)
    nm = layout.dbu * 1000
    result = {}
    for net, members in groups.items():
        x, y, area2 = _centroid(members)
        result[net] = (float(x) * nm, float(y) * nm, area2 / 2 * nm * nm)
    return result, strays


def check(path, cell_name, common, groups, tolerance=5):
    """Judge whether the gate-area centroids of every pair of named groups coincide within tolerance nm."""
    groups = tuple(groups)
    if len(set(groups)) < 2:
        raise CheckError(f"{cell_name}: at least two distinct groups are needed, got {groups}")
    if common in groups:
        raise CheckError(f"{cell_name}: the common net {common!r} is also named as a group")
    layout, cell = load(path, cell_name)

    # Require a label on the common net
    named = set()
    for text_layer in TEXTS.values():
        named.update(labels(layout, cell, text_layer))
    if common not in named:
        raise CheckError(f"{cell_name}: no label for the common net {common!r} (found {', '.join(sorted(named)) or 'none'})")

    # Extract and group
    found = fingers(layout, cell)
    if not found:
        raise CheckError(f"{cell_name}: no transistor found")
    members, strays = group(found, common)
    empty = [net for net in groups if net not in members]
    if empty:
        raise CheckError(f"{cell_name}: no finger in group {', '.join(empty)} (groups found: {', '.join(sorted(members)) or 'none'})")

    # Compare every pair exactly, in database units
    nm = Fraction(str(layout.dbu)) * 1000
    exact = {net: _centroid(members[net]) for net in groups}
    result = CentroidResult(cell_name, common, groups, tolerance, {}, {})
    for net, (x, y, area2) in exact.items():
        result.centroids[net] = (float(x * nm), float(y * nm), float(area2 * nm * nm / 2))
    for first, second in itertools.combinations(groups, 2):
        squared = ((exact[first][0] - exact[second][0]) ** 2 + (exact[first][1] - exact[second][1]) ** 2) * nm * nm
        distance = math.sqrt(squared)
        result.distances[(first, second)] = distance
        if squared > Fraction(tolerance) ** 2:
            result.failures.append(f"centroids of {first} and {second} {distance:.2f} nm apart, over {tolerance} nm")

    # Fail fingers that touch the common net with neither diffusion
    for finger in strays:
        result.failures.append(f"{finger.place()} has neither diffusion on {common} ({', '.join(finger.nets)})")
    return result

"""Blocks from primitives"""

from laypix.draw import Cell, rect_box, union
from laypix.netlist import NAME, Subcircuit
from laypix.primitives import Built
from laypix.primitives.ring import band_width, clearance, draw_ring
from laypix.tech import GRID, ParameterError, placement_grid, routing_grid, rules

SIDES = ("right", "left", "above", "below")


def end_reach():
    """How far a wire's Metal2 runs past its end point: half a cut and the kit's end enclosure."""
    r = rules()
    return r["Vn_a"] // 2 + r["Vn_c1"]


def ring_reach(kind, contacts=1):
    """Distance in nm from a ring's inner box to its outer edge, its well or implant included."""
    r = rules()
    return clearance(kind) + band_width(contacts) + (r["NW_e"] if kind == "n" else r["pSD_c1"])


class Member:
    """A primitive placed in a block: its template, its laygo2 instance and the block net of each port."""

    def __init__(self, name, template, instance, nets):
        self.name = name
        self.template = template
        self.instance = instance
        self.nets = nets

    @property
    def built(self):
        return self.template.built

    @property
    def box(self):
        """The template's keep-out box in block coordinates."""
        (x0, y0), (x1, y1) = self.instance.bbox
        return (int(x0), int(y0), int(x1), int(y1))

    @property
    def extent(self):
        """The box of the member's drawn shapes in block coordinates."""
        x, y = (int(v) for v in self.instance.xy)
        x0, y0, x1, y1 = self.template.extent
        return (x0 + x, y0 + y, x1 + x, y1 + y)

    def pin(self, port):
        """Layer and box of a port's pin in block coordinates."""
        if port not in self.instance.pins:
            raise ParameterError(f"{self.name} has no port {port!r} (ports: {', '.join(sorted(self.instance.pins))})")
        pin = self.instance.pins[port]
        (x0, y0), (x1, y1) = pin.xy
        return pin.layer[0], (int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1)))

    def net(self, port):
        """Block net of a port; a port the block leaves alone becomes a net of the member's own."""
        return self.nets.get(port, f"{self.name}_{port}")


def _inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


class Block:
    """A laygo2 design of placed primitives, their guard rings and the wires between their ports.

    Primitives are placed by their templates on the placement grid, rings are drawn round groups of
    them, and wires run on Metal2 (vertical) and Metal3 (horizontal) tracks. finish() checks that
    every port is reached and writes the flat schematic from the members' own.
    """

    def __init__(self, name, ports):
        for word in [name, *ports]:
            if not NAME.match(word):
                raise ParameterError(f"{word!r} is not a SPICE name")
        self.name = name
        self.ports = list(ports)
        self.cell = Cell(name)
        self.design = self.cell.design
        self.members = {}
        self.templates = {}
        self.rings = {}
        self.reached = set()
        self.wired = set()
        self.first_wire = {}

    # Placement

    def place(self, built, name, xy, nets=None):
        """Place a built primitive with the lower left of its template at xy; nets maps its ports to block nets."""
        if not isinstance(built, Built):
            raise ParameterError(f"{self.name}: {name} must be a built primitive, got {type(built).__name__}")
        if not NAME.match(name) or name in self.members:
            raise ParameterError(f"{self.name}: member name {name!r} is no SPICE name or is taken")
        nets = dict(nets or {})
        unknown = set(nets) - set(built.schematic.ports)
        if unknown:
            raise ParameterError(f"{self.name}.{name}: {built.cell.name} has no ports {sorted(unknown)}")
        for net in nets.values():
            if not NAME.match(net):
                raise ParameterError(f"{self.name}.{name}: {net!r} is not a SPICE name")

        # One template, and one cell on export, for each distinct primitive
        part = built.cell.name
        if part == self.name:
            raise ParameterError(f"{self.name}: primitive {part} has the block's own name")
        template = self.templates.get(part)
        if template is None:
            template = self.templates[part] = built.template()
        elif template.built.params != built.params or template.built.schematic.text() != built.schematic.text():
            raise ParameterError(f"{self.name}: two different primitives are both named {part}")

        x, y = (int(v) for v in xy)
        if x % GRID or y % GRID:
            raise ParameterError(f"{self.name}.{name}: ({x}, {y}) is off the {GRID} nm placement grid")
        instance = template.generate(name=name)
        instance.template = template
        self.design.place(instance, placement_grid(), mn=[x // GRID, y // GRID])
        member = Member(name, template, instance, nets)
        self.members[name] = member
        return member

    def beside(self, member, built, side="right", gap=0):
        """Where a primitive's template abuts a placed member's on one side, aligned on the near edges."""
        if side not in SIDES:
            raise ParameterError(f"side must be one of {', '.join(SIDES)}, got {side!r}")
        (_, _), (width, height) = built.template().bbox()
        x0, y0, x1, y1 = member.box
        return {"right": (x1 + gap, y0), "left": (x0 - gap - int(width), y0),
                "above": (x0, y1 + gap), "below": (x0, y0 - gap - int(height))}[side]

    # Rings

    def ring(self, kind, members, net, contacts=1):
        """A p+ ring (kind "p") or an n-well ring with its NWell filled (kind "n") round members, on a block port."""
        if net not in self.ports:
            raise ParameterError(f"{self.name}: ring net {net!r} is not a port of the block")
        if net in self.rings:
            raise ParameterError(f"{self.name}: net {net} has a ring already")
        if not members:
            raise ParameterError(f"{self.name}: a ring needs members to enclose")
        # Clear the members' drawn shapes as a primitive's own ring does, not their keep-out boxes
        inner = union([member.extent for member in members])
        outer, hole = draw_ring(self.cell, kind, inner, contacts=contacts, port=net)
        self.rings[net] = (kind, outer, hole)
        self.wired.add(net)
        return outer, hole

    def _on_ring(self, net, point):
        """The ring band of a net under a point, as (box, runs across): across True on the top and bottom sides."""
        if net not in self.rings:
            raise ParameterError(f"{self.name}: net {net} has no ring to land on")
        _, outer, hole = self.rings[net]
        sides = [((outer[0], outer[1], outer[2], hole[1]), True), ((outer[0], hole[3], outer[2], outer[3]), True),
                 ((outer[0], outer[1], hole[0], outer[3]), False), ((hole[2], outer[1], outer[2], outer[3]), False)]
        for box, across in sides:
            if _inside(point, box):
                return box, across
        raise ParameterError(f"{self.name}: ({point[0]}, {point[1]}) is not on the ring of {net}")

    # Wires

    def wire(self, net, points, start=None, end=None):
        """A wire of a net through points, on Metal2 where it runs up or down and Metal3 across.

        Each end is None, a (member, port) pair or "ring". A Via1 lands an end on a Metal1 pin or
        the ring's band; an end on a Metal2 pin joins it directly. The first and last runs must be
        vertical, so that every end is on Metal2.
        """
        # Drop repeated points and the middle of straight runs
        given = [tuple(int(v) for v in point) for point in points]
        points = []
        for point in given:
            if points and point == points[-1]:
                continue
            if len(points) > 1 and (points[-2][0] == points[-1][0] == point[0] or points[-2][1] == points[-1][1] == point[1]):
                points[-1] = point
                continue
            points.append(point)
        if len(points) < 2:
            raise ParameterError(f"{self.name}: a wire of {net} needs two points at least")
        for a, b in zip(points, points[1:]):
            if (a[0] == b[0]) == (a[1] == b[1]):
                raise ParameterError(f"{self.name}: wire of {net} from {a} to {b} is not one straight run")
        if points[0][0] != points[1][0] or points[-1][0] != points[-2][0]:
            raise ParameterError(f"{self.name}: a wire of {net} must start and end with a vertical run")

        # Tracks of this wire on the block's Metal2/Metal3 grid
        xs = sorted({p[0] for p in points})
        ys = sorted({p[1] for p in points})
        grid = routing_grid("Metal2", "Metal3", xs=xs, ys=ys)
        mn = [(int(grid.vgrid.phy2abs(x)), int(grid.hgrid.phy2abs(y))) for x, y in points]
        drawn = self.design.route(grid=grid, mn=mn, via_tag=[False] + [True] * (len(points) - 2) + [False])
        drawn = drawn if isinstance(drawn, list) else [drawn]
        for shape in drawn:
            shape.netname = net

        # Land each end
        for spec, point in ((start, points[0]), (end, points[-1])):
            if spec is not None:
                self._land(net, spec, point)
        self.wired.add(net)
        self.first_wire.setdefault(net, rect_box(drawn[0]))
        return drawn

    def _land(self, net, spec, point):
        x, y = point
        if spec == "ring":
            _, across = self._on_ring(net, point)
            self._via1(point, "via1_h" if across else "via1_v")
            return
        if not (isinstance(spec, tuple) and len(spec) == 2):
            raise ParameterError(f"{self.name}: a wire end of {net} must be None, (member, port) or 'ring', got {spec!r}")
        name, port = spec
        if name not in self.members:
            raise ParameterError(f"{self.name}: no member {name!r}")
        member = self.members[name]
        if member.net(port) != net:
            raise ParameterError(f"{self.name}: {name}.{port} is on {member.net(port)}, not on {net}")
        layer, box = member.pin(port)

        # A Via1 sits on a Metal1 pin; a Metal2 wire need only overlap a Metal2 pin with its end
        reach = end_reach() if layer == "Metal2" else 0
        if not (box[0] <= x <= box[2] and box[1] - reach <= y <= box[3] + reach):
            raise ParameterError(f"{self.name}: wire of {net} ends at ({x}, {y}), off the pin of {name}.{port} {box}")
        if layer == "Metal1":
            self._via1(point, "via1_v" if box[3] - box[1] >= box[2] - box[0] else "via1_h")
        elif layer != "Metal2":
            raise ParameterError(f"{self.name}: {name}.{port} is on {layer}, which a wire can't land on yet")
        self.reached.add((name, port))

    def _via1(self, point, via):
        grid = routing_grid("Metal1", "Metal2", xs=[point[0]], ys=[point[1]], via=via)
        self.design.via(grid=grid, mn=[int(grid.vgrid.phy2abs(point[0])), int(grid.hgrid.phy2abs(point[1]))])

    # Finish

    def finish(self, params=None):
        """Check that every port is reached, label the ports, and write the flat schematic."""
        for port in self.ports:
            if port not in self.wired:
                raise ParameterError(f"{self.name}: port {port} is reached by no wire")

        # A pin whose net joins it to anything else must be reached by a wire
        attached = {}
        for member in self.members.values():
            for port, net in member.nets.items():
                attached.setdefault(net, []).append((member.name, port))
        for net, pins in attached.items():
            joined = len(pins) > 1 or net in self.ports or net in self.rings
            for pin in pins:
                if joined and pin not in self.reached:
                    raise ParameterError(f"{self.name}: port {pin[0]}.{pin[1]} (net {net}) is reached by no wire")

        # Label each port on its first wire; a ring carries its own label
        for port in self.ports:
            if port not in self.rings:
                self.cell.port(port, "Metal2", self.first_wire[port])

        # Schematic: every member's devices on block nets, as one flat list of kit devices
        schematic = Subcircuit(self.name, self.ports, bare=[net for net in self.rings])
        for member in self.members.values():
            for reference, nets, model in member.built.schematic.devices:
                schematic.add(f"X{member.name}_{reference[1:]}", [member.net(n) for n in nets], model)
        return Built(self.cell, schematic, dict(params or {}, parts=sorted(self.templates)))

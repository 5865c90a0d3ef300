"""Guard rings"""

from laypix.draw import Cell, contacts_along, length_for_area
from laypix.netlist import Subcircuit
from laypix.primitives import Built
from laypix.tech import GRID, ParameterError, channel_length, finger_width, rules, snap, template

KINDS = ("p", "n")


def band_width(contacts=1):
    """Width of the ring's Activ and Metal1 band in nm for a number of contacts across."""
    r = rules()
    if not isinstance(contacts, int) or contacts < 1:
        raise ParameterError(f"a ring is at least one contact wide, got {contacts!r}")
    return contacts * r["Cnt_a"] + (contacts - 1) * r["Cnt_b"] + 2 * r["Cnt_c"]


def clearance(kind):
    """Gap in nm from the inner box to the ring's Activ."""
    r = rules()
    if kind == "p":
        return snap(max(r["pSD_d"], r["TGO_b"], r["Act_b"]) + r["pSD_c1"] + 2 * GRID)
    return snap(max(r["TGO_b"], r["Act_b"], r["NW_d"]) + 2 * GRID)


def draw_ring(cell, kind, inner, contacts=1, port="ring"):
    """A closed tap band around the inner box; returns the band's outer box and its hole.

    Kind "p" draws a p+ substrate ring (Activ, pSD, Cont, Metal1), kind "n" an n-well ring (Activ, Cont,
    Metal1, and NWell over the ring and all it encloses).
    """
    if kind not in KINDS:
        raise ParameterError(f"ring kind must be 'p' or 'n', got {kind!r}")
    r = rules()
    x0, y0, x1, y1 = (snap(v) for v in inner)
    if x1 <= x0 or y1 <= y0:
        raise ParameterError(f"ring inner box {inner} is empty")
    width = band_width(contacts)
    gap = clearance(kind)

    # Activ band, drawn as four overlapping sides
    ax0, ay0, ax1, ay1 = x0 - gap - width, y0 - gap - width, x1 + gap + width, y1 + gap + width
    sides = [
        (ax0, ay0, ax1, ay0 + width),
        (ax0, ay1 - width, ax1, ay1),
        (ax0, ay0, ax0 + width, ay1),
        (ax1 - width, ay0, ax1, ay1),
    ]
    for side in sides:
        cell.rect("Activ", side)
        cell.rect("Metal1", side, port)

    # Contacts across the band, full length on top and bottom, between them on the sides
    size, space, enclosure = r["Cnt_a"], r["Cnt_b1"], r["Cnt_c"]
    for row in range(contacts):
        offset = enclosure + row * (size + r["Cnt_b"]) + size // 2
        for x in contacts_along(ax0 + enclosure, ax1 - enclosure, size, space):
            for y in (ay0 + offset, ay1 - offset):
                cell.rect("Cont", (x - size // 2, y - size // 2, x + size // 2, y + size // 2))
        inner_start = ay0 + width + space
        inner_stop = ay1 - width - space
        for y in contacts_along(inner_start, inner_stop, size, space):
            for x in (ax0 + offset, ax1 - offset):
                cell.rect("Cont", (x - size // 2, y - size // 2, x + size // 2, y + size // 2))

    # Implant or well
    if kind == "p":
        grow = r["pSD_c1"]
        for sx0, sy0, sx1, sy1 in sides:
            cell.rect("pSD", (sx0 - grow, sy0 - grow, sx1 + grow, sy1 + grow))
    else:
        grow = r["NW_e"]
        cell.rect("NWell", (ax0 - grow, ay0 - grow, ax1 + grow, ay1 + grow))

    # One port on the bottom side
    cell.port(port, "Metal1", sides[0])
    return (ax0, ay0, ax1, ay1), (ax0 + width, ay0 + width, ax1 - width, ay1 - width)


def ringed_device(name, polarity="n", flavour="lv", w=1.0, l=0.5, contacts=1):
    """A lone transistor in the ring of its bulk's type; ports d, g, s and ring."""
    tmpl = template(polarity, flavour)
    params = {"w": finger_width(w), "l": channel_length(l)}
    cell = Cell(name)
    geometry = tmpl.geometry(params)
    cell.place(tmpl, params, (0, 0), "M0")

    # Gate contact and the three terminals as ports, each grown to the kit's minimum Metal1 area
    r = rules()
    shapes = tmpl.gate_contact(params)
    for layer, box in shapes:
        cell.rect(layer, box)
    pad = dict(shapes)["Metal1"]
    pad = (pad[0], min(pad[1], pad[3] - length_for_area(pad[2] - pad[0], r["M1_d"] * 1000)), pad[2], pad[3])
    cell.rect("Metal1", pad, "g")
    cell.port("g", "Metal1", pad)
    for net, strip in zip(("d", "s"), (min(geometry.boxes("Metal1")), max(geometry.boxes("Metal1")))):
        strip = (strip[0], strip[1], strip[2], max(strip[3], strip[1] + length_for_area(strip[2] - strip[0], r["M1_d"] * 1000)))
        cell.rect("Metal1", strip, net)
        cell.port(net, "Metal1", strip)

    # Thick oxide and ring
    if tmpl.hv:
        cell.cover("ThickGateOx")
    draw_ring(cell, "p" if polarity == "n" else "n", cell.extent(), contacts=contacts, port="ring")

    sub = Subcircuit(name, ["d", "g", "s", "ring"])
    sub.mosfet("M", "d", "g", "s", "ring", tmpl.model(), params["w"], params["l"])
    return Built(cell, sub, dict(polarity=polarity, flavour=flavour, w=w, l=l, contacts=contacts))

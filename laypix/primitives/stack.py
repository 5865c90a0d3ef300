"""Cascode stack"""

import numbers

from laypix.draw import Cell, contacts_along, grow, length_for_area, union
from laypix.netlist import Subcircuit
from laypix.primitives import Built, whole
from laypix.primitives.ring import band_width, clearance, draw_ring
from laypix.tech import GRID, ParameterError, channel_length, finger_width, rules, template

WELLS = ("ring", "own")
MOST_STAGES = 3


def _stages(stages):
    """Stages as (w, l) in nm, from the source up; anything else raises ParameterError."""
    if isinstance(stages, (str, bytes)) or not isinstance(stages, (tuple, list)):
        raise ParameterError(f"stages must be a list of (w, l) pairs in um, got {stages!r}")
    if not stages:
        raise ParameterError("a stack needs at least one stage, got none")
    if len(stages) > MOST_STAGES:
        raise ParameterError(f"a stack has 1 to {MOST_STAGES} stages, got {len(stages)}")
    sizes = []
    for k, stage in enumerate(stages, 1):
        if isinstance(stage, (str, bytes)) or not isinstance(stage, (tuple, list)) or len(stage) != 2:
            raise ParameterError(f"stage {k} must be one (w, l) pair in um, got {stage!r}")
        for value in stage:
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise ParameterError(f"stage {k} must be one (w, l) pair in um, got {stage!r}")
        sizes.append((finger_width(float(stage[0])), channel_length(float(stage[1]))))
    return sizes


def moved(box, x):
    return (box[0] + x, box[1], box[2] + x, box[3])


def ports(count, own_ring=False):
    """Port order of a stack of count stages."""
    names = ["d", *(f"g{k}" for k in range(1, count + 1)), "s", "b", *(f"n{k}" for k in range(1, count))]
    return names + (["sub"] if own_ring else [])


def stack(name, polarity="n", flavour="lv", stages=((1.0, 1.0),), well="ring", dummies=1, ring=True, ring_contacts=1):
    """Series devices from `s` up to `d`, one finger each, sharing diffusion where widths agree."""
    sizes = _stages(stages)
    if well not in WELLS:
        raise ParameterError(f"well must be one of {WELLS}, got {well!r}")
    tmpl = template(polarity, flavour)
    if well == "own" and polarity != "p":
        raise ParameterError("only a PMOS stack can sit in a well of its own; an NMOS stack sits in the substrate")
    whole("dummies", dummies, 1)
    if not isinstance(ring, bool):
        raise ParameterError(f"ring must be True or False, got {ring!r}")

    r = rules()
    cell = Cell(name)
    params = [{"w": w, "l": l} for w, l in sizes]
    count = len(params)
    own_ring = well == "own" and ring

    # Per-stage geometry: Activ width, source/drain strips, contacts, gate contact shapes
    shapes = []
    for k, p in enumerate(params, 1):
        try:
            geometry = tmpl.geometry(p)
        except ParameterError as error:
            raise ParameterError(f"stage {k}: {error}") from error
        strips = sorted(set(geometry.boxes("Metal1")))
        contacts = sorted(set(geometry.boxes("Cont")))
        shapes.append(dict(
            active=max(b[2] for b in geometry.boxes("Activ")),
            left=strips[0],
            right=strips[-1],
            left_cuts=[c for c in contacts if c[2] <= strips[0][2]],
            right_cuts=[c for c in contacts if c[0] >= strips[-1][0]],
            gate=tmpl.gate_contact(p),
        ))

    # Grow gate pads down to the kit's minimum Metal1 area
    pads = [dict(shape["gate"])["Metal1"] for shape in shapes]
    pad_top = max(pad[3] for pad in pads)
    pad_bottom = min(pad[3] - max(pad[3] - pad[1], length_for_area(pad[2] - pad[0], r["M1_d"] * 1000)) for pad in pads)

    # Place stages left to right: abut equal strips, else separate Activ at the kit's spacing
    x = 0
    xs, shared = [], []
    for k, shape in enumerate(shapes):
        if k:
            before = shapes[k - 1]
            step = before["right"][0] - shape["left"][0]
            same = (sorted(moved(b, -step) for b in [before["right"], *before["right_cuts"]])
                    == sorted([shape["left"], *shape["left_cuts"]]))
            shared.append(same)
            x = xs[-1] + step if same else xs[-1] + before["active"] + r["Act_b"]
        xs.append(x)

    # Dummies at both ends, each on its own Activ, sized as the stage beside it
    first, last = shapes[0], shapes[-1]
    left_xs = [xs[0] - j * (first["active"] + r["Act_b"]) for j in range(dummies, 0, -1)]
    right_xs = [xs[-1] + last["active"] + r["Act_b"] + j * (last["active"] + r["Act_b"]) for j in range(dummies)]
    dummy_places = [(x, 0) for x in left_xs] + [(x, count - 1) for x in right_xs]

    # Bulk bar below the gate pads, tall enough to carry an n-tap in an own well
    bar_height = band_width(1)
    for index, (x, k) in enumerate(dummy_places):
        shape = shapes[k]
        cell.place(tmpl, params[k], (x, 0), f"D{index}")
        for layer, box in shape["gate"]:
            cell.rect(layer, moved(box, x))
        left, right = moved(shape["left"], x), moved(shape["right"], x)
        cell.rect("Metal1", (left[0], pad_bottom, right[2], pad_top))
        cell.rect("Metal1", (left[0], pad_bottom, left[2], left[3]))
        cell.rect("Metal1", (right[0], pad_bottom, right[2], right[3]))
    lows = [moved(shapes[k]["left"], x)[0] for x, k in dummy_places]
    highs = [moved(shapes[k]["right"], x)[2] for x, k in dummy_places]
    bar_top = pad_bottom - r["M1_b"]
    bar = (min(lows), bar_top - bar_height, max(highs), bar_top)
    cell.rect("Metal1", bar, "b")

    # Join each dummy to the bar
    for (x, k), low, high in zip(dummy_places, lows, highs):
        cell.rect("Metal1", (low, bar[1], high, pad_bottom))

    # Stages, gate pads grown down to the pad bottom
    strip_area = r["M1_d"] * 1000
    for k, (shape, x) in enumerate(zip(shapes, xs)):
        cell.place(tmpl, params[k], (x, 0), f"M{k + 1}")
        for layer, box in shape["gate"]:
            cell.rect(layer, moved(box, x))
        metal = moved(dict(shape["gate"])["Metal1"], x)
        pad = (metal[0], pad_bottom, metal[2], metal[3])
        cell.rect("Metal1", pad, f"g{k + 1}")
        cell.port(f"g{k + 1}", "Metal1", pad)

    def strip_port(net, strip):
        # Lengthen short strips upward to the kit's minimum Metal1 area
        width = strip[2] - strip[0]
        top = max(strip[3], strip[1] + length_for_area(width, strip_area))
        box = (strip[0], strip[1], strip[2], top)
        cell.rect("Metal1", box, net)
        cell.port(net, "Metal1", box)

    # Source, drain and inner nodes
    strip_port("s", moved(first["left"], xs[0]))
    strip_port("d", moved(last["right"], xs[-1]))
    for k in range(1, count):
        lower = moved(shapes[k - 1]["right"], xs[k - 1])
        upper = moved(shapes[k]["left"], xs[k])
        if shared[k - 1]:
            strip_port(f"n{k}", lower)
        else:
            # Widths differ, so the contacts of the two PCells can't coincide: the stages sit on
            # separate Activ at the kit's spacing, joined on Metal1 over the height they share
            joint = (lower[0], max(lower[1], upper[1]), upper[2], min(lower[3], upper[3]))
            cell.rect("Metal1", joint, f"n{k}")
            cell.port(f"n{k}", "Metal1", joint)

    # Well of its own: n-tap under the bulk bar, NWell over it all. Under ThickGateOx the NWell
    # encloses the tap by NW.e1 rather than NW.e; the hv PCells draw their NWell to NW.c1 themselves.
    outline = None
    if well == "own":
        cell.rect("Activ", bar)
        size, space = r["Cnt_a"], r["Cnt_b1"]
        y = (bar[1] + bar[3]) // 2
        for cx in contacts_along(bar[0] + r["Cnt_c"], bar[2] - r["Cnt_c"], size, space):
            cell.rect("Cont", (cx - size // 2, y - size // 2, cx + size // 2, y + size // 2))
        nwell = union(cell.instance_boxes("NWell") + [grow(bar, r["NW_e1"] if tmpl.hv else r["NW_e"])])
        cell.rect("NWell", nwell)
        if tmpl.hv:
            cell.rect("ThickGateOx", union([nwell, grow(bar, r["TGO_c"])]))

        # Keep NW.b1 of PWell from the NWell to the cell's edge, so a neighbour's well is far enough
        keep = r["NW_b1"]
        outline = grow(nwell, keep)
        if ring:
            margin = keep - clearance("p") - band_width(ring_contacts) - r["pSD_c1"]
            inner = union([cell.extent(), grow(nwell, max(margin, 0))])
            draw_ring(cell, "p", inner, contacts=ring_contacts, port="sub")
            outline = union([outline, cell.extent()])
        cell.port("b", "Metal1", bar)
    else:
        if tmpl.hv:
            cell.cover("ThickGateOx")
        if ring:
            _, hole = draw_ring(cell, "p" if polarity == "n" else "n", cell.extent(), contacts=ring_contacts, port="b")
            cell.rect("Metal1", (bar[0], hole[1] - GRID, bar[2], bar[1]))
        else:
            # One NWell over a PMOS row, which the block's n-well ring fills round
            if polarity == "p":
                cell.cover("NWell")
            cell.port("b", "Metal1", bar)
        outline = cell.extent()

    # Schematic from the same parameters
    sub = Subcircuit(name, ports(count, own_ring), bare=["sub"] if own_ring else [])
    model = tmpl.model()
    for k, p in enumerate(params, 1):
        drain = "d" if k == count else f"n{k}"
        source = "s" if k == 1 else f"n{k - 1}"
        sub.mosfet(f"M{k}", drain, f"g{k}", source, "b", model, p["w"], p["l"])
    if params[0] == params[-1]:
        sub.mosfet("D", "b", "b", "b", "b", model, params[0]["w"], params[0]["l"], m=2 * dummies)
    else:
        sub.mosfet("DS", "b", "b", "b", "b", model, params[0]["w"], params[0]["l"], m=dummies)
        sub.mosfet("DD", "b", "b", "b", "b", model, params[-1]["w"], params[-1]["l"], m=dummies)

    return Built(cell, sub, dict(polarity=polarity, flavour=flavour, stages=tuple(tuple(s) for s in stages), well=well,
                                 dummies=dummies, ring=ring, ring_contacts=ring_contacts, outline=outline))

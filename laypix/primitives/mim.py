"""MIM unit array"""

from laypix.draw import Cell, union
from laypix.netlist import Subcircuit
from laypix.primitives import Built, whole
from laypix.primitives.ring import draw_ring
from laypix.tech import GRID, ParameterError, mim_template, rules, snap

# Least Metal5 gap from a dummy's bottom plate to the active one, in nm
DUMMY_GAP = 1410


def _unit(name, value):
    """A unit side in um as nm on the grid; name is the parameter, w or l."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise ParameterError(f"unit {name} must be a number of um, got {value!r}")
    nm = value * 1000
    if abs(nm - snap(nm)) > 1e-6:
        raise ParameterError(f"unit {name} {value} um is off the {GRID} nm grid")
    return snap(nm)


def _up(value):
    return GRID * -(-int(value) // GRID)


def _down(value):
    return GRID * (int(value) // GRID)


def unit_size(w, l):
    """Unit width and length in nm, checked against the kit's cmim limits."""
    r = rules()
    width, length = _unit("w", w), _unit("l", l)
    least = r["Mim_a"]
    for key, side in (("w", width), ("l", length)):
        if side < least:
            raise ParameterError(
                f"unit {key} {side / 1000} um is under the kit's minimum MIM side of {least / 1000} um"
            )

    # Areas in the rule table read 1000 times too large, so nm2 against value * 1000
    area = width * length
    if area < r["Mim_f"] * 1000:
        raise ParameterError(
            f"unit {width / 1000} x {length / 1000} um is under the kit's minimum MIM area of {r['Mim_f'] / 1000} um2"
        )
    if area > r["Mim_g"] * 1000:
        raise ParameterError(
            f"unit {width / 1000} x {length / 1000} um is over the kit's maximum MIM area of {r['Mim_g'] / 1000} um2"
        )
    return width, length


def top_pad(geometry):
    """The unit's TopMetal1 pad, grown about its centre to the kit's least TopMetal1 width where narrower.

    Relative to the MIM's lower left. The PCell draws a pad under 1.64 um for small units.
    """
    least = rules()["TM1_a"]
    x0, y0, x1, y1 = geometry.boxes("TopMetal1")[0]
    grow_x = GRID * -(-max(0, least - (x1 - x0)) // (2 * GRID))
    grow_y = GRID * -(-max(0, least - (y1 - y0)) // (2 * GRID))
    return (x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y)


def unit_gap(width, length, pad):
    """Gaps in nm between neighbouring active units in x and y.

    The row strap covers pads up to its own width, so a row has notches only where its pads are taller.
    Rows are joined at one end only, so their pads keep the TopMetal1 space. A unit narrower than
    TopMetal1's least width has its pad, and the strap up the last column, reaching past its MIM
    towards the next column, which keeps the TopMetal1 space to MIM (MIM.e) from that column's MIM.
    """
    r = rules()
    pad_x, pad_y = pad[2] - pad[0], pad[3] - pad[1]
    half = r["TM1_a"] // 2
    mx = middle(width)
    reach_x = max(0, -pad[0], pad[2] - width, half - mx, half - (width - mx))
    gap_x = max(r["Mim_b"], r["Mim_e"] + reach_x)
    if pad_y > r["TM1_a"]:
        gap_x = max(gap_x, r["TM1_b"] + pad_x - width)
    gap_y = max(r["Mim_b"], r["TM1_b"] + max(pad_y, r["TM1_a"]) - length)
    return _up(gap_x), _up(gap_y)


def dummy_gap(width, length, pad):
    """Gaps in nm between neighbouring dummies in x and y, each on its own Metal5 and TopMetal1."""
    r = rules()
    plate = max(width, length) + 2 * r["Mim_c"]
    metal5 = r["Mn_f"] if plate > 10000 else r["Mn_e"]
    gaps = []
    for side, pad_side in ((width, pad[2] - pad[0]), (length, pad[3] - pad[1])):
        gaps.append(_up(max(r["Mim_b"], 2 * r["Mim_c"] + metal5, r["TM1_b"] + max(pad_side, r["TM1_a"]) - side)))
    return tuple(gaps)


def middle(side):
    """Offset in nm of a unit's strap centre from its lower or left edge: the grid point at the middle of the side,
    or the one just below it where a side that is an odd multiple of 5 nm puts the middle between grid points."""
    return _down(side // 2)


def _overhang(pad, width, length, half):
    """Largest reach of a unit's TopMetal1 beyond its MIM, pad or a strap through its centre."""
    mx, my = middle(width), middle(length)
    return max(0, -pad[0], -pad[1], pad[2] - width, pad[3] - length, half - mx, half - my,
               half - (width - mx), half - (length - my))


def mim(name, w=2.0, l=None, rows=2, columns=2, dummies=True, ring=True, ring_contacts=1):
    """Array of rows x columns equal cap_cmim units, plates strapped, with an optional dummy ring and p+ ring."""
    whole("rows", rows, 1)
    whole("columns", columns, 1)
    if not isinstance(dummies, bool) or not isinstance(ring, bool):
        raise ParameterError(f"dummies and ring must be True or False, got {dummies!r} and {ring!r}")
    width, length = unit_size(w, w if l is None else l)
    tmpl = mim_template()
    params = {"w": width, "l": length}
    geometry = tmpl.geometry(params)
    r = rules()
    enclosure = r["Mim_c"]
    strap = r["TM1_a"]
    half = strap // 2

    # Top plate pad of one unit, relative to the MIM's lower left
    pad = top_pad(geometry)
    grown = pad != tuple(geometry.boxes("TopMetal1")[0])
    gap_x, gap_y = unit_gap(width, length, pad)
    pitch_x, pitch_y = width + gap_x, length + gap_y

    # Place the active units, their pads grown where the PCell's are narrow
    cell = Cell(name)
    topmetal = []
    for row in range(rows):
        for column in range(columns):
            x, y = column * pitch_x, row * pitch_y
            cell.place(tmpl, params, (x, y), f"C{row}_{column}")
            if grown:
                topmetal.append(cell.rect("TopMetal1", (pad[0] + x, pad[1] + y, pad[2] + x, pad[3] + y), "top"))
    xs = [column * pitch_x + middle(width) for column in range(columns)]
    ys = [row * pitch_y + middle(length) for row in range(rows)]
    array = (0, 0, (columns - 1) * pitch_x + width, (rows - 1) * pitch_y + length)

    # Join the bottom plates on one Metal5 plate
    # Keep it whole under the straps: Magic adds more for Metal5 edges under TopMetal1 than it saves.
    plate = (array[0] - enclosure, array[1] - enclosure, array[2] + enclosure, array[3] + enclosure)
    metal5 = [cell.rect("Metal5", plate, "bot")]
    cell.port("bot", "Metal5", (plate[0], plate[1], array[0], plate[3]))

    # Join the top plates by a TopMetal1 strap along each row and one up the last column
    straps = []
    for y in ys:
        straps.append(cell.rect("TopMetal1", (xs[0] - half, y - half, xs[-1] + half, y + half), "top"))
    if rows > 1:
        straps.append(cell.rect("TopMetal1", (xs[-1] - half, ys[0] - half, xs[-1] + half, ys[-1] + half), "top"))
    cell.port("top", "TopMetal1", straps[0])

    # Dummy ring, each dummy on its own plates, both tied to b
    count = 0
    if dummies:
        active = {"Metal5": union(metal5), "TopMetal1": union(topmetal + straps + cell.instance_boxes("TopMetal1"))}
        count, frame = _draw_dummies(cell, tmpl, params, active, pad, grown, rows, columns)

    # Substrate ring, with the dummies' strap bridged to it
    if ring:
        _, hole = draw_ring(cell, "p", cell.extent(), contacts=ring_contacts, port="b")
        if dummies:
            _bridge(cell, frame, hole)
    elif dummies:
        cell.port("b", "Metal1", frame["lines"][0])

    # Schematic from the same parameters
    ports = ["top", "bot"] + (["b"] if ring or dummies else [])
    sub = Subcircuit(name, ports, bare=["b"] if ring and not dummies else [])
    sub.capacitor("A", "top", "bot", width, length, m=rows * columns)
    if count:
        sub.capacitor("D", "b", "b", width, length, m=count)
    return Built(cell, sub, dict(w=width / 1000, l=length / 1000, rows=rows, columns=columns, dummies=dummies,
                                 ring=ring, ring_contacts=ring_contacts))


def _spread(count, size, gap, centre):
    """Lower edges of count units of a size in a row centred on centre."""
    span = count * size + (count - 1) * gap
    first = _down(centre - span // 2)
    return [first + k * (size + gap) for k in range(count)]


def _draw_dummies(cell, tmpl, params, active, pad, grown, rows, columns):
    """Dummy units around the active array; returns their count and their Metal1 strap."""
    r = rules()
    width, length = params["w"], params["l"]
    enclosure = r["Mim_c"]
    half = r["TM1_a"] // 2
    metal5, topmetal = active["Metal5"], active["TopMetal1"]
    gap_x, gap_y = dummy_gap(width, length, pad)
    overhang = _overhang(pad, width, length, half)

    # Rows of dummies above and below, columns left and right, each centred on the array
    centre_x = (metal5[0] + metal5[2]) // 2
    centre_y = (metal5[1] + metal5[3]) // 2
    row_xs = _spread(columns, width, gap_x, centre_x)
    column_ys = _spread(rows, length, gap_y, centre_y)

    # Keep them clear of the active Metal5 and TopMetal1, and of each other at the corners
    left = min(metal5[0] - DUMMY_GAP - enclosure, topmetal[0] - r["TM1_b"] - overhang, row_xs[0] - gap_x)
    right = max(metal5[2] + DUMMY_GAP + enclosure, topmetal[2] + r["TM1_b"] + overhang, row_xs[-1] + width + gap_x)
    bottom = min(metal5[1] - DUMMY_GAP - enclosure, topmetal[1] - r["TM1_b"] - overhang, column_ys[0] - gap_y)
    top = max(metal5[3] + DUMMY_GAP + enclosure, topmetal[3] + r["TM1_b"] + overhang, column_ys[-1] + length + gap_y)
    x_left, x_right = _down(left) - width, _up(right)
    y_bottom, y_top = _down(bottom) - length, _up(top)

    # Each dummy with the side its stack goes to
    places = []
    for x in [x_left] + row_xs + [x_right]:
        places += [(x, y_bottom, "down"), (x, y_top, "up")]
    for y in column_ys:
        places += [(x_left, y, "left"), (x_right, y, "right")]

    # Stack centre beyond the MIM edge: TopVia1 clear of the MIM by the Metal5 enclosure
    reach = _up(enclosure + r["TV1_a"] // 2)
    stacks = []
    count = 0
    for x, y, side in places:
        cell.place(tmpl, params, (x, y), f"D{count}")
        count += 1
        if grown:
            cell.rect("TopMetal1", (pad[0] + x, pad[1] + y, pad[2] + x, pad[3] + y), "b")
        cx, cy = x + middle(width), y + middle(length)

        # Stack on the outer side
        sx, sy = {"down": (cx, y - reach), "up": (cx, y + length + reach),
                  "left": (x - reach, cy), "right": (x + width + reach, cy)}[side]
        pads = cell.via_stack(sx, sy, "Metal1", "TopMetal1", net="b")

        # Tie the top plate to the stack
        cell.rect("TopMetal1", (min(cx, sx) - half, min(cy, sy) - half, max(cx, sx) + half, max(cy, sy) + half), "b")

        # Own Metal5 plate over the MIM and the stack's pad
        landing = pads["Metal5"]
        own = (min(x - enclosure, landing[0]), min(y - enclosure, landing[1]),
               max(x + width + enclosure, landing[2]), max(y + length + enclosure, landing[3]))
        cell.rect("Metal5", own, "b")
        stacks.append((sx, sy, pads["Metal1"]))

    # Metal1 strap through every stack, a closed frame
    wire = max(p[2] - p[0] for _, _, p in stacks)
    w2 = wire // 2
    left = min(s[0] for s in stacks)
    right = max(s[0] for s in stacks)
    bottom = min(s[1] for s in stacks)
    top = max(s[1] for s in stacks)
    lines = [
        (left - w2, bottom - w2, right + w2, bottom + w2),
        (left - w2, top - w2, right + w2, top + w2),
        (left - w2, bottom - w2, left + w2, top + w2),
        (right - w2, bottom - w2, right + w2, top + w2),
    ]
    for line in lines:
        cell.rect("Metal1", line, "b")
    return count, {"lines": lines, "box": (left, bottom, right, top), "wire": wire}


def _bridge(cell, frame, hole):
    """Metal1 from the middle of each side of the dummies' strap into the ring's band."""
    left, bottom, right, top = frame["box"]
    w2 = frame["wire"] // 2
    mx = snap((left + right) / 2)
    my = snap((bottom + top) / 2)
    cell.rect("Metal1", (mx - w2, hole[1] - GRID, mx + w2, bottom), "b")
    cell.rect("Metal1", (mx - w2, top, mx + w2, hole[3] + GRID), "b")
    cell.rect("Metal1", (hole[0] - GRID, my - w2, left, my + w2), "b")
    cell.rect("Metal1", (right, my - w2, hole[2] + GRID, my + w2), "b")

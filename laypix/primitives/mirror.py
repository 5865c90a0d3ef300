"""Current mirror"""

from laypix.draw import Cell
from laypix.netlist import Subcircuit
from laypix.primitives import Built, finger_row, whole
from laypix.primitives.ring import band_width, draw_ring
from laypix.tech import GRID, ParameterError, channel_length, finger_width, routing_grid, rules, template

PORTS = ["in", "out", "s", "b"]


def sequence(reference, output):
    """Row order of reference (R) and output (O) fingers, the same read from either end.

    A row of R and O is symmetric only if at most one of the two counts is odd.
    """
    if reference % 2 and output % 2:
        raise ParameterError(
            f"no symmetric placement in one row for {reference} reference and {output} output fingers: "
            "use an even finger count for an odd ratio"
        )
    half = (reference + output) // 2
    per_half = reference // 2
    left = ["O"] * half
    for j in range(per_half):
        left[int((j + 0.5) * half / per_half)] = "R"
    centre = ["R"] if reference % 2 else (["O"] if output % 2 else [])
    return left + centre + left[::-1]


def mirror(name, polarity="n", flavour="lv", w=1.0, l=1.0, fingers=2, ratio=1, dummies=1, ring=True, ring_contacts=1):
    """Current mirror 1:ratio of unit fingers W x L, reference `in` diode-connected, in its guard ring or without one."""
    whole("ratio", ratio, 1, 8)
    whole("fingers", fingers, 1)
    whole("dummies", dummies, 1)
    if not isinstance(ring, bool):
        raise ParameterError(f"ring must be True or False, got {ring!r}")
    try:
        row = sequence(fingers, ratio * fingers)
    except ParameterError as error:
        raise ParameterError(f"fingers {fingers} with ratio {ratio}: {error}") from error
    tmpl = template(polarity, flavour)
    params = {"w": finger_width(w), "l": channel_length(l)}
    order = ["D"] * dummies + row + ["D"] * dummies

    r = rules()
    cell = Cell(name)
    row = finger_row(tmpl, params)
    pitch, left_strip, right_strip, gate_shapes, pad = row.pitch, row.left_strip, row.right_strip, row.gate_shapes, row.pad
    height = params["w"]

    # Tracks above the row on the Metal2 routing grid: sources, then outputs
    pitch_m2 = int(routing_grid("Metal1", "Metal2")[0, 1][1])
    via_half = r["V1_a"] // 2 + r["V1_c1"]
    track_s = pitch_m2 * -(-(height + r["M1_b"] + via_half) // pitch_m2)
    track_out = track_s + pitch_m2
    drops, source_xs, out_xs, gate_pads = [], [], [], []
    middle = (len(order) - 1) / 2

    for k, role in enumerate(order):
        x = k * pitch
        cell.place(tmpl, params, (x, 0), f"M{k}")
        for layer, box in gate_shapes:
            cell.rect(layer, (box[0] + x, box[1], box[2] + x, box[3]))
        left = (left_strip[0] + x, left_strip[1], left_strip[2] + x, left_strip[3])
        right = (right_strip[0] + x, right_strip[1], right_strip[2] + x, right_strip[3])
        if role == "D":
            # Dummy: drain, gate and source joined below the row, tied to the ring later
            bar = (left[0], pad[1], right[2], pad[3])
            cell.rect("Metal1", bar)
            cell.rect("Metal1", (left[0], bar[1], left[2], left[3]))
            cell.rect("Metal1", (right[0], bar[1], right[2], right[3]))
            drops.append(bar)
            continue

        # Mirror the finger's orientation about the row centre
        source, drain = (left, right) if k < middle else (right, left)
        centre_x = (source[0] + source[2]) // 2
        cell.rect("Metal1", (source[0], source[1], source[2], track_s))
        cell.via1(centre_x, track_s)
        source_xs.append(centre_x)
        gate_pads.append((pad[0] + x, pad[1], pad[2] + x, pad[3]))
        drain_x = (drain[0] + drain[2]) // 2
        if role == "R":
            cell.rect("Metal1", (drain[0], pad[1], drain[2], drain[3]))
        else:
            cell.rect("Metal1", (drain[0], drain[1], drain[2], track_out))
            cell.via1(drain_x, track_out)
            out_xs.append(drain_x)

    # Gate bar joins every active gate with the reference drains
    in_bar = (min(b[0] for b in gate_pads), pad[1], max(b[2] for b in gate_pads), pad[3])
    cell.rect("Metal1", in_bar, "in")
    cell.port("in", "Metal1", in_bar)

    # Metal2 tracks for sources and outputs
    track_half = r["V1_a"] // 2 + r["Vn_c"]
    reach = r["V1_a"] // 2 + r["V1_c1"]
    for net, y, xs in (("s", track_s, source_xs), ("out", track_out, out_xs)):
        track = (min(xs) - reach, y - track_half, max(xs) + reach, y + track_half)
        cell.rect("Metal2", track, net)
        cell.port(net, "Metal2", track)

    # Thick oxide over the whole row for hv devices
    if tmpl.hv:
        cell.cover("ThickGateOx")

    if ring:
        # Guard ring of the bulk's type, dummies tied to it
        _, hole = draw_ring(cell, "p" if polarity == "n" else "n", cell.extent(), contacts=ring_contacts, port="b")
        for bar in drops:
            if bar[0] < (in_bar[0] + in_bar[2]) / 2:
                cell.rect("Metal1", (hole[0] - GRID, bar[1], bar[0], bar[3]))
            else:
                cell.rect("Metal1", (bar[2], bar[1], hole[2] + GRID, bar[3]))
    else:
        # Join the dummies by a bar under the gate bar and label the bulk there; one NWell over a PMOS row
        if polarity == "p":
            cell.cover("NWell")
        top = pad[1] - r["M1_b"]
        bulk = (min(bar[0] for bar in drops), top - band_width(1), max(bar[2] for bar in drops), top)
        cell.rect("Metal1", bulk, "b")
        for bar in drops:
            cell.rect("Metal1", (bar[0], bulk[1], bar[2], bar[3]), "b")
        cell.port("b", "Metal1", bulk)

    # Schematic from the same parameters
    sub = Subcircuit(name, PORTS)
    model = tmpl.model()
    sub.mosfet("R", "in", "in", "s", "b", model, params["w"], params["l"], m=fingers)
    sub.mosfet("O", "out", "in", "s", "b", model, params["w"], params["l"], m=ratio * fingers)
    sub.mosfet("D", "b", "b", "b", "b", model, params["w"], params["l"], m=2 * dummies)
    return Built(cell, sub, dict(polarity=polarity, flavour=flavour, w=w, l=l, fingers=fingers, ratio=ratio, dummies=dummies,
                                 ring=ring, ring_contacts=ring_contacts))

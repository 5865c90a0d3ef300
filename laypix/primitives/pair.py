"""Common-centroid differential pair"""

from laypix.draw import Cell
from laypix.netlist import Subcircuit
from laypix.primitives import Built, finger_row, whole
from laypix.primitives.ring import draw_ring
from laypix.tech import GRID, ParameterError, channel_length, finger_width, gate_centre, routing_grid, rules, snap, template

PORTS = ["inp", "inn", "outp", "outn", "tail", "b"]

# Gate and drain net of each device
GATE = {"A": "inp", "B": "inn"}
DRAIN = {"A": "outp", "B": "outn"}

# Tracks of each row, nearest the row first; the second row swaps A and B
GATE_TRACKS = (("inp", "inn"), ("inn", "inp"))
DRAIN_TRACKS = (("tail", "outp", "outn"), ("tail", "outn", "outp"))

# Metal3 joiners between the rows, left to right, one Metal2 pitch apart
JOINERS = ("inp", "outp", "tail", "outn", "inn")


def row_sequence(fingers):
    """Order of A and B fingers in the first row: AB, ABBA, ABBAAB and so on."""
    whole("fingers", fingers)
    if fingers % 2:
        raise ParameterError(f"fingers must be even, so that each row holds half of each device, got {fingers}")
    whole("fingers", fingers, 2)
    return ["A" if (k // 2) % 2 == k % 2 else "B" for k in range(fingers)]


def rows(fingers):
    """Both rows, the second with A and B swapped (cross-quad)."""
    first = row_sequence(fingers)
    swapped = {"A": "B", "B": "A"}
    return [first, [swapped[role] for role in first]]


def pair(name, polarity="n", flavour="lv", w=1.0, l=0.5, fingers=2, dummies=1, ring=True, ring_contacts=1):
    """Differential pair A (inp, outp) and B (inn, outn) on a common tail, in two cross-quad rows."""
    order = rows(fingers)
    whole("dummies", dummies, 1)
    if not isinstance(ring, bool):
        raise ParameterError(f"ring must be True or False, got {ring!r}")
    tmpl = template(polarity, flavour)
    params = {"w": finger_width(w), "l": channel_length(l)}

    r = rules()
    cell = Cell(name)
    row = finger_row(tmpl, params)
    pitch, left_strip, right_strip, gate_shapes, pad = row.pitch, row.left_strip, row.right_strip, row.gate_shapes, row.pad
    active_width = row.active_width
    gate = row.geometry.boxes("GatPoly")[0]
    finger_centre = gate_centre(gate)
    height = params["w"]

    # Track heights relative to a row's origin, Metal2 pitch apart
    track_pitch = int(routing_grid("Metal1", "Metal2")[0, 1][1])
    via_half = r["V1_a"] // 2 + r["V1_c1"]
    gate_near = (pad[1] + pad[3]) // 2
    gate_ys = (gate_near, gate_near - track_pitch)
    drain_first = snap(height + r["M1_b"] + via_half)
    drain_ys = tuple(drain_first + k * track_pitch for k in range(3))

    # Next row one track pitch on, or farther where narrow fingers bring its gate vias over the drain vias
    row_step = drain_ys[-1] - gate_ys[-1] + max(track_pitch, 2 * via_half + r["M1_b"])

    columns = dummies + fingers + dummies
    middle = (columns - 1) / 2
    centre_x = snap(((columns - 1) * pitch + active_width) / 2)

    # Gate stubs as wide as the gate pad, and long enough for the Metal1 area rule
    pad_half = (pad[2] - pad[0]) // 2
    gate_stub = GRID * -(-r["M1_d"] * 1000 // (2 * pad_half * GRID))

    # Place both rows and draw the Metal1 stubs up and down to the tracks
    vias = {}
    dummy_bars = []
    for index, sequence in enumerate(order):
        y0 = index * row_step
        roles = ["D"] * dummies + sequence + ["D"] * dummies
        gate_net_y = {net: y0 + y for net, y in zip(GATE_TRACKS[index], gate_ys)}
        drain_net_y = {net: y0 + y for net, y in zip(DRAIN_TRACKS[index], drain_ys)}
        for k, role in enumerate(roles):
            x = k * pitch
            cell.place(tmpl, params, (x, y0), f"M{index}_{k}")
            for layer, box in gate_shapes:
                cell.rect(layer, (box[0] + x, box[1] + y0, box[2] + x, box[3] + y0))
            left = (left_strip[0] + x, left_strip[1] + y0, left_strip[2] + x, left_strip[3] + y0)
            right = (right_strip[0] + x, right_strip[1] + y0, right_strip[2] + x, right_strip[3] + y0)
            if role == "D":
                # Dummy: drain, gate and source joined below the finger, all on the bulk
                bar = (left[0], pad[1] + y0, right[2], pad[3] + y0)
                cell.rect("Metal1", bar, "b")
                cell.rect("Metal1", (left[0], bar[1], left[2], left[3]), "b")
                cell.rect("Metal1", (right[0], bar[1], right[2], right[3]), "b")
                dummy_bars.append((index, k, bar))
                continue

            # Mirror the finger's orientation about the row centre
            source, drain = (left, right) if k < middle else (right, left)
            for net, strip in (("tail", source), (DRAIN[role], drain)):
                strip_x = (strip[0] + strip[2]) // 2
                y = drain_net_y[net]
                cell.rect("Metal1", (strip[0], strip[1], strip[2], y), net)
                cell.via1(strip_x, y, net)
                vias.setdefault((index, net), []).append(strip_x)

            # Gate pad down to its track
            net = GATE[role]
            gate_x = x + finger_centre
            y = gate_net_y[net]
            cell.rect("Metal1", (gate_x - pad_half, min(y, pad[3] + y0 - gate_stub), gate_x + pad_half, pad[3] + y0), net)
            cell.via1(gate_x, y, net)
            vias.setdefault((index, net), []).append(gate_x)

    # Joiner positions, symmetric about the centre
    joiner_x = {net: centre_x + (k - len(JOINERS) // 2) * track_pitch for k, net in enumerate(JOINERS)}

    # Metal2 tracks of equal length for every net, symmetric about the centre
    reach = r["V1_a"] // 2 + r["V1_c1"]
    every_x = [x for xs in vias.values() for x in xs] + list(joiner_x.values())
    half_span = snap(max(abs(x - centre_x) for x in every_x) + reach)
    track_half = r["V1_a"] // 2 + r["Vn_c"]
    tracks = {}
    for index in range(2):
        y0 = index * row_step
        nets_ys = list(zip(GATE_TRACKS[index], gate_ys)) + list(zip(DRAIN_TRACKS[index], drain_ys))
        for net, y in nets_ys:
            box = (centre_x - half_span, y0 + y - track_half, centre_x + half_span, y0 + y + track_half)
            cell.rect("Metal2", box, net)
            tracks[(index, net)] = box

    # Join the rows on Metal3
    wire_half = r["Mn_a"] // 2
    cut_half = r["Vn_a"] // 2
    for net, x in joiner_x.items():
        low, high = tracks[(0, net)], tracks[(1, net)]
        low_y, high_y = (low[1] + low[3]) // 2, (high[1] + high[3]) // 2
        cell.rect("Metal3", (x - wire_half, low_y - cut_half - r["Vn_c1"], x + wire_half, high_y + cut_half + r["Vn_c1"]), net)
        for y in (low_y, high_y):
            cell.rect("Via2", (x - cut_half, y - cut_half, x + cut_half, y + cut_half))

    # Ports on the first row's tracks
    for net in PORTS[:-1]:
        cell.port(net, "Metal2", tracks[(0, net)])

    # Thick oxide over both rows for hv devices
    if tmpl.hv:
        cell.cover("ThickGateOx")

    # Straps up the outer dummy strips join the dummies of both rows
    left_column = [bar for index, k, bar in dummy_bars if k == 0]
    right_column = [bar for index, k, bar in dummy_bars if k == columns - 1]
    strap_left = (left_column[0][0], left_column[0][1], left_column[0][0] + left_strip[2] - left_strip[0], left_column[1][3] + height - pad[3])
    strap_right = (right_column[0][2] - (right_strip[2] - right_strip[0]), right_column[0][1], right_column[0][2], strap_left[3])
    cell.rect("Metal1", strap_left, "b")
    cell.rect("Metal1", strap_right, "b")
    inner_left = max(bar[2] for index, k, bar in dummy_bars if k < dummies)
    inner_right = min(bar[0] for index, k, bar in dummy_bars if k >= columns - dummies)

    if ring:
        # Guard ring of the bulk's type, every dummy bar run out to it
        _, hole = draw_ring(cell, "p" if polarity == "n" else "n", cell.extent(), contacts=ring_contacts, port="b")
        for index in range(2):
            bar = next(b for i, k, b in dummy_bars if i == index and k == 0)
            cell.rect("Metal1", (hole[0] - GRID, bar[1], inner_left, bar[3]), "b")
            cell.rect("Metal1", (inner_right, bar[1], hole[2] + GRID, bar[3]), "b")
    else:
        # Join the dummy groups under the first row's gate tracks and label the bulk there
        if polarity == "p":
            cell.cover("NWell")
        for index in range(2):
            bar = next(b for i, k, b in dummy_bars if i == index and k == 0)
            cell.rect("Metal1", (bar[0], bar[1], inner_left, bar[3]), "b")
            cell.rect("Metal1", (inner_right, bar[1], strap_right[2], bar[3]), "b")
        top = gate_ys[-1] - via_half - r["M1_b"]
        bottom_bar = (strap_left[0], top - r["M1_a"], strap_right[2], top)
        cell.rect("Metal1", bottom_bar, "b")
        cell.rect("Metal1", (strap_left[0], bottom_bar[1], strap_left[2], strap_left[1]), "b")
        cell.rect("Metal1", (strap_right[0], bottom_bar[1], strap_right[2], strap_right[1]), "b")
        cell.port("b", "Metal1", bottom_bar)

    # Schematic from the same parameters
    sub = Subcircuit(name, PORTS)
    model = tmpl.model()
    sub.mosfet("A", "outp", "inp", "tail", "b", model, params["w"], params["l"], m=fingers)
    sub.mosfet("B", "outn", "inn", "tail", "b", model, params["w"], params["l"], m=fingers)
    sub.mosfet("D", "b", "b", "b", "b", model, params["w"], params["l"], m=4 * dummies)
    return Built(cell, sub, dict(polarity=polarity, flavour=flavour, w=w, l=l, fingers=fingers, dummies=dummies,
                                 ring=ring, ring_contacts=ring_contacts))

"""Small blocks composed of primitives"""

from laypix.block import Block, end_reach, ring_reach
from laypix.primitives.mirror import mirror
from laypix.primitives.stack import stack
from laypix.tech import GRID, rules, snap


def _middle(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def _from(box, up):
    """End point y of a wire that leaves a Metal2 pin upward or downward, its end flush with the pin's far edge."""
    return box[1] + end_reach() if up else box[3] - end_reach()


def _via_reach():
    """How far a Via1's Metal1 pad reaches from its centre along a pin: half a cut and the end enclosure."""
    r = rules()
    return r["V1_a"] // 2 + r["V1_c1"]


def _near(box, x):
    """The grid point of a pin's x span nearest to x, a wire's width inside its ends."""
    half = rules()["Mn_a"] // 2
    return min(max(x, box[0] + half), box[2] - half)


def mirror_stack(name, flavour="lv", w=1.0, l=1.0, fingers=2, ratio=2, stages=((2.0, 0.5), (2.0, 0.5))):
    """An NMOS 1:ratio mirror sinking the current of a PMOS stack, each group in the ring of its bulk.

    Ports: in (the mirror's reference), out (mirror output on the stack's drain), g1..gN (the stack's
    gates), vdd (n-well ring, stack source) and vss (p+ ring, mirror source).
    """
    r = rules()
    sink = mirror(f"{name}_mirror", "n", flavour, w, l, fingers=fingers, ratio=ratio, ring=False)
    source = stack(f"{name}_stack", "p", flavour, stages, ring=False)
    gates = [f"g{k}" for k in range(1, len(stages) + 1)]
    block = Block(name, ["in", "out", *gates, "vdd", "vss"])

    # NMOS group on the left in its p+ ring
    m = block.place(sink, "M", (0, 0), nets={"in": "in", "out": "out", "s": "vss", "b": "vss"})
    p_outer, p_hole = block.ring("p", [m], "vss")

    # PMOS group on the right, its n-well ring one NW.f from the p+ ring, drawn shapes level with the mirror's
    gap = r["NW_f1"] if flavour == "hv" else r["NW_f"]
    template = source.template()
    x = p_outer[2] + gap + ring_reach("n") - template.extent[0]
    y = m.extent[1] - template.extent[1]
    nets = {"s": "vdd", "d": "out", "b": "vdd", **{g: g for g in gates}}
    s = block.place(source, "S", (GRID * -(-x // GRID), y), nets=nets)
    n_outer, n_hole = block.ring("n", [s], "vdd")
    via_reach = _via_reach()

    # Mirror: reference down to the p+ ring's outer edge, sources and dummies down onto the ring
    _, in_bar = m.pin("in")
    _, s_track = m.pin("s")
    _, b_bar = m.pin("b")
    ring_y = (p_outer[1] + p_hole[1]) // 2
    x_in = _middle(in_bar)[0]
    block.wire("in", [(x_in, _middle(in_bar)[1]), (x_in, p_outer[1] + end_reach())], start=("M", "in"))
    x_s = _near(s_track, s_track[0])
    block.wire("vss", [(x_s, _from(s_track, False)), (x_s, ring_y)], start=("M", "s"), end="ring")
    x_b = _near(b_bar, b_bar[2])
    block.wire("vss", [(x_b, _middle(b_bar)[1]), (x_b, ring_y)], start=("M", "b"), end="ring")

    # Mirror output up to a Metal3 run across both rings, down onto the top of the stack's drain
    _, out_track = m.pin("out")
    _, drain = s.pin("d")
    x_o = _near(out_track, out_track[2])
    x_d = _middle(drain)[0]
    y_d = drain[3] - via_reach
    across = snap(max(_from(out_track, True) + r["Mn_a"] + r["Mn_b"], y_d + 3 * via_reach))
    block.wire("out", [(x_o, _from(out_track, True)), (x_o, across), (x_d, across), (x_d, y_d)],
               start=("M", "out"), end=("S", "d"))

    # Stack: source up onto the n-well ring, dummies down onto it, gates up to the ring's outer edge
    _, source_strip = s.pin("s")
    x_src = _middle(source_strip)[0]
    block.wire("vdd", [(x_src, source_strip[3] - via_reach), (x_src, (n_hole[3] + n_outer[3]) // 2)],
               start=("S", "s"), end="ring")
    _, bulk = s.pin("b")
    x_bulk = _near(bulk, bulk[0])
    block.wire("vdd", [(x_bulk, _middle(bulk)[1]), (x_bulk, (n_outer[1] + n_hole[1]) // 2)], start=("S", "b"), end="ring")
    for gate in gates:
        _, pad = s.pin(gate)
        x_g, y_g = _middle(pad)
        block.wire(gate, [(x_g, y_g), (x_g, n_outer[3] - end_reach())], start=("S", gate))

    return block.finish(dict(flavour=flavour, w=w, l=l, fingers=fingers, ratio=ratio, stages=tuple(stages)))


def abutted_x(name, w=0.5, l=4.0):
    """Two equal NMOS devices side by side by their templates, gates and sources joined (a feedback
    device and its replica), in one p+ ring. Ports: g, s, d1, d2 and vss."""
    r = rules()
    device = stack(f"{name}_device", "n", "lv", ((w, l),), ring=False)
    block = Block(name, ["g", "s", "d1", "d2", "vss"])
    a = block.place(device, "A", (0, 0), nets={"g1": "g", "s": "s", "d": "d1", "b": "vss"})
    b = block.place(device, "B", block.beside(a, device, "right"), nets={"g1": "g", "s": "s", "d": "d2", "b": "vss"})
    outer, hole = block.ring("p", [a, b], "vss")
    via_reach = _via_reach()

    # Gates joined on Metal3 inside the ring's lower side, sources across its top, drains up to its outer edge
    low = hole[1] + r["Mn_b"] + r["Mn_a"]
    high = above = outer[3] - end_reach()
    ga, gb = (_middle(m.pin("g1")[1]) for m in (a, b))
    block.wire("g", [ga, (ga[0], low), (gb[0], low), gb], start=("A", "g1"), end=("B", "g1"))
    sa, sb = (m.pin("s")[1] for m in (a, b))
    xa, xb = _middle(sa)[0], _middle(sb)[0]
    block.wire("s", [(xa, sa[3] - via_reach), (xa, high), (xb, high), (xb, sb[3] - via_reach)],
               start=("A", "s"), end=("B", "s"))
    for member, net in ((a, "d1"), (b, "d2")):
        _, strip = member.pin("d")
        x = _middle(strip)[0]
        block.wire(net, [(x, strip[3] - via_reach), (x, above)], start=(member.name, "d"))

    # Dummies down to the ring
    ring_y = (outer[1] + hole[1]) // 2
    for member in (a, b):
        _, bar = member.pin("b")
        x = _near(bar, bar[0])
        block.wire("vss", [(x, _middle(bar)[1]), (x, ring_y)], start=(member.name, "b"), end="ring")
    return block.finish(dict(w=w, l=l))


def abutted_y(name, w=1.0, l=1.0, cascode=(1.0, 0.5)):
    """A PMOS 1:1 mirror with a cascode device abutted above it by their templates, in one n-well ring.

    Ports: in (reference), out (cascode drain), vc (cascode gate) and vdd.
    """
    r = rules()
    sink = mirror(f"{name}_mirror", "p", "lv", w, l, fingers=2, ratio=1, ring=False)
    device = stack(f"{name}_cascode", "p", "lv", (cascode,), ring=False)
    block = Block(name, ["in", "out", "vc", "vdd"])
    m = block.place(sink, "M", (0, 0), nets={"in": "in", "out": "mid", "s": "vdd", "b": "vdd"})
    c = block.place(device, "C", block.beside(m, device, "above"), nets={"s": "mid", "d": "out", "g1": "vc", "b": "vdd"})
    outer, hole = block.ring("n", [m, c], "vdd")
    via_reach = _via_reach()
    bottom_ring = (outer[1] + hole[1]) // 2
    top_ring = (outer[3] + hole[3]) // 2
    below = outer[1] + end_reach()
    above = outer[3] - end_reach()

    # Mirror: reference down to the ring's outer edge, sources and dummies down onto the ring
    _, in_bar = m.pin("in")
    x_in = _middle(in_bar)[0]
    block.wire("in", [(x_in, _middle(in_bar)[1]), (x_in, below)], start=("M", "in"))
    _, s_track = m.pin("s")
    x_s = _near(s_track, s_track[0])
    block.wire("vdd", [(x_s, _from(s_track, False)), (x_s, bottom_ring)], start=("M", "s"), end="ring")
    _, b_bar = m.pin("b")
    x_b = _near(b_bar, b_bar[2])
    block.wire("vdd", [(x_b, _middle(b_bar)[1]), (x_b, bottom_ring)], start=("M", "b"), end="ring")

    # Mirror output up to the cascode's source, across on Metal3 between the two
    _, out_track = m.pin("out")
    _, source_strip = c.pin("s")
    x_c = _middle(source_strip)[0]
    x_o = _near(out_track, x_c)
    joint = snap((m.box[3] + _middle(out_track)[1]) / 2 + r["Mn_a"])
    block.wire("mid", [(x_o, _from(out_track, True)), (x_o, joint), (x_c, joint), (x_c, source_strip[1] + via_reach)],
               start=("M", "out"), end=("C", "s"))

    # Cascode: drain and gate up to the ring's outer edge, dummies up onto the ring
    _, drain = c.pin("d")
    x_d = _middle(drain)[0]
    block.wire("out", [(x_d, drain[3] - via_reach), (x_d, above)], start=("C", "d"))
    _, pad = c.pin("g1")
    x_g, y_g = _middle(pad)
    block.wire("vc", [(x_g, y_g), (x_g, above)], start=("C", "g1"))
    _, bulk = c.pin("b")
    x_bulk = _near(bulk, bulk[0])
    block.wire("vdd", [(x_bulk, _middle(bulk)[1]), (x_bulk, top_ring)], start=("C", "b"), end="ring")
    return block.finish(dict(w=w, l=l, cascode=tuple(cascode)))

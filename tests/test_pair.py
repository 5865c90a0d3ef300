"""Common-centroid pair generator"""

import klayout.db as db
import numpy as np
import pytest

from laypix.checks import centroid
from laypix.export import to_layout, write_gds
from laypix.primitives.pair import pair, row_sequence, rows
from laypix.primitives.swept import PAIRS, build
from laypix.tech import LAYERS, ParameterError
from layoutlib import dummies_sharing_activ

GRID_NM = 5
CONNECTED = [("Metal1", "Via1"), ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3")]
LABELS = {"Metal1.text": "Metal1", "Metal2.text": "Metal2", "Metal3.text": "Metal3"}


def say(text):
    print(text, flush=True)


class Extracted:
    """Gates and diffusions of a drawn layout, with the labelled net of each, read from the GDS alone."""

    def __init__(self, design):
        self.layout = to_layout(design)
        top = self.layout.top_cell()
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        layers = {}
        for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"):
            layers[name] = l2n.make_polygon_layer(self.layout.layer(*LAYERS[name]), name)
        texts = {name: l2n.make_text_layer(self.layout.layer(*LAYERS[name]), name) for name in LABELS}

        # Split Activ into gates and diffusion, and join every conductor
        self.diffusion = layers["Activ"] - layers["GatPoly"]
        l2n.register(self.diffusion, "diffusion")
        self.poly = layers["GatPoly"]
        for name in ("GatPoly", "Metal1", "Metal2", "Metal3"):
            l2n.connect(layers[name])
        l2n.connect(self.diffusion)
        l2n.connect(self.diffusion, layers["Cont"])
        l2n.connect(layers["GatPoly"], layers["Cont"])
        l2n.connect(layers["Cont"], layers["Metal1"])
        for lower, upper in CONNECTED:
            l2n.connect(layers[lower], layers[upper])
        for text, metal in LABELS.items():
            l2n.connect(layers[metal], texts[text])
        l2n.extract_netlist()
        self.l2n = l2n
        self.activ = self.flat(top, "Activ").merged()
        self.gate_boxes = (self.activ & self.flat(top, "GatPoly")).merged()

    def flat(self, top, name):
        return db.Region(top.begin_shapes_rec(self.layout.layer(*LAYERS[name])))

    def net(self, layer, x, y):
        """Labels of the net at a point, as a set; a net shorted to another carries both."""
        found = self.l2n.probe_net(layer, db.Point(int(x), int(y)))
        return frozenset(found.name.split(",")) if found is not None and found.name else frozenset()

    def gates(self):
        """[(box, gate net, left diffusion net, right diffusion net)] of every finger."""
        found = []
        for polygon in self.gate_boxes.each():
            box = polygon.bbox()
            cy = box.center().y
            found.append((
                box,
                self.net(self.poly, box.center().x, cy),
                self.net(self.diffusion, box.left - 100, cy),
                self.net(self.diffusion, box.right + 100, cy),
            ))
        return found


@pytest.fixture(scope="module", params=list(PAIRS))
def swept(request):
    name = request.param
    say(f"building and extracting {name}")
    built = build(name)
    return name, built, Extracted(built.cell.design)


# Sequences

@pytest.mark.parametrize("fingers,first", [(2, "AB"), (4, "ABBA"), (6, "ABBAAB"), (8, "ABBAABBA")])
def test_rows_are_cross_quad(fingers, first):
    upper, lower = rows(fingers)
    say(f"{fingers} fingers: {''.join(upper)} over {''.join(lower)}")
    assert "".join(upper) == first
    assert "".join(lower) == first.translate(str.maketrans("AB", "BA"))
    assert upper.count("A") == upper.count("B") == fingers // 2


# Refused parameters

@pytest.mark.parametrize("fingers", [1, 3, 5])
def test_odd_fingers_are_refused(fingers):
    with pytest.raises(ParameterError, match="fingers must be even"):
        pair("p", fingers=fingers)


@pytest.mark.parametrize("fingers", [0, -2])
def test_zero_fingers_are_refused(fingers):
    with pytest.raises(ParameterError, match="fingers must be at least 2"):
        pair("p", fingers=fingers)


@pytest.mark.parametrize("kwargs,word", [
    (dict(polarity="q"), "device type"), (dict(polarity="N"), "device type"), (dict(flavour="xv"), "flavour"),
    (dict(fingers=2.0), "whole number"), (dict(fingers=True), "whole number"), (dict(dummies=0), "dummies"),
    (dict(w=0.1), "under the kit's minimum"), (dict(l=0.1), "under the kit's minimum"),
    (dict(w=-1.0), "width"), (dict(ring="yes"), "ring"),
])
def test_garbled_parameters_fail(kwargs, word):
    with pytest.raises(ParameterError, match=word):
        pair("p", **kwargs)


def test_row_sequence_refuses_odd_fingers():
    with pytest.raises(ParameterError, match="even"):
        row_sequence(3)


# Schematic

def test_schematic_holds_both_devices_and_dummies():
    built = pair("pair_x", polarity="p", flavour="hv", w=2.0, l=1.0, fingers=4)
    text = built.schematic.text()
    say(text)
    assert ".subckt pair_x inp inn outp outn tail b\n" in text
    assert "XA outp inp tail b sg13_hv_pmos w=2.000u l=1.000u ng=1 m=4" in text
    assert "XB outn inn tail b sg13_hv_pmos w=2.000u l=1.000u ng=1 m=4" in text
    assert "XD b b b b sg13_hv_pmos w=2.000u l=1.000u ng=1 m=4" in text


# Swept pairs, read back from the GDS

def test_swept_pair_has_six_ports(swept):
    name, built, _ = swept
    assert built.schematic.text().splitlines()[1] == f".subckt {name} inp inn outp outn tail b"
    assert sorted(built.cell.ports) == sorted(["inp", "inn", "outp", "outn", "tail", "b"])


def test_swept_pair_has_every_finger(swept):
    name, _, extracted = swept
    gates = extracted.gates()
    counts = {net: sum(1 for _, gate_net, _, _ in gates if gate_net == {net}) for net in ("inp", "inn", "b")}
    say(f"{name}: gates {counts}")
    fingers = PAIRS[name]["fingers"]
    assert counts == {"inp": fingers, "inn": fingers, "b": 4}
    assert len(gates) == 2 * fingers + 4


def test_swept_pair_fingers_face_both_ways(swept):
    name, _, extracted = swept
    facing = {}
    for _, gate_net, left, right in extracted.gates():
        if gate_net == {"b"}:
            assert left == right == {"b"}, "a dummy has a terminal off the bulk"
            continue
        net = "".join(gate_net)
        drain = {"inp": "outp", "inn": "outn"}[net]
        assert {left, right} == {frozenset(["tail"]), frozenset([drain])}, f"{net} finger between {left} and {right}"
        facing.setdefault(net, []).append("left" if left == {"tail"} else "right")
    say(f"{name}: sources {facing}")
    for sides in facing.values():
        assert sides.count("left") == sides.count("right")


def test_no_dummy_activ_touches_a_signal_finger(swept, tmp_path):
    name, built, _ = swept
    count, shared = dummies_sharing_activ(write_gds(built.cell.design, str(tmp_path / f"{name}.gds")), name)
    say(f"{name}: {count} dummies, sharing {shared}")
    assert count == 4 and not shared


# The checks on a damaged pair

def test_moved_finger_breaks_the_centroid(tmp_path):
    built = pair("pair_x", fingers=2)
    first = next(i for i in built.cell.design.instances.values() if i.name == "M0_1")
    first.xy = first.xy + np.array([4 * GRID_NM, 0])
    result = centroid.check(write_gds(built.cell.design, str(tmp_path / "pair_x.gds")), "pair_x", "tail", ("outp", "outn"))
    say(f"one A finger moved by 20 nm: {result.line()}")
    assert not result.passed and result.worst > GRID_NM


def test_shared_activ_is_seen(tmp_path):
    built = pair("pair_x", fingers=2)
    built.cell.rect("Activ", (0, 400, 2000, 600))
    count, shared = dummies_sharing_activ(write_gds(built.cell.design, str(tmp_path / "pair_x.gds")), "pair_x")
    say(f"Activ bar over the first row: {shared}")
    assert shared


# Ring left to the block

def test_without_ring_bulk_is_labelled_on_the_dummy_tie():
    built = pair("pair_x", polarity="p", ring=False)
    layout = to_layout(built.cell.design)
    top = layout.top_cell()
    labels = {}
    for name in LABELS:
        for shape in top.shapes(layout.layer(*LAYERS[name])).each():
            if shape.is_text():
                labels[shape.text.string] = name
    say(f"labels {labels}")
    assert labels["b"] == "Metal1.text"
    assert set(labels) == {"inp", "inn", "outp", "outn", "tail", "b"}
    extracted = Extracted(built.cell.design)
    gates = extracted.gates()
    dummies = [(left, right) for _, net, left, right in gates if net == {"b"}]
    assert len(dummies) == 4 and all(left == right == {"b"} for left, right in dummies)

    # Every Activ holds a finger: no ring band
    for polygon in extracted.activ.each():
        assert any(polygon.inside(box.center()) for box, _, _, _ in gates)

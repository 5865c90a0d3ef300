"""Blocks of primitives"""

import functools
from collections import Counter
from types import SimpleNamespace

import klayout.db as db
import pytest

from laypix.block import Block
from laypix.draw import Cell, union
from laypix.export import write_gds
from laypix.netlist import Subcircuit
from laypix.primitives import Built, swept
from laypix.primitives.mim import mim
from laypix.primitives.mirror import mirror
from laypix.primitives.pair import pair
from laypix.primitives.stack import stack
from laypix.tech import GRID, LAYERS, LIBRARY, SPACING, ParameterError, rules, snap

NAMES = {value: key for key, value in LAYERS.items()}


def say(text):
    print(text, flush=True)


def read(built, folder, flat=False):
    """The cell as written to GDS and read back."""
    path = write_gds(built.cell.design, str(folder / f"{built.cell.name}.gds"))
    layout = db.Layout()
    layout.read(path)
    if flat:
        layout.top_cell().flatten(True)
    return layout


def region(layout, layer, depth=0):
    """A layer of the top cell, from the given depth of the hierarchy down."""
    shapes = layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[layer]))
    shapes.min_depth = depth
    return db.Region(shapes).merged()


def texts(layout, cell):
    """Text labels drawn in a cell itself, as (string, layer name)."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, NAMES.get((info.layer, info.datatype), str(info))))
    return found


def grown(built, wider=None):
    """Each drawn layer's shapes grown by half its spacing rule (or a wider margin), in template coordinates."""
    template = built.template()
    dx, dy = template.offset
    (_, _), (width, height) = template.bbox()
    boxes = {}
    for layer, shapes in built.cell.shapes_by_layer().items():
        if "." not in layer:
            m = (wider or {}).get(layer, rules()[SPACING[layer]] // 2)
            boxes[layer] = [(b[0] + dx - m, b[1] + dy - m, b[2] + dx + m, b[3] + dy + m) for b in shapes]
    return boxes, (int(width), int(height))


def touching(built, side):
    """Layers whose grown shapes reach one side of the template's bbox."""
    boxes, (width, height) = grown(built)
    reach = {"left": lambda u: u[0] == 0, "below": lambda u: u[1] == 0,
             "right": lambda u: u[2] == width, "above": lambda u: u[3] == height}[side]
    return {layer for layer, shapes in boxes.items() if reach(union(shapes))}


# Swept blocks, each built once with its Block kept, and written to GDS

@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("block")
    kept, cache = {}, {}
    finish = Block.finish

    def spy(self, params=None):
        kept[self.name] = self
        return finish(self, params)

    def get(name):
        if name not in cache:
            with pytest.MonkeyPatch.context() as patch:
                patch.setattr(Block, "finish", spy)
                built = swept.build(name)
            cache[name] = SimpleNamespace(built=built, block=kept[name], layout=read(built, folder))
        return cache[name]

    return get


# Hierarchical export

@pytest.mark.parametrize("name, parts", [
    ("abut_x_nlv_w0p5_l4", {"abut_x_nlv_w0p5_l4_device": 2}),
    ("block_mirror_nlv_r2_stack_plv_s2", {"block_mirror_nlv_r2_stack_plv_s2_mirror": 1,
                                          "block_mirror_nlv_r2_stack_plv_s2_stack": 1}),
])
def test_export_has_one_cell_per_primitive_with_the_pcells_under_it(blocks, name, parts):
    found = blocks(name)
    layout = found.layout
    top = layout.top_cell()
    placed = Counter(layout.cell(i.cell_index).name for i in top.each_inst())
    say(f"{name}: top cell places {dict(placed)}")
    assert top.name == name and dict(placed) == parts
    assert found.built.params["parts"] == sorted(parts)
    for part in parts:
        cell = layout.cell(part)
        children = [layout.cell(i) for i in cell.each_child_cell()]
        say(f"  {part}: {[c.name for c in children]}, labels {texts(layout, cell)}")
        assert children and all(c.is_pcell_variant() and c.library().name() == LIBRARY for c in children)
        assert texts(layout, cell) == []
    variants = [cell for cell in layout.each_cell() if cell.is_pcell_variant()]
    assert variants
    for cell in variants:
        assert {layout.cell(i).name for i in cell.each_parent_cell()} <= set(parts)


@pytest.mark.parametrize("name", ["abut_x_nlv_w0p5_l4", "block_mirror_nlv_r2_stack_plv_s2"])
def test_top_cell_labels_every_port_once_on_metal(blocks, name):
    found = blocks(name)
    labels = texts(found.layout, found.layout.top_cell())
    rings = {net for net, _, _ in swept.BLOCKS[name][2]}
    say(f"{name}: {sorted(labels)}, rings on {sorted(rings)}")
    expected = [(port, "Metal1.text" if port in rings else "Metal2.text") for port in found.built.schematic.ports]
    assert sorted(labels) == sorted(expected)


# Ports and pins that no wire reaches

def device(name="x", w=0.5):
    return stack(name, "n", "lv", ((w, 0.5),), ring=False)


def middle(member, port):
    _, box = member.pin(port)
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def down(member, port, length=1500):
    """A wire's points from the middle of a pin straight down."""
    x, y = middle(member, port)
    return [(x, y), (x, y - length)]


def test_block_port_no_wire_reaches_fails():
    block = Block("blk", ["g1", "g2"])
    a = block.place(device(), "A", (0, 0), nets={"g1": "g1"})
    block.wire("g1", down(a, "g1"), start=("A", "g1"))
    with pytest.raises(ParameterError, match=r"port g2 is reached by no wire") as error:
        block.finish()
    say(error.value)


def test_member_pin_on_a_shared_net_no_wire_reaches_fails():
    block = Block("blk", ["g"])
    x = device()
    a = block.place(x, "A", (0, 0), nets={"g1": "g"})
    b = block.place(x, "B", block.beside(a, x, "right"), nets={"g1": "g"})
    block.wire("g", down(a, "g1"), start=("A", "g1"))
    with pytest.raises(ParameterError, match=r"port B\.g1 \(net g\) is reached by no wire") as error:
        block.finish()
    say(error.value)

    # Reached, it finishes
    block.wire("g", down(b, "g1"), start=("B", "g1"))
    text = block.finish().schematic.text()
    say(text)
    assert "XB_M1 B_d g B_s B_b sg13_lv_nmos" in text


# ring=False

NO_RING = {
    "mirror_nlv": lambda n: mirror(n, "n", "lv", 1.0, 1.0, fingers=2, ratio=1, ring=False),
    "mirror_plv": lambda n: mirror(n, "p", "lv", 1.0, 1.0, fingers=2, ratio=1, ring=False),
    "mirror_nhv": lambda n: mirror(n, "n", "hv", 1.0, 1.0, fingers=2, ratio=3, ring=False),
    "pair_nlv": lambda n: pair(n, "n", "lv", 1.0, 0.5, fingers=2, ring=False),
    "pair_plv": lambda n: pair(n, "p", "lv", 1.0, 0.5, fingers=2, ring=False),
    "stack_nlv_s2": lambda n: stack(n, "n", "lv", ((2.0, 0.5), (2.0, 0.5)), ring=False),
    "stack_plv_taper": lambda n: stack(n, "p", "lv", ((2.0, 1.0), (1.0, 0.5)), ring=False),
    "mim_w2_r2c2_d": lambda n: mim(n, w=2.0, rows=2, columns=2, dummies=True, ring=False),
    "stack_plv_own": lambda n: stack(n, "p", "lv", ((4.0, 0.3),), well="own", ring=False),
}


@pytest.fixture(scope="module")
def unringed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("no_ring")
    return functools.lru_cache(maxsize=None)(lambda name: read(NO_RING[name](f"nr_{name}"), folder))


@pytest.mark.parametrize("name", [n for n in NO_RING if n != "stack_plv_own"])
def test_no_ring_draws_no_activ_outside_the_devices(unringed, name):
    layout = unringed(name)
    everything, devices = region(layout, "Activ"), region(layout, "Activ", depth=1)
    extra = everything - devices
    say(f"{name}: {everything.count()} Activ polygons, {devices.count()} in PCells, {extra.count()} outside")
    assert extra.is_empty()
    if name.startswith("mim"):
        assert everything.is_empty()


def test_no_ring_own_well_draws_only_its_tap_inside_its_well(unringed):
    layout = unringed("stack_plv_own")
    extra = region(layout, "Activ") - region(layout, "Activ", depth=1)
    well = region(layout, "NWell")
    say(f"{extra.count()} Activ outside the PCells, {(extra - well).count()} of it outside the {well.count()} NWell")
    assert extra.count() == 1 and well.count() == 1
    assert (extra - well).is_empty()
    assert not extra.interacting(region(layout, "Cont")).is_empty()
    assert (extra & region(layout, "pSD")).is_empty()


@pytest.mark.parametrize("name", [n for n in NO_RING if not n.startswith("mim")])
def test_no_ring_brings_the_bulk_out_as_port_b(unringed, name):
    labels = texts(unringed(name), unringed(name).top_cell())
    say(f"{name}: {sorted(labels)}")
    assert ("b", "Metal1.text") in labels and [s for s, _ in labels].count("b") == 1


# Abutted templates keep every spacing of their edge layers

@functools.lru_cache(maxsize=None)
def primitive(which):
    return {"device": lambda: stack("abx_device", "n", "lv", ((0.5, 4.0),), ring=False),
            "mirror": lambda: mirror("aby_mirror", "p", "lv", 1.0, 1.0, fingers=2, ratio=1, ring=False),
            "cascode": lambda: stack("aby_cascode", "p", "lv", ((1.0, 0.5),), ring=False)}[which]()


ABUTTED = {"x": ("device", "device", "right", "left"), "y": ("mirror", "cascode", "above", "below")}


def spaces(folder, axis, closer=0):
    """Least distance per layer between the two members of an abutted pair, the second moved closer by some nm."""
    first, second, side, facing = ABUTTED[axis]
    block = Block(f"abut_{axis}_{closer}", [])
    a = block.place(primitive(first), "A", (0, 0))
    x, y = block.beside(a, primitive(second), side)
    b = block.place(primitive(second), "B", (x - closer, y) if axis == "x" else (x, y - closer))
    layout = read(block.finish(), folder, flat=True)
    found = {}
    for layer in SPACING:
        shapes = region(layout, layer)
        mine = [shapes.inside(db.Region(db.Box(*member.box))) for member in (a, b)]
        assert mine[0].count() + mine[1].count() == shapes.count(), f"{layer} lies outside the members' boxes"
        if not (mine[0].is_empty() or mine[1].is_empty()):
            pairs = mine[0].separation_check(mine[1], 100_000)
            found[layer] = min(pair.distance() for pair in pairs.each())
    edge = touching(primitive(first), side) & touching(primitive(second), facing)
    say(f"{axis} closer by {closer} nm: boxes {a.box} {b.box}; edge layers {sorted(edge)}; "
        + ", ".join(f"{layer} {d}/{rules()[SPACING[layer]]}" for layer, d in found.items()))
    return found, edge


@pytest.mark.parametrize("axis", ["x", "y"])
def test_abutted_templates_keep_every_spacing(tmp_path, axis):
    found, edge = spaces(tmp_path, axis)
    assert found and edge
    for layer, distance in found.items():
        assert distance >= rules()[SPACING[layer]], layer
    for layer in edge:
        assert found[layer] == rules()[SPACING[layer]], layer


@pytest.mark.parametrize("axis", ["x", "y"])
def test_five_nm_closer_breaks_the_edge_layers_spacing(tmp_path, axis):
    found, edge = spaces(tmp_path, axis, closer=GRID)
    assert edge
    for layer in edge:
        assert found[layer] == rules()[SPACING[layer]] - GRID, layer


# Built.template()

TEMPLATED = {
    "stack_nlv": lambda: stack("t_stack", "n", "lv", ((0.5, 4.0),), ring=False),
    "mirror_plv": lambda: mirror("t_mirror", "p", "lv", 1.0, 1.0, fingers=2, ratio=1, ring=False),
    "mirror_nlv_ringed": lambda: swept.build("mirror_nlv_r1_f2"),
    "pair_plv_ringed": lambda: pair("t_pair", "p", "lv", 1.0, 0.5, fingers=2),
    "mim": lambda: mim("t_mim", w=2.0, rows=2, columns=2, ring=False),
}


@pytest.mark.parametrize("name", list(TEMPLATED))
def test_template_bbox_holds_every_shape_grown_by_half_its_spacing(name):
    built = TEMPLATED[name]()
    boxes, (width, height) = grown(built)
    for layer, shapes in boxes.items():
        outer = union(shapes)
        assert outer[0] >= 0 and outer[1] >= 0 and outer[2] <= width and outer[3] <= height, layer
    sides = {side: sorted(touching(built, side)) for side in ("left", "below", "right", "above")}
    say(f"{name}: bbox {width} x {height}, set by {sides}")
    assert all(sides.values())


@pytest.mark.parametrize("name", list(TEMPLATED))
def test_template_moves_pins_by_its_offset(name):
    built = TEMPLATED[name]()
    template = built.template()
    dx, dy = template.offset
    pins = template.pins()
    say(f"{name}: offset {template.offset}, pins {sorted(pins)}")
    assert set(pins) == {pin.netname for pin in built.cell.design.pins.values()}
    for pin in built.cell.design.pins.values():
        assert (pins[pin.netname].xy == pin.xy + [dx, dy]).all(), pin.netname
        assert list(pins[pin.netname].layer) == list(pin.layer)
    x0, y0, x1, y1 = built.cell.extent()
    assert template.extent == (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def test_own_well_pmos_grows_its_nwell_by_nw_b1_less_half_nw_b():
    r = rules()
    margin = r["NW_b1"] - r["NW_b"] // 2
    built = stack("t_own", "p", "lv", ((4.0, 0.3),), well="own", ring=False)
    boxes, (width, height) = grown(built, {"NWell": margin})
    say(f"NWell grown by {margin} nm: {union(boxes['NWell'])}, bbox {width} x {height}")
    assert union(boxes["NWell"]) == (0, 0, width, height)
    assert all(union(shapes)[2] <= width and union(shapes)[3] <= height for shapes in boxes.values())


def test_layer_without_spacing_rule_fails():
    cell = Cell("odd")
    cell.rect("Activ", (0, 0, 500, 500))
    cell.rect("PolyRes", (0, 1000, 500, 1500))
    with pytest.raises(ParameterError, match="no spacing rule is known for PolyRes") as error:
        Built(cell, Subcircuit("odd", []), {}).template()
    say(error.value)


# Refusals of Block.wire, Block.place and Block.ring

@pytest.fixture
def small():
    """Two NMOS devices side by side in a p+ ring: gates on g, A's drain on d1."""
    block = Block("blk", ["g", "d1", "vss"])
    x = device()
    a = block.place(x, "A", (0, 0), nets={"g1": "g", "d": "d1", "b": "vss"})
    b = block.place(x, "B", block.beside(a, x, "right"), nets={"g1": "g", "b": "vss"})
    outer, hole = block.ring("p", [a, b], "vss")
    return SimpleNamespace(block=block, a=a, b=b, x=x, outer=outer, hole=hole)


def _off_pin(k):
    x, y = middle(k.a, "g1")
    k.block.wire("g", [(x + 2000, y), (x + 2000, y - 1500)], start=("A", "g1"))


def _off_ring(k):
    x = k.hole[0] + 1000
    k.block.wire("vss", [(x, k.hole[1] + 500), (x, k.hole[1] + 1500)], end="ring")


WIRE_REFUSALS = {
    "end off its pin": (_off_pin, r"ends at .* off the pin of A\.g1"),
    "diagonal run": (lambda k: k.block.wire("g", [(0, 0), (500, 500)]), r"from \(0, 0\) to \(500, 500\) is not one straight run"),
    "starts across": (lambda k: k.block.wire("g", [(0, 0), (1000, 0), (1000, 1000)]), "must start and end with a vertical run"),
    "ends across": (lambda k: k.block.wire("g", [(0, 0), (0, 1000), (1000, 1000)]), "must start and end with a vertical run"),
    "unknown member": (lambda k: k.block.wire("g", down(k.a, "g1"), start=("Z", "g1")), "no member 'Z'"),
    "pin on another net": (lambda k: k.block.wire("g", down(k.a, "d"), start=("A", "d")), r"A\.d is on d1, not on g"),
    "ring end off the ring": (_off_ring, r"is not on the ring of vss"),
    "one point": (lambda k: k.block.wire("g", [(0, 0)]), "needs two points at least"),
    "one point twice": (lambda k: k.block.wire("g", [(0, 0), (0, 0)]), "needs two points at least"),
    "ring end on no ring": (lambda k: k.block.wire("g", down(k.a, "g1"), start=("A", "g1"), end="ring"), "g has no ring"),
}

PLACE_REFUSALS = {
    "two primitives under one name": (lambda k: k.block.place(device("x", w=1.0), "C", (0, 20000)),
                                      "two different primitives are both named x"),
    "off-grid xy": (lambda k: k.block.place(k.x, "C", (3, 20000)), "off the 5 nm placement grid"),
    "net no SPICE name": (lambda k: k.block.place(k.x, "C", (0, 20000), nets={"g1": "1g"}), "'1g' is not a SPICE name"),
    "port it doesn't have": (lambda k: k.block.place(k.x, "C", (0, 20000), nets={"zz": "g"}), r"has no ports \['zz'\]"),
    "member name taken": (lambda k: k.block.place(k.x, "A", (0, 20000)), "'A' is no SPICE name or is taken"),
    "ring on no port": (lambda k: k.block.ring("n", [k.a], "vdd"), "ring net 'vdd' is not a port of the block"),
}


@pytest.mark.parametrize("case", list(WIRE_REFUSALS) + list(PLACE_REFUSALS))
def test_block_refuses(small, case):
    act, message = {**WIRE_REFUSALS, **PLACE_REFUSALS}[case]
    with pytest.raises(ParameterError, match=message) as error:
        act(small)
    say(f"{case}: {error.value}")


# Flat schematic

def test_block_schematic_lists_the_members_devices_flat(blocks):
    found = blocks("block_mirror_nlv_r2_stack_plv_s2")
    text = found.built.schematic.text()
    say(text)
    expected = []
    for member in found.block.members.values():
        for reference, nets, model in member.built.schematic.devices:
            mapped = [member.nets.get(net, f"{member.name}_{net}") for net in nets]
            expected.append(f"X{member.name}_{reference[1:]} {' '.join(mapped)} {model}")
    lines = text.splitlines()
    devices = [line for line in lines if line.startswith("X")]
    assert len(expected) == 6 and sorted(devices) == sorted(expected)
    assert lines[1] == ".subckt block_mirror_nlv_r2_stack_plv_s2 in out g1 g2 vdd vss"
    assert sum(line.startswith(".subckt") for line in lines) == 1
    assert "XM_O out in vss vss sg13_lv_nmos w=1.000u l=1.000u ng=1 m=4" in devices
    assert "XS_M1 S_n1 g1 vdd vdd sg13_lv_pmos w=2.000u l=0.500u ng=1 m=1" in devices
    assert "XS_M2 out g2 S_n1 vdd sg13_lv_pmos w=2.000u l=0.500u ng=1 m=1" in devices
    for line in devices:
        assert " sg13_" in line and not any(part in line for part in found.built.params["parts"]), line

"""Drawing helpers and netlist lines"""

import klayout.db as db
import pytest

from laypix.draw import Cell
from laypix.export import to_layout
from laypix.netlist import Subcircuit
from laypix.tech import LAYERS, ParameterError, rules


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def test_via_stack_pads_meet_width_area_and_enclosure():
    r = rules()
    cell = Cell("stack")
    pads = cell.via_stack(1000, 1000, "Metal1", "TopMetal1", "a")
    layout = to_layout(cell.design)
    print(pads)

    # Minimum width and area of every pad (areas in the table read 1000 times too large)
    least = {"Metal1": (r["M1_a"], r["M1_d"]), "TopMetal1": (r["TM1_a"], 0)}
    for metal, box in pads.items():
        width, area = least.get(metal, (r["Mn_a"], r["Mn_d"]))
        side = box[2] - box[0]
        assert side == box[3] - box[1] and side >= width and side * side >= area * 1000, metal

    # Every cut inside the pads above and below it, with the kit's enclosure
    checks = [("Via1", "Metal1", r["V1_c"]), ("Via1", "Metal2", r["Vn_c"]), ("Via4", "Metal5", r["Vn_c"]),
              ("TopVia1", "Metal5", r["TV1_c"]), ("TopVia1", "TopMetal1", r["TV1_d"])]
    for cut, metal, enclosure in checks:
        assert region(layout, cut).count() == 1
        assert region(layout, cut).sized(enclosure).not_(region(layout, metal)).is_empty(), (cut, metal)


def test_partial_via_stack_draws_only_its_levels():
    cell = Cell("stack")
    pads = cell.via_stack(0, 0, "Metal2", "Metal3")
    layout = to_layout(cell.design)
    assert set(pads) == {"Metal2", "Metal3"}
    assert region(layout, "Via2").count() == 1 and region(layout, "Via1").is_empty()


@pytest.mark.parametrize("bottom,top", [("Metal2", "Metal2"), ("Metal3", "Metal1"), ("Metal0", "Metal2"), ("Metal1", "TopMetal2")])
def test_impossible_via_stack_fails(bottom, top):
    with pytest.raises(ParameterError, match="no via stack"):
        Cell("stack").via_stack(0, 0, bottom, top)


def test_capacitor_and_resistor_lines():
    sub = Subcircuit("passives", ["top", "bot", "a", "b", "sub"])
    sub.capacitor("0", "top", "bot", 2000, 1800, m=4)
    sub.resistor("0", "a", "b", "sub", 500, 2000)
    text = sub.text()
    print(text)
    assert "XC0 top bot cap_cmim w=2.000u l=1.800u m=4" in text
    assert "XR0 a b sub rppd w=0.500u l=2.000u m=1 b=0" in text


def test_port_on_no_device_fails():
    sub = Subcircuit("passives", ["top", "bot", "b"])
    sub.capacitor("0", "top", "bot", 2000, 2000)
    with pytest.raises(ParameterError, match=r"ports \['b'\] reach no device"):
        sub.text()


@pytest.mark.parametrize("m", [0, -1, 1.5, True])
def test_garbled_multiplier_fails(m):
    with pytest.raises(ParameterError, match="m must be a positive whole number"):
        Subcircuit("c", ["a", "b"]).capacitor("0", "a", "b", 2000, 2000, m=m)


def test_bare_port_may_reach_no_device():
    sub = Subcircuit("ringed", ["top", "bot", "b"], bare=["b"])
    sub.capacitor("0", "top", "bot", 2000, 2000)
    assert ".subckt ringed top bot b" in sub.text()


def test_bare_port_that_is_no_port_fails():
    with pytest.raises(ParameterError, match=r"bare ports \['x'\] are not ports"):
        Subcircuit("ringed", ["top", "bot"], bare=["x"])

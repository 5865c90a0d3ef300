"""SG13G2 technology"""

import os

import klayout.db as db
import pytest

from laypix import tech
from laypix.tech import KitError, ParameterError


def pcell_bbox(cellname, w, l):
    tech.kit_library()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cellname, tech.LIBRARY, {"w": w, "l": l, "ng": 1, "m": 1})
    box = cell.bbox()
    return [[box.left, box.bottom], [box.right, box.top]]


@pytest.mark.parametrize("cellname,w,l", [
    ("nmos", 1000, 130), ("pmos", 2000, 500), ("nmosHV", 1000, 450), ("pmosHV", 600, 400),
])
def test_template_bbox_is_the_pcells(cellname, w, l):
    template = tech.templates()[cellname]
    found = template.bbox({"w": w, "l": l}).tolist()
    expected = pcell_bbox(cellname, f"{w / 1000:.3f}u", f"{l / 1000:.3f}u")
    print(cellname, found, expected)
    assert found == expected


def test_template_pins_are_the_pcells_strips():
    template = tech.templates()["nmos"]
    pins = template.pins({"w": 1000, "l": 130})
    assert pins["sd0"].xy.tolist() == [[70, 0], [230, 1000]]
    assert pins["sd1"].xy.tolist() == [[580, 0], [740, 1000]]
    assert list(pins["g"].layer) == ["GatPoly", "pin"]


def test_width_rounding():
    assert tech.finger_width(0.155) == 160
    assert tech.finger_width(0.16) == 160
    assert tech.finger_width(0.254) == 250
    assert tech.finger_width(1.0) == 1000
    assert tech.finger_width(0.3025) == 305


def test_unrounded_width_without_contacts_is_refused():
    template = tech.templates()["nmos"]
    with pytest.raises(ParameterError, match="no source or drain contact"):
        template.geometry({"w": 155, "l": 130})


def test_rounded_width_is_accepted():
    template = tech.templates()["nmos"]
    geometry = template.geometry({"w": tech.finger_width(0.16), "l": 130})
    assert len(geometry.boxes("Cont")) == 2


@pytest.mark.parametrize("cellname", ["nmos", "pmos"])
def test_every_width_under_0u3_draws_contacts_once_rounded(cellname):
    template = tech.templates()[cellname]
    for step in range(31):
        w = tech.finger_width((150 + 5 * step) / 1000)
        print(cellname, f"{150 + 5 * step} nm ->", w)
        template.geometry({"w": w, "l": 130})


def test_wrong_kit_name_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        tech.kit_root("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        tech.kit_root()


def test_model_libraries_exist():
    folder = os.path.join(tech.kit_root(), "libs.tech", "ngspice", "models")
    for name in ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerCAP.lib"):
        assert os.path.isfile(os.path.join(folder, name)), f"{name} is missing from {folder}"


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not found under PDK_ROOT"):
        tech.kit_root()


@pytest.mark.parametrize("w", [-1.0, 0.0, float("nan"), "1u", None])
def test_garbled_width_fails(w):
    with pytest.raises(ParameterError):
        tech.finger_width(w)


def test_under_minimum_sizes_fail():
    with pytest.raises(ParameterError, match="under the kit's minimum"):
        tech.templates()["nmos"].geometry({"w": 100, "l": 130})
    with pytest.raises(ParameterError, match="under the kit's minimum"):
        tech.templates()["nmosHV"].geometry({"w": 1000, "l": 130})


def test_unknown_device_type_fails():
    with pytest.raises(ParameterError, match="device type"):
        tech.template("x", "lv")
    with pytest.raises(ParameterError, match="flavour"):
        tech.template("n", "mv")


def test_grids():
    grid = tech.placement_grid()
    assert grid[1, 1].tolist() == [5, 5]
    routing = tech.routing_grids()
    assert set(routing) == {"Metal1_Metal2", "Metal2_Metal3"}
    m12 = routing["Metal1_Metal2"]
    assert m12.vlayer[0][0] == "Metal1" and m12.hlayer[0][0] == "Metal2"
    assert m12[1, 1].tolist() == [340, 410]


def test_rules_are_the_kits():
    r = tech.rules()
    assert r["M1_a"] == 160 and r["V1_a"] == 190 and r["Cnt_a"] == 160
    assert os.environ.get("PDK_ROOT")


# Passive templates

def pcell_shapes(cellname, params):
    tech.kit_library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(cellname, tech.LIBRARY, params)
    box = cell.bbox()
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found = [s.shape().bbox().transformed(s.trans()) for s in cell.begin_shapes_rec(index).each() if not s.shape().is_text()]
        if found:
            shapes[(info.layer, info.datatype)] = found
    return [[box.left, box.bottom], [box.right, box.top]], shapes


@pytest.mark.parametrize("w,l", [(1140, 1140), (2000, 2000), (5000, 3000)])
def test_mim_template_bbox_and_pins_are_the_pcells(w, l):
    template = tech.mim_template()
    bbox, shapes = pcell_shapes("cmim", {"w": f"{w / 1000:.3f}u", "l": f"{l / 1000:.3f}u"})
    found = template.bbox({"w": w, "l": l}).tolist()
    print("cmim", w, l, found, bbox)
    assert found == bbox

    # Bottom plate is the Metal5 sheet, top plate the TopMetal1 pad
    pins = template.pins({"w": w, "l": l})
    metal5 = shapes[tech.LAYERS["Metal5"]][0]
    top = shapes[tech.LAYERS["TopMetal1"]][0]
    assert pins["bot"].xy.tolist() == [[metal5.left, metal5.bottom], [metal5.right, metal5.top]]
    assert pins["top"].xy.tolist() == [[top.left, top.bottom], [top.right, top.top]]
    assert list(pins["bot"].layer) == ["Metal5", "pin"] and list(pins["top"].layer) == ["TopMetal1", "pin"]
    assert template.model() == "cap_cmim"


def test_mim_capacitance_is_the_kits_formula():
    # 7 x 7 um is the PCell's default, whose own C parameter reads 74.6 fF
    template = tech.mim_template()
    assert template.capacitance_ff({"w": 7000, "l": 7000}) == pytest.approx(74.6, abs=0.05)
    assert template.capacitance_ff({"w": 2000, "l": 2000}) == pytest.approx(6.32, abs=1e-9)


@pytest.mark.parametrize("w,l", [(500, 2000), (800, 5000)])
def test_rppd_template_bbox_and_pins_are_the_pcells(w, l):
    template = tech.rppd_template()
    bbox, shapes = pcell_shapes("rppd", {"w": f"{w / 1000:.3f}u", "l": f"{l / 1000:.3f}u", "b": "0", "m": "1"})
    found = template.bbox({"w": w, "l": l}).tolist()
    print("rppd", w, l, found, bbox)
    assert found == bbox

    # Terminal 1 is the lower head, 2 the upper, both on the PCell's Metal1
    pins = template.pins({"w": w, "l": l})
    heads = sorted(shapes[tech.LAYERS["Metal1"]], key=lambda b: b.bottom)
    assert pins["1"].xy.tolist() == [[heads[0].left, heads[0].bottom], [heads[0].right, heads[0].top]]
    assert pins["2"].xy.tolist() == [[heads[1].left, heads[1].bottom], [heads[1].right, heads[1].top]]
    assert pins["1"].xy[1][1] < 0 and pins["2"].xy[0][1] > l
    assert template.model() == "rppd"


@pytest.mark.parametrize("cellname,w,l", [("cmim", 1130, 2000), ("cmim", 2000, 1135), ("rppd", 450, 2000), ("rppd", 500, 400)])
def test_passive_under_minimum_fails(cellname, w, l):
    with pytest.raises(ParameterError, match="under the kit's minimum"):
        tech.templates()[cellname].geometry({"w": w, "l": l})


def test_passive_off_grid_fails():
    with pytest.raises(ParameterError, match="grid"):
        tech.mim_template().geometry({"w": 2002, "l": 2000})


def test_placed_pcells_have_no_ifdef_blocks():
    # psutil only decides #ifdef blocks, so its warning is harmless while the placed PCells have none
    folder = os.path.join(tech.kit_root(), "libs.tech", "klayout", "python", "sg13g2_pycell_lib", "ihp")
    for cellname in ("nmos", "pmos", "nmosHV", "pmosHV", "cmim", "rppd"):
        path = os.path.join(folder, f"{cellname}_code.py")
        with open(path) as source:
            blocks = [line for line in source if line.startswith("#ifdef")]
        print(f"{cellname}: {len(blocks)} #ifdef blocks")
        assert not blocks, f"{path} now has #ifdef blocks: check the psutil note in the README"

"""SG13G2 technology for laygo2"""

import functools
import json
import os
import sys

import numpy as np
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.grid.core import CircularMapping, CircularMappingArray
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate, ParameterizedInstanceTemplate

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
VIA_LIBRARY = "laypix_vias"
CELL_LIBRARY = "laypix"

# Metals the routing grids use, from the bottom
METAL_ORDER = ("Metal1", "Metal2", "Metal3")

# Span of a grid given by its tracks, which must lie within half of it either side of the origin
TRACK_SPAN = 20_000_000

# GDS layer and datatype of every layer the library draws
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "TEXT": (63, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
}

# Marker layers the PCells draw inside their devices, which keep no spacing of their own
MARKERS = {"HeatTrans": (51, 0), "Substrate": (40, 0)}

# Spacing rule of each drawn layer; a template's bbox holds its shapes grown by half of it
SPACING = {
    "Activ": "Act_b",
    "GatPoly": "Gat_b",
    "Cont": "Cnt_b",
    "pSD": "pSD_b",
    "NWell": "NW_b",
    "ThickGateOx": "TGO_b",
    "Metal1": "M1_b",
    "Via1": "V1_b",
    "Metal2": "Mn_b",
    "Via2": "Vn_b",
    "Metal3": "Mn_b",
    "Via3": "Vn_b",
    "Metal4": "Mn_b",
    "Via4": "Vn_b",
    "Metal5": "Mn_b",
    "MIM": "Mim_b",
    "Vmim": "TV1_b",
    "TopVia1": "TV1_b",
    "TopMetal1": "TM1_b",
}

# Placement grid of the kit, in nm, the unit of every coordinate here
GRID = 5

MOS_CELLS = ("nmos", "pmos", "nmosHV", "pmosHV")


class KitError(RuntimeError):
    """The process kit or its PCell library can't be used."""


class ParameterError(ValueError):
    """A generator was given a size or option it can't draw."""


def kit_root(kit=KIT):
    """Folder of the kit under PDK_ROOT."""
    if kit != KIT:
        raise KitError(f"unknown kit {kit!r}: laypix draws for {KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the SG13G2 PCells can't be found")
    path = os.path.join(root, kit)
    if not os.path.isdir(path):
        raise KitError(f"kit {kit!r} not found under PDK_ROOT ({path})")
    return path


@functools.lru_cache(maxsize=None)
def kit_library(kit=KIT):
    """The kit's SG13_dev PCell library, loaded into this Python."""
    python = os.path.join(kit_root(kit), "libs.tech", "klayout", "python")
    for path in (os.path.join(python, "pycell4klayout-api", "source", "python"), python):
        if path not in sys.path:
            sys.path.insert(0, path)
    import klayout.db as db

    # Load the library once; it registers itself by name
    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        try:
            import sg13g2_pycell_lib  # noqa: F401
        except Exception as error:
            raise KitError(f"the {LIBRARY} PCell library did not load: {error}") from error
        library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise KitError(f"the {LIBRARY} PCell library did not register")
    return library


@functools.lru_cache(maxsize=None)
def rules(kit=KIT):
    """Design rule values of the kit's PyCell technology, lengths in nm (areas in um2 read 1000 times too large)."""
    path = os.path.join(kit_root(kit), "libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
    with open(path) as handle:
        params = json.load(handle)["techParams"]
    values = {}
    for key, value in params.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            values[key] = int(round(value * 1000))
    return values


def snap(value, grid=GRID):
    """Round a length in nm to the placement grid."""
    return int(grid * round(value / grid))


def finger_width(w_um):
    """Finger width in nm, rounded to 10 nm under 0.3 um and to the grid above."""
    if not isinstance(w_um, (int, float)) or w_um != w_um:
        raise ParameterError(f"finger width must be a number, got {w_um!r}")
    if w_um <= 0:
        raise ParameterError(f"finger width must be positive, got {w_um} um")
    nm = w_um * 1000
    # Round half up: 0.155 um becomes 0.16 um, not 0.15 um
    step = 10 if nm < 300 else GRID
    return int(step * np.floor(nm / step + 0.5 + 1e-9))


def channel_length(l_um):
    """Channel length in nm, on the grid."""
    if not isinstance(l_um, (int, float)) or l_um != l_um:
        raise ParameterError(f"channel length must be a number, got {l_um!r}")
    if l_um <= 0:
        raise ParameterError(f"channel length must be positive, got {l_um} um")
    return snap(l_um * 1000)


def um(nm):
    """A length in nm as a PCell parameter string."""
    return f"{nm / 1000:.3f}u"


class _Geometry:
    """Shapes of one PCell variant, flattened, in nm."""

    def __init__(self, cellname, params):
        import klayout.db as db

        kit_library()
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        cell = layout.create_cell(cellname, LIBRARY, params)
        if cell is None:
            raise KitError(f"{LIBRARY} has no PCell {cellname!r}")
        box = cell.bbox()
        self.bbox = np.array([[box.left, box.bottom], [box.right, box.top]])
        self.shapes = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            boxes = []
            for found in cell.begin_shapes_rec(index):
                shape = found.shape()
                if shape.is_text():
                    continue
                b = shape.bbox().transformed(found.trans())
                boxes.append((b.left, b.bottom, b.right, b.top))
            if boxes:
                self.shapes[(info.layer, info.datatype)] = sorted(boxes)

    def boxes(self, layer):
        return self.shapes.get(LAYERS[layer], [])


@functools.lru_cache(maxsize=None)
def pcell_minimum(cellname):
    """Minimum W and L in nm, as the PCell declares them."""
    declaration = kit_library().layout().pcell_declaration(cellname)
    if declaration is None:
        raise KitError(f"{LIBRARY} has no PCell {cellname!r}")
    defaults = {p.name: p.default for p in declaration.get_parameters()}
    return tuple(snap(float(defaults[key].rstrip("u")) * 1000) for key in ("Wmin", "Lmin"))


@functools.lru_cache(maxsize=256)
def pcell_geometry(cellname, items):
    return _Geometry(cellname, dict(items))


class MosTemplate(ParameterizedInstanceTemplate):
    """One finger of an SG13_dev transistor, with the gate contact the PCell doesn't draw.

    Parameters are w and l in nm. The instance origin is the PCell's, the lower left of Activ.
    """

    def __init__(self, cellname):
        if cellname not in MOS_CELLS:
            raise ParameterError(f"no transistor PCell {cellname!r} in {LIBRARY}")
        self.hv = cellname.endswith("HV")
        self.polarity = "p" if cellname.startswith("p") else "n"
        super().__init__(LIBRARY, cellname, bbox_func=self._bbox_of, pins_func=self._pins_of)

    def model(self):
        return f"sg13_{'hv' if self.hv else 'lv'}_{self.polarity}mos"

    def pcell_params(self, params):
        w, l = self.checked(params)
        return {"w": um(w), "l": um(l), "ng": 1, "m": 1}

    def checked(self, params):
        w = int(params["w"])
        l = int(params["l"])
        w_min, l_min = pcell_minimum(self.cellname)
        if w < w_min:
            raise ParameterError(f"{self.cellname}: W {w / 1000} um is under the kit's minimum {w_min / 1000} um")
        if l < l_min:
            raise ParameterError(f"{self.cellname}: L {l / 1000} um is under the kit's minimum {l_min / 1000} um")
        if w % GRID or l % GRID:
            raise ParameterError(f"{self.cellname}: W and L must be on the {GRID} nm grid")
        return w, l

    def geometry(self, params):
        items = tuple(sorted(self.pcell_params(params).items()))
        geometry = pcell_geometry(self.cellname, items)
        self._require_contacts(geometry, params)
        return geometry

    def _require_contacts(self, geometry, params):
        # The PCell draws no source or drain contact at some widths and raises nothing
        contacts = geometry.boxes("Cont")
        gates = geometry.boxes("GatPoly")
        x_gate = gates[0][0]
        left = [c for c in contacts if c[2] <= x_gate]
        right = [c for c in contacts if c[0] >= gates[0][2]]
        if not left or not right:
            raise ParameterError(
                f"{self.cellname} W {params['w'] / 1000} um L {params['l'] / 1000} um: the PCell draws no "
                "source or drain contact at this width"
            )

    def _bbox_of(self, params):
        return self.geometry(params).bbox

    def _pins_of(self, params):
        geometry = self.geometry(params)
        strips = geometry.boxes("Metal1")
        strips = sorted({b for b in strips}, key=lambda b: b[0])
        left = strips[0]
        right = strips[-1]
        gate = geometry.boxes("GatPoly")[0]
        pins = {
            "sd0": Pin(xy=np.array([[left[0], left[1]], [left[2], left[3]]]), layer=["Metal1", "pin"], netname="sd0"),
            "sd1": Pin(xy=np.array([[right[0], right[1]], [right[2], right[3]]]), layer=["Metal1", "pin"], netname="sd1"),
            "g": Pin(xy=np.array([[gate[0], gate[1]], [gate[2], gate[3]]]), layer=["GatPoly", "pin"], netname="g"),
        }
        return pins

    def gate_contact(self, params):
        """Poly pad, contact and Metal1 pad below the finger, as (layer, box) in instance coordinates.

        The pad is centred on the gate, half a grid unit to the left where an L that is an odd
        multiple of 5 nm puts the gate's centre between grid points; every finger of one size is
        drawn alike, so matched fingers stay alike. The Metal1 pad keeps the kit's Metal1 space
        (M1.b) below the source and drain strips, which start above the Activ's lower edge on a
        finger narrower than a contact's enclosure; the poly pad then reaches up to the gate.
        """
        geometry = self.geometry(params)
        r = rules()
        gate = geometry.boxes("GatPoly")[0]
        centre = gate_centre(gate)
        poly_bottom = gate[1]
        cont = r["Cnt_a"]
        enclosure = r["Cnt_d"]
        pad = cont + 2 * enclosure
        half = snap(pad / 2)
        metal_half = max(r["M1_a"], r["V1_a"] + 2 * r["V1_c"]) // 2

        # Lower the contact where its Metal1 would come nearer than M1.b to a strip
        strip_bottom = min(b[1] for b in geometry.boxes("Metal1"))
        cut_top = poly_bottom - enclosure
        lowest = strip_bottom - r["M1_b"] - r["M1_c1"]
        if cut_top > lowest:
            cut_top = GRID * (lowest // GRID)
        cont_box = (centre - cont // 2, cut_top - cont, centre + cont // 2, cut_top)
        pad_box = (centre - half, cont_box[1] - enclosure, centre + half, poly_bottom)
        metal_box = (centre - metal_half, cont_box[1] - r["M1_c1"], centre + metal_half, cont_box[3] + r["M1_c1"])
        return [("GatPoly", pad_box), ("Cont", cont_box), ("Metal1", metal_box)]


def gate_centre(gate):
    """The grid point at the middle of a gate, or the one just left of it where the middle is off the grid."""
    return GRID * ((gate[0] + gate[2]) // (2 * GRID))


class _PassiveTemplate(ParameterizedInstanceTemplate):
    """A two-plate SG13_dev PCell of width w and length l in nm, with its real bbox and pins."""

    cellname_of = None
    model_name = None

    def __init__(self):
        super().__init__(LIBRARY, self.cellname_of, bbox_func=self._bbox_of, pins_func=self._pins_of)

    def model(self):
        return self.model_name

    def checked(self, params):
        w = int(params["w"])
        l = int(params["l"])
        w_min, l_min = pcell_minimum(self.cellname)
        if w < w_min or l < l_min:
            raise ParameterError(
                f"{self.cellname}: {w / 1000} x {l / 1000} um is under the kit's minimum {w_min / 1000} x {l_min / 1000} um"
            )
        if w % GRID or l % GRID:
            raise ParameterError(f"{self.cellname}: W and L must be on the {GRID} nm grid")
        return w, l

    def geometry(self, params):
        items = tuple(sorted(self.pcell_params(params).items()))
        return pcell_geometry(self.cellname, items)

    def _bbox_of(self, params):
        return self.geometry(params).bbox

    def _pins_of(self, params):
        geometry = self.geometry(params)
        pins = {}
        for name, (layer, box) in self.terminals(geometry).items():
            pins[name] = Pin(xy=np.array([[box[0], box[1]], [box[2], box[3]]]), layer=[layer, "pin"], netname=name)
        return pins


class MimTemplate(_PassiveTemplate):
    """One cap_cmim unit: MIM of w x l nm, bottom plate on Metal5, top plate on TopMetal1.

    The instance origin is the PCell's, the lower left of the MIM layer; Metal5 reaches beyond it.
    """

    cellname_of = "cmim"
    model_name = "cap_cmim"

    def pcell_params(self, params):
        w, l = self.checked(params)
        return {"w": um(w), "l": um(l), "m": "1"}

    def terminals(self, geometry):
        return {"top": ("TopMetal1", geometry.boxes("TopMetal1")[0]), "bot": ("Metal5", geometry.boxes("Metal5")[0])}

    def capacitance_ff(self, params):
        """The kit's model value: 1.5 fF/um2 of area and 0.04 fF/um of edge, at the typical corner."""
        w, l = self.checked(params)
        return 1.5 * w * l / 1e6 + 0.04 * 2 * (w + l) / 1000


class RppdTemplate(_PassiveTemplate):
    """One straight rppd resistor of w x l nm, no bends, contact heads on Metal1 at both ends.

    The instance origin is the PCell's, the lower left of the resistor body.
    """

    cellname_of = "rppd"
    model_name = "rppd"

    def pcell_params(self, params):
        w, l = self.checked(params)
        return {"w": um(w), "l": um(l), "b": "0", "m": "1"}

    def terminals(self, geometry):
        heads = sorted(geometry.boxes("Metal1"), key=lambda b: b[1])
        if len(heads) != 2:
            raise KitError(f"rppd draws {len(heads)} Metal1 heads, not 2")
        return {"1": ("Metal1", heads[0]), "2": ("Metal1", heads[1])}


@functools.lru_cache(maxsize=None)
def templates():
    """Templates of every SG13_dev PCell the library places, by PCell name."""
    found = {name: MosTemplate(name) for name in MOS_CELLS}
    found["cmim"] = MimTemplate()
    found["rppd"] = RppdTemplate()
    return found


def template(polarity, flavour):
    """Template of an n or p device of the lv or hv flavour."""
    if polarity not in ("n", "p"):
        raise ParameterError(f"device type must be 'n' or 'p', got {polarity!r}")
    if flavour not in ("lv", "hv"):
        raise ParameterError(f"flavour must be 'lv' or 'hv', got {flavour!r}")
    return templates()[f"{polarity}mos" + ("HV" if flavour == "hv" else "")]


def mim_template():
    """Template of one cap_cmim unit."""
    return templates()["cmim"]


def rppd_template():
    """Template of one straight rppd resistor."""
    return templates()["rppd"]


def placement_grid():
    """Placement grid of 5 nm in both directions."""
    gx = OneDimGrid(name="gx", scope=[0, GRID], elements=[0])
    gy = OneDimGrid(name="gy", scope=[0, GRID], elements=[0])
    return PlacementGrid(name="placement", vgrid=gx, hgrid=gy)


# Vias of the routing grids, drawn as plain shapes: Metal2 runs vertically and Metal3 horizontally.
# via1_v suits a Metal1 pin taller than it is wide, via1_h a wider one.
VIAS = ("via1_v", "via1_h", "via2")


def via_shapes(name):
    """Shapes of a routing via centred on the origin, as (layer, box)."""
    r = rules()
    cut = {"via1_v": r["V1_a"], "via1_h": r["V1_a"], "via2": r["Vn_a"]}
    if name not in cut:
        raise ParameterError(f"no routing via {name!r}, only {', '.join(VIAS)}")
    half = cut[name] // 2

    def box(x, y):
        return (-half - x, -half - y, half + x, half + y)

    # Metal2 pads are as wide as a vertical Metal2 wire and end where its extension ends
    metal2 = box(r["Vn_c"], r["Vn_c1"])
    if name == "via2":
        return [("Via2", box(0, 0)), ("Metal2", metal2), ("Metal3", box(r["Vn_c1"], r["Vn_c"]))]
    metal1 = box(r["V1_c"], r["V1_c1"]) if name == "via1_v" else box(r["V1_c1"], r["V1_c"])
    return [("Via1", box(0, 0)), ("Metal1", metal1), ("Metal2", metal2)]


def _via_template(name):
    return NativeInstanceTemplate(libname=VIA_LIBRARY, cellname=name)


def _tracks(name, positions, pitch):
    """A one-dimensional grid at the kit's minimum pitch, or with a track at each given position."""
    if positions is None:
        return OneDimGrid(name=name, scope=[0, pitch], elements=[0])
    positions = sorted(set(int(p) for p in positions))
    for p in positions:
        if p % GRID:
            raise ParameterError(f"track at {p} nm is off the {GRID} nm grid")
        if not -TRACK_SPAN // 2 <= p < TRACK_SPAN // 2:
            raise ParameterError(f"track at {p} nm is beyond the {TRACK_SPAN // 1000000} mm a grid spans")
    return OneDimGrid(name=name, scope=[0, TRACK_SPAN], elements=sorted(p % TRACK_SPAN for p in positions))


def routing_grid(lower, upper, xs=None, ys=None, via=None):
    """Routing grid, lower metal vertical and upper horizontal, at the kit's minimum pitch or on given tracks.

    A wire ends half a cut and the kit's end enclosure past its last track, so that it covers its via's pad.
    """
    r = rules()
    metals = {"Metal1": (r["M1_a"], r["M1_b"]), "Metal2": (r["Mn_a"], r["Mn_b"]), "Metal3": (r["Mn_a"], r["Mn_b"])}
    if lower not in metals or upper not in metals or METAL_ORDER.index(upper) != METAL_ORDER.index(lower) + 1:
        raise ParameterError(f"routing is on Metal1 to Metal3, one metal over the next, not {lower} and {upper}")
    vpitch = sum(metals[lower])
    hpitch = sum(metals[upper])
    gx = _tracks(f"{lower}_x", xs, vpitch)
    gy = _tracks(f"{upper}_y", ys, hpitch)
    via_name = via or {"Metal1": "via1_v", "Metal2": "via2"}[lower]
    if via_name not in VIAS:
        raise ParameterError(f"no routing via {via_name!r}, only {', '.join(VIAS)}")
    lower_cut = r["V1_a"] if lower == "Metal1" else r["Vn_a"]
    vertical_end = lower_cut // 2 + (r["V1_c1"] if lower == "Metal1" else r["Vn_c1"])
    horizontal_end = lower_cut // 2 + r["Vn_c1"]
    return RoutingGrid(
        name=f"{lower}_{upper}",
        vgrid=gx,
        hgrid=gy,
        vwidth=CircularMapping([metals[lower][0]]),
        hwidth=CircularMapping([metals[upper][0]]),
        vextension=CircularMapping([vertical_end]),
        hextension=CircularMapping([horizontal_end]),
        vlayer=CircularMapping([[lower, "drawing"]], dtype=object),
        hlayer=CircularMapping([[upper, "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[lower, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[upper, "pin"]], dtype=object),
        viamap=CircularMappingArray(elements=np.array([[_via_template(via_name)]]), dtype=object),
        primary_grid="horizontal",
    )


def routing_grids():
    """Metal1/Metal2 and Metal2/Metal3 routing grids."""
    return {"Metal1_Metal2": routing_grid("Metal1", "Metal2"), "Metal2_Metal3": routing_grid("Metal2", "Metal3")}

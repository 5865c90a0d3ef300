"""Layout primitives"""

from dataclasses import dataclass

import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from laypix.draw import Cell
from laypix.netlist import Subcircuit
from laypix.tech import CELL_LIBRARY, ParameterError, rules, snap


class PrimitiveTemplate(NativeInstanceTemplate):
    """A built cell as a laygo2 template, its origin at the lower left of its keep-out box.

    offset moves the cell's own coordinates into the template's, and extent is the box of its drawn
    shapes in the template's coordinates.
    """

    def __init__(self, built, box):
        self.built = built
        self.offset = (-box[0], -box[1])
        dx, dy = self.offset
        x0, y0, x1, y1 = built.cell.extent()
        self.extent = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        pins = {}
        for pin in built.cell.design.pins.values():
            (x0, y0), (x1, y1) = pin.xy
            pins[pin.netname] = Pin(xy=np.array([[x0 + dx, y0 + dy], [x1 + dx, y1 + dy]]), layer=list(pin.layer),
                                    netname=pin.netname, name=pin.netname)
        size = [[0, 0], [box[2] - box[0], box[3] - box[1]]]
        super().__init__(libname=CELL_LIBRARY, cellname=built.cell.name, bbox=np.array(size), pins=pins)


@dataclass
class Built:
    """A generated cell: its layout and its schematic, from one parameter set."""

    cell: Cell
    schematic: Subcircuit
    params: dict

    def template(self):
        """The cell as a laygo2 NativeInstanceTemplate, with its ports as pins.

        Its bbox holds every drawn shape grown by half of its layer's spacing rule, so two templates
        placed side by side keep every spacing. A PMOS in a well of its own keeps NW.b1 to any
        other well whose owner keeps half of NW.b.
        """
        r = rules()
        wider = {}
        if self.params.get("well") == "own":
            wider["NWell"] = r["NW_b1"] - r["NW_b"] // 2
        return PrimitiveTemplate(self, self.cell.keep_out(wider))


def whole(name, value, low=None, high=None):
    """A count parameter, refused unless it is a whole number within its bounds."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name} must be a whole number, got {value!r}")
    if (low is not None and value < low) or (high is not None and value > high):
        span = f"{low} to {high}" if high is not None else f"at least {low}"
        raise ParameterError(f"{name} must be {span}, got {value}")
    return value


@dataclass
class FingerRow:
    """One finger of a row of fingers on separate Activ: its pitch, source/drain strips and gate contact."""

    geometry: object
    active_width: int
    pitch: int
    left_strip: tuple
    right_strip: tuple
    gate_shapes: list
    pad: tuple


def finger_row(tmpl, params):
    """Finger shapes of a transistor template, spaced by the kit's Activ rule."""
    geometry = tmpl.geometry(params)
    active_width = max(b[2] for b in geometry.boxes("Activ"))
    strips = sorted(set(geometry.boxes("Metal1")))
    gate_shapes = tmpl.gate_contact(params)
    pitch = snap(active_width + rules()["Act_b"])
    return FingerRow(geometry, active_width, pitch, strips[0], strips[-1], gate_shapes, dict(gate_shapes)["Metal1"])

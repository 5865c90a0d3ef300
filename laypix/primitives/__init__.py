"""Layout primitives"""

from dataclasses import dataclass

from laypix.draw import Cell
from laypix.netlist import Subcircuit
from laypix.tech import ParameterError, rules, snap


@dataclass
class Built:
    """A generated cell: its layout and its schematic, from one parameter set."""

    cell: Cell
    schematic: Subcircuit
    params: dict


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

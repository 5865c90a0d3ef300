"""Layout primitives"""

from dataclasses import dataclass

from laypix.draw import Cell
from laypix.netlist import Subcircuit
from laypix.tech import ParameterError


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

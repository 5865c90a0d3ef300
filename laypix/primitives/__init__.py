"""Layout primitives"""

from dataclasses import dataclass

from laypix.draw import Cell
from laypix.netlist import Subcircuit


@dataclass
class Built:
    """A generated cell: its layout and its schematic, from one parameter set."""

    cell: Cell
    schematic: Subcircuit
    params: dict

"""SPICE subcircuit writer"""

import re

from laypix.tech import ParameterError

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class Subcircuit:
    """Kit devices of one cell, with the cell's ports, written as a .subckt."""

    def __init__(self, name, ports, bare=()):
        for word in [name, *ports]:
            if not NAME.match(word):
                raise ParameterError(f"{word!r} is not a SPICE name")
        if len(set(ports)) != len(ports):
            raise ParameterError(f"{name}: a port is listed twice in {ports}")
        self.name = name
        self.ports = list(ports)
        self.devices = []
        self.nets = set()

        # A guard ring's net can be a port with no device on it
        if set(bare) - set(ports):
            raise ParameterError(f"{name}: bare ports {sorted(set(bare) - set(ports))} are not ports")
        self.bare = set(bare)

    def _count(self, name, m):
        if isinstance(m, bool) or m < 1 or int(m) != m:
            raise ParameterError(f"{self.name}.{name}: m must be a positive whole number, got {m}")
        return int(m)

    def mosfet(self, name, d, g, s, b, model, w_nm, l_nm, m=1):
        """A transistor of the kit; w is one finger's width, m the number of fingers."""
        m = self._count(name, m)
        if not model.startswith("sg13_"):
            raise ParameterError(f"{self.name}.{name}: {model} is not a kit transistor")
        self.add(f"X{name}", (d, g, s, b), f"{model} w={w_nm / 1000:.3f}u l={l_nm / 1000:.3f}u ng=1 m={m}")

    def capacitor(self, name, top, bottom, w_nm, l_nm, m=1):
        """A cap_cmim of w x l; the top plate comes first."""
        m = self._count(name, m)
        self.add(f"XC{name}", (top, bottom), f"cap_cmim w={w_nm / 1000:.3f}u l={l_nm / 1000:.3f}u m={m}")

    def resistor(self, name, a, b, bulk, w_nm, l_nm, m=1):
        """A straight rppd of w x l between a and b over the substrate net bulk."""
        m = self._count(name, m)
        self.add(f"XR{name}", (a, b, bulk), f"rppd w={w_nm / 1000:.3f}u l={l_nm / 1000:.3f}u m={m} b=0")

    def add(self, reference, nets, model):
        """One device line: its reference, its nets in the model's terminal order, and the model with its sizes."""
        if reference in {device[0] for device in self.devices}:
            raise ParameterError(f"{self.name}: device {reference} is written twice")
        for net in nets:
            if not NAME.match(net):
                raise ParameterError(f"{self.name}.{reference}: {net!r} is not a SPICE name")
        self.devices.append((reference, tuple(nets), model))
        self.nets.update(nets)

    def text(self):
        missing = [p for p in self.ports if p not in self.nets and p not in self.bare]
        if missing:
            raise ParameterError(f"{self.name}: ports {missing} reach no device")
        body = "\n".join(f"{reference} {' '.join(nets)} {model}" for reference, nets, model in self.devices)
        return f"* {self.name}, written by laypix.netlist\n.subckt {self.name} {' '.join(self.ports)}\n{body}\n.ends {self.name}\n"

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(self.text())
        return path

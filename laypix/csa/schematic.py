"""CSA and bias cell schematics from the sizing"""

import argparse
import os
import sys

from laypix.csa.sizing import SIZING, SizingError, load
from laypix.netlist import Subcircuit

CSA_PORTS = ("in", "out", "vdd", "gnd", "vbp", "vcp", "vbn", "vfb", "vbsf")
BIAS_PORTS = ("vdd", "gnd", "vddf", "gndf", "ibias", "ifb", "vbp", "vcp", "vbn", "vfb", "vbsf")

# Drain, gate, source, bulk of every transistor
CSA_NETS = {
    "Min": ("fold", "in", "gnd", "gnd"),
    "Mp1": ("fold", "vbp", "vdd", "vdd"),
    "Mp2": ("core", "vcp", "fold", "vdd"),
    "Mn3": ("core", "vbn", "gnd", "gnd"),
    "Mf": ("core", "vfb", "in", "gnd"),
    "Msf": ("gnd", "core", "out", "out"),
    "Msb": ("out", "vbsf", "vdd", "vdd"),
}
CSA_CAPACITORS = {"Cf": ("in", "core"), "Cc": ("core", "gnd")}

BIAS_NETS = {
    "Nr": ("nref", "nref", "gndf", "gndf"),
    "Ncr": ("ibias", "ibias", "nref", "gndf"),
    "Nbp": ("xbp", "nref", "gndf", "gndf"),
    "Ncbp": ("vbp", "ibias", "xbp", "gndf"),
    "Nbsf": ("xbsf", "nref", "gndf", "gndf"),
    "Ncbsf": ("vbsf", "ibias", "xbsf", "gndf"),
    "Ncp": ("vcp", "nref", "gndf", "gndf"),
    "Nls": ("vfb", "nref", "gndf", "gndf"),
    "Npr": ("pref", "nref", "gndf", "gndf"),
    "Ppr": ("pref", "pref", "vddf", "vddf"),
    "Pbn": ("vbn", "pref", "vddf", "vddf"),
    "Dbp": ("vbp", "vbp", "vdd", "vdd"),
    "Dbn": ("vbn", "vbn", "gnd", "gnd"),
    "Dbsf": ("vbsf", "vbsf", "vdd", "vdd"),
    "Dcp": ("vcp", "vcp", "vdd", "vdd"),
    "Rin": ("foldr", "inr", "gnd", "gnd"),
    "Rp1": ("foldr", "vbp", "vdd", "vdd"),
    "Rp2": ("inr", "vcp", "foldr", "vdd"),
    "Rn3": ("inr", "vbn", "gnd", "gnd"),
    "Mfr": ("ifb", "vfb", "fmid", "gnd"),
    "Mfs": ("fmid", "vfb", "inr", "gnd"),
    "Mls": ("vdd", "ifb", "vfb", "gnd"),
}
BIAS_CAPACITORS = {
    "Cvbp": ("vbp", "vdd"),
    "Cvcp": ("vcp", "vdd"),
    "Cvbsf": ("vbsf", "vdd"),
    "Cvbn": ("vbn", "gnd"),
    "Cvfb": ("vfb", "gnd"),
    "Cinr": ("inr", "gnd"),
    "Cifb": ("ifb", "gnd"),
}


def _nm(value_um):
    return int(round(value_um * 1000))


def subcircuit(name, ports, section, nets, capacitors):
    """A cell's netlist: every sized device on its nets, and nothing that is not sized."""
    devices = section.get("devices", {})
    caps = section.get("capacitors", {})
    if set(devices) != set(nets):
        raise SizingError(f"{name}: the sizing holds {sorted(devices)}, the schematic wants {sorted(nets)}")
    if set(caps) != set(capacitors):
        raise SizingError(f"{name}: the sizing holds capacitors {sorted(caps)}, the schematic wants {sorted(capacitors)}")
    cell = Subcircuit(name, ports)
    for device, (d, g, s, b) in nets.items():
        size = devices[device]
        cell.mosfet(device, d, g, s, b, size["device"], _nm(size["w_um"]), _nm(size["l_um"]), size["fingers"])
    for capacitor, (top, bottom) in capacitors.items():
        size = caps[capacitor]
        cell.capacitor(capacitor[1:], top, bottom, _nm(size["w_um"]), _nm(size["l_um"]), size["units"])
    return cell


def csa(sizing):
    return subcircuit("csa", CSA_PORTS, sizing["csa"], CSA_NETS, CSA_CAPACITORS)


def csa_bias(sizing):
    return subcircuit("csa_bias", BIAS_PORTS, sizing["csa_bias"], BIAS_NETS, BIAS_CAPACITORS)


def write(out, path=SIZING):
    sizing = load(path)
    os.makedirs(out, exist_ok=True)
    written = []
    for cell in (csa(sizing), csa_bias(sizing)):
        written.append(cell.write(os.path.join(out, f"{cell.name}.spice")))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the csa and csa_bias schematic netlists")
    parser.add_argument("--out", default="build/netlist")
    parser.add_argument("--sizing", default=str(SIZING))
    args = parser.parse_args(argv)
    for path in write(args.out, args.sizing):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

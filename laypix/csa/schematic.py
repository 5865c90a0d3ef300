"""CSA, foot and group schematics from the sizing"""

import argparse
import os
import sys

from laypix.csa.sizing import SIZING, SizingError, load
from laypix.netlist import Subcircuit

# The ground is vss: ngspice takes a net named gnd for its node 0, even a subcircuit's port
CSA_PORTS = ("in", "out", "vdd", "vss", "vbp", "vcp", "vbn", "vbsf", "vbfb", "vbls")
# The foot sinks each line's current on the line's wire: lbp, lbsf and lbfb reach the group's cascodes, whose gate
# line vbc leaves the foot from its ibias diode; vcp's wire ends on its diode, which sits near the ground
BIAS_PORTS = ("vdd", "vss", "ibias", "ifb", "lbp", "vcp", "lbsf", "lbfb")
GROUP_PORTS = ("vdd", "vss", "vbp", "vcp", "vbn", "vbsf", "vbfb", "vbls", "lbp", "lbsf", "lbfb", "vbc")

# Drain, gate, source, bulk of every transistor, in netlist order. A mismatch sample draws its numbers in
# device order, so the level shift's diode Mld stands where the single Mls stood and Mls and Mlp come last:
# every other device keeps the draw that it had in each sample before the shift changed
CSA_NETS = {
    "Min": ("fold", "in", "vss", "vss"),
    "Mp1": ("fold", "vbp", "vdd", "vdd"),
    "Mp2": ("core", "vcp", "fold", "vdd"),
    "Mn3": ("core", "vbn", "vss", "vss"),
    "Mf": ("core", "vfb", "in", "vss"),
    "Mfr": ("fmid", "vfb", "in", "vss"),
    "Mld": ("vfb", "vfb", "xls", "vss"),
    "Msk": ("xls", "vbls", "vss", "vss"),
    "Mr": ("fmid", "vbfb", "vdd", "vdd"),
    "Msf": ("vss", "core", "out", "out"),
    "Msb": ("out", "vbsf", "vdd", "vdd"),
    "Mls": ("vdd", "fmid", "xls", "vss"),
    "Mlp": ("vfb", "vbfb", "vdd", "vdd"),
}
CSA_CAPACITORS = {"Cf": ("in", "core"), "Cc": ("core", "vss"), "Cfm": ("fmid", "vss"), "Cvf": ("vfb", "vss")}

BIAS_NETS = {
    "Nr": ("ibias", "ibias", "vss", "vss"),
    "Nbp": ("lbp", "ibias", "vss", "vss"),
    "Ncp": ("vcp", "ibias", "vss", "vss"),
    "Nbsf": ("lbsf", "ibias", "vss", "vss"),
    "Nfr": ("ifb", "ifb", "vss", "vss"),
    "Nfb": ("lbfb", "ifb", "vss", "vss"),
    "Nkg": ("kq", "ibias", "vss", "vss"),
    "Nsw": ("kp", "ks", "kq", "vss"),
    "Pkd": ("kp", "kp", "vdd", "vdd"),
    "Pk": ("ifb", "kp", "vdd", "vdd"),
    "Pu": ("ks", "kp", "vdd", "vdd"),
    "Ns": ("ks", "ifb", "vss", "vss"),
}
BIAS_CAPACITORS = {"Cs": ("ks", "vdd")}

GROUP_NETS = {
    "Dbp": ("vbp", "vbp", "vdd", "vdd"),
    "Dbsf": ("vbsf", "vbsf", "vdd", "vdd"),
    "Pbn": ("vbn", "vbsf", "vdd", "vdd"),
    "Dbn": ("vbn", "vbn", "vss", "vss"),
    "Dcp": ("vcp", "vcp", "vdd", "vdd"),
    "Dbfb": ("vbfb", "vbfb", "vdd", "vdd"),
    "Pls": ("vbls", "vbsf", "vdd", "vdd"),
    "Dls": ("vbls", "vbls", "vss", "vss"),
    "Cbp": ("vdd", "vbp", "vdd", "vdd"),
    "Kbp": ("vbp", "vbc", "lbp", "vss"),
    "Kbsf": ("vbsf", "vbc", "lbsf", "vss"),
    "Kbfb": ("vbfb", "vbc", "lbfb", "vss"),
}
GROUP_CAPACITORS = {"Cvcp": ("vcp", "vss"), "Cvbp": ("vbp", "vdd"), "Cvbn": ("vbn", "vss"), "Cvbls": ("vbls", "vss")}


def _nm(value_um):
    return int(round(value_um * 1000))


def subcircuit(name, ports, section, nets, capacitors):
    """A cell's netlist: every sized device on its nets, and nothing that is not sized."""
    if not isinstance(section, dict):
        raise SizingError(f"{name}: the sizing's section is a {type(section).__name__}, not a table")
    devices = section.get("devices", {})
    caps = section.get("capacitors") or {}
    if set(devices) != set(nets):
        raise SizingError(f"{name}: the sizing holds {sorted(devices)}, the schematic wants {sorted(nets)}")
    if set(caps) != set(capacitors):
        raise SizingError(f"{name}: the sizing holds capacitors {sorted(caps)}, the schematic wants {sorted(capacitors)}")
    cell = Subcircuit(name, ports)
    for device, (d, g, s, b) in nets.items():
        size = devices[device]
        missing = [key for key in ("device", "w_um", "l_um", "fingers") if key not in size]
        if missing:
            raise SizingError(f"{name}.{device}: the sizing gives no {', '.join(missing)}")
        series = size.get("series", 1)
        if isinstance(series, bool) or not isinstance(series, int) or series < 1:
            raise SizingError(f"{name}.{device}: series must be a whole number of at least 1, got {series!r}")

        # Series units share the gate, from the source up: name_1 sits on s, name_N on d
        nodes = [s] + [f"{device.lower()}_{k}" for k in range(1, series)] + [d]
        for k in range(series):
            label = device if series == 1 else f"{device}_{k + 1}"
            cell.mosfet(label, nodes[k + 1], g, nodes[k], b, size["device"],
                        _nm(size["w_um"]), _nm(size["l_um"]), size["fingers"])
    for capacitor, (top, bottom) in capacitors.items():
        size = caps[capacitor]
        missing = [key for key in ("w_um", "l_um", "units") if key not in size]
        if missing:
            raise SizingError(f"{name}.{capacitor}: the sizing gives no {', '.join(missing)}")
        cell.capacitor(capacitor[1:], top, bottom, _nm(size["w_um"]), _nm(size["l_um"]), size["units"])
    return cell


def csa(sizing):
    return subcircuit("csa", CSA_PORTS, sizing["csa"], CSA_NETS, CSA_CAPACITORS)


def csa_bias(sizing):
    return subcircuit("csa_bias", BIAS_PORTS, sizing["csa_bias"], BIAS_NETS, BIAS_CAPACITORS)


def csa_group(sizing):
    return subcircuit("csa_group", GROUP_PORTS, sizing["csa_group"], GROUP_NETS, GROUP_CAPACITORS)


def write(out, path=SIZING):
    sizing = load(path)
    os.makedirs(out, exist_ok=True)
    written = []
    for cell in (csa(sizing), csa_bias(sizing), csa_group(sizing)):
        written.append(cell.write(os.path.join(out, f"{cell.name}.spice")))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the csa, csa_bias and csa_group schematic netlists")
    parser.add_argument("--out", default="build/netlist")
    parser.add_argument("--sizing", default=str(SIZING))
    args = parser.parse_args(argv)
    for path in write(args.out, args.sizing):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

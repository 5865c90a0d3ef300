"""Build every swept cell"""

import argparse
import os
import sys

from laypix.export import write_gds
from laypix.primitives import swept


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the GDS and schematic netlist of every swept cell")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)
    names = args.cells or swept.names()
    for name in names:
        gds = write(swept.build(name), name, args.out)
        print(f"built {name}: {gds}", flush=True)
    return 0


def write(built, name, out):
    """Write a built cell's GDS to OUT/gds and its schematic to OUT/netlist; returns the GDS path."""
    gds = write_gds(built.cell.design, os.path.join(out, "gds", f"{name}.gds"))
    os.makedirs(os.path.join(out, "netlist"), exist_ok=True)
    built.schematic.write(os.path.join(out, "netlist", f"{name}.spice"))
    return gds


if __name__ == "__main__":
    sys.exit(main())

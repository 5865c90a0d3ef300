"""Own layout checks of the swept set"""

import argparse
import os
import sys

from laypix.checks import CheckError, centroid, rings
from laypix.primitives import swept


def judge(path, name):
    """Ring and centroid verdicts of one cell, as (passed, line)."""
    parts, passed = [], True
    try:
        for result in rings.check(path, name, swept.rings(name)):
            passed = passed and result.passed
            parts.append(result.line().removeprefix(f"{name}: "))
        groups = swept.matched(name)
        if groups:
            common, nets = groups
            result = centroid.check(path, name, common, nets)
            passed = passed and result.passed
            parts.append(result.line().removeprefix(f"{name}: "))
    except CheckError as error:
        passed = False
        parts.append(f"cannot judge: {error}")
    return passed, f"{'PASS' if passed else 'FAIL'} {name}: " + "; ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="check guard rings and centroids of the swept cells from their GDS")
    parser.add_argument("--gds", default="build/gds", help="folder of {cell}.gds")
    parser.add_argument("cells", nargs="*", help="cells to check (default: the whole swept set)")
    args = parser.parse_args(argv)
    names = args.cells or swept.names()

    # One line per cell
    failed = 0
    for name in names:
        if name not in swept.names():
            print(f"FAIL {name}: not in the swept set", flush=True)
            failed += 1
            continue
        passed, line = judge(os.path.join(args.gds, f"{name}.gds"), name)
        failed += not passed
        print(line, flush=True)

    print(f"check-layout: {len(names)} cells, {failed} failed", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

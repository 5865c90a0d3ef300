#!/usr/bin/env python3
"""Noise shares of the CSA's devices"""

import math
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")
TOTAL = "onoise_total"
GAIN = "gain50_uv_per_e"
PATTERN = "noise_shares_*"


class SharesError(RuntimeError):
    pass


def read(path):
    """Output noise totals (V^2) by vector name, and the 50 e gain, from one written file."""
    totals, gain = {}, None
    lines = Path(path).read_text().splitlines()
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise SharesError(f"{path}: unreadable line {line!r}")
        name, value = match[1].lower(), float(match[2])
        if not math.isfinite(value):
            raise SharesError(f"{path}: {name} is {value}")
        if name == GAIN:
            gain = value
        elif name.startswith(TOTAL):
            # Kit models print some noise parts twice, once as zero
            totals[name] = totals.get(name, 0.0) + value
    if TOTAL not in totals:
        raise SharesError(f"{path}: no {TOTAL}")
    if gain is None or gain <= 0:
        raise SharesError(f"{path}: no positive {GAIN}")
    return totals, gain


def devices(totals):
    """Noise power of each device: the sum of its parts, or its own total where it has none."""
    names = set(totals) - {TOTAL}
    parts, owner = {}, {}
    for name in names:
        # The device is the longest listed name that this one extends by _part
        head = name
        while "_" in head:
            head = head.rsplit("_", 1)[0]
            if head in names:
                owner[name] = head
                break
    for name in names:
        if name not in owner:
            parts.setdefault(name, [])
    for name, device in owner.items():
        if device in parts:
            parts[device].append(name)
    power = {}
    for device, pieces in parts.items():
        power[device] = sum(totals[p] for p in pieces) if pieces else totals[device]
    return power


# Share names of the bench's instances outside the far pixel
LUMPED = {
    "xfoot": "foot",
    "xgroup": "group",
    "xpbd": "periphery",
    "xpbo": "periphery",
    "xpfd": "periphery",
    "xpfo": "periphery",
    "xpbo2": "periphery",
    "xpfo2": "periphery",
    "xnear": "near",
    "xgroupn": "near",
    "xfootn": "near",
    "ddetn": "near",
    "ddet": "ddet",
}


def group(device):
    """Share name of a device path: the far pixel's devices one by one, the bench's other parts in lumps."""
    path = device[len(TOTAL) + 1:]
    elements = path.split(".")
    # Kit devices sit one level down, under a prefix letter: n.xdut.xmin.nsg13_lv_nmos
    if len(elements) > 1 and len(elements[0]) == 1:
        elements = elements[1:]

    # Merge the units of a series device, which the schematic names xmf_1 to xmf_N
    if elements[0] == "xdut" and len(elements) > 1:
        return re.sub(r"_\d+$", "", re.sub(r"^x", "", elements[1]))

    if elements[0] in LUMPED:
        return LUMPED[elements[0]]
    return re.sub(r"^x", "", elements[0])


def shares(path):
    """{share name: electrons} of one noise run, and the total in electrons."""
    totals, gain = read(path)
    grouped = {}
    for device, power in devices(totals).items():
        key = group(device)
        grouped[key] = grouped.get(key, 0.0) + power
    in_electrons = {key: 1e6 * math.sqrt(max(power, 0.0)) / gain for key, power in grouped.items()}
    return in_electrons, 1e6 * math.sqrt(totals[TOTAL]) / gain


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    files = sorted(folder.glob(PATTERN))
    if not files:
        print(f"noise_shares: no {PATTERN} in {folder}", file=sys.stderr)
        return 1
    try:
        for path in files:
            found, total = shares(path)
            print(f"shares of {path.name}: total {total:.2f} e")
            for key, electrons in sorted(found.items(), key=lambda item: -item[1]):
                print(f"share_{key}_e = {electrons:.4g}")
    except SharesError as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

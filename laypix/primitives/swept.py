"""Swept set of release 1"""

from laypix.primitives.mirror import mirror
from laypix.primitives.ring import ringed_device

# Mirrors: 1:1 and 1:3 at two fingers, 1:4 and 1:8 at one, n and p, lv and hv
MIRRORS = {
    "mirror_nlv_r1_f2": dict(polarity="n", flavour="lv", w=1.0, l=1.0, fingers=2, ratio=1),
    "mirror_nlv_r3_f2": dict(polarity="n", flavour="lv", w=1.0, l=1.0, fingers=2, ratio=3),
    "mirror_nlv_r4_f1": dict(polarity="n", flavour="lv", w=1.0, l=1.0, fingers=1, ratio=4),
    "mirror_nlv_r8_f1": dict(polarity="n", flavour="lv", w=1.0, l=1.0, fingers=1, ratio=8),
    "mirror_plv_r1_f2": dict(polarity="p", flavour="lv", w=1.0, l=1.0, fingers=2, ratio=1),
    "mirror_plv_r4_f1": dict(polarity="p", flavour="lv", w=1.0, l=1.0, fingers=1, ratio=4),
    "mirror_nhv_r3_f2": dict(polarity="n", flavour="hv", w=1.0, l=1.0, fingers=2, ratio=3),
    "mirror_nhv_r8_f1": dict(polarity="n", flavour="hv", w=1.0, l=1.0, fingers=1, ratio=8),
    "mirror_phv_r1_f2": dict(polarity="p", flavour="hv", w=1.0, l=1.0, fingers=2, ratio=1),
    "mirror_phv_r4_f1": dict(polarity="p", flavour="hv", w=1.0, l=1.0, fingers=1, ratio=4),
}

# Rings alone around a small device, one of each well type and flavour; the lv ones at
# the narrowest finger, 0.16 um, so that LVS sees a device the PCell draws contacts for
RINGS = {
    "ring_p_nlv": dict(polarity="n", flavour="lv", w=0.16, l=0.13),
    "ring_n_plv": dict(polarity="p", flavour="lv", w=0.16, l=0.13),
    "ring_p_nhv": dict(polarity="n", flavour="hv", w=0.5, l=0.45),
    "ring_n_phv": dict(polarity="p", flavour="hv", w=0.5, l=0.4),
}


def build(name):
    """The generated cell of one swept name."""
    if name in MIRRORS:
        return mirror(name, **MIRRORS[name])
    if name in RINGS:
        return ringed_device(name, **RINGS[name])
    raise KeyError(f"{name} is not in the swept set")


def names():
    return [*MIRRORS, *RINGS]

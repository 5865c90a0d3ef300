"""Swept set of release 1"""

import importlib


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
    # The kit's least lv finger, whose gate contact must keep Metal1 space below the strips
    "mirror_plv_w0p15_l0p13_r6_f5": dict(polarity="p", flavour="lv", w=0.15, l=0.13, fingers=5, ratio=6),
}

# Rings alone around a small device, one of each well type and flavour; the lv ones at
# the narrowest finger, 0.16 um, so that LVS sees a device the PCell draws contacts for
RINGS = {
    "ring_p_nlv": dict(polarity="n", flavour="lv", w=0.16, l=0.13),
    "ring_n_plv": dict(polarity="p", flavour="lv", w=0.16, l=0.13),
    "ring_p_nhv": dict(polarity="n", flavour="hv", w=0.5, l=0.45),
    "ring_n_phv": dict(polarity="p", flavour="hv", w=0.5, l=0.4),
}


# Common-centroid pairs: fingers per device, half of them in each row
PAIRS = {
    "pair_nlv_w1_f2": dict(polarity="n", flavour="lv", w=1.0, l=0.5, fingers=2),
    "pair_nlv_w2_f4": dict(polarity="n", flavour="lv", w=2.0, l=1.0, fingers=4),
    "pair_plv_w1_f4": dict(polarity="p", flavour="lv", w=1.0, l=0.5, fingers=4),
    "pair_nhv_w1_f2": dict(polarity="n", flavour="hv", w=1.0, l=1.0, fingers=2),
    "pair_phv_w2_f4": dict(polarity="p", flavour="hv", w=2.0, l=1.0, fingers=4),
    # A length that is an odd multiple of 5 nm, which puts the gate's centre between grid points
    "pair_plv_w2p885_l2p475_f2": dict(polarity="p", flavour="lv", w=2.885, l=2.475, fingers=2),
}

# Cascode stacks, stages (W, L) in um from the source up; one lone device in its own n-well
STACKS = {
    "stack_nlv_s1": dict(polarity="n", flavour="lv", stages=((0.5, 4.0),)),
    "stack_nlv_s2": dict(polarity="n", flavour="lv", stages=((2.0, 0.5), (2.0, 0.5))),
    "stack_nlv_s2_taper": dict(polarity="n", flavour="lv", stages=((2.0, 1.0), (1.0, 0.5))),
    "stack_plv_s2": dict(polarity="p", flavour="lv", stages=((2.0, 2.0), (2.0, 0.5))),
    "stack_plv_s1_own": dict(polarity="p", flavour="lv", stages=((4.0, 0.3),), well="own"),
    "stack_nhv_s3": dict(polarity="n", flavour="hv", stages=((1.0, 1.0), (1.0, 1.0), (1.0, 1.0))),
    "stack_phv_s2": dict(polarity="p", flavour="hv", stages=((1.0, 1.0), (1.0, 0.5))),
    # Two stages sharing diffusion at a length that is an odd multiple of 5 nm
    "stack_nlv_s2_w1_l0p495": dict(polarity="n", flavour="lv", stages=((1.0, 0.495), (1.0, 0.495))),
    # Thick-oxide stack in a well of its own: the hv n-well rules round its tap (NW.e1)
    "stack_phv_own_w4p33_l3p025_w1p445_l1p7": dict(polarity="p", flavour="hv", stages=((4.33, 3.025), (1.445, 1.7)),
                                                    well="own"),
}

# MIM unit arrays, square units of w um
MIMS = {
    "mim_w2_r2c2_d": dict(w=2.0, rows=2, columns=2, dummies=True),
    "mim_w3_r3c3_d": dict(w=3.0, rows=3, columns=3, dummies=True),
    "mim_w5_r1c4_d": dict(w=5.0, rows=1, columns=4, dummies=True),
    "mim_w1p8_r1c1": dict(w=1.8, rows=1, columns=1, dummies=False),
    "mim_w1p8_r1c2": dict(w=1.8, rows=1, columns=2, dummies=False),
    # Unit sides that are odd multiples of 5 nm, which put a unit's middle between grid points: the kit's
    # least side by 4.965 um in its dummy ring, and the CSA's feedback unit of 1.775 um in a 2 x 2 array
    "mim_w1p14_l4p965_r1c1_d": dict(w=1.14, l=4.965, rows=1, columns=1, dummies=True),
    "mim_w1p775_r2c2_d": dict(w=1.775, rows=2, columns=2, dummies=True),
}

# Blocks of primitives as (generator, sizes, the rings the block draws): an NMOS mirror feeding a
# PMOS stack, two NMOS devices abutted in x by their templates, a PMOS mirror and its cascode abutted in y
BLOCKS = {
    "block_mirror_nlv_r2_stack_plv_s2": ("mirror_stack", dict(flavour="lv", w=1.0, l=1.0, fingers=2, ratio=2,
                                                               stages=((2.0, 0.5), (2.0, 0.5))),
                                         [("vss", "p", "nmos"), ("vdd", "n", "pmos")]),
    "abut_x_nlv_w0p5_l4": ("abutted_x", dict(w=0.5, l=4.0), [("vss", "p", "all")]),
    "abut_y_plv_r1_cascode": ("abutted_y", dict(w=1.0, l=1.0, cascode=(1.0, 0.5)), [("vdd", "n", "all")]),
}

FAMILIES = {
    "mirror": (MIRRORS, "laypix.primitives.mirror", "mirror"),
    "ring": (RINGS, "laypix.primitives.ring", "ringed_device"),
    "pair": (PAIRS, "laypix.primitives.pair", "pair"),
    "stack": (STACKS, "laypix.primitives.stack", "stack"),
    "mim": (MIMS, "laypix.primitives.mim", "mim"),
}


def build(name):
    """The generated cell of one swept name."""
    for sizes, module, function in FAMILIES.values():
        if name in sizes:
            return getattr(importlib.import_module(module), function)(name, **sizes[name])
    if name in BLOCKS:
        function, params, _ = BLOCKS[name]
        return getattr(importlib.import_module("laypix.primitives.composed"), function)(name, **params)
    raise KeyError(f"{name} is not in the swept set")


def names():
    return [name for sizes, _, _ in FAMILIES.values() for name in sizes] + list(BLOCKS)


def rings(name):
    """Guard rings a swept cell draws, as (label, kind): kind "p" for p+, "n" for n-well."""
    if name in BLOCKS:
        return list(BLOCKS[name][2])
    for family, (sizes, _, _) in FAMILIES.items():
        if name not in sizes:
            continue
        params = sizes[name]
        if family == "mim":
            return [("b", "p")]
        if params.get("well") == "own":
            return [("sub", "p")]
        kind = "p" if params["polarity"] == "n" else "n"
        return [("ring" if family == "ring" else "b", kind)]
    raise KeyError(f"{name} is not in the swept set")


def matched(name):
    """Matched groups of a swept cell as (common net, group nets), or None where it has none."""
    if name in MIRRORS:
        return ("s", ("in", "out"))
    if name in PAIRS:
        return ("tail", ("outp", "outn"))
    if name in names():
        return None
    raise KeyError(f"{name} is not in the swept set")

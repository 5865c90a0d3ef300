"""Swept set"""

import os
import tomllib

from laypix.primitives import swept

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_signoff_lists_exactly_the_swept_cells():
    with open(os.path.join(ROOT, "signoff", "primitives.toml"), "rb") as handle:
        config = tomllib.load(handle)
    assert config["library"]["cells"] == swept.names()


def test_every_mirror_flavour_and_type_is_swept():
    kinds = {(p["polarity"], p["flavour"]) for p in swept.MIRRORS.values()}
    assert kinds == {("n", "lv"), ("p", "lv"), ("n", "hv"), ("p", "hv")}
    ratios = {(p["ratio"], p["fingers"]) for p in swept.MIRRORS.values()}
    assert {(1, 2), (3, 2), (4, 1), (8, 1)} <= ratios

"""Shared helpers of the layout tests"""

import importlib.util
import os

import klayout.db as db

from laypix.checks import load, region
from laypix.checks.centroid import fingers

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(*parts):
    """A Python module of tests/cases, loaded by its path."""
    path = os.path.join(CASES, *parts)
    spec = importlib.util.spec_from_file_location(os.path.splitext("_".join(parts))[0], path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def dummies_sharing_activ(path, cell_name, bulk="b"):
    """Counts of dummy fingers and, per dummy that shares its Activ with a signal finger, those fingers' nets."""
    layout, cell = load(path, cell_name)
    polygons = list(region(layout, cell, "Activ").each())

    # Sort the extracted fingers by the Activ polygon under their gate
    members = {}
    found = fingers(layout, cell)
    for finger in found:
        x, y = finger.position()
        point = db.Point(round(x / layout.dbu), round(y / layout.dbu))
        index = next(k for k, polygon in enumerate(polygons) if polygon.inside(point))
        members.setdefault(index, []).append(finger)

    # Report each dummy beside a signal finger; a short joins the names of the nets it merges
    def is_dummy(finger):
        first, second = finger.nets
        return first == second and bulk in first.split(",")

    count = sum(is_dummy(finger) for finger in found)
    shared = []
    for group in members.values():
        signal = [finger.nets for finger in group if not is_dummy(finger)]
        shared += [(finger.place(), signal) for finger in group if is_dummy(finger) and signal]
    return count, shared

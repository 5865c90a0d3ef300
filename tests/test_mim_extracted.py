"""Wiring share of extracted MIM arrays: the capacitance that signoff's extraction adds between the plates

The sign-off's MIM bench holds an array to 5 % over its unit count times one kit unit. That excess is
the extracted wiring capacitance between top and bot, so its share of the units' model capacitance
(the kit's formula, which the unit simulated alone gives at tt) is the bench's figure at tt: for
mim_w2_r2c2_d 0.740 fF of 4 x 6.32 fF, 2.93 %, as the MIM bench gave in the sign-off run of
2026-12-20.
"""

import re
import subprocess

import pytest

from benchlib import say
from laypix import random_draw
from laypix.tech import mim_template

LIMIT_PCT = 5.0
TIMEOUT_S = 300
PLATES = {("top", "bot"), ("bot", "top")}


class Unreadable(Exception):
    """An extracted netlist that does not hold the array as built."""


def wiring_share_pct(text, units, unit_ff):
    """Capacitance between top and bot, beside the units, as a share of units x unit_ff, in %.

    The netlist must hold exactly `units` cap_cmim devices between top and bot and end its subcircuit;
    a capacitor line whose value does not read is refused.
    """
    if not re.search(r"(?m)^\.ends\b", text):
        raise Unreadable("the netlist has no .ends")
    devices = re.findall(r"(?m)^X\S+ (\S+) (\S+) cap_cmim\b", text)
    active = [pair for pair in devices if pair in PLATES]
    if len(active) != units:
        raise Unreadable(f"{len(active)} cap_cmim units between top and bot, not {units}")
    wiring = 0.0
    for line in text.splitlines():
        if not line.startswith("C"):
            continue
        words = line.split()
        if len(words) != 4:
            raise Unreadable(f"capacitor line {line!r} does not read")
        try:
            value = float(words[3])
        except ValueError:
            raise Unreadable(f"capacitor line {line!r} does not read") from None
        if (words[1], words[2]) in PLATES:
            wiring += value
    return 100 * wiring * 1e15 / (units * unit_ff)


def extracted(tmp_path, name, **size):
    """Magic's netlist of one array, written by `signoff extract` from a configuration of that cell alone."""
    outcome = random_draw.build([(name, "mim", size)], str(tmp_path))
    assert outcome.built == [name], outcome.refused
    config = random_draw.write_config(str(tmp_path / "one.toml"), [name], str(tmp_path), str(tmp_path))
    done = subprocess.run(["signoff", "extract", config, name], cwd=tmp_path,
                          capture_output=True, text=True, timeout=TIMEOUT_S)
    assert done.returncode == 0, done.stdout + done.stderr
    return (tmp_path / "build" / "extracted" / f"{name}.spice").read_text()


def share_of(tmp_path, name, w, l, rows, columns):
    text = extracted(tmp_path, name, w=w, l=l, rows=rows, columns=columns, dummies=True)
    unit = mim_template().capacitance_ff({"w": round(w * 1000), "l": round(l * 1000)})
    share = wiring_share_pct(text, rows * columns, unit)
    say(f"{name}: wiring {share:.3f} % of {rows * columns} x {unit:.3f} fF")
    return share


# The measure on written netlists

NETLIST = """* m
.subckt m top bot b
X0 top bot cap_cmim l=2u w=2u
X1 b b cap_cmim l=2u w=2u
X2 bot top cap_cmim l=2u w=2u
Cw0 b bot 1e-15
Cw1 top bot 0.2e-15
Cw2 bot top 0.3e-15
.ends m
"""


def test_share_adds_both_orders_of_the_plates():
    assert wiring_share_pct(NETLIST, 2, 5.0) == pytest.approx(5.0)


@pytest.mark.parametrize("text, units, words", [
    (NETLIST, 3, "2 cap_cmim units between top and bot, not 3"),
    (NETLIST.replace(".ends m\n", ""), 2, "no .ends"),
    (NETLIST.replace("0.3e-15", "0.3fF?"), 2, "does not read"),
    (NETLIST.replace("Cw1 top bot 0.2e-15", "Cw1 top bot"), 2, "does not read"),
    ("", 2, "no .ends"),
])
def test_garbled_netlists_are_refused(text, units, words):
    with pytest.raises(Unreadable, match=words):
        wiring_share_pct(text, units, 5.0)


def test_limit_edges():
    just_in = NETLIST.replace("0.3e-15", "0.299e-15")
    just_out = NETLIST.replace("0.3e-15", "0.301e-15")
    assert wiring_share_pct(just_in, 2, 5.0) <= LIMIT_PCT < wiring_share_pct(just_out, 2, 5.0)


# Extracted arrays

def test_swept_2um_array_share_matches_its_bench_figure(tmp_path):
    share = share_of(tmp_path, "mim_w2_r2c2_d", 2.0, 2.0, 2, 2)
    assert share == pytest.approx(2.93, abs=0.05)


def test_feedback_unit_array_keeps_its_wiring_share(tmp_path):
    assert share_of(tmp_path, "mim_w1p775_r2c2_d", 1.775, 1.775, 2, 2) <= LIMIT_PCT


@pytest.mark.xfail(strict=True, reason="listed miss: a 2 x 2 array of 1.14 x 4.965 um units, narrower than TopMetal1's "
                   "least width, adds 6.3 % between its plates (6.99 % in the MIM bench at ff_cold), over the 5 % of "
                   "mim_capacitance; each unit's top plate must be widened 0.25 um past its MIM on both long sides")
def test_narrow_unit_array_keeps_its_wiring_share(tmp_path):
    assert share_of(tmp_path, "mim_w1p14_l4p965_r2c2_d", 1.14, 4.965, 2, 2) <= LIMIT_PCT

"""Current mirror generator"""

import pytest

from laypix.export import write_gds
from laypix.primitives.mirror import mirror, sequence
from laypix.primitives.swept import build, names as swept_names
from laypix.tech import ParameterError
from layoutlib import dummies_sharing_activ


def test_two_finger_one_to_one_is_o_r_r_o():
    assert sequence(2, 2) == ["O", "R", "R", "O"]


@pytest.mark.parametrize("fingers,ratio", [(2, 1), (2, 3), (1, 4), (1, 8), (2, 4), (3, 2), (4, 5)])
def test_sequences_read_the_same_from_either_end(fingers, ratio):
    order = sequence(fingers, fingers * ratio)
    print(fingers, ratio, "".join(order))
    assert order == order[::-1]
    assert order.count("R") == fingers and order.count("O") == fingers * ratio


@pytest.mark.parametrize("ratio", [1, 3, 5, 7])
def test_odd_ratio_at_one_finger_is_refused(ratio):
    with pytest.raises(ParameterError, match=f"fingers 1 with ratio {ratio}: .*no symmetric placement in one row"):
        mirror("m", ratio=ratio, fingers=1)


@pytest.mark.parametrize("ratio", [1, 3])
def test_odd_ratio_at_two_fingers_is_drawn(ratio):
    built = mirror("m", ratio=ratio, fingers=2)
    assert set(built.cell.ports) == {"in", "out", "s", "b"}


@pytest.mark.parametrize("ratio", [0, 9, -1, 2.5, "4", True])
def test_garbled_ratio_fails(ratio):
    with pytest.raises(ParameterError, match="ratio"):
        mirror("m", ratio=ratio, fingers=2)


@pytest.mark.parametrize("kwargs,word", [
    (dict(w=-1.0), "width"), (dict(l=0.0), "length"), (dict(fingers=0), "fingers"),
    (dict(dummies=0), "dummies"), (dict(polarity="q"), "device type"), (dict(flavour="xv"), "flavour"),
])
def test_garbled_parameters_fail(kwargs, word):
    with pytest.raises(ParameterError, match=word):
        mirror("m", **{"fingers": 2, **kwargs})


def test_schematic_holds_reference_output_and_dummies():
    built = mirror("mirror_x", polarity="p", flavour="hv", w=1.0, l=1.0, fingers=1, ratio=4)
    text = built.schematic.text()
    print(text)
    assert ".subckt mirror_x in out s b" in text
    assert "XR in in s b sg13_hv_pmos w=1.000u l=1.000u ng=1 m=1" in text
    assert "XO out in s b sg13_hv_pmos w=1.000u l=1.000u ng=1 m=4" in text
    assert "XD b b b b sg13_hv_pmos" in text


def test_fingers_sit_on_the_placement_grid_and_mirror_about_the_centre():
    built = mirror("m", fingers=2, ratio=3)
    xs = sorted(int(i.xy[0]) for i in built.cell.design.instances.values())
    assert all(x % 5 == 0 for x in xs)
    left, right = xs[0], xs[-1]
    assert [x - left for x in xs] == [right - x for x in reversed(xs)]



@pytest.mark.parametrize("name", [n for n in swept_names() if n.startswith("mirror_")])
def test_no_dummy_shares_activ_with_a_signal_finger(tmp_path, name):
    path = write_gds(build(name).cell.design, str(tmp_path / f"{name}.gds"))
    count, shared = dummies_sharing_activ(path, name)
    print(f"{name}: {count} dummies, sharing {shared}")
    assert count == 2 and not shared

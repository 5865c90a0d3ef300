"""CSA mismatch summary"""

import pytest
from benchlib import ROOT, run_module, say
from laypix.csa import mc

CASES = ROOT / "tests" / "cases" / "csa_mc"

# Worked figures of well_formed.csv: least, greatest and sigma of each sample's statistic, 3 samples a place
WELL_FORMED = {
    ("gain", "ss_low", "-40 C"): (21.0, 23.5, 1.258306),
    ("gain", "sf_low", "85 C"): (20.0, 22.0, 1.040833),
    ("shift", "ss_low", "-40 C"): (5.0, 8.0, 1.527525),
    ("shift", "sf_low", "85 C"): (11.0, 14.0, 1.527525),
    ("return", "ss_low", "-40 C"): (1.2, 2.0, 0.404145),
    ("return", "sf_low", "85 C"): (0.8, 1.1, 0.152753),
}


def summarise(name, samples):
    return mc.summary(mc.read_values(CASES / name), samples)


def run(*args):
    return run_module("laypix.csa.mc", *args)


def test_well_formed_file_gives_the_worked_figures():
    results = summarise("well_formed.csv", 3)
    found = {(r["figure"], r["corner"], r["conditions"]): r for r in results}
    assert set(found) == set(WELL_FORMED)
    for key, (least, greatest, sigma) in WELL_FORMED.items():
        r = found[key]
        say(f"{key}: {r['least']} {r['greatest']} {r['sigma']:.6f} of {r['samples']}")
        assert (r["least"], r["greatest"], r["samples"]) == (least, greatest, 3)
        assert r["sigma"] == pytest.approx(sigma, rel=1e-5)

    # Each figure names the statistic that it takes of a sample
    assert {r["figure"]: r["statistic"] for r in results} == {
        "gain": "least gain", "shift": "greatest shift", "return": "greatest return"}
    assert {r["unit"] for r in results if r["figure"] == "return"} == {"us"}


def test_printed_table_names_each_sample_statistic():
    done = run(CASES / "well_formed.csv", "--samples", 3)
    assert done.returncode == 0
    for words in ("least gain", "greatest shift", "greatest return", "ss_low", "sf_low", "-40 C", "85 C"):
        assert words in done.stdout


@pytest.mark.parametrize("name", ["rising.csv", "falling.csv"])
def test_values_in_either_order_give_the_same_figures(name):
    found = {r["figure"]: (r["least"], r["greatest"]) for r in summarise(name, 2)}
    say(f"{name}: {found}")
    assert found == {"gain": (1.0, 3.0), "shift": (2.0, 4.0), "return": (2.0, 4.0)}


def test_exactly_the_asked_count_passes_and_one_more_fails():
    assert all(r["samples"] == 3 for r in summarise("well_formed.csv", 3))
    with pytest.raises(mc.SummaryError, match="3 samples, fewer than the 4 asked"):
        summarise("well_formed.csv", 4)


def test_short_count_at_one_place_fails():
    with pytest.raises(mc.SummaryError, match=r"return_mismatch at sf_low 85 C: 2 samples"):
        summarise("short_count.csv", 3)
    done = run(CASES / "short_count.csv", "--samples", 3)
    assert done.returncode != 0 and "fewer than the 3 asked" in done.stderr


def test_missing_row_fails():
    with pytest.raises(mc.SummaryError, match="no values of the row return_mismatch"):
        summarise("missing_row.csv", 3)
    assert run(CASES / "missing_row.csv", "--samples", 3).returncode != 0


def test_garbled_value_fails():
    with pytest.raises(mc.SummaryError, match=r"line 22: '1\.1\.0' is not a number"):
        summarise("garbled_value.csv", 3)
    assert run(CASES / "garbled_value.csv", "--samples", 3).returncode != 0


def test_garbled_line_fails():
    with pytest.raises(mc.SummaryError, match="line 29: 3 fields"):
        summarise("garbled_line.csv", 3)
    assert run(CASES / "garbled_line.csv", "--samples", 3).returncode != 0


def test_missing_file_fails():
    with pytest.raises(mc.SummaryError, match="no such file"):
        summarise("absent.csv", 3)
    done = run(CASES / "absent.csv")
    assert done.returncode != 0 and "no such file" in done.stderr


@pytest.mark.parametrize("text", ["nan", "inf", "1_0", "", "12 mV"])
def test_non_finite_or_unplain_numbers_fail(text):
    with pytest.raises(mc.SummaryError):
        mc.number(text, "case")


def test_a_statistic_among_the_samples_of_a_row_fails():
    assert mc.read_values(CASES / "well_formed.csv")[2].statistic == "sigma"
    with pytest.raises(mc.SummaryError, match="return_mismatch has a sigma over samples at sf_low 85 C"):
        summarise("statistic_in_row.csv", 3)


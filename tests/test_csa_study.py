"""CSA trade study readers and variants"""

import csv
import shutil

import pytest
import yaml
from benchlib import ROOT, say
from laypix.csa import schematic, sizing, study
from laypix.csa.gmid import read_table

CASES = ROOT / "tests" / "cases" / "csa_study"

# Worked figures of the small variant, two samples
VARIANT = {
    "gain_200e_uv_per_e": 22.1,
    "gain_least_uv_per_e": 21.9,
    "rise_ns": 21.4,
    "mc_gain_200e_uv_per_e": 21.6,
    "enc_e": 106.424,
    "supply_ua": 3.46113,
    "shift_mv": 16.9,
    "return_us": 0.91,
    "mc_shift_mv": 10.2,
    "mc_return_us": 1.3,
    "mc_samples": 2,
}


@pytest.fixture
def variant(tmp_path):
    """The small variant's runs laid out as signoff leaves them; logs are kept as .log.txt, as git ignores *.log."""
    folder = tmp_path / "variant"
    shutil.copytree(CASES / "variant", folder)
    for path in list(folder.rglob("*.log.txt")):
        path.rename(path.with_suffix(""))
    return folder


def text(name):
    return (CASES / name).read_text()


def reverse_values(path):
    """The same values.csv with its values in the opposite order."""
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")


# Log readers

def test_gains_of_a_real_inject_log_pair_with_their_charges():
    gains = study.charge_gains(text("inject_run.txt"), "case")
    say(f"{gains}")
    assert sorted(gains) == [200, 500, 1000, 2000, 5000, 10000]
    assert all(len(values) == 2 for values in gains.values())
    assert gains[200] == [22.0969, 23.1562]
    assert study.gain_at(text("inject_run.txt"), 200, 2, "case") == 22.0969


@pytest.mark.parametrize("name, message", [
    ("inject_unpaired.txt", "no gain after the step of 1000 e"),
    ("inject_garbled.txt", "garbled figure 'gain_uv_per_e = nan'"),
    ("inject_orphan.txt", "a gain without its step"),
])
def test_broken_inject_logs_fail(name, message):
    with pytest.raises(study.StudyError, match=message):
        study.charge_gains(text(name), name)


def test_one_leakage_where_two_are_wanted_fails():
    assert study.gain_at(text("inject_one_leakage.txt"), 200, 1, "case") == 22.0969
    with pytest.raises(study.StudyError, match="1 gains at 200 e, not 2"):
        study.gain_at(text("inject_one_leakage.txt"), 200, 2, "case")
    with pytest.raises(study.StudyError, match="2 gains at 200 e, not 3"):
        study.gain_at(text("inject_run.txt"), 200, 3, "case")


def test_no_inject_figures_fail():
    with pytest.raises(study.StudyError, match="no gain_uv_per_e printed"):
        study.charge_gains("Doing analysis at TEMP = 85\n", "case")


def test_shares_of_a_real_post_log():
    blocks = study.shares(text("post.txt"), "case")
    assert sorted(blocks) == ["1e-21", "1e-9"]
    total, found = blocks["1e-9"]
    say(f"total {total} e: {found}")
    assert total == 106.42
    assert found["min"] == max(found.values())
    assert {"min", "mp1", "mf", "mfr", "mn3", "ddet", "msf", "msb", "group", "foot", "periphery"} <= set(found)


@pytest.mark.parametrize("name, message", [
    ("post_garbled.txt", "garbled line 'share_mf_e = 39.47 e'"),
    ("post_orphan.txt", "garbled line 'share_min_e = 61.47'"),
    ("post_twice.txt", "share min is printed twice"),
])
def test_broken_post_logs_fail(name, message):
    with pytest.raises(study.StudyError, match=message):
        study.shares(text(name), name)


def test_printed_figures_fail_when_garbled():
    assert study.printed("enc_e = 104.5\nenc_e = 1.06e2\n", "enc_e", "case") == [104.5, 106.0]
    for line in ("enc_e = inf", "enc_e = ", "enc_e = 12 e"):
        with pytest.raises(study.StudyError, match="garbled figure"):
            study.printed(line, "enc_e", "case")


# A variant's figures

def test_small_variant_gives_the_worked_figures(variant):
    found = study.figures(variant, samples=2)
    say(f"{ {k: v for k, v in found.items() if k != 'shares'} }")
    assert {k: v for k, v in found.items() if k != "shares"} == VARIANT
    assert found["shares"]["min"] == 58.92


def test_values_and_samples_in_the_other_order_give_the_same_figures(variant):
    for path in variant.rglob("values.csv"):
        reverse_values(path)
    inject = variant / "sf_low_85" / "spec" / "inject"
    (inject / "sf_low_temp_85.0_sample_1").rename(inject / "swap")
    (inject / "sf_low_temp_85.0_sample_2").rename(inject / "sf_low_temp_85.0_sample_1")
    (inject / "swap").rename(inject / "sf_low_temp_85.0_sample_2")
    found = study.figures(variant, samples=2)
    assert {k: v for k, v in found.items() if k != "shares"} == VARIANT


def test_more_samples_than_were_run_fail(variant):
    with pytest.raises(study.StudyError, match="samples 2, not 1 to 3"):
        study.figures(variant, samples=3)


@pytest.mark.parametrize("part, message", [
    ("tt_-40/spec/values.csv", "no such file"),
    ("sf_low_85/spec/inject/sf_low_temp_85.0_sample_2/run.log", "no such file"),
    ("sf_low_85_noise/spec/noise/sf_low_temp_85.0/post.log", "no such file"),
])
def test_a_missing_file_fails(variant, part, message):
    (variant / part).unlink()
    with pytest.raises(study.StudyError, match=message):
        study.figures(variant, samples=2)


def test_a_missing_row_fails(variant):
    path = variant / "ss_low_-40" / "spec" / "values.csv"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(study.StudyError, match="no values of return_to_baseline at ss_low, -40 C"):
        study.figures(variant, samples=2)


def test_a_missing_sample_fails(variant):
    path = variant / "tt_85" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.open() if "sample 2" not in line))
    with pytest.raises(study.StudyError, match="has samples 1, not 1 to 2"):
        study.figures(variant, samples=2)


def test_a_garbled_value_fails(variant):
    path = variant / "ss_low_85" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("16.9", "16.9.1"))
    with pytest.raises(study.StudyError, match="is not a number"):
        study.figures(variant, samples=2)


def test_a_single_enc_fails(variant):
    path = variant / "sf_low_85_noise" / "spec" / "noise" / "sf_low_temp_85.0" / "run.log"
    path.write_text(path.read_text().replace("enc_e = 106.424", "no ENC: the gain or the band check failed"))
    with pytest.raises(study.StudyError, match="1 ENC figures"):
        study.figures(variant, samples=2)


@pytest.mark.parametrize("scale, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_shares_total_must_be_the_enc_within_1_percent(variant, scale, passes):
    path = variant / "sf_low_85_noise" / "spec" / "noise" / "sf_low_temp_85.0" / "post.log"
    path.write_text(path.read_text().replace("shares of noise_shares_1e-9: total 106.42 e",
                                             f"shares of noise_shares_1e-9: total {106.424 * scale:.4f} e"))
    if passes:
        assert study.figures(variant, samples=2)["enc_e"] == 106.424
    else:
        with pytest.raises(study.StudyError, match="is not the ENC at 1 nA"):
            study.figures(variant, samples=2)


# Variants and the table

@pytest.fixture(scope="module")
def built():
    say("building the study's variants")
    return study.variants(read_table())


def test_chosen_variant_is_the_committed_sizing(built):
    assert yaml.safe_load(yaml.safe_dump(built["chosen"])) == sizing.load()


def test_each_variant_changes_only_its_own_quantity(built):
    chosen = built["chosen"]
    for name, change, value, _ in study.VARIANTS[1:]:
        design = built[name]["design"]
        changed = {key for key in design if design[key] != chosen["design"][key]}
        fingers = built[name]["csa"]["devices"]["Min"]["fingers"]
        say(f"{name}: design {sorted(changed)}, Min fingers {fingers}")
        if change == "Min fingers":
            assert not changed and fingers == value
            assert built[name]["csa"]["devices"]["Min"]["w_um"] == chosen["csa"]["devices"]["Min"]["w_um"]
        elif change == "Mfr fingers":
            # Mf still saturates at 1 nA; the replica pushes its fingers times that, and the feed follows iref
            replica = built[name]["csa"]["devices"]["Mfr"]
            assert changed == {"k", "iref_na", "ifb_na"} and replica["fingers"] == value and fingers == 2
            assert design["k"] * design["iref_na"] == pytest.approx(1.0)
            assert design["iref_na"] == pytest.approx(value)
            assert design["ifb_na"] == pytest.approx(value * sizing.FEEDBACK_UNITS)
        elif change == "Mf series":
            # Mf halved by its series units in place of the replica's second finger
            devices = built[name]["csa"]["devices"]
            assert not changed and devices["Mf"]["series"] == value and devices["Mfr"]["fingers"] == 1
            assert sizing.squares(devices["Mf"]) / sizing.squares(devices["Mfr"]) == pytest.approx(design["k"])
        else:
            assert changed == {change} and design[change] == value and fingers == 2


def test_variant_netlists_carry_the_change(built, tmp_path):
    written = study.write_variant(built["replica_1"], tmp_path / "iref", "replica_1")
    study.write_variant(built["cc_13"], tmp_path / "cc", "cc_13")
    study.write_variant(built["min_4"], tmp_path / "min", "min_4")
    assert "m=4" in next(line for line in (tmp_path / "min" / "csa.spice").open() if line.startswith("XMin"))
    assert built["cc_13"]["csa"]["capacitors"]["Cc"]["c_ff"] == pytest.approx(13.0, abs=0.05)

    # Check the replica variant's feed: 7 nA into the foot's four-unit diode and out of its sink
    foot = built["replica_1"]["csa_bias"]["devices"]
    say(f"replica_1: ifb {built['replica_1']['design']['ifb_na']} nA, Nfr {foot['Nfr']}, Nfb {foot['Nfb']}")
    assert built["replica_1"]["design"]["ifb_na"] == 7.0
    for name in ("Nfr", "Nfb"):
        assert foot[name]["fingers"] == 4 and foot[name]["id_ua"] == 0.007
    assert "m=1" in next(line for line in (tmp_path / "iref" / "csa.spice").open() if line.startswith("XMfr_1"))

    # Check that its schematic builds, foot included
    assert len(written) == 3
    lines = (tmp_path / "iref" / "csa_bias.spice").read_text().splitlines()
    assert next(line for line in lines if line.startswith(".subckt")).split()[2:] == list(schematic.BIAS_PORTS)
    assert any(line.startswith("XNfb lbfb ifb vss vss") for line in lines)
    assert any(line.startswith("XCs ks vdd cap_cmim") for line in lines)


def test_replica_variant_simulates_its_own_feed(built, tmp_path, monkeypatch):
    # A replica variant's foot differs from the chosen point's only by its feed, so it must run its benches with it
    study.write_variant(built["chosen"], tmp_path / "chosen", "chosen")
    study.write_variant(built["replica_1"], tmp_path / "iref", "replica_1")
    same = [cell for cell in ("csa", "csa_bias", "csa_group")
            if (tmp_path / "chosen" / f"{cell}.spice").read_text() == (tmp_path / "iref" / f"{cell}.spice").read_text()]
    feeds = {name: study.feed_of(built[name]) for name, *_ in study.VARIANTS}
    say(f"replica_1 netlists equal to the chosen point's: {same}; feeds {feeds}")
    assert feeds == {"chosen": None, "replica_1": "7n", "replica_3": "21n", "mf_series_4": None,
                     "cc_7": None, "cc_13": None, "min_1": None, "min_4": None}

    # Capture the commands that simulate would run
    commands = []

    class Done:
        returncode = 0
        stdout = stderr = ""

    monkeypatch.setattr(study.shutil, "which", lambda name: "/bin/true")
    monkeypatch.setattr(study.subprocess, "run", lambda command, **_: commands.append(command) or Done())
    (tmp_path / "iref").mkdir(exist_ok=True)
    study.simulate(tmp_path / "iref", 1, feeds["replica_1"])
    study.simulate(tmp_path / "chosen", 1, feeds["chosen"])
    half = len(commands) // 2
    say(f"  {commands[0]}")
    assert half == len(study.RUNS)
    assert all(command[-2:] == ["--at", "ifb=7n"] for command in commands[:half])
    assert all("ifb=" not in " ".join(command) for command in commands[half:])


def test_variant_with_its_own_feed_reads_its_own_runs(variant):
    # The case's runs carry no feed in their folder names, so asking for a feed finds none of them
    with pytest.raises(study.StudyError, match="no such file|no values"):
        study.figures(variant, samples=2, feed="12n")
    assert study.place("tt", 85, 3, "12n") == "tt_ifb_12n_temp_85.0_sample_3"
    assert study.place("tt", 85) == "tt_temp_85.0"


def test_table_is_written_with_its_header_and_every_variant(built, variant, tmp_path):
    found = study.figures(variant, samples=2)
    path = study.write_table({name: found for name, *_ in study.VARIANTS}, built, tmp_path / "study.csv")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by laypix/csa/study.py")
    rows = list(csv.DictReader(lines[1:]))
    assert [row["variant"] for row in rows] == [name for name, *_ in study.VARIANTS]
    assert rows[1]["h_na"] == "1" and rows[2]["h_na"] == "3" and rows[0]["h_na"] == "2"
    assert rows[0]["mc_gain_200e_uv_per_e"] == "21.6"


def test_a_variant_without_a_share_fails(built, variant):
    found = study.figures(variant, samples=2)
    short = dict(found, shares={k: v for k, v in found["shares"].items() if k != "mr"})
    measured = {name: found for name, *_ in study.VARIANTS} | {"cc_7": short}
    with pytest.raises(study.StudyError, match="variant cc_7 lists shares"):
        study.share_names(measured)


def test_simulation_without_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(study.StudyError, match="signoff is not on PATH"):
        study.simulate(tmp_path, 1)

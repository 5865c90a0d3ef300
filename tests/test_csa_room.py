"""CSA leak bench room check"""

import pytest
from benchlib import ROOT, run_module, say
from laypix.csa import room
from laypix.csa.mc import SummaryError

LEAK_LIMITS = ROOT / "signoff" / "csa.limits.toml"
ROOMY = {"mr_room_mv": "555.658", "replica_vds_mv": "340.854"}


def write_run(folder, name, text=None, **figures):
    """A leak run folder whose run.log reads like ngspice's, with the given figures in place of the roomy ones."""
    values = {**ROOMY, **figures}
    lines = ["Circuit: * run at tt, 1.2 v, 27 c", "No. of Data Rows : 1", "baseline_mv = 580.397",
             f"replica_vds_mv = {values['replica_vds_mv']}", "vgs_fr_mv = 136.498",
             f"mr_room_mv = {values['mr_room_mv']}", "ibias_room_mv = 626.504", "ifb_room_mv = 770.741",
             "shift_mv = 2.975"]
    path = folder / "spec" / "leak" / name
    path.mkdir(parents=True)
    (path / "run.log").write_text(text if text is not None else "\n".join(lines) + "\n")
    return path


def run(*args):
    return run_module("laypix.csa.room", *args)


def test_a_roomy_run_passes_and_names_its_place(tmp_path):
    write_run(tmp_path, "tt_temp_27.0")
    lines, passed = room.check(tmp_path, ["tt"], [27.0])
    say("\n".join(lines))
    assert passed
    assert "1 read, 1 nominal and 0 samples" in lines[0]
    assert "555.66 mV at tt 27 C nominal" in lines[1]
    assert "340.85 mV at tt 27 C nominal" in lines[2]


# Check each limit just under and exactly at its value
@pytest.mark.parametrize("name, value, holds", [
    ("mr_room_mv", "99.99", False),
    ("mr_room_mv", "100", True),
    ("replica_vds_mv", "149.99", False),
    ("replica_vds_mv", "150", True),
])
def test_each_limit_at_its_edge(tmp_path, name, value, holds):
    write_run(tmp_path, "tt_temp_27.0")
    write_run(tmp_path, "ss_low_temp_-40.0_sample_3", **{name: value})
    lines, passed = room.check(tmp_path)
    say(f"{name} = {value}: {lines}")
    assert passed == holds
    line = next(line for line in lines if line.startswith(name))
    assert f"{float(value):8.2f} mV at ss_low -40 C sample 3" in line
    assert ("met" if holds else "MISSED in 1 runs") in line


# Swap the values of two runs, so that the least sits in the first run and then in the second
@pytest.mark.parametrize("first, second", [(("210", "190"), ("180", "220")), (("180", "220"), ("210", "190"))])
def test_least_is_found_in_either_order(tmp_path, first, second):
    write_run(tmp_path, "ff_high_temp_85.0", mr_room_mv=first[0], replica_vds_mv=first[1])
    write_run(tmp_path, "tt_temp_-40.0", mr_room_mv=second[0], replica_vds_mv=second[1])
    found = {name: (run.where, run.figures[name]) for name, run in room.least(room.read_runs(tmp_path)).items()}
    say(f"{first} {second}: {found}")
    at_first = first[0] == "180"
    assert found["mr_room_mv"] == ("ff_high 85 C nominal" if at_first else "tt -40 C nominal", 180.0)
    assert found["replica_vds_mv"] == ("tt -40 C nominal" if at_first else "ff_high 85 C nominal", 190.0)


def test_samples_are_read_and_summed_by_place(tmp_path):
    write_run(tmp_path, "ss_low_temp_85.0")
    write_run(tmp_path, "ss_low_temp_85.0_sample_1", mr_room_mv="300")
    write_run(tmp_path, "ss_low_temp_85.0_sample_2", mr_room_mv="250", replica_vds_mv="200")
    write_run(tmp_path, "ss_low_temp_85.0_sample_10", replica_vds_mv="180")
    runs = room.read_runs(tmp_path)
    assert [run.sample for run in runs] == [0, 1, 2, 10]
    count, leasts = room.least_of_samples(runs)[("ss_low", 85.0)]
    say(f"{count} samples: {[(name, run.where) for name, run in leasts.items()]}")
    assert count == 3
    assert leasts["mr_room_mv"].sample == 2 and leasts["replica_vds_mv"].sample == 10


# Check that each broken log stops the check and names its file or line
@pytest.mark.parametrize("text, message", [
    ("replica_vds_mv = 340\n", r"run\.log: mr_room_mv is not printed"),
    ("mr_room_mv = 555\n", r"run\.log: replica_vds_mv is not printed"),
    ("mr_room_mv = 555\nreplica_vds_mv = 340\nmr_room_mv = 556\n", "mr_room_mv is printed 2 times, not once"),
    ("mr_room_mv = 555\nreplica_vds_mv = 1.2.3\n", r"run\.log line 2: '1\.2\.3' is not a number"),
    ("mr_room_mv = 555 mV\nreplica_vds_mv = 340\n", r"line 1: '555 mV' is not a number"),
    ("mr_room_mv = high\nreplica_vds_mv = 340\n", r"line 1: 'high' is not a number"),
    ("mr_room_mv = 555\nreplica_vds_mv =\n", r"line 2: '' is not a number"),
    ("mr_room_mv: 555\nreplica_vds_mv = 340\n", r"line 1: garbled line 'mr_room_mv: 555'"),
    ("mr_room_mv = nan\nreplica_vds_mv = 340\n", r"line 1: 'nan' is not a number"),
    ("mr_room_mv = 555\nreplica_vds_mv = inf\n", r"line 2: 'inf' is not a number"),
    ("mr_room_mv = 555\nreplica_vds_mv = 1e999\n", r"line 2: '1e999' is not finite"),
])
def test_broken_log_fails(tmp_path, text, message):
    write_run(tmp_path, "tt_temp_27.0", text=text)
    with pytest.raises(SummaryError, match=message) as error:
        room.read_runs(tmp_path)
    say(error.value)
    assert "tt_temp_27.0" in str(error.value)


def test_run_folder_without_log_fails(tmp_path):
    write_run(tmp_path, "tt_temp_27.0")
    (tmp_path / "spec" / "leak" / "tt_temp_85.0").mkdir()
    with pytest.raises(SummaryError, match=r"tt_temp_85\.0: no run\.log"):
        room.read_runs(tmp_path)


@pytest.mark.parametrize("name", ["tt", "tt_27.0", "tt_temp_warm", "tt_temp_27.0_sample_0", "tt_temp_27.0_sample_",
                                  "tt_temp_27.0_vdd_1.1", "_temp_27.0"])
def test_unparsed_folder_name_fails(tmp_path, name):
    write_run(tmp_path, "tt_temp_27.0")
    write_run(tmp_path, name)
    with pytest.raises(SummaryError, match=f"{name}: not a run folder"):
        room.read_runs(tmp_path)


def test_stray_file_among_runs_fails(tmp_path):
    write_run(tmp_path, "tt_temp_27.0")
    (tmp_path / "spec" / "leak" / "tt_temp_85.0").write_text("")
    with pytest.raises(SummaryError, match=r"tt_temp_85\.0: not a run folder"):
        room.read_runs(tmp_path)


def test_empty_or_absent_leak_folder_fails(tmp_path):
    with pytest.raises(SummaryError, match="no such folder"):
        room.read_runs(tmp_path)
    (tmp_path / "spec" / "leak").mkdir(parents=True)
    with pytest.raises(SummaryError, match="leak: no runs"):
        room.read_runs(tmp_path)


def test_missing_corner_or_temperature_fails(tmp_path):
    for corner in ("tt", "ss_low"):
        for temp in ("-40.0", "85.0"):
            write_run(tmp_path, f"{corner}_temp_{temp}")
    assert room.check(tmp_path, ["tt", "ss_low"], [-40, 85])[1]

    with pytest.raises(SummaryError, match="ff_high -40 C: no nominal run; ff_high 85 C: no nominal run"):
        room.check(tmp_path, ["tt", "ss_low", "ff_high"], [-40, 85])
    with pytest.raises(SummaryError, match="tt 27 C: no nominal run; ss_low 27 C: no nominal run"):
        room.check(tmp_path, ["tt", "ss_low"], [-40, 27, 85])

    # Count a sample as no nominal run
    write_run(tmp_path, "tt_temp_27.0_sample_1")
    with pytest.raises(SummaryError, match="tt 27 C: no nominal run"):
        room.check(tmp_path, ["tt"], [27])


def test_too_few_samples_fail(tmp_path):
    for temp in ("-40.0", "85.0"):
        write_run(tmp_path, f"sf_low_temp_{temp}")
        for sample in (1, 2, 3):
            write_run(tmp_path, f"sf_low_temp_{temp}_sample_{sample}")
    write_run(tmp_path, "sf_low_temp_85.0_sample_4")
    assert room.check(tmp_path, ["sf_low"], [-40, 85], samples=3)[1]
    with pytest.raises(SummaryError, match="sf_low -40 C: 3 samples, fewer than 4") as error:
        room.check(tmp_path, ["sf_low"], [-40, 85], samples=4)
    assert "85 C" not in str(error.value)


def test_limits_file_gives_the_corners_and_leak_temperatures():
    corners, temps = room.demanded(LEAK_LIMITS)
    say(f"{corners} at {temps}")
    assert corners == ["tt", "ss_low", "ff_high", "sf_low", "fs_high"]
    assert temps == [-40.0, 27.0, 85.0]


def test_limits_file_without_corners_or_leak_rows_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\n\n[[spec]]\nname = "gain"\nfigure = "inject.gain"\nat = {temp = [27]}\n')
    with pytest.raises(SummaryError, match="no corners, or no temperatures of a leak row"):
        room.demanded(path)
    with pytest.raises(SummaryError, match="absent.toml"):
        room.demanded(tmp_path / "absent.toml")


def test_command_line_exit_status(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "fs_high"\n\n'
                      '[[spec]]\nname = "shift"\nfigure = "leak.shift_mv"\nat = {temp = [-40, 85]}\n')
    out = tmp_path / "out"
    for name in ("tt_temp_-40.0", "tt_temp_85.0", "fs_high_temp_-40.0"):
        write_run(out, name)

    # Check a missing corner and temperature, then a complete folder
    done = run(out, "--limits", limits)
    assert done.returncode == 1 and done.stderr.startswith("room: ") and "fs_high 85 C: no nominal run" in done.stderr
    write_run(out, "fs_high_temp_85.0", replica_vds_mv="150")
    done = run(out, "--limits", limits)
    assert done.returncode == 0
    assert "4 read" in done.stdout and "150.00 mV at fs_high 85 C nominal, at least 150: met" in done.stdout

    # Check a sample under a limit, then a count of samples
    write_run(out, "tt_temp_85.0_sample_1", mr_room_mv="99.99")
    done = run(out, "--corners", "tt", "--temps=85")
    assert done.returncode == 1 and "99.99 mV at tt 85 C sample 1" in done.stdout and "MISSED in 1 runs" in done.stdout
    done = run(out, "--corners", "tt", "--temps=85", "--samples", 2)
    assert done.returncode == 1 and done.stderr.startswith("room: ") and "tt 85 C: 1 samples, fewer than 2" in done.stderr

    # Check the folder of a run that can't be read, and options that can't be served
    done = run(tmp_path / "nothing")
    assert done.returncode == 1 and done.stderr.startswith("room: ") and "nothing/spec/leak: no such folder" in done.stderr
    assert run(out, "--corners", "tt").returncode == 2
    assert run(out, "--samples", 5).returncode == 2
    assert run(out, "--limits", limits, "--corners", "tt", "--temps=85").returncode == 2


def test_least_of_the_samples_is_printed_at_each_place(tmp_path):
    # Put the lesser room in the second sample at one place and in the first at the other
    for place, rooms in (("ss_low_temp_-40.0", ("320", "310")), ("sf_low_temp_85.0", ("305", "330"))):
        write_run(tmp_path, place)
        for sample, value in enumerate(rooms, start=1):
            write_run(tmp_path, f"{place}_sample_{sample}", mr_room_mv=value, replica_vds_mv=f"{250 - sample}")
    done = run(tmp_path, "--corners", "ss_low,sf_low", "--temps=-40,85", "--samples", 2)
    assert done.returncode == 1 and "no nominal run" in done.stderr

    # Complete the places, then read the lines of the samples
    write_run(tmp_path, "ss_low_temp_85.0")
    write_run(tmp_path, "sf_low_temp_-40.0")
    lines, passed = room.check(tmp_path, ["ss_low", "sf_low"], [-40.0, 85.0], 0)
    found = [line.split() for line in lines if "over" in line]
    say("\n".join(" ".join(words) for words in found))
    assert passed
    assert [(words[0], words[2], words[8], words[-1]) for words in found] == [
        ("mr_room_mv", "305.00", "sf_low", "1"),
        ("replica_vds_mv", "248.00", "sf_low", "2"),
        ("mr_room_mv", "310.00", "ss_low", "2"),
        ("replica_vds_mv", "248.00", "ss_low", "2"),
    ]

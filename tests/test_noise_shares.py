"""Noise shares script"""

import math
import os
import re
import subprocess
import sys

import pytest
from benchlib import ROOT, say

sys.path.insert(0, str(ROOT / "benches"))
import noise_shares  # noqa: E402

CASES = ROOT / "tests" / "cases" / "csa_bench"
REAL = CASES / "noise_shares_tt_85.txt"
SCRIPT = ROOT / "benches" / "noise_shares.py"


def write(folder, name, lines):
    path = folder / f"noise_shares_{name}"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_shares_of_a_real_run_add_up_to_its_total():
    found, total = noise_shares.shares(REAL)
    say(f"total {total:.2f} e; " + ", ".join(f"{k} {v:.1f}" for k, v in sorted(found.items(), key=lambda i: -i[1])))

    # Every device's noise is counted once, so the shares add in power to the total
    assert math.sqrt(sum(v ** 2 for v in found.values())) == pytest.approx(total, rel=1e-3)
    for name in ("min", "mp1", "mp2", "mn3", "mf", "mfr", "msf", "msb", "mr", "mls", "msk",
                 "foot", "group", "periphery", "near", "ddet"):
        assert name in found
    assert found["min"] == max(found.values())

    # Series units are merged, and nothing of the bench outside the far pixel is listed on its own
    assert not [name for name in found if re.search(r"_\d+$", name)]
    assert not [name for name in found if re.match(r"(p[bf][do]|footn|groupn|ddetn)", name)]

    # The near pixel's noise reaches the far output only through the shared mirror gates
    assert found["near"] < 0.001 * total


@pytest.mark.parametrize("device, share", [
    ("n.xdut.xmin.nsg13_lv_nmos", "min"),
    ("n.xdut.xmf_1.nsg13_lv_nmos", "mf"),
    ("n.xdut.xmf_2.nsg13_lv_nmos", "mf"),
    ("n.xdut.xmfr_2.nsg13_lv_nmos", "mfr"),
    ("r.xdut.xcf.r1", "cf"),
    ("n.xfoot.xnfb.nsg13_hv_nmos", "foot"),
    ("n.xgroup.xdbp_10.nsg13_lv_pmos", "group"),
    ("n.xpbd.nsg13_lv_pmos", "periphery"),
    ("n.xpbo.nsg13_lv_pmos", "periphery"),
    ("n.xpfd.nsg13_lv_pmos", "periphery"),
    ("n.xpfo.nsg13_lv_pmos", "periphery"),
    ("n.xpbo2.nsg13_lv_pmos", "periphery"),
    ("n.xpfo2.nsg13_lv_pmos", "periphery"),
    ("n.xnear.xmin.nsg13_lv_nmos", "near"),
    ("n.xgroupn.xdbn_1.nsg13_lv_nmos", "near"),
    ("n.xfootn.xnr.nsg13_hv_nmos", "near"),
    ("ddetn", "near"),
    ("ddet", "ddet"),
    ("r.xctest.r1", "ctest"),
])
def test_each_instance_has_its_share_name(device, share):
    say(f"{device} -> {noise_shares.group('onoise_total_' + device)}")
    assert noise_shares.group(f"onoise_total_{device}") == share


def test_parts_are_summed_and_a_device_without_parts_keeps_its_total(tmp_path):
    path = write(tmp_path, "a", [
        "onoise_total = 9.0e-06",
        "onoise_total_n.xdut.xmin.nsg13_lv_nmos = 1.0e-02",
        "onoise_total_n.xdut.xmin.nsg13_lv_nmos_idid = 3.0e-06",
        "onoise_total_n.xdut.xmin.nsg13_lv_nmos_flicker = 0.0e+00",
        "onoise_total_n.xdut.xmin.nsg13_lv_nmos_flicker = 1.0e-06",
        "onoise_total_n.xdut.xmf_1.nsg13_lv_nmos = 2.0e-02",
        "onoise_total_n.xdut.xmf_1.nsg13_lv_nmos_idid = 1.0e-06",
        "onoise_total_n.xdut.xmf_2.nsg13_lv_nmos = 2.0e-02",
        "onoise_total_n.xdut.xmf_2.nsg13_lv_nmos_idid = 8.0e-06",
        "onoise_total_n.xdut.xmfr_1.nsg13_lv_nmos_idid = 2.5e-07",
        "onoise_total_n.xfoot.xnr.nsg13_hv_nmos = 5.0e-03",
        "onoise_total_n.xfoot.xnr.nsg13_hv_nmos_idid = 2.0e-06",
        "onoise_total_n.xfoot.xnfb.nsg13_hv_nmos = 4.0e-03",
        "onoise_total_n.xfoot.xnfb.nsg13_hv_nmos_idid = 2.0e-06",
        "onoise_total_n.xgroup.xdbp_1.nsg13_lv_pmos_idid = 0.5e-06",
        "onoise_total_n.xgroup.xdbp_2.nsg13_lv_pmos_idid = 0.5e-06",
        "onoise_total_n.xpbd.nsg13_lv_pmos = 3.0e-06",
        "onoise_total_n.xpfo2.nsg13_lv_pmos = 6.0e-06",
        "onoise_total_n.xnear.xmin.nsg13_lv_nmos_idid = 1.0e-08",
        "onoise_total_ddetn = 6.0e-08",
        "onoise_total_ddet = 1.0e-06",
        "inoise_total_ddet = 5.0",
        "gain50_uv_per_e = 20",
    ])
    found, total = noise_shares.shares(path)
    say(f"found {found}, total {total}")

    # 1e6 sqrt(V^2) / (uV/e): Min's parts 4e-6, the two units of Mf 9e-6, the foot's two devices 4e-6
    assert found["min"] == pytest.approx(1e6 * math.sqrt(4e-6) / 20)
    assert found["mf"] == pytest.approx(1e6 * math.sqrt(9e-6) / 20)
    assert found["mfr"] == pytest.approx(1e6 * math.sqrt(0.25e-6) / 20)
    assert found["foot"] == pytest.approx(1e6 * math.sqrt(4e-6) / 20)
    assert found["group"] == pytest.approx(1e6 * math.sqrt(1e-6) / 20)
    assert found["periphery"] == pytest.approx(1e6 * math.sqrt(9e-6) / 20)
    assert found["near"] == pytest.approx(1e6 * math.sqrt(7e-8) / 20)
    assert found["ddet"] == pytest.approx(1e6 * math.sqrt(1e-6) / 20)
    assert sorted(found) == ["ddet", "foot", "group", "mf", "mfr", "min", "near", "periphery"]
    assert total == pytest.approx(1e6 * 3e-3 / 20)


@pytest.mark.parametrize("lines, message", [
    (["onoise_total_ddet = 1e-6", "gain50_uv_per_e = 20"], "no onoise_total"),
    (["onoise_total = 1e-6"], "no positive gain50"),
    (["onoise_total = 1e-6", "gain50_uv_per_e = -20"], "no positive gain50"),
    (["onoise_total = 1e-6", "gain50_uv_per_e = 20", "onoise_total_ddet = nan"], "unreadable|is nan"),
    (["onoise_total = 1e-6", "gain50_uv_per_e = 20", "onoise_total_ddet 1e-6"], "unreadable"),
    (["onoise_total = 1e-6", "gain50_uv_per_e = 20", "onoise_total_ddet = 1e-6 V^2"], "unreadable"),
])
def test_garbled_or_missing_input_fails(tmp_path, lines, message):
    path = write(tmp_path, "bad", lines)
    with pytest.raises(noise_shares.SharesError, match=message):
        noise_shares.shares(path)


def test_script_prints_every_run_and_fails_without_files(tmp_path):
    write(tmp_path, "1e-21", ["onoise_total = 4e-6", "onoise_total_ddet = 4e-6", "gain50_uv_per_e = 20"])
    write(tmp_path, "1e-9", ["onoise_total = 1.6e-5", "onoise_total_ddet = 1.6e-5", "gain50_uv_per_e = 20"])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True, timeout=60)
    say(done.stdout)
    assert done.returncode == 0
    assert [line for line in done.stdout.splitlines() if line.startswith("share_")] == ["share_ddet_e = 100", "share_ddet_e = 200"]

    empty = tmp_path / "empty"
    empty.mkdir()
    done = subprocess.run([sys.executable, str(SCRIPT)], env=dict(os.environ, SIGNOFF_DIR=str(empty)),
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "no noise_shares_" in done.stderr


def test_script_fails_on_a_garbled_file(tmp_path):
    write(tmp_path, "1e-21", ["onoise_total = 4e-6", "gain50_uv_per_e = twenty"])
    done = subprocess.run([sys.executable, str(SCRIPT)], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "unreadable" in done.stderr

"""Noise shares script"""

import math
import os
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
    for name in ("min", "mp1", "mp2", "mn3", "mf", "msf", "msb", "bias", "ddet"):
        assert name in found
    assert found["min"] == max(found.values())


def test_parts_are_summed_and_a_device_without_parts_keeps_its_total(tmp_path):
    path = write(tmp_path, "a", [
        "onoise_total = 9.0e-06",
        "onoise_total_n.xdut.xmin.nsg13_lv_nmos = 1.0e-02",
        "onoise_total_n.xdut.xmin.nsg13_lv_nmos_idid = 3.0e-06",
        "onoise_total_n.xdut.xmin.nsg13_lv_nmos_flicker = 0.0e+00",
        "onoise_total_n.xdut.xmin.nsg13_lv_nmos_flicker = 1.0e-06",
        "onoise_total_n.xbias.xdbp.nsg13_lv_pmos = 5.0e-03",
        "onoise_total_n.xbias.xdbp.nsg13_lv_pmos_idid = 2.0e-06",
        "onoise_total_n.xbias.xnr.nsg13_lv_nmos = 4.0e-03",
        "onoise_total_n.xbias.xnr.nsg13_lv_nmos_idid = 2.0e-06",
        "onoise_total_ddet = 1.0e-06",
        "inoise_total_ddet = 5.0",
        "gain50_uv_per_e = 20",
    ])
    found, total = noise_shares.shares(path)
    say(f"found {found}, total {total}")

    # 1e6 sqrt(V^2) / (uV/e): Min's parts 4e-6, the bias cell's two devices 4e-6, the diode's own 1e-6
    assert found["min"] == pytest.approx(1e6 * math.sqrt(4e-6) / 20)
    assert found["bias"] == pytest.approx(1e6 * math.sqrt(4e-6) / 20)
    assert found["ddet"] == pytest.approx(1e6 * math.sqrt(1e-6) / 20)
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

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import conversion_post as post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_code_161_high_range_reads_minus_4_dbm():
    # (161.5/512) * 320 mV = 100.9 mV against 160 mV at 0 dBm
    assert post.reading_dbm(161, True) == pytest.approx(-4.0, abs=0.02)
    assert post.reading_dbm(161, False) == pytest.approx(-10.0, abs=0.03)


def test_error_sign_and_scale():
    # one range step is a factor of 2 in voltage, so 6.02 dB
    assert post.conversion_error_db(161, True, -4) - post.conversion_error_db(161, False, -4) == pytest.approx(6.02, abs=0.01)
    assert post.conversion_error_db(200, True, -4) > 0
    assert post.conversion_error_db(120, True, -4) < 0


def test_code_bit_order():
    vdd = 1.2
    levels = [vdd, 0, 0, 0, 0, 0, 0, 0, 0]
    assert post.code_from_levels(levels, vdd) == 1
    assert post.code_from_levels(list(reversed(levels)), vdd) == 256


def test_code_between_levels_fails():
    with pytest.raises(post.MeasureError):
        post.code_from_levels([0.6] + [0] * 8, 1.2)


def test_power_sign():
    # 500 uA drawn from 1.2 V is 0.6 mW; the reference adds 0.1 mW
    assert post.converting_power_mw(1.2, -500e-6, 1e-4) == pytest.approx(0.7)
    assert post.converting_power_mw(1.2, -500e-6, 0) != pytest.approx(post.converting_power_mw(1.2, 500e-6, 0))


def run_post(tmp_path, log_text, pin="-4", hi="1"):
    (tmp_path / "run.log").write_text(log_text)
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_PIN_DBM": pin, "SIGNOFF_HI": hi}
    return subprocess.run([sys.executable, str(ROOT / "tools" / "conversion_post.py")], env=environment,
                          capture_output=True, text=True)


def test_whole_log(tmp_path):
    done = run_post(tmp_path, (CASES / "conversion_code161.log").read_text())
    assert done.returncode == 0, done.stderr
    values = post.read_values(done.stdout)
    assert values["code"] == 161
    assert values["err_db"] == pytest.approx(0.0, abs=0.02)
    assert values["p_mw"] == pytest.approx(0.7, abs=1e-6)


def test_missing_log_fails(tmp_path):
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_PIN_DBM": "-4", "SIGNOFF_HI": "1"}
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "conversion_post.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_garbled_log_fails(tmp_path):
    text = (CASES / "conversion_code161.log").read_text().replace("code4_v", "code4_x")
    assert run_post(tmp_path, text).returncode != 0


def test_unfinished_conversion_fails(tmp_path):
    text = (CASES / "conversion_code161.log").read_text().replace("eoc_v = 1.2", "eoc_v = 0.0")
    assert run_post(tmp_path, text).returncode != 0

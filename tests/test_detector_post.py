import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import detector_post  # noqa: E402

SLOPE = 0.6


def synthetic(folder, extra_rf=0.0, extra_tn=0.0, rest_rf=0.354, rest_tn=0.362):
    """A pair with a linear law and a known output error on each side."""
    time = np.arange(0, 50e-9 + 1e-15, 5e-12)
    envelope = np.where(time < 10e-9, 0.0, np.where(time < 30e-9, 0.05, 0.055))
    phase = 2 * np.pi * detector_post.FREQUENCY * time
    ripple = 0.004 * np.sin(phase)
    columns = []
    for rest, extra, shift in ((rest_rf, extra_rf, 0.0), (rest_tn, extra_tn, np.pi / 2)):
        out = rest + SLOPE * envelope + extra * (envelope > 0) + ripple * (envelope > 0)
        base = 1.1 + envelope * np.sin(phase + shift)
        columns.append((out, base))
    table = [time, columns[0][0], time, columns[1][0], time, columns[0][1], time, columns[1][1]]
    path = os.path.join(folder, "detector.txt")
    np.savetxt(path, np.column_stack(table))
    return path


def test_known_offset(tmp_path):
    result = detector_post.figures(*detector_post.load(synthetic(tmp_path, extra_rf=0.0012)))
    assert result["slope"] == pytest.approx(SLOPE, rel=1e-3)
    assert result["offset_mv"] == pytest.approx(2.0, abs=0.02)
    assert result["static_mv"] == pytest.approx(-8.0, abs=1e-6)
    assert result["base_rf_mv"] == pytest.approx(50.0, rel=1e-3)


def test_sign_follows_the_side(tmp_path):
    result = detector_post.figures(*detector_post.load(synthetic(tmp_path, extra_tn=0.0012, rest_rf=0.362, rest_tn=0.354)))
    assert result["offset_mv"] == pytest.approx(-2.0, abs=0.02)
    assert result["static_mv"] == pytest.approx(8.0, abs=1e-6)


def test_prints_figures(tmp_path):
    synthetic(tmp_path, extra_rf=0.0006)
    run = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "detector_post.py")],
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert run.returncode == 0
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["offset_mv"]) == pytest.approx(1.0, abs=0.02)


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "detector_post.py")],
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert run.returncode != 0
    assert "offset_mv" not in run.stdout


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        detector_post.load(os.path.join(ROOT, "tests", "cases", "detector_garbled.txt"))


def test_short_record_fails(tmp_path):
    path = synthetic(tmp_path)
    data = np.loadtxt(path)
    np.savetxt(path, data[data[:, 0] < 40e-9])
    with pytest.raises(ValueError):
        detector_post.figures(*detector_post.load(path))

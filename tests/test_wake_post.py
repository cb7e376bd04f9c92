import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import wake_post  # noqa: E402


def synthetic(folder, taus, end=3.6e-6):
    """Exponential approach from sleep, EN at 100 ns; VBP falls from VDD."""
    time = np.arange(0, end + 1e-15, 1e-9)
    started = np.clip(time - wake_post.ENABLE, 0, None)
    columns = []
    for node in wake_post.NODES:
        final, start = (0.59, 1.2) if node == "vbp" else (0.4, 0.0)
        columns += [time, final + (start - final) * np.exp(-started / taus[node])]
    path = os.path.join(folder, "wake.txt")
    np.savetxt(path, np.column_stack(columns))
    return path


def taus(slow_node, slow=200e-9, fast=50e-9):
    return {node: slow if node == slow_node else fast for node in wake_post.NODES}


def expected_us(tau, start, final):
    return 1e6 * tau * math.log(abs(start - final) / (0.01 * final))


def test_known_settling(tmp_path):
    result, worst = wake_post.figures(*wake_post.load(synthetic(tmp_path, taus("vcmc"))))
    assert worst == "vcmc"
    assert result["settle_us"] == pytest.approx(1e6 * 200e-9 * math.log(100), rel=0.01)
    assert result["settle_vbn_us"] == pytest.approx(1e6 * 50e-9 * math.log(100), rel=0.02)


def test_falling_node_is_worst(tmp_path):
    result, worst = wake_post.figures(*wake_post.load(synthetic(tmp_path, taus("vbp"))))
    assert worst == "vbp"
    assert result["settle_us"] == pytest.approx(expected_us(200e-9, 1.2, 0.59), rel=0.01)


@pytest.mark.parametrize("slow_node", ["outrf", "outtn"])
def test_worst_in_either_order(tmp_path, slow_node):
    result, worst = wake_post.figures(*wake_post.load(synthetic(tmp_path, taus(slow_node, slow=300e-9))))
    assert worst == slow_node
    assert result["settle_us"] == pytest.approx(1e6 * 300e-9 * math.log(100), rel=0.01)


def test_prints_figure(tmp_path):
    synthetic(tmp_path, taus("vcm"))
    run = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "wake_post.py")],
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert run.returncode == 0
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["settle_us"]) == pytest.approx(0.921, rel=0.01)


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "wake_post.py")],
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert run.returncode != 0
    assert "settle_us" not in run.stdout


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        wake_post.load(os.path.join(ROOT, "tests", "cases", "wake_garbled.txt"))


def test_unsettled_record_fails(tmp_path):
    with pytest.raises(ValueError):
        wake_post.figures(*wake_post.load(synthetic(tmp_path, taus("vcm", slow=2e-6))))

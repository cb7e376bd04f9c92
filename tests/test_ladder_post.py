import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import ladder_post  # noqa: E402

SCRIPT = os.path.join(ROOT, "tools", "ladder_post.py")


def fourier(name, magnitude):
    return (f"Fourier analysis for v({name}):\n"
            "  No. Harmonics: 10, THD: 0.01 %, Gridsize: 200, Interpolation Degree: 1\n\n"
            "Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase\n"
            "-------- ---------   ---------   -----       ---------   -----------\n"
            " 0       0           0.35        0           0           0\n"
            f" 1       2.4e+09     {magnitude:.6g}    -12.5       1           0\n"
            " 2       4.8e+09     1.2e-06     80          1e-05       90\n\n")


def log(levels):
    """A run.log with one block per code; levels maps code to (tone, rfm, refc)."""
    text = "Note: Simulation executed from .control section\n"
    for code, (tone, rfm, refc) in levels.items():
        text += f"ladder code {code}\n"
        for name, value in (("tone", tone), ("rfm", rfm), ("xatt.refc", refc), ("ref_src", 0.32), ("rf_src", 0.32)):
            text += fourier(name, value)
    return text


def test_known_errors():
    # refc 2% low, rfm at 0.8 of its EMF, tone 1% above the loaded ideal at code 256
    tone = 0.98 * 0.32 * 0.8 * 0.5 * 1.01
    result = ladder_post.figures(ladder_post.parse(log({256: (tone, 0.8 * 0.32, 0.98 * 0.32)})))
    assert result["ladder_err_pct_256"] == pytest.approx(1.0, abs=2e-3)
    assert result["refin_loss_pct_256"] == pytest.approx(2.0, abs=2e-3)
    assert result["tone_err_pct_256"] == pytest.approx(100 * (0.98 * 1.01 - 1), abs=2e-3)


def test_low_tone_is_negative():
    tone = 0.32 * 0.8 * 0.25 * 0.97
    result = ladder_post.figures(ladder_post.parse(log({128: (tone, 0.8 * 0.32, 0.32)})))
    assert result["ladder_err_pct_128"] == pytest.approx(-3.0, abs=2e-3)
    assert result["refin_loss_pct_128"] == pytest.approx(0.0, abs=1e-9)


def test_code_zero_gives_floor():
    result = ladder_post.figures(ladder_post.parse(log({0: (0.00256, 0.8 * 0.32, 0.32)})))
    assert result["tone_floor_pct_0"] == pytest.approx(1.0, abs=1e-6)
    assert "ladder_err_pct_0" not in result


def test_prints_every_code(tmp_path):
    (tmp_path / "run.log").write_text(log({511: (0.2550, 0.256, 0.315), 1: (0.0005, 0.256, 0.315)}))
    run = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                         capture_output=True, text=True)
    assert run.returncode == 0
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["ladder_err_pct_511"]) == pytest.approx(100 * (0.2550 / (0.315 * 0.8 * 511 / 512) - 1), abs=1e-3)
    assert "tone_err_pct_1" in figures


def test_missing_log_fails(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""


def test_garbled_log_fails():
    with open(os.path.join(ROOT, "tests", "cases", "ladder_garbled.log")) as handle:
        with pytest.raises(ValueError):
            ladder_post.parse(handle.read())


def test_log_without_codes_fails():
    with pytest.raises(ValueError):
        ladder_post.parse(fourier("tone", 0.1))

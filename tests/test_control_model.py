import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import control  # noqa: E402

PERIOD = control.CLOCK_PERIOD


def at_phase(rate, phase, duty=0.5, clock_delay=PERIOD, **options):
    """A conversion whose PA_EN rises phase periods after the CLK50K edge that opens the window."""
    opened = control.clock_edge(control.OPEN_EDGE, clock_delay)
    return control.convert(rate, duty, opened + phase / rate, clock_delay, **options)


def test_known_rate():
    result = at_phase(1e6, 0.5, target=161)
    assert result.count == 500
    assert result.divider == 16
    assert result.sar_hz == pytest.approx(62.5e3)
    assert result.sar_clocks == 10
    assert result.code == 161
    assert not result.error


def test_known_first_reading():
    # 50 kHz: window from 60 to 560 us, ready at the pulse of 610 us, marks from 630 us,
    # tenth mark at 810 us, falling edge 10 us later and READY 25 ns after it
    result = at_phase(50e3, 0.5)
    assert result.count == 25
    assert result.divider == 1
    assert result.eoc_s == pytest.approx(820.025e-6, abs=1e-12)


@pytest.mark.parametrize("count, expected", [(79, 1), (80, 4), (319, 4), (320, 16), (1279, 16),
                                             (1280, 64), (5000, 64), (0, 1)])
def test_divider_limits(count, expected):
    assert control.divider(count) == expected


def test_limits_scale_with_window():
    assert control.limits(25) == (80, 320, 1280)
    assert control.limits(30) == (96, 384, 1536)
    assert control.limits(35) == (112, 448, 1792)


def test_both_sides_of_a_boundary():
    assert at_phase(157e3, 0.5).divider == 1
    assert at_phase(163e3, 0.5).divider == 4
    assert at_phase(630e3, 0.5).divider == 4
    assert at_phase(650e3, 0.5).divider == 16


def test_ambiguous_count_follows_phase():
    # 159 kHz gives 79.5 pulses a window: an early pulse adds one, and 80 takes divide-by-4
    assert control.count_candidates(159e3) == (79, 80)
    assert at_phase(159e3, 1e-6).divider == 4
    assert at_phase(159e3, 1 - 1e-6).divider == 1
    assert at_phase(159e3, 1e-6).sar_hz == pytest.approx(39.75e3)


def test_divide_by_one():
    result = at_phase(200e3, 0.5, divide_by_one=True)
    assert result.divider == 1
    assert result.sar_hz == pytest.approx(200e3)
    assert result.eoc_s < 0.3e-3


def test_watchdog_ends_a_long_window():
    result = at_phase(50e3, 0.5, window_periods=35)
    assert result.error
    assert result.sar_clocks < 10
    assert result.eoc_s == pytest.approx(control.watchdog_time(PERIOD))
    assert result.reading_s > 1e-3


def fake(sar_hz, clocks, reading_s):
    return control.Conversion(count=0, divider=1, sar_hz=sar_hz, sar_clocks=clocks, code=0,
                              reading_s=reading_s, eoc_s=reading_s, error=False, marked=[])


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_either_order(order):
    results = [fake(39.5e3, 10, 0.6e-3), fake(150e3, 10, 0.9e-3), fake(80e3, 10, 0.7e-3)][::order]
    figures = control.extremes(results)
    assert figures["sar_khz_min"] == pytest.approx(39.5)
    assert figures["sar_khz_max"] == pytest.approx(150)
    assert figures["first_ms"] == pytest.approx(0.9)
    assert figures["eoc_clocks"] == 10


@pytest.mark.parametrize("order", [1, -1])
def test_eoc_clocks_reports_the_stray(order):
    results = [fake(50e3, 10, 1e-4), fake(50e3, 9, 1e-4), fake(50e3, 10, 1e-4)][::order]
    assert control.extremes(results)["eoc_clocks"] == 9
    results = [fake(50e3, 10, 1e-4), fake(50e3, 11, 1e-4)][::order]
    assert control.extremes(results)["eoc_clocks"] == 11


@pytest.mark.parametrize("rate, duty", [(0, 0.5), (-1e6, 0.5), (float("nan"), 0.5), (1e6, -0.1),
                                        (1e6, 0), (1e6, 1.0)])
def test_garbled_input_raises(rate, duty):
    with pytest.raises(ValueError):
        control.convert(rate, duty, 0.0, PERIOD)


def test_garbled_count_and_window_raise():
    with pytest.raises(ValueError):
        control.divider(-1)
    with pytest.raises(ValueError):
        control.divider(2.5)
    with pytest.raises(ValueError):
        control.limits(0)
    with pytest.raises(ValueError):
        control.extremes([])


def test_sweep_covers_both_sides_of_every_boundary():
    rates = control.sweep_rates()
    assert rates.min() == pytest.approx(50e3) and rates.max() == pytest.approx(10e6)
    for boundary in (160e3, 640e3, 2560e3):
        band = 1 / (control.WINDOW_PERIODS * PERIOD * boundary)
        inside = rates[(rates > boundary * (1 - band)) & (rates < boundary)]
        outside = rates[(rates > boundary) & (rates < boundary * (1 + band))]
        assert len(inside) >= 4 and len(outside) >= 4


def run_bench(*arguments):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "control_model.py"), *arguments],
                          capture_output=True, text=True)


def test_bench_prints_figures():
    run = run_bench()
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert 39.5 <= float(figures["sar_khz_min"]) < 39.6
    assert 159.9 < float(figures["sar_khz_max"]) < 160
    assert figures["eoc_clocks"] == "10"
    assert 0.8 < float(figures["first_ms"]) < 0.9


def test_bench_fails_on_garbled_window():
    assert run_bench("--window-periods", "0").returncode != 0
    assert run_bench("--window-periods", "x").returncode != 0

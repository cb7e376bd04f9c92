import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import comparator_post  # noqa: E402

CASES = Path(__file__).parent / "cases"


def staircase(path, trip, inverted=False, count=31, start=-1.5e-3, pitch=0.1e-3, vdd=1.2):
    """Write a wrdata-style record of an ideal comparator with the given trip point."""
    period = 100e-9
    time = np.arange(0, count * period, 0.1e-9)
    index = np.floor(time / period).astype(int)
    step = start + pitch * index
    phase = time - index * period
    ready = np.where((phase > 60e-9) & (phase < 64e-9), vdd, 0.0)
    decided = start + pitch * np.arange(count) > trip
    if inverted:
        decided = ~decided
    # CMP changes before READY rises and holds until the next decision
    cmp = np.zeros_like(time)
    level = 0.0
    for k in range(count):
        window = index == k
        after = window & (phase >= 58e-9)
        cmp[window & (phase < 58e-9)] = level
        level = vdd if decided[k] else 0.0
        cmp[after] = level
    np.savetxt(path, np.column_stack([time, cmp, time, ready, time, step]))
    return path


@pytest.mark.parametrize("trip, expected", [(0.35e-3, 0.35), (-0.62e-3, -0.65), (0.0, 0.05)])
def test_known_trip(tmp_path, capsys, trip, expected):
    path = staircase(tmp_path / "data.txt", trip)
    assert comparator_post.main([str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["offset_mv"]) == pytest.approx(expected, abs=1e-6)
    assert int(lines["decisions"]) == 31


def test_sign_follows_trip(tmp_path):
    high = comparator_post.read_wrdata(staircase(tmp_path / "a.txt", 0.42e-3))
    low = comparator_post.read_wrdata(staircase(tmp_path / "b.txt", -0.38e-3))
    trip_high, _ = comparator_post.trip_point(comparator_post.decisions(*high))
    trip_low, _ = comparator_post.trip_point(comparator_post.decisions(*low))
    assert trip_high == pytest.approx(0.45e-3, abs=1e-9)
    assert trip_low == pytest.approx(-0.35e-3, abs=1e-9)


def test_stray_decision_moves_one_step(tmp_path):
    pairs = [(-1.5e-3 + 0.1e-3 * k, k > 18) for k in range(31)]
    pairs[5] = (pairs[5][0], True)
    trip, reversals = comparator_post.trip_point(pairs)
    assert trip == pytest.approx(0.25e-3, abs=1e-9)
    assert reversals == 1


def test_no_transition_fails(tmp_path):
    path = staircase(tmp_path / "data.txt", 5e-3)
    assert comparator_post.main([str(path)]) != 0


def test_missing_file_fails(tmp_path):
    assert comparator_post.main([str(tmp_path / "absent.txt")]) != 0


def test_garbled_file_fails():
    assert comparator_post.main([str(CASES / "cmp_garbled.txt")]) != 0


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "short.txt"
    np.savetxt(path, np.ones((10, 4)))
    assert comparator_post.main([str(path)]) != 0

import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import comparator_post  # noqa: E402

CASES = Path(__file__).parent / "cases"


def search_log(path, trip_mv, trials=8, span_mv=6.4, shuffle=None):
    """Write the trial lines of the deck's search for an ideal comparator with the given trip point."""
    low, high = -span_mv, span_mv
    lines = []
    for index in range(1, trials + 1):
        step = (low + high) / 2
        decided_high = step > trip_mv
        if decided_high:
            high = step
        else:
            low = step
        side = "high" if decided_high else "low"
        lines.append(f"trial {index} step_mv {step:g} {side} ready_ns 6.2 latch_mv {16 * (step - trip_mv):g}")
    if shuffle is not None:
        random.Random(shuffle).shuffle(lines)
        lines = [" ".join(["trial", str(k + 1)] + line.split()[2:]) for k, line in enumerate(lines)]
    path.write_text("Initial Transient Solution\n" + "\n".join(lines) + "\n")
    return path


def figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("trip, expected", [(0.38, 0.375), (-1.04, -1.025), (0.0, 0.025), (5.9, 5.925)])
def test_known_trip(tmp_path, capsys, trip, expected):
    assert comparator_post.main([str(search_log(tmp_path / "run.log", trip))]) == 0
    result = figures(capsys)
    assert float(result["offset_mv"]) == pytest.approx(expected, abs=1e-6)
    assert int(result["trials"]) == 8
    assert float(result["bracket_mv"]) == pytest.approx(0.05, abs=1e-6)


def test_sign_follows_trip(tmp_path):
    above = comparator_post.read_trials(search_log(tmp_path / "a.log", 0.42))
    below = comparator_post.read_trials(search_log(tmp_path / "b.log", -0.42))
    assert comparator_post.trip_point(above)[0] == pytest.approx(0.425, abs=1e-9)
    assert comparator_post.trip_point(below)[0] == pytest.approx(-0.425, abs=1e-9)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_order_of_trials_does_not_matter(tmp_path, seed):
    trials = comparator_post.read_trials(search_log(tmp_path / "run.log", 1.23, shuffle=seed))
    assert comparator_post.trip_point(trials) == pytest.approx((1.225, 0.05), abs=1e-9)
    assert comparator_post.trip_point(list(reversed(trials))) == pytest.approx((1.225, 0.05), abs=1e-9)


@pytest.mark.parametrize("trip", [7.0, -7.0])
def test_trip_outside_search_fails(tmp_path, trip):
    assert comparator_post.main([str(search_log(tmp_path / "run.log", trip))]) != 0


def test_contradicting_decisions_fail():
    trials = [
        {"index": 1, "step_mv": 0.0, "high": True, "ready_ns": 6.0, "latch_mv": 0.0},
        {"index": 2, "step_mv": 0.5, "high": False, "ready_ns": 6.0, "latch_mv": 0.0},
    ]
    with pytest.raises(ValueError):
        comparator_post.trip_point(trials)


def test_missing_trials_fail(tmp_path):
    assert comparator_post.main([str(search_log(tmp_path / "run.log", 0.3, trials=6))]) != 0


def test_undecided_trial_fails():
    assert comparator_post.main([str(CASES / "cmp_undecided.log")]) != 0


def test_garbled_log_fails():
    assert comparator_post.main([str(CASES / "cmp_garbled.log")]) != 0


def test_log_without_trials_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Error: no such vector ready_s\n")
    assert comparator_post.main([str(path)]) != 0


def test_missing_file_fails(tmp_path):
    assert comparator_post.main([str(tmp_path / "absent.log")]) != 0

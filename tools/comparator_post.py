#!/usr/bin/env python3
"""Input-referred trip point of the comparator from the comparator_offset bench's decisions."""

import argparse
import os
import sys

import numpy as np

# CMP is read this long after READY rises; READY stays high for at least 2 ns.
SAMPLE_DELAY = 1e-9


def read_wrdata(path):
    """Return time, CMP, READY and the differential step from an ngspice wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6:
        raise ValueError(f"{path}: expected 6 columns (time and value for CMP, READY, STAIR), found {data.shape[1]}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return time, data[:, 1], data[:, 3], data[:, 5]


def decisions(time, cmp, ready, step):
    """One (step in V, decision) pair for each rising edge of READY."""
    high = max(cmp.max(), ready.max())
    if high < 0.3:
        raise ValueError("READY and CMP never rise: no decision was made")
    threshold = high / 2
    above = ready > threshold
    edges = np.flatnonzero(~above[:-1] & above[1:]) + 1
    if len(edges) == 0:
        raise ValueError("READY never rises: no decision was made")
    result = []
    for index in edges:
        # crossing time by linear interpolation
        t0, t1 = time[index - 1], time[index]
        r0, r1 = ready[index - 1], ready[index]
        crossing = t0 + (threshold - r0) * (t1 - t0) / (r1 - r0)
        if crossing + SAMPLE_DELAY > time[-1]:
            break
        value = np.interp(crossing + SAMPLE_DELAY, time, cmp)
        result.append((float(np.interp(crossing, time, step)), value > threshold))
    return result


def trip_point(pairs):
    """Trip point in V: the step at which the decisions turn from low to high.

    The count of low decisions places the trip point between two steps of the
    staircase, so a single stray decision moves it by one step at most.
    """
    steps = np.array([d for d, _ in pairs])
    high = np.array([h for _, h in pairs])
    if high.all() or not high.any():
        raise ValueError("the decisions never change: the trip point lies outside the staircase")
    levels = np.unique(np.round(steps, 9))
    if len(levels) < 2:
        raise ValueError("the staircase has a single level")
    pitch = float(np.median(np.diff(levels)))
    low_count = int(np.sum(~high))
    return levels[0] - pitch / 2 + pitch * low_count, int(np.sum(np.diff(high.astype(int)) < 0))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="wrdata file (default: comparator_offset.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "comparator_offset.txt")
    try:
        time, cmp, ready, step = read_wrdata(path)
        pairs = decisions(time, cmp, ready, step)
        trip, reversals = trip_point(pairs)
    except (OSError, ValueError) as error:
        print(f"comparator_post: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {trip * 1e3:.4f}")
    print(f"decisions = {len(pairs)}")
    print(f"reversals = {reversals}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

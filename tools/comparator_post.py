#!/usr/bin/env python3
"""Input-referred trip point of the comparator from the trials of the comparator_offset search."""

import argparse
import os
import re
import sys

# bracket left by the search; a wider one means trials are missing
RESOLUTION_MV = 0.05

TRIAL = re.compile(
    r"^trial (?P<index>\d+) step_mv (?P<step>\S+) "
    r"(?:(?P<decision>high|low) ready_ns (?P<ready>\S+) latch_mv (?P<latch>\S+)|(?P<undecided>undecided))\s*$"
)


def read_trials(path):
    """Trials as dictionaries (index, step_mv, high, ready_ns, latch_mv), in the order they ran."""
    trials = []
    with open(path) as log:
        for line in log:
            if not line.startswith("trial "):
                continue
            match = TRIAL.match(line.strip())
            if not match:
                raise ValueError(f"{path}: garbled trial line: {line.strip()!r}")
            if match["undecided"]:
                raise ValueError(f"trial {match['index']} at {match['step']} mV: the latch did not decide")
            trials.append({
                "index": int(match["index"]),
                "step_mv": float(match["step"]),
                "high": match["decision"] == "high",
                "ready_ns": float(match["ready"]),
                "latch_mv": float(match["latch"]),
            })
    if not trials:
        raise ValueError(f"{path}: no trials")
    if [trial["index"] for trial in trials] != list(range(1, len(trials) + 1)):
        raise ValueError(f"{path}: trials out of order or repeated")
    return trials


def trip_point(trials):
    """Trip point in mV and the width of its bracket.

    The trip lies between the highest step decided low and the lowest step
    decided high. Every low step must lie below every high step, and both
    sides must have been tried, or the trip is not bracketed.
    """
    lows = [trial["step_mv"] for trial in trials if not trial["high"]]
    highs = [trial["step_mv"] for trial in trials if trial["high"]]
    if not lows or not highs:
        side = "high" if not lows else "low"
        raise ValueError(f"every trial decided {side}: the trip point lies outside the search")
    below, above = max(lows), min(highs)
    if below >= above:
        raise ValueError(f"a low decision at {below} mV lies above a high one at {above} mV")
    return (below + above) / 2, above - below


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        trials = read_trials(path)
        trip, width = trip_point(trials)
        if width > RESOLUTION_MV * 1.001:
            raise ValueError(f"the bracket is {width:.4f} mV wide, more than {RESOLUTION_MV} mV: trials are missing")
    except (OSError, ValueError) as error:
        print(f"comparator_post: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {trip:.4f}")
    print(f"trials = {len(trials)}")
    print(f"bracket_mv = {width:.4f}")
    print(f"ready_max_ns = {max(trial['ready_ns'] for trial in trials):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

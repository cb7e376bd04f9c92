#!/usr/bin/env python3
"""Settling time of the bias and detector outputs after EN rises, from the wake bench."""

import os
import sys

import numpy as np

import wrdata

NODES = ("vbn", "vbp", "vcm", "vcmc", "outrf", "outtn")
ENABLE = 100e-9
TOLERANCE = 0.01
# The final value is the mean of the last 200 ns, which must itself be quiet.
FINAL_SPAN = 200e-9


def load(path):
    """Read a wrdata file of the six nodes into (time, {node: values})."""
    time, values = wrdata.load(path, NODES, 20)
    if time[-1] < ENABLE + 2 * FINAL_SPAN:
        raise ValueError(f"{path}: the record ends at {time[-1]:g} s, too soon after enable")
    return time, values


def settle_time(time, values, tolerance=TOLERANCE):
    """Time after ENABLE at which the node enters its 1% band for good."""
    final = float(np.mean(values[time >= time[-1] - FINAL_SPAN]))
    band = tolerance * abs(final)
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= time[-1] - FINAL_SPAN:
        raise ValueError(f"still outside its band at {time[last]:g} s, the record is too short")
    # interpolate the crossing into the band
    value, following = values[last] - final, values[last + 1] - final
    edge = np.copysign(band, value)
    share = (value - edge) / (value - following) if value != following else 0.0
    crossing = time[last] + share * (time[last + 1] - time[last])
    return max(crossing - ENABLE, 0.0)


def figures(time, columns):
    result = {f"settle_{node}_us": 1e6 * settle_time(time, columns[node]) for node in NODES}
    worst = max(NODES, key=lambda node: result[f"settle_{node}_us"])
    result["settle_us"] = result[f"settle_{worst}_us"]
    return result, worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result, worst = figures(*load(os.path.join(folder, "wake.txt")))
    except (OSError, ValueError) as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {result['settle_us']:.6g}")
    for node in NODES:
        print(f"settle_{node}_us = {result[f'settle_{node}_us']:.6g}")
    print(f"slowest node: {worst}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

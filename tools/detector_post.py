#!/usr/bin/env python3
"""Input-referred mismatch of the detected increment, from the detector_mismatch bench."""

import os
import sys

import numpy as np

import wrdata

FREQUENCY = 2.4e9
COLUMNS = ("outrf", "outtn", "brf", "btn")

# Windows of whole carrier periods (5 ns is 12 periods at 2.4 GHz)
REST = (5e-9, 10e-9)
FIRST = (25e-9, 30e-9)
SECOND = (45e-9, 50e-9)


def load(path):
    """Read a wrdata file of the four vectors into (time, {name: values})."""
    return wrdata.load(path, COLUMNS, 100)


def select(time, values, span):
    start, stop = span
    mask = (time >= start - 1e-15) & (time < stop - 1e-15)
    step = np.median(np.diff(time))
    if mask.sum() < 0.9 * (stop - start) / step:
        raise ValueError(f"window {start:g} to {stop:g} s is not covered by the data")
    return time[mask], values[mask]


def mean(time, values, span):
    return float(np.mean(select(time, values, span)[1]))


def amplitude(time, values, span, frequency=FREQUENCY):
    """Amplitude of the carrier in a window of whole periods (lock-in)."""
    t, v = select(time, values, span)
    phase = 2 * np.pi * frequency * t
    in_phase = 2 * np.mean(v * np.sin(phase))
    quadrature = 2 * np.mean(v * np.cos(phase))
    return float(np.hypot(in_phase, quadrature))


def figures(time, columns):
    result = {}
    increments = {}
    slopes = []
    for side, base in (("rf", "brf"), ("tn", "btn")):
        output = columns["out" + side]
        rest = mean(time, output, REST)
        first = mean(time, output, FIRST) - rest
        second = mean(time, output, SECOND) - rest
        low = amplitude(time, columns[base], FIRST)
        high = amplitude(time, columns[base], SECOND)
        if high - low <= 0:
            raise ValueError(f"{base}: the second burst is not larger than the first")
        slopes.append((second - first) / (high - low))
        increments[side] = first
        result[f"rest_{side}_v"] = rest
        result[f"base_{side}_mv"] = 1e3 * low
        result[f"increment_{side}_mv"] = 1e3 * first
    slope = float(np.mean(slopes))
    if slope <= 0:
        raise ValueError("the detected increment does not grow with the base amplitude")
    result["slope"] = slope
    result["offset_mv"] = 1e3 * (increments["rf"] - increments["tn"]) / slope
    result["static_mv"] = 1e3 * (result["rest_rf_v"] - result["rest_tn_v"])
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(*load(os.path.join(folder, "detector.txt")))
    except (OSError, ValueError) as error:
        print(f"detector_post: {error}", file=sys.stderr)
        return 1
    for name in ("offset_mv", "static_mv", "slope", "base_rf_mv", "base_tn_mv", "increment_rf_mv", "increment_tn_mv"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

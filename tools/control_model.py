#!/usr/bin/env python3
"""control_model bench: SAR clock range, clocks to EOC and first reading over rate, duty and phase."""

import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import control  # noqa: E402

DUTIES = (0.05, 0.25, 0.5)
TARGETS = (0, 161, 278, 357, 511)

# Phase of PA_EN after the CLK50K edge that opens the window, in pulse periods. The two ends
# give the larger and the smaller count of every ambiguous rate.
PHASES = (1e-6, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875, 1 - 1e-6)

# From START to the first CLK50K edge; a START just after an edge is the slowest.
CLOCK_DELAYS = (control.CLOCK_PERIOD, 0.5 * control.CLOCK_PERIOD, 1e-9)


def sweep(rates, window_periods=control.WINDOW_PERIODS):
    results = []
    for number, rate in enumerate(rates):
        expected = control.divider_candidates(rate, window_periods)
        seen = set()
        for duty in DUTIES:
            for phase in PHASES:
                for clock_delay in CLOCK_DELAYS:
                    opened = control.clock_edge(control.OPEN_EDGE, clock_delay)
                    result = control.convert(rate, duty, opened + phase / rate, clock_delay,
                                             target=TARGETS[number % len(TARGETS)],
                                             window_periods=window_periods)
                    seen.add(result.divider)
                    results.append(result)
        if not seen <= set(expected):
            raise RuntimeError(f"{rate:.1f} Hz gave dividers {sorted(seen)}, counts allow {expected}")
        if len(expected) > 1 and seen != set(expected):
            raise RuntimeError(f"{rate:.1f} Hz: the phases reached only dividers {sorted(seen)} of {expected}")
    return results


def whole(text):
    value = float(text)
    if not value.is_integer():
        raise ValueError(f"window of {text} periods is not a whole number")
    return int(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    # signoff sim --at window_periods=N sets SIGNOFF_WINDOW_PERIODS
    window = os.environ.get("SIGNOFF_WINDOW_PERIODS", str(control.WINDOW_PERIODS))
    parser.add_argument("--window-periods", type=whole, default=whole(window))
    args = parser.parse_args(argv)

    rates = control.sweep_rates(window_periods=args.window_periods)
    if rates.min() > 50e3 or rates.max() < 10e6 or not np.all(np.isfinite(rates)):
        raise RuntimeError("the rate grid does not span 50 kHz to 10 MHz")
    results = sweep(rates, args.window_periods)
    figures = control.extremes(results)

    print(f"rates = {len(rates)}")
    print(f"watchdog_ends = {sum(result.error for result in results)}")
    print(f"sar_khz_min = {figures['sar_khz_min']:.4f}")
    print(f"sar_khz_max = {figures['sar_khz_max']:.4f}")
    print(f"eoc_clocks = {figures['eoc_clocks']}")
    print(f"first_ms = {figures['first_ms']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

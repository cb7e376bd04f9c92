#!/usr/bin/env python3
"""Code, conversion error and power of one transistor conversion, from the deck's run.log."""

import math
import os
import re
import sys
from pathlib import Path

BITS = 9
FULL_SCALE_LOW_V = 0.16
PORT_PEAK_AT_0DBM_V = 0.16
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


class MeasureError(Exception):
    pass


def read_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def need(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise MeasureError(f"{name} is missing from the run's log")
    return values[name]


def code_from_levels(levels, vdd):
    """The output word from the voltages of CODE0 (first) to CODE8."""
    code = 0
    for bit, volts in enumerate(levels):
        if 0.2 * vdd < volts < 0.8 * vdd:
            raise MeasureError(f"CODE{bit} sits at {volts:.3f} V, between logic levels")
        code |= (volts > vdd / 2) << bit
    return code


def reading_dbm(code, high_range):
    """Peak power at the 50-ohm port that a code stands for, at the middle of its step."""
    full_scale = FULL_SCALE_LOW_V * (2 if high_range else 1)
    return 20 * math.log10((code + 0.5) / 2**BITS * full_scale / PORT_PEAK_AT_0DBM_V)


def conversion_error_db(code, high_range, pin_dbm):
    return reading_dbm(code, high_range) - pin_dbm


def converting_power_mw(vdd, supply_current_avg, reference_power_avg):
    """ngspice gives a supply's current as flowing into its positive node, so it is negative here."""
    return (-vdd * supply_current_avg + reference_power_avg) * 1e3


def figures(values, vdd, pin_dbm, high_range):
    if need(values, "eoc_v") < vdd / 2:
        raise MeasureError("EOC never rose, so the conversion did not finish")
    if need(values, "err_v") > vdd / 2:
        raise MeasureError("ERR is high, so the watchdog ended the conversion")
    code = code_from_levels([need(values, f"code{bit}_v") for bit in range(BITS)], vdd)
    return {
        "code": code,
        "err_db": conversion_error_db(code, high_range, pin_dbm),
        "p_mw": converting_power_mw(vdd, need(values, "i_vdd_avg"), need(values, "p_ref_avg")),
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        pin_dbm = float(os.environ["SIGNOFF_PIN_DBM"])
        high_range = int(float(os.environ["SIGNOFF_HI"])) == 1
        log = (folder / "run.log").read_text()
        result = figures(read_values(log), vdd, pin_dbm, high_range)
    except (KeyError, OSError, ValueError, MeasureError) as error:
        print(f"conversion_post: {error}", file=sys.stderr)
        return 1
    print(f"code = {result['code']}")
    print(f"err_db = {result['err_db']:.4f}")
    print(f"p_mw = {result['p_mw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

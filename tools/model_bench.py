#!/usr/bin/env python3
"""Model bench: characterise the blocks at the corner, fit the model, sweep both ranges."""

import json
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import analog, characterise  # noqa: E402


def breakdown(params, case):
    """The terms at the worst case, at the S/H outputs and as input amplitude."""
    high = case["hi"]
    rf = params.attenuator.rf[high]
    base = abs(rf) * float(analog.emf_from_dbm(case["pin_dbm"]))
    burst = case["duty"] / case["rate_hz"]
    window = burst - params.t_window + params.t_hold
    theta = case["phase"] + math.atan2(rf.imag, rf.real) - math.pi / 2
    detector = params.detector
    slope = float(detector.slope("rf", base) * detector.settle("rf", window, theta))
    noise = float(analog.NOISE_SIGMAS * params.noise_sigma(window)[0])
    return {
        "base_mv": 1e3 * base,
        "window_ns": 1e9 * window,
        "slope": slope,
        "pair_out_mv": 1e3 * analog.PAIR_MISMATCH_3SIGMA_V * slope,
        "comparator_mv": 1e3 * analog.COMPARATOR_RESIDUAL_V,
        "noise_3sigma_mv": 1e3 * noise,
    }


def run(environ=os.environ):
    corner = characterise.Corner(environ)
    raw = characterise.characterise(corner, ROOT)
    params = analog.Parameters(raw)
    worst, details, table = analog.sweep(params)
    systematic = [case for case in details if case["sign"] == 0]
    figures = {
        "err_db": worst["err_db"],
        "sys_db": max((case["err_db"] for case in systematic), key=abs),
        "worst_pin_dbm": worst["pin_dbm"],
        "worst_hi": worst["hi"],
        "worst_rate_mhz": worst["rate_hz"] / 1e6,
        "worst_duty": worst["duty"],
        "t_w_ns": 1e9 * params.t_window,
        "ladder_fit_pct": 100 * max(params.attenuator.check_error.values()),
        "settling_fit_rms": params.detector_report["settling_rms"],
        "carry_pct": 100 * float(params.detector.carry_fraction(
            1 / 10e6 - 0.5 / 10e6 - params.t_release + params.t_window)),
    }
    figures.update(breakdown(params, worst))
    curves = {"rates_hz": analog.RATES_HZ.tolist(), "duties": analog.DUTIES.tolist()}
    for high in analog.RANGES:
        powers, code = analog.transfer(params, high)
        curves[f"transfer_{high}"] = {"pin_dbm": powers.tolist(), "code": code.tolist()}
        curves[f"error_{high}"] = {name: values.tolist() for name, values in table[high].items()}
    (corner.folder / "model.json").write_text(json.dumps(
        {"corner": corner.name, "worst": worst, "cases": details, "figures": figures,
         "curves": curves}, indent=1))
    return figures


def main():
    try:
        figures = run()
    except (characterise.SimulationError, analog.ModelError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

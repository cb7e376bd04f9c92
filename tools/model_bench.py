#!/usr/bin/env python3
"""Model bench: characterise the blocks at the corner, fit the model, sweep both ranges."""

import argparse
import json
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import detector_post  # noqa: E402
from model import analog, characterise  # noqa: E402


def budget(params, case):
    """The terms at a case, each random one referred to the base as a 3-sigma amplitude."""
    high = case["hi"]
    rf = params.attenuator.rf[high]
    base = abs(rf) * float(analog.emf_from_dbm(case["pin_dbm"]))
    burst = case["duty"] / case["rate_hz"]
    window = burst - params.t_window + params.t_hold
    theta = case["phase"] + math.atan2(rf.imag, rf.real) - math.pi / 2
    terms = {name: float(value) for name, value in params.terms(base, window, theta).items()}
    slope = terms.pop("slope")
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    divide = analog.divider(case["rate_hz"])
    systematic, _ = analog.conversion_error_db(params, case["pin_dbm"], high, case["rate_hz"],
                                               case["duty"], case["phase"], divide)
    figures = {"base_mv": 1e3 * base, "window_ns": 1e9 * window, "slope": slope,
               "case_sys_db": float(systematic),
               "random_db": 20 * math.log10(1 + total / slope / base)}
    for name, value in terms.items():
        figures[f"{name}_base_mv"] = 1e3 * value / slope
    return figures


def pair_offset_mv(path):
    return detector_post.figures(*detector_post.load(path))["offset_mv"]


def run(systematic_only, environ=os.environ):
    corner = characterise.Corner(environ)
    raw = characterise.characterise(corner, ROOT, noise_runs=not systematic_only)
    if not systematic_only:
        seeds = range(1, characterise.PAIR_SAMPLES + 1)
        raw["pair_offsets_mv"] = characterise.pair_mismatch(corner, ROOT, seeds, pair_offset_mv)
    params = analog.Parameters(raw)
    signs = (0,) if systematic_only else (0, 1, -1)
    worst, details, table = analog.sweep(params, signs)
    systematic = [case for case in details if case["sign"] == 0]
    figures = {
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
    if systematic_only:
        return figures
    figures = {"err_db": worst["err_db"], **figures,
               "pair_3sigma_mv": 1e3 * params.pair_3sigma_v,
               "pair_spread_mv": float(max(raw["pair_offsets_mv"]) - min(raw["pair_offsets_mv"])),
               "pair_samples": params.pair_samples}
    figures.update(budget(params, worst))
    curves = {"rates_hz": analog.RATES_HZ.tolist(), "duties": analog.DUTIES.tolist()}
    for high in analog.RANGES:
        powers, code = analog.transfer(params, high)
        curves[f"transfer_{high}"] = {"pin_dbm": powers.tolist(), "code": code.tolist()}
        curves[f"error_{high}"] = {name: values.tolist() for name, values in table[high].items()}
    (corner.folder / "model.json").write_text(json.dumps(
        {"corner": corner.name, "worst": worst, "cases": details, "figures": figures,
         "pair_offsets_mv": raw["pair_offsets_mv"], "curves": curves}, indent=1))
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--systematic", action="store_true",
                        help="leave out the random terms and the pair's mismatch runs")
    arguments = parser.parse_args()
    try:
        figures = run(arguments.systematic)
    except (characterise.SimulationError, analog.ModelError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

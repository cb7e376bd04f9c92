#!/usr/bin/env python3
"""Datasheet curves from a sign-off run's model results and from the control's model.

Usage: datasheet_plots.py RUN_FOLDER OUT_FOLDER

RUN_FOLDER is a sign-off run's folder of the model bench (it holds one folder per corner,
each with the bench's model.json). The PNGs are generated files: rerun this script after a
sign-off run to remake them.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import analog, control  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RANGE_NAMES = {0: "low range", 1: "high range"}
FIGURE = {"figsize": (6.0, 3.6), "dpi": 90}


def load(run_folder):
    results = {}
    for corner in CORNERS:
        path = Path(run_folder) / corner / "model.json"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
        data = json.loads(path.read_text())
        if data.get("corner") != corner or "curves" not in data:
            raise ValueError(f"{path} holds no curves of {corner}")
        results[corner] = data
    return results


def transfer_plot(results, out):
    figure, axes = plt.subplots(1, 2, sharey=True, **FIGURE)
    for high, axis in zip((0, 1), axes):
        for corner in CORNERS:
            curve = results[corner]["curves"][f"transfer_{high}"]
            axis.plot(curve["pin_dbm"], curve["code"], label=corner, linewidth=1)
        low, top = analog.RANGES[high]
        ideal = np.linspace(low, top, 50)
        axis.plot(ideal, 512 * 10 ** (ideal / 20) / (1 + high) - 0.5, "k:", linewidth=1,
                  label="ideal")
        axis.set_title(RANGE_NAMES[high], fontsize=9)
        axis.set_xlabel("port power (dBm)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("code")
    axes[0].legend(fontsize=7)
    figure.suptitle("Code against port power, 1 MHz, 50% duty (model)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_transfer.png")
    plt.close(figure)


def error_plot(results, out):
    figure, axes = plt.subplots(1, 2, sharey=True, **FIGURE)
    for high, axis in zip((0, 1), axes):
        for corner, style in zip(CORNERS, ("-", "--", ":")):
            curves = results[corner]["curves"]
            rates = np.array(curves["rates_hz"])
            table = np.array(curves[f"error_{high}"]["with_random"])
            for column, duty in enumerate(curves["duties"]):
                if duty not in (0.05, 0.5):
                    continue
                axis.semilogx(rates, table[:, column], style, linewidth=1,
                              label=f"{corner}, {duty:.0%}")
        axis.axhline(0.8, color="r", linewidth=0.8)
        axis.axhline(-0.8, color="r", linewidth=0.8)
        axis.set_title(RANGE_NAMES[high], fontsize=9)
        axis.set_xlabel("pulse rate (Hz)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("worst error (dB)")
    axes[0].legend(fontsize=6, ncol=2)
    figure.suptitle("Worst detection error over the range, with random terms (model)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_error.png")
    plt.close(figure)


def sar_clock_plot(out):
    rates = np.geomspace(50e3, 10e6, 600)
    low, high = [], []
    for rate in rates:
        dividers = control.divider_candidates(float(rate))
        low.append(rate / max(dividers) / 1e3)
        high.append(rate / min(dividers) / 1e3)
    figure, axis = plt.subplots(**FIGURE)
    axis.semilogx(rates, high, linewidth=1, label="smaller count")
    axis.semilogx(rates, low, "--", linewidth=1, label="larger count")
    axis.axhline(40, color="r", linewidth=0.8)
    axis.axhline(160, color="r", linewidth=0.8)
    axis.set_xlabel("pulse rate (Hz)")
    axis.set_ylabel("SAR clock (kHz)")
    axis.set_title("SAR clock against pulse rate (control model)", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "datasheet_sar_clock.png")
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        results = load(sys.argv[1])
    except (OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    out = Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    transfer_plot(results, out)
    error_plot(results, out)
    sar_clock_plot(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

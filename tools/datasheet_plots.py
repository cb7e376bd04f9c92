#!/usr/bin/env python3
"""Datasheet curves and characteristics table from a sign-off run, and the control's model.

Usage: datasheet_plots.py SIGNOFF_FOLDER OUT_FOLDER

SIGNOFF_FOLDER is the build/signoff folder of a whole `signoff run` of both configurations:
weydet/spec/table.md, detpair/spec/table.md and the model bench's model.json of each corner
under weydet/spec/model/. The PNGs and datasheet_table.rst are generated files: rerun this
script after a sign-off run to remake them.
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
        path = Path(run_folder) / "weydet" / "spec" / "model" / corner / "model.json"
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


def read_table(path):
    """Rows of a signoff table.md as dictionaries of its eight columns."""
    lines = Path(path).read_text().splitlines()
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]:
        raise ValueError(f"{path}: unexpected header {header}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path}: cannot read '{line}'")
        rows.append(dict(zip(header, cells)))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def source(about):
    """What a row's figure comes from, from its description."""
    text = about.lower()
    clause = text.rsplit(";", 1)[-1].strip() if ";" in text else ""
    if "icarus" in text:
        return "RTL in Icarus"
    if "openroad" in text or "routed control" in text:
        return "routed control"
    if "model against transistors" in clause:
        return "model and transistors, pair extracted"
    if clause == "model":
        return "model"
    if "schematic transistors" in clause:
        return "schematic transistors"
    if "transistors" in clause or "extracted" in clause:
        return "transistors, pair extracted"
    raise ValueError(f"no source in the row '{about}'")


def characteristics_table(folder, out):
    rows = read_table(Path(folder) / "weydet" / "spec" / "table.md")
    rows += read_table(Path(folder) / "detpair" / "spec" / "table.md")
    lines = [
        ".. This table is generated by tools/datasheet_plots.py from the CI run's",
        "   spec/table.md of both configurations. Do not edit it by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 40 14 22 14 10",
        "",
        "   * - Characteristic",
        "     - Limit",
        "     - Result (CI run)",
        "     - Source",
        "     - Status",
    ]
    for row in rows:
        about = row["Row"].split(";")[0]
        if row["Least"] and row["Greatest"] and row["Least"] != row["Greatest"]:
            result = f"{row['Least']} to {row['Greatest']} {row['Unit']}"
        else:
            result = f"{row['Worst']} {row['Unit']}".strip()
        if row["Where"]:
            result += f" (worst at {row['Where']})"
        status = row["Status"].replace(" on the schematic", "")
        lines += [f"   * - {about}", f"     - {row['Limit']} {row['Unit']}", f"     - {result}",
                  f"     - {source(row['Row'])}", f"     - {status}"]
    (out / "datasheet_table.rst").write_text("\n".join(lines) + "\n")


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
    try:
        characteristics_table(sys.argv[1], out)
    except (OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    transfer_plot(results, out)
    error_plot(results, out)
    sar_clock_plot(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Agreement bench: the model's code against a transistor conversion with 5 ns bursts."""

import math
import os
import sys
from pathlib import Path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import conversion_post  # noqa: E402
from model import analog, characterise  # noqa: E402

# The model's worst point: -4 dBm in the high range, 10 MHz, 5% duty, divide-by-1. The deck's
# PA_EN is high for 4.9 ns plus its edges. The RF follows PA_EN by 1 ns and its flat top is
# 0.9 ns shorter than PA_EN, as in the 50 ns setting, so the RF stays up until after the hold.
PIN_DBM = -4.0
HIGH = 1
RATE_HZ = 10e6
DUTY = 0.05
PA_HIGH = "4.9n"
RF_TOP = "4n"
FIRST_RISE_S = 20e-9 + 50e-12       # the deck's first PA_EN pulse, at half its 100 ps edge
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def conversion_deck(root, folder):
    """The conversion deck with its includes made absolute and the control's build in place."""
    spice = Path(root) / "spice"
    top = (spice / "weydet.inc").read_text().replace("$ROOT", str(root))
    (folder / "weydet.inc").write_text(top)
    deck = (Path(root) / "benches" / "conversion.sp").read_text().splitlines()
    body = []
    for line in deck[1:]:
        if line.startswith(".include ../spice/weydet_core.inc"):
            line = f".include {spice / 'weydet_core.inc'}"
        elif line.startswith(".include ../spice/weydet.inc"):
            line = f".include {folder / 'weydet.inc'}"
        elif line.startswith(".param pa_high="):
            line = f".param pa_high={PA_HIGH} rf_top={RF_TOP}"
        elif line.lower().startswith(".end") and not line.lower().startswith(".endc"):
            continue
        body.append(line)
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STANDARD_CELLS
    if not cells.is_file():
        raise characterise.SimulationError(f"{cells} does not exist")
    if f".param pa_high={PA_HIGH} rf_top={RF_TOP}" not in body:
        raise characterise.SimulationError("the conversion deck sets no pa_high and rf_top")
    # the netlist's own copies of the standard cells come first and win
    return f".include {cells}\n" + "\n".join(body)


def transistor_code(corner, root):
    name = "conversion"
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    body = conversion_deck(root, folder)
    folder = characterise.run_deck(corner, name, body, [])
    log = (folder / f"{name}.log").read_text(errors="replace")
    values = conversion_post.read_values(log)
    result = conversion_post.figures(values, corner.vdd, PIN_DBM, HIGH == 1)
    return result["code"], result["err_db"]


def model_code(params):
    phase = analog.OMEGA * (FIRST_RISE_S + params.t_window)
    code = analog.convert(params, PIN_DBM, HIGH, RATE_HZ, DUTY, phase, 1)
    spread = analog.convert(params, PIN_DBM, HIGH, RATE_HZ, DUTY, analog.PHASES, 1)
    return int(code), int(spread.min()), int(spread.max())


def main():
    try:
        corner = characterise.Corner()
        # the codes carry no random term, so the noise runs are left out
        params = analog.Parameters(characterise.characterise(corner, ROOT, noise_runs=False))
        model, lowest, highest = model_code(params)
        transistor, transistor_err = transistor_code(corner, ROOT)
    except (characterise.SimulationError, analog.ModelError, conversion_post.MeasureError,
            OSError, ValueError) as error:
        print(f"agreement_bench: {error}", file=sys.stderr)
        return 1
    print(f"model_code = {model}")
    print(f"model_code_min = {lowest}")
    print(f"model_code_max = {highest}")
    print(f"transistor_code = {transistor}")
    print(f"transistor_err_db = {transistor_err:.4f}")
    print(f"code_diff_lsb = {model - transistor}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

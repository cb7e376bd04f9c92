#!/usr/bin/env python3
"""Ladder error, REFIN loading and tone error per code, from the atten_ladder bench."""

import os
import re
import sys

SIGNALS = ("tone", "rfm", "xatt.refc", "ref_src", "rf_src")
CODE_LINE = re.compile(r"^ladder code (\d+)\s*$")
HEADER = re.compile(r"^Fourier analysis for v\(([^)]+)\):")


def parse(text):
    """Carrier magnitude of every signal, per code, as {code: {signal: volts}}."""
    table = {}
    code = None
    signal = None
    for line in text.splitlines():
        line = line.strip()
        match = CODE_LINE.match(line)
        if match:
            code = int(match.group(1))
            if code in table:
                raise ValueError(f"code {code} appears twice")
            table[code] = {}
            signal = None
            continue
        match = HEADER.match(line)
        if match:
            if code is None:
                raise ValueError("a Fourier table comes before any code")
            signal = match.group(1).lower()
            continue
        fields = line.split()
        if signal and len(fields) >= 3 and fields[0] == "1":
            table[code][signal] = float(fields[2])
            signal = None
    if not table:
        raise ValueError("no ladder code in the log")
    for code, magnitudes in table.items():
        missing = [name for name in SIGNALS if name not in magnitudes]
        if missing:
            raise ValueError(f"code {code}: no carrier for {', '.join(missing)}")
        if not 0 <= code < 512:
            raise ValueError(f"code {code} is outside 0 to 511")
        if min(magnitudes[name] for name in ("rfm", "xatt.refc", "ref_src", "rf_src")) <= 0:
            raise ValueError(f"code {code}: a reference magnitude is not positive")
    return table


def figures(table):
    """Errors in percent.

    The ideal tone is the loaded reference (refc) scaled by code/512 and by the
    same source-into-load divider that the RF path shows (rfm over its EMF), so
    the ladder error excludes REFIN loading and the tone error includes it.
    """
    result = {}
    for code, level in sorted(table.items(), reverse=True):
        divider = level["rfm"] / level["rf_src"]
        result[f"refin_loss_pct_{code}"] = 100 * (1 - level["xatt.refc"] / level["ref_src"])
        if code == 0:
            result["tone_floor_pct_0"] = 100 * level["tone"] / (level["ref_src"] * divider)
            continue
        scale = code / 512
        result[f"ladder_err_pct_{code}"] = 100 * (level["tone"] / (level["xatt.refc"] * divider * scale) - 1)
        result[f"tone_err_pct_{code}"] = 100 * (level["tone"] / (level["ref_src"] * divider * scale) - 1)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as log:
            result = figures(parse(log.read()))
    except (OSError, ValueError) as error:
        print(f"ladder_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Light patterns: 16 photocurrents, one a line in amperes, pixel 0 first."""
import math
from pathlib import Path

PIXELS = 16
LOWEST = 10e-12
HIGHEST = 10e-9


class LightError(ValueError):
    pass


def read_pattern(path):
    path = Path(path)
    if not path.is_file():
        raise LightError(f"{path}: no such light pattern")
    currents = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            value = float(text)
        except ValueError:
            raise LightError(f"{path}, line {number}: {text!r} is not a number") from None
        if not math.isfinite(value) or not LOWEST <= value <= HIGHEST:
            raise LightError(f"{path}, line {number}: {value:g} A lies outside 10 pA to 10 nA")
        currents.append(value)
    if len(currents) != PIXELS:
        raise LightError(f"{path}: {len(currents)} photocurrents, the row has {PIXELS} pixels")
    return currents


def spice_params(currents):
    return "\n".join(f".param iph{pixel}={value:.6g}" for pixel, value in enumerate(currents)) + "\n"

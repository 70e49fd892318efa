"""Fits of the Verilog-A block parameters to transistor sweeps, and the model's edge peak error."""
import math
from pathlib import Path

import numpy as np

BOLTZMANN_OVER_CHARGE = 8.617333262e-5


class ModelError(ValueError):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + 273.15)


# ngspice tables
def read_table(path, columns):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no simulation output at {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise ModelError(f"{path}: no rows")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")
    rows = []
    for words in lines[1:]:
        if len(words) != len(header):
            raise ModelError(f"{path}: unreadable row {' '.join(words)!r}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ModelError(f"{path}: unreadable row {' '.join(words)!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: a value is not finite")
    return {name: table[:, header.index(name)] for name in columns}


def _enough(name, *arrays, count=3):
    if len(arrays[0]) < count or any(len(array) != len(arrays[0]) for array in arrays):
        raise ModelError(f"{name}: {len(arrays[0])} points, the fit needs {count} of equal length")


# block laws
def fit_line(x, y):
    """Slope and intercept of y against x, least squares."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    _enough("line", x, y, count=2)
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def fit_receptor(photocurrents, outputs):
    """Slope per decade and the output at 1 pA of the logarithmic law."""
    photocurrents = np.asarray(photocurrents, float)
    _enough("receptor", photocurrents, np.asarray(outputs))
    if np.any(photocurrents <= 0):
        raise ModelError("receptor: a photocurrent is not positive")
    return fit_line(np.log10(photocurrents / 1e-12), outputs)


def fit_follower_slope(extra, outputs, device_current):
    """Output voltage per e-fold of the input device current, given its current with no extra draw."""
    extra = np.asarray(extra, float)
    _enough("follower", extra, np.asarray(outputs))
    remaining = device_current - extra
    if np.any(remaining <= 0):
        raise ModelError(f"follower: the extra draw reaches the device current of {device_current:.4g} A")
    slope, _ = fit_line(np.log(remaining), outputs)
    return slope


def fit_element(difference, into_a, into_b, thermal):
    """Ibias, K and n of the element from the currents fed into its two nodes over a sweep of Va - Vb.

    Each node also carries the diode half of its other neighbour, so the currents are
    Ibias (1 +/- (K + 1/2) tanh(dV / (2 n UT))).
    """
    difference = np.asarray(difference, float)
    into_a, into_b = np.asarray(into_a, float), np.asarray(into_b, float)
    _enough("element", difference, into_a, into_b, count=5)
    ibias = float(np.mean(into_a + into_b)) / 2
    if ibias <= 0:
        raise ModelError(f"element: the nodes draw {ibias:.4g} A, not a bias current")
    passed = (into_a - into_b) / 2

    # n by a fine scan, the saturation current by least squares at each n
    best = None
    for n in np.arange(0.5, 3.0, 0.0005):
        shape = np.tanh(difference / (2 * n * thermal))
        amplitude = float(shape @ passed / (shape @ shape))
        residual = float(np.sum((passed - amplitude * shape) ** 2))
        if best is None or residual < best[0]:
            best = (residual, n, amplitude)
    _, n, amplitude = best
    if amplitude <= 0:
        raise ModelError("element: current passes the wrong way, from the lower node to the higher")
    if n <= 0.5 or n >= 2.999:
        raise ModelError(f"element: n = {n:.3f} lies on the edge of the fit's range")
    return ibias, amplitude / ibias - 0.5, float(n)


def fit_readout(inputs, outputs):
    """Differential gain and input-referred offset."""
    gain, intercept = fit_line(inputs, outputs)
    if gain == 0:
        raise ModelError("readout: no gain")
    return gain, -intercept / gain


# edge peak
def peak(row):
    """Largest |raw - smoothed| over the row."""
    if not row:
        raise ModelError("empty row")
    return max(abs(value) for value in row.values())


def peak_errors(model_steps, transistor_steps, backgrounds, ratio=10):
    """Model and transistor peaks on each background, and the largest error in % of the transistors' peak."""
    peaks = {}
    for background in backgrounds:
        key = (background, ratio)
        for name, steps in (("model", model_steps), ("transistor", transistor_steps)):
            if key not in steps:
                raise ModelError(f"{name}: no {ratio}:1 step on {background:g} A")
        model, transistor = peak(model_steps[key]), peak(transistor_steps[key])
        if transistor == 0 or not math.isfinite(model) or not math.isfinite(transistor):
            raise ModelError(f"transistor peak {transistor:g} V, model peak {model:g} V on {background:g} A")
        peaks[background] = (model, transistor)
    error = max(100 * abs(model - transistor) / abs(transistor) for model, transistor in peaks.values())
    return peaks, error


def read_contrast(text, pixels=16):
    """Lines 'contrast RATIO PIXEL VOLTS' of a log, as {ratio: peak in volts}."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "contrast":
            continue
        try:
            ratio, pixel, value = float(words[1]), int(words[2]), float(words[3])
        except (IndexError, ValueError):
            raise ModelError(f"unreadable contrast line {line!r}") from None
        if len(words) != 4 or not 0 <= pixel < pixels or pixel in rows.setdefault(ratio, {}):
            raise ModelError(f"contrast line out of the row or repeated: {line!r}")
        rows[ratio][pixel] = value
    if not rows:
        raise ModelError("no contrast lines")
    short = [ratio for ratio, row in rows.items() if len(row) != pixels]
    if short:
        raise ModelError(f"contrast {short[0]:g}: {len(rows[short[0]])} pixels, the row has {pixels}")
    return {ratio: peak(row) for ratio, row in rows.items()}

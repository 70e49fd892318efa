#!/usr/bin/env python3
"""Edge figures of the edge_light bench: peak spread over the backgrounds, tail, flat-field offset."""
import argparse
import sys

from benchlog import read_log

PIXELS = 16
PEAK_PIXEL = 8
DARK_PIXEL = 7
TAIL_PIXELS = [0, 1, 2, 3, 4, 11, 12, 13, 14, 15]
SPREAD_BACKGROUNDS = {1e-11: "10p", 1e-10: "100p", 1e-9: "1n"}
SATURATION_RATIOS = {3: "peak_3to1_mv", 10: "peak_10to1_mv", 100: "peak_100to1_mv"}


class EdgeError(ValueError):
    pass


def _number(word, line):
    try:
        return float(word)
    except ValueError:
        raise EdgeError(f"unreadable line: {line!r}") from None


def read_responses(text):
    """Rows 'edge BACKGROUND RATIO PIXEL VOLTS' and 'flat BACKGROUND PIXEL VOLTS' of the log."""
    steps, flats = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("edge", "flat"):
            continue
        if words[0] == "edge" and len(words) == 5:
            key = (_number(words[1], line), int(_number(words[2], line)))
            table = steps.setdefault(key, {})
        elif words[0] == "flat" and len(words) == 4:
            key = _number(words[1], line)
            table = flats.setdefault(key, {})
        else:
            raise EdgeError(f"unreadable line: {line!r}")
        pixel = int(_number(words[-2], line))
        if not 0 <= pixel < PIXELS or pixel in table:
            raise EdgeError(f"pixel {pixel} out of the row or repeated: {line!r}")
        table[pixel] = _number(words[-1], line)
    for key, table in list(steps.items()) + list(flats.items()):
        if len(table) != PIXELS:
            raise EdgeError(f"{key}: {len(table)} pixels, the row has {PIXELS}")
    return steps, flats


def figures(steps, flats):
    result = {}
    peaks = []
    for background, label in SPREAD_BACKGROUNDS.items():
        row = steps.get((background, 10))
        if row is None:
            raise EdgeError(f"no 10:1 step on {background:g} A")
        peak = row[PEAK_PIXEL]
        if peak <= 0:
            raise EdgeError(f"the edge peak on {background:g} A is {1000 * peak:.3f} mV, not a positive bright lobe")
        peaks.append(peak)
        tail = max(abs(row[pixel]) for pixel in TAIL_PIXELS) / peak
        result["tail_pct"] = max(result.get("tail_pct", 0.0), 100 * tail)
        result[f"peak_{label}_mv"] = 1000 * peak
        result[f"dark_{label}_mv"] = 1000 * row[DARK_PIXEL]
    mean = sum(peaks) / len(peaks)
    result["peak_spread_pct"] = 100 * max(abs(peak - mean) for peak in peaks) / mean
    for ratio, name in SATURATION_RATIOS.items():
        row = steps.get((1e-10, ratio))
        if row is None:
            raise EdgeError(f"no {ratio}:1 step on 100 pA")
        result[name] = 1000 * row[PEAK_PIXEL]
    if not flats:
        raise EdgeError("no flat field")
    result["flat_offset_mv"] = 1000 * max(abs(value) for table in flats.values() for value in table.values())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    log, text = read_log(options.log, "edge")
    try:
        result = figures(*read_responses(text))
    except EdgeError as error:
        raise SystemExit(f"edge: {log}: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

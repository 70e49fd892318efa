#!/usr/bin/env python3
"""Placement margin of one sample: the closest of its compares to the wrong side, at the read-out input."""
import argparse
import re
import sys

from benchlog import PIXELS, pixel_gaps, read_log

NUMBER = r"(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
LINE = re.compile(
    rf"^compare pixel (\d+) positive_out_mv {NUMBER} positive_in_mv {NUMBER}"
    rf" negative_out_mv {NUMBER} negative_in_mv {NUMBER}\s*$"
)


class MarginError(ValueError):
    pass


def read_compares(text):
    rows = {}
    for line in text.splitlines():
        if not line.startswith("compare "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MarginError(f"unreadable compare line: {line!r}")
        pixel = int(match.group(1))
        if pixel in rows:
            raise MarginError(f"pixel {pixel} is compared twice")
        rows[pixel] = tuple(float(match.group(i)) for i in (2, 3, 4, 5))
    missing, extra = pixel_gaps(rows)
    if missing:
        raise MarginError(f"no compares for pixels {missing}: compares for {sorted(rows)}, not 0 to {PIXELS - 1}")
    if extra:
        raise MarginError(f"compares for pixels outside the row: {extra}")
    return rows


def readout_gain(rows):
    """Slope of output against input, shared by the two compare codes, each with its own intercept.

    The DAC code differs between the two compares of a pixel, so each set is centred on its own
    mean before the sums are pooled.
    """
    numerator = denominator = 0.0
    for out_index, in_index in ((0, 1), (2, 3)):
        outputs = [row[out_index] for row in rows.values()]
        inputs = [row[in_index] for row in rows.values()]
        out_mean = sum(outputs) / len(outputs)
        in_mean = sum(inputs) / len(inputs)
        numerator += sum((x - in_mean) * (y - out_mean) for x, y in zip(inputs, outputs))
        denominator += sum((x - in_mean) ** 2 for x in inputs)
    if denominator <= 0:
        raise MarginError("the pixel inputs do not differ, so the read-out gain is unknown")
    gain = numerator / denominator
    if gain <= 0:
        raise MarginError(f"read-out gain of {gain:.3g} from the compares is not positive")
    return gain


def compare_margins(rows, gain, positive, negative):
    """Input-referred distance of each compare from its threshold, positive on the right side."""
    margins = {}
    for pixel, (positive_out, _, negative_out, _) in rows.items():
        # the positive compare should find outp above outn only on a positive edge
        sign = 1 if pixel in positive else -1
        margins[(pixel, "positive")] = sign * positive_out / gain
        # the negative compare should find outp below outn only on a negative edge
        sign = -1 if pixel in negative else 1
        margins[(pixel, "negative")] = sign * negative_out / gain
    return margins


def half_widths(rows, gain):
    """Mean input-referred thresholds of the code + thr and code - thr compares, both as positive widths.

    Each compare's threshold is its input less its output over the gain. The negative compare's
    threshold lies below zero, so its width is the negated mean.
    """
    positive = [positive_in - positive_out / gain for positive_out, positive_in, _, _ in rows.values()]
    negative = [negative_in - negative_out / gain for _, _, negative_out, negative_in in rows.values()]
    return sum(positive) / len(positive), -sum(negative) / len(negative)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--positive", type=int, nargs="*", default=[8], help="pixels that must be positive edges")
    parser.add_argument("--negative", type=int, nargs="*", default=[7], help="pixels that must be negative edges")
    parser.add_argument("--log", help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    log, text = read_log(options.log, "margin")
    try:
        rows = read_compares(text)
        gain = readout_gain(rows)
    except MarginError as error:
        raise SystemExit(f"margin: {log}: {error}")
    margins = compare_margins(rows, gain, set(options.positive), set(options.negative))
    (pixel, compare), worst = min(margins.items(), key=lambda item: item[1])
    positive_width, negative_width = half_widths(rows, gain)
    print(f"compare_gain = {gain:.6g}")
    print(f"half_width_positive_mv = {positive_width:.6g}")
    print(f"half_width_negative_mv = {negative_width:.6g}")
    print(f"margin_mv = {worst:.6g}")
    print(f"margin_pixel = {pixel}")
    print(f"margin_negative_compare = {int(compare == 'negative')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

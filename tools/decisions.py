#!/usr/bin/env python3
"""Edge decisions of the channel bench, read from its log, against the expected edges."""
import argparse
import re
import sys

from benchlog import pixel_gaps, read_log

FIRST = "decision"
DIM = "decision_dim"
MAP = "map"
MAP_DIM = "map_dim"
# The frame pulse and the 16th valid rise on the same clock edge, so they are apart by no more
# than the bridges' own edges.
FRAME_SLACK_NS = 100


class DecisionError(ValueError):
    pass


def numbered_lines(text, prefix, line_format, what):
    """The line and its matched groups as numbers, for each line that starts with prefix.

    A line with the prefix that does not match line_format, or whose groups are not numbers, fails.
    """
    for line in text.splitlines():
        if not line.startswith(prefix):
            continue
        match = line_format.match(line.strip())
        if not match:
            raise DecisionError(f"unreadable {what} line: {line!r}")
        try:
            numbers = [float(group) for group in match.groups()]
        except ValueError:
            raise DecisionError(f"unreadable {what} line: {line!r}") from None
        yield line, numbers


def read_decisions(text, label=FIRST):
    """Each pixel's (pos, neg, response in mV) from the lines that start with label."""
    line_format = re.compile(rf"^{re.escape(label)} pixel (\d+) pos (\S+) neg (\S+) response_mv (\S+)\s*$")
    rows = {}
    for line, (pixel, positive, negative, response) in numbered_lines(text, label + " ", line_format, "decision"):
        pixel = int(pixel)
        if positive not in (0, 1) or negative not in (0, 1):
            raise DecisionError(f"decision flags must be 0 or 1: {line!r}")
        if pixel in rows:
            raise DecisionError(f"pixel {pixel} is decided twice")
        rows[pixel] = (int(positive), int(negative), response)
    if not rows:
        raise DecisionError(f"no '{label}' lines")
    missing, extra = pixel_gaps(rows)
    if missing:
        raise DecisionError(f"no {label} for pixels {missing}")
    if extra:
        raise DecisionError(f"decisions for pixels outside the row: {extra}")
    return rows


def read_maps(text, label=MAP):
    """Each pixel's (pos, neg) bits of the edge maps, from the lines that start with label."""
    line_format = re.compile(rf"^{re.escape(label)} pixel (\d+) pos (\S+) neg (\S+)\s*$")
    rows = {}
    for line, (pixel, *bits) in numbered_lines(text, label + " ", line_format, "map"):
        if any(bit not in (0, 1) for bit in bits):
            raise DecisionError(f"map bits must be 0 or 1: {line!r}")
        pixel = int(pixel)
        if pixel in rows:
            raise DecisionError(f"pixel {pixel} has two {label} lines")
        rows[pixel] = tuple(int(bit) for bit in bits)
    if not rows:
        raise DecisionError(f"no '{label}' lines")
    missing, extra = pixel_gaps(rows)
    if missing:
        raise DecisionError(f"no {label} for pixels {missing}")
    if extra:
        raise DecisionError(f"map bits for pixels outside the row: {extra}")
    return rows


def read_frame_gaps(text):
    """Each power-up's time from the 16th valid to the frame pulse, in ns."""
    line_format = re.compile(r"^frame power_up (\d+) valid_gap_ns (\S+)\s*$")
    gaps = {}
    # the prefix is longer than "frame", since ngspice's operating point listing also names the frame node
    for _, (power_up, gap) in numbered_lines(text, "frame power_up", line_format, "frame"):
        power_up = int(power_up)
        if power_up in gaps:
            raise DecisionError(f"power-up {power_up} has two frame lines")
        gaps[power_up] = gap
    if not gaps:
        raise DecisionError("no 'frame' lines")
    return gaps


def map_errors(maps, rows, gap_ns):
    """Map bits that differ from the flags read on valid, plus one if the frame pulse missed the last valid."""
    errors = 0
    for pixel, bits in maps.items():
        errors += sum(bit != flag for bit, flag in zip(bits, rows[pixel][:2]))
    if abs(gap_ns) > FRAME_SLACK_NS:
        errors += 1
    return errors


def read_vref_settling(text):
    """Each power-up's (vref at the first compare, settled vref) in volts, from its vref_settling line."""
    line_format = re.compile(r"^vref_settling power_up (\d+) first_v (\S+) settled_v (\S+)\s*$")
    rows = {}
    for _, (power_up, first, settled) in numbered_lines(text, "vref_settling", line_format, "vref"):
        power_up = int(power_up)
        if power_up in rows:
            raise DecisionError(f"power-up {power_up} has two vref lines")
        rows[power_up] = (first, settled)
    if not rows:
        raise DecisionError("no 'vref_settling' lines")
    return rows


def vref_first_error_mv(rows):
    """Largest distance of vref at a search's first compare from its settled value, in mV."""
    return max(abs(first - settled) for first, settled in rows.values()) * 1000


def wrong_decisions(rows, positive, negative):
    wrong = 0
    for pixel, (pos, neg, _) in rows.items():
        if (pos, neg) != (int(pixel in positive), int(pixel in negative)):
            wrong += 1
    return wrong


def margins(rows, positive, negative):
    """Weakest expected lobe and largest response elsewhere, both in mV and as magnitudes."""
    lobes = [rows[pixel][2] for pixel in positive] + [-rows[pixel][2] for pixel in negative]
    others = [abs(rows[pixel][2]) for pixel in rows if pixel not in positive and pixel not in negative]
    return (min(lobes) if lobes else None), (max(others) if others else None)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--positive", type=int, nargs="*", default=[], help="pixels that must be positive edges")
    parser.add_argument("--negative", type=int, nargs="*", default=[], help="pixels that must be negative edges")
    parser.add_argument("--dim", action="store_true", help="also judge the second power-up's set (decision_dim lines)")
    parser.add_argument("--maps", action="store_true", help="also print map_errors from the map and frame lines")
    parser.add_argument("--vref", action="store_true", help="also print vref_first_mv from the vref_settling lines")
    parser.add_argument("--log", help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    log, text = read_log(options.log, "decisions")
    try:
        rows = read_decisions(text)
        dim_rows = read_decisions(text, DIM) if options.dim else None
        vref_rows = read_vref_settling(text) if options.vref else None
        errors = None
        if options.maps:
            gaps = read_frame_gaps(text)
            sets = [(1, read_maps(text, MAP), rows)]
            if dim_rows is not None:
                sets.append((2, read_maps(text, MAP_DIM), dim_rows))
            missing = sorted({power_up for power_up, _, _ in sets} - set(gaps))
            if missing:
                raise DecisionError(f"no frame line for power-up {missing}")
            errors = sum(map_errors(maps, flags, gaps[power_up]) for power_up, maps, flags in sets)
    except DecisionError as error:
        raise SystemExit(f"decisions: {log}: {error}")
    positive, negative = set(options.positive), set(options.negative)
    wrong = wrong_decisions(rows, positive, negative)
    print(f"wrong_decisions = {wrong}")
    print(f"right = {int(wrong == 0)}")
    if dim_rows is not None:
        print(f"wrong_decisions_dim = {wrong_decisions(dim_rows, positive, negative)}")
    if errors is not None:
        print(f"map_errors = {errors}")
    if vref_rows is not None:
        print(f"vref_first_mv = {vref_first_error_mv(vref_rows):.6g}")
    lobe, other = margins(rows, positive, negative)
    if lobe is not None and other is not None:
        print(f"lobe_min_mv = {lobe:.6g}")
        print(f"nonedge_max_mv = {other:.6g}")
        print(f"window_mv = {lobe - other:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

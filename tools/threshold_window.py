#!/usr/bin/env python3
"""Threshold window of the edge compares at slow, from placement runs with the DAC ladder."""
import argparse
import re
import sys
from pathlib import Path

from benchlog import PIXELS
from margin import NUMBER, MarginError, read_compares

CODES = range(16)
TOP_CODE = 63
LADDER = re.compile(rf"^ladder code (\d+) out_mv {NUMBER}\s*$")
LADDER_THR = re.compile(r"^ladder thr (\d+)\s*$")
TRIM = re.compile(r"^trim_code = (\d+)\s*$")
GAIN = re.compile(rf"^compare_gain = {NUMBER}\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")

# patterns judged, each with its light and the pixels that must be flagged
PATTERNS = {
    "step": {
        "title": "10:1 step on 100 pA",
        "name": "step",
        "light": [1e-10] * 8 + [1e-9] * 8,
        "positive": {8},
        "negative": {7},
    },
    "bright": {
        "title": "Single bright pixel, 100 pA on 10 pA",
        "name": "single bright pixel",
        "light": [1e-11] * 8 + [1e-10] + [1e-11] * 7,
        "positive": {8},
        "negative": {7, 9},
    },
}


class WindowError(ValueError):
    pass


def one_match(pattern, text, what, name):
    found = [match for match in map(pattern.match, text.splitlines()) if match]
    if len(found) != 1:
        raise WindowError(f"{name}: expected one {what} line, found {len(found)}")
    return found[0]


def read_run(text, name):
    """Trim code and each pixel's (positive out, positive in, negative out, negative in) in mV."""
    code = int(one_match(TRIM, text, "'trim_code = '", name).group(1))
    try:
        rows = read_compares(text)
    except MarginError as error:
        raise WindowError(f"{name}: {error}") from None
    return code, rows


def read_ladder(text, name):
    """The bench's thr and outp - outn in mV at each code the ladder stepped through."""
    thr = int(one_match(LADDER_THR, text, "'ladder thr'", name).group(1))
    ladder = {}
    for line in text.splitlines():
        if not line.startswith("ladder code"):
            continue
        match = LADDER.match(line.strip())
        if not match:
            raise WindowError(f"{name}: unreadable ladder line: {line!r}")
        code = int(match.group(1))
        if code in ladder:
            raise WindowError(f"{name}: ladder code {code} is printed twice")
        ladder[code] = float(match.group(2))
    return thr, ladder


def read_gain(text, name):
    gain = float(one_match(GAIN, text, "'compare_gain = '", name).group(1))
    if gain <= 0:
        raise WindowError(f"{name}: compare_gain {gain:g} is not positive")
    return gain


def compare_codes(code, thr):
    return min(code + thr, TOP_CODE), max(code - thr, 0)


def shifted(code, rows, ladder, bench_thr, thr, name):
    """Each pixel's (positive out, negative out) in mV moved from the bench's thr to thr by the ladder."""
    high, low = compare_codes(code, thr)
    bench_high, bench_low = compare_codes(code, bench_thr)
    missing = sorted({high, low, bench_high, bench_low} - set(ladder))
    if missing:
        raise WindowError(f"{name}: the ladder lacks codes {missing}")
    rise = ladder[high] - ladder[bench_high]
    fall = ladder[low] - ladder[bench_low]
    return {pixel: (row[0] + rise, row[2] + fall) for pixel, row in rows.items()}


def judge(outputs, gain, positive, negative):
    """Whether every flag is right, and the least input-referred margin in mV with its compare.

    A positive compare flags the pixel when outp is above outn, and a negative compare when outp is
    below outn, as the bench reads them. Margins are positive on the right side.
    """
    right = True
    worst = None
    for pixel, (positive_out, negative_out) in sorted(outputs.items()):
        flagged = (positive_out > 0, negative_out < 0)
        if flagged != (pixel in positive, pixel in negative):
            right = False
        for compare, margin in (
            ("positive", (1 if pixel in positive else -1) * positive_out / gain),
            ("negative", (-1 if pixel in negative else 1) * negative_out / gain),
        ):
            if worst is None or margin < worst[0]:
                worst = (margin, pixel, compare)
    return right, worst


def thresholds(outputs, rows, gain):
    """Mean input-referred thresholds in mV of the positive and negative compares over the row."""
    positive = [rows[p][1] - outputs[p][0] / gain for p in rows]
    negative = [rows[p][3] - outputs[p][1] / gain for p in rows]
    return sum(positive) / len(positive), sum(negative) / len(negative)


def sample_folders(folder, expect):
    folder = Path(folder)
    if not folder.is_dir():
        raise WindowError(f"no run folder {folder}")
    samples = {}
    for path in sorted(folder.iterdir()):
        match = SAMPLE.search(path.name)
        if path.is_dir() and match:
            samples.setdefault(int(match.group(1)), []).append(path)
    if not samples:
        raise WindowError(f"no sample folders under {folder}")
    doubled = sorted(index for index, paths in samples.items() if len(paths) > 1)
    if doubled:
        raise WindowError(f"{folder}: samples {doubled} have more than one folder")
    if expect is not None and sorted(samples) != list(range(1, expect + 1)):
        raise WindowError(f"{folder}: samples {sorted(samples)}, expected 1 to {expect}")
    return {index: paths[0] for index, paths in samples.items()}


def logs(path):
    texts = []
    for name in ("run.log", "post.log"):
        log = path / name
        if not log.is_file():
            raise WindowError(f"{path}: no {name}")
        texts.append(log.read_text(errors="replace"))
    return texts


def read_ladder_runs(folder, expect, shared=None):
    """{sample: (code, rows, gain, bench thr, ladder)} of one pattern's runs.

    Runs made without the ladder take it from shared, the same sample's ladder run of another
    pattern, which must have found the same trim code.
    """
    runs = {}
    for index, path in sample_folders(folder, expect).items():
        run_text, post_text = logs(path)
        code, rows = read_run(run_text, path)
        gain = read_gain(post_text, path)
        if shared is None:
            bench_thr, ladder = read_ladder(run_text, path)
        else:
            if "ladder " in run_text or "_thr_" in path.name:
                raise WindowError(f"{path}: made with its own ladder or thr, where the step's are used")
            if index not in shared:
                raise WindowError(f"{path}: no ladder run of sample {index}")
            shared_code, _, _, bench_thr, ladder = shared[index]
            if code != shared_code:
                raise WindowError(f"{path}: trim code {code}, but {shared_code} in the ladder run")
        runs[index] = (code, rows, gain, bench_thr, ladder)
    return runs


def read_direct_runs(folder, expect):
    """{thr: {sample: (code, rows, gain)}} of the runs made without the ladder at other thr codes.

    The thr comes from the folder's name (slow_thr_6.0_sample_3, say).
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise WindowError(f"no run folder {folder}")
    found = {}
    for path in sorted(folder.glob("*_sample_*")):
        match = re.search(r"_thr_(\d+)(?:\.0)?_sample_(\d+)$", path.name)
        if not match:
            raise WindowError(f"{path}: no thr in the folder's name")
        run_text, post_text = logs(path)
        if "ladder " in run_text:
            raise WindowError(f"{path}: a direct run printed ladder lines")
        code, rows = read_run(run_text, path)
        found.setdefault(int(match.group(1)), {})[int(match.group(2))] = (code, rows, read_gain(post_text, path))
    if not found:
        raise WindowError(f"no direct runs under {folder}")
    for thr, runs in found.items():
        if expect is not None and sorted(runs) != list(range(1, expect + 1)):
            raise WindowError(f"{folder}: samples {sorted(runs)} at thr {thr}, expected 1 to {expect}")
    return found


def window(runs, pattern):
    """Per thr: (samples right, least margin, its sample, pixel and compare, mean thresholds)."""
    table = {}
    for thr in CODES:
        right = 0
        least = None
        highs, lows = [], []
        for index, (code, rows, gain, bench_thr, ladder) in sorted(runs.items()):
            outputs = shifted(code, rows, ladder, bench_thr, thr, f"sample {index}")
            placed, (margin, pixel, compare) = judge(outputs, gain, pattern["positive"], pattern["negative"])
            right += placed
            if least is None or margin < least[0]:
                least = (margin, index, pixel, compare)
            high, low = thresholds(outputs, rows, gain)
            highs.append(high)
            lows.append(low)
        table[thr] = (right, least, sum(highs) / len(highs), sum(lows) / len(lows))
    return table


def check_direct(ladder_runs, direct_runs, thr, pattern):
    """Largest |derived - direct| margin in mV over every compare of every sample at thr."""
    largest = (0.0, None)
    agree = 0
    for index, (code, rows, gain) in sorted(direct_runs.items()):
        if index not in ladder_runs:
            raise WindowError(f"sample {index} ran at thr {thr} but not with the ladder")
        ladder_code, ladder_rows, ladder_gain, bench_thr, ladder = ladder_runs[index]
        if code != ladder_code:
            raise WindowError(f"sample {index}: trim code {code} at thr {thr} but {ladder_code} in the ladder run")
        derived = shifted(ladder_code, ladder_rows, ladder, bench_thr, thr, f"sample {index}")
        direct = {pixel: (row[0], row[2]) for pixel, row in rows.items()}
        derived_right, _ = judge(derived, ladder_gain, pattern["positive"], pattern["negative"])
        direct_right, _ = judge(direct, gain, pattern["positive"], pattern["negative"])
        agree += derived_right == direct_right
        for pixel in range(PIXELS):
            for position in (0, 1):
                difference = derived[pixel][position] / ladder_gain - direct[pixel][position] / gain
                if abs(difference) > abs(largest[0]):
                    largest = (difference, (index, pixel, ("positive", "negative")[position]))
    return largest, agree, len(direct_runs)


def spans(codes):
    """Sorted codes as 'a to b' runs."""
    codes = sorted(codes)
    if not codes:
        return "none"
    parts, start = [], codes[0]
    for previous, current in zip(codes, codes[1:] + [None]):
        if current != previous + 1:
            parts.append(f"{start}" if start == previous else f"{start} to {previous}")
            start = current
    return ", ".join(parts)


def window_notes(tables, overlap, checks):
    """Sentences on the least margins inside the window, against the ladder's largest difference."""
    error = max((abs(difference) for (difference, _), _, _ in checks.values()), default=None)
    lines = []
    for thr in sorted(overlap):
        least = {key: table[thr][1][0] for key, table in tables.items()}
        margins = " and ".join(f"{margin:.2f} mV for the {PATTERNS[key]['name']}"
                               for key, margin in least.items())
        lines.append(f"At thr {thr} the least margin is {margins}.")
        close = [key for key, margin in least.items() if error is not None and margin <= error]
        if close:
            names = " and ".join(PATTERNS[key]["name"] for key in close)
            lines.append(f"For the {names} that is within the ladder's largest difference from the "
                         f"direct runs ({error:.3f} mV), so the derived placement at this code is not "
                         "certain and a direct run must decide it.")
    return [" ".join(lines), ""] if lines else []


def page(tables, totals, checks, commands, bench_thr):
    lines = [
        "# Threshold window",
        "",
        "The edge compares sit at code + thr and code - thr, and one thr must serve every light "
        "pattern. A 10:1 step needs a threshold high enough to keep its bright-side neighbour "
        "(pixel 9) out, while a single bright pixel needs one low enough to flag both of its side "
        "lobes (pixels 7 and 9) negative. This page gives the thr codes at which every mismatch "
        "sample at slow (ss, 1.62 V, 0 C) places each pattern right, and their overlap, which is "
        "the channel's threshold window.",
        "",
        f"Every placement run is made at the bench's thr ({bench_thr}). The step's runs then, with "
        "`ladder=1`, read outp - outn with the read-out inputs on vref at every code within 15 "
        "of the trim code. A compare at another thr is its measured output moved by the ladder's "
        "step between the two codes, and taken to the read-out input by the compare gain that "
        "tools/margin.py prints. The bright pixel's runs of the same samples use the step's "
        "ladder, since it is read with the read-out inputs on vref, away from the pixels, and "
        "each must find the same trim code. The method assumes that the DAC's output step does "
        "not depend on the read-out's input common mode. Direct runs of the step at other codes "
        "check it below.",
        "",
        "Margins are input-referred and positive on the right side. The thresholds are the mean "
        "over the row and the samples of each compare's input less its output over the gain.",
        "",
    ]
    for key, table in tables.items():
        pattern = PATTERNS[key]
        expected = (f"positive {', '.join(map(str, sorted(pattern['positive'])))}, "
                    f"negative {', '.join(map(str, sorted(pattern['negative'])))}")
        lines += [
            f"## {pattern['title']}",
            "",
            f"Right means {expected} and nothing else.",
            "",
            "| thr | Positive threshold (mV) | Negative threshold (mV) | Samples right | Least margin (mV) | Where |",
            "|---|---|---|---|---|---|",
        ]
        for thr, (right, (margin, index, pixel, compare), high, low) in table.items():
            lines.append(f"| {thr} | {high:.2f} | {low:.2f} | {right} of {totals[key]} | {margin:.2f} | "
                         f"sample {index}, pixel {pixel}, {compare} compare |")
        lines.append("")
    ranges = {key: {thr for thr, row in table.items() if row[0] == totals[key]} for key, table in tables.items()}
    overlap = set.intersection(*ranges.values())
    lines += ["## Window", "", "| Pattern | thr codes with every sample right |", "|---|---|"]
    lines += [f"| {PATTERNS[key]['title']} | {spans(codes)} |" for key, codes in ranges.items()]
    lines += [f"| both | {spans(overlap)} |", ""]
    if not overlap:
        lines += ["No thr code places both patterns right on every sample.", ""]
    lines += window_notes(tables, overlap, checks)
    lines += [
        "## Check of the ladder",
        "",
        "The step was also run directly at the codes below, each sample with its own trim and "
        "gain. The difference is the derived margin less the direct one, the largest over every "
        "compare of every sample.",
        "",
        "| thr | Samples | Same verdict | Largest difference (mV) | Where |",
        "|---|---|---|---|---|",
    ]
    for thr, ((difference, where), agree, count) in sorted(checks.items()):
        place = f"sample {where[0]}, pixel {where[1]}, {where[2]} compare" if where else "-"
        lines.append(f"| {thr} | {count} | {agree} | {difference:.4f} | {place} |")
    lines += [
        "",
        "Written by `tools/threshold_window.py` (`make threshold-window`) from these runs:",
        "",
        "```",
        *commands,
        "```",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", required=True, help="signoff's folder of the step's ladder samples")
    parser.add_argument("--bright", required=True, help="signoff's folder of the bright pixel's samples, made without the ladder")
    parser.add_argument("--direct", required=True, help="signoff's folder of the step's direct samples at other thr")
    parser.add_argument("--expect", type=int, help="number of samples each run must have left")
    parser.add_argument("--command", action="append", default=[], help="a run that made the samples, for the page")
    parser.add_argument("--out", required=True, help="page to write")
    options = parser.parse_args(argv)
    try:
        step = read_ladder_runs(options.step, options.expect)
        runs = {"step": step, "bright": read_ladder_runs(options.bright, options.expect, shared=step)}
        if sorted(runs["step"]) != sorted(runs["bright"]):
            raise WindowError("the two patterns ran different samples")
        bench_thrs = {run[3] for run in step.values()}
        if len(bench_thrs) != 1:
            raise WindowError(f"the ladder runs were made at thr {sorted(bench_thrs)}, not at one code")
        tables = {key: window(found, PATTERNS[key]) for key, found in runs.items()}
        checks = {thr: check_direct(step, direct, thr, PATTERNS["step"])
                  for thr, direct in sorted(read_direct_runs(options.direct, options.expect).items())}
    except WindowError as error:
        raise SystemExit(f"threshold_window: {error}")
    totals = {key: len(found) for key, found in runs.items()}
    Path(options.out).write_text(page(tables, totals, checks, options.command, *bench_thrs))
    for key, table in tables.items():
        codes = [thr for thr, row in table.items() if row[0] == totals[key]]
        print(f"{key}_codes = {spans(codes)}")
    for thr, ((difference, _), agree, count) in sorted(checks.items()):
        print(f"ladder_error_thr{thr}_mv = {difference:.4g} ({agree} of {count} verdicts agree)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

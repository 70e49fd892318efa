#!/usr/bin/env python3
"""Count of right placements over a mismatch run, written as a short datasheet page."""
import argparse
import re
import sys
from pathlib import Path

RIGHT = re.compile(r"^right = (\S+)\s*$", re.MULTILINE)


class YieldError(ValueError):
    pass


def sample_right(text, name):
    found = RIGHT.findall(text)
    if len(found) != 1:
        raise YieldError(f"{name}: expected one 'right = ' line, found {len(found)}")
    if found[0] not in ("0", "1"):
        raise YieldError(f"{name}: right must be 0 or 1, not {found[0]!r}")
    return int(found[0])


def count_right(folder):
    samples = sorted(Path(folder).glob("*_sample_*"))
    if not samples:
        raise YieldError(f"no sample folders under {folder}")
    right = 0
    for sample in samples:
        log = sample / "post.log"
        if not log.is_file():
            raise YieldError(f"{sample.name}: no post.log")
        right += sample_right(log.read_text(errors="replace"), sample.name)
    return right, len(samples)


def page(right, total, command):
    return (
        "# Placement yield\n\n"
        f"{right} of {total} mismatch samples placed the 10:1 edge on 100 pA at the right pixel with "
        "the right sign at the slow corner (1.62 V, 0 C), with the network simulated from its "
        "extraction and every other block from its schematic. The figure was written "
        "by `make placement-yield`, which ran\n\n"
        f"```\n{command}\n```\n"
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="signoff's folder of placement samples")
    parser.add_argument("--command", required=True, help="the run that made the samples")
    parser.add_argument("--out", required=True, help="page to write")
    parser.add_argument("--expect", type=int, help="number of samples the run must have left")
    options = parser.parse_args(argv)
    try:
        right, total = count_right(options.folder)
        if options.expect is not None and total != options.expect:
            raise YieldError(f"{total} samples under {options.folder}, expected {options.expect}")
    except YieldError as error:
        raise SystemExit(f"placement_yield: {error}")
    Path(options.out).write_text(page(right, total, options.command))
    print(f"right = {right}")
    print(f"samples = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Spread of raw minus smoothed in a flat field, pooled over pixels and mismatch samples."""
import argparse
import math
import sys
from pathlib import Path

from decisions import DecisionError, read_decisions


class FlatFieldError(ValueError):
    pass


def sample_responses(folder):
    """The 16 responses of one sample, in mV, from its placement log."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise FlatFieldError(f"{Path(folder).name}: no run.log")
    try:
        rows = read_decisions(log.read_text(errors="replace"))
    except DecisionError as error:
        raise FlatFieldError(f"{Path(folder).name}: {error}") from None
    responses = [rows[pixel][2] for pixel in sorted(rows)]
    if not all(math.isfinite(value) for value in responses):
        raise FlatFieldError(f"{Path(folder).name}: a response is not a number")
    return responses


def run_responses(folder, expect=None):
    samples = sorted(Path(folder).glob("*_sample_*"))
    if not samples:
        raise FlatFieldError(f"no sample folders under {folder}")
    if expect is not None and len(samples) != expect:
        raise FlatFieldError(f"{len(samples)} samples under {folder}, expected {expect}")
    return [sample_responses(sample) for sample in samples]


def spread(samples):
    """Mean, sigma and largest distance from zero of every response of every sample, in mV."""
    values = [value for responses in samples for value in responses]
    if len(values) < 2:
        raise FlatFieldError("fewer than two responses")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, max(abs(value) for value in values)


def page(levels, commands):
    lines = [
        "# Flat-field spread",
        "",
        "Written by tools/flat_field.py (`make flat-field`).",
        "",
        "In a flat field every pixel's raw minus smoothed would be zero, so what the placement bench "
        "reads there (response_mv of its decision lines) is the mismatch of the receptors, followers "
        "and elements that the trim cannot remove. The figures pool the 16 pixels of every sample "
        "at the slow corner (1.62 V, 0 C), with the network simulated from its extraction and every "
        "other block from its schematic.",
        "",
        "| Light, every pixel | Samples | Mean | Sigma | Largest |",
        "|---|---|---|---|---|",
    ]
    for label, samples in levels:
        mean, sigma, largest = spread(samples)
        lines.append(f"| {label} | {len(samples)} | {mean:.3f} mV | {sigma:.3f} mV | {largest:.3f} mV |")
    lines += ["", "The runs were:", "", "```"] + list(commands) + ["```", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--level", nargs=2, action="append", required=True, metavar=("LABEL", "FOLDER"),
                        help="a light level's label and signoff's folder of its placement samples")
    parser.add_argument("--command", action="append", required=True, help="a run that made the samples")
    parser.add_argument("--expect", type=int, help="number of samples each run must have left")
    parser.add_argument("--out", help="page to write")
    options = parser.parse_args(argv)
    try:
        levels = [(label, run_responses(folder, options.expect)) for label, folder in options.level]
        text = page(levels, options.command)
    except FlatFieldError as error:
        raise SystemExit(f"flat_field: {error}")
    if options.out:
        Path(options.out).write_text(text)
    for label, samples in levels:
        mean, sigma, largest = spread(samples)
        print(f"{label}: samples = {len(samples)} mean_mv = {mean:.4f} sigma_mv = {sigma:.4f} largest_mv = {largest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

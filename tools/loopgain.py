#!/usr/bin/env python3
"""Loop gain and phase margin from a voltage and a current injection at one loop break.

Each loop is one wrdata file, loopgain_TAG.txt, written with wr_singlescale and wr_vecnames.
It holds the frequency and three complex vectors, all from unit injections at the break:
va and vb are the driver-side and load-side voltages with the series source (vb - va = 1), and
iv is the current through that source from the load side to the driver side while a unit current
is pushed into the load side. The return ratios Tv = -va/vb and Ti = iv/(1 - iv) are combined by
Tian's method, T = (Tv Ti - 1)/(Tv + Ti + 2).
"""
import argparse
import cmath
import math
import os
import sys
from pathlib import Path

COLUMNS = ("va", "vb", "iv")


class LoopError(Exception):
    pass


def read_loop(path):
    """Frequencies and the three complex vectors of one wrdata file."""
    path = Path(path)
    if not path.exists():
        raise LoopError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise LoopError(f"{path}: empty")

    header = lines[0]
    if not header or header[0] != "frequency":
        raise LoopError(f"{path}: the first line must be a wrdata header starting with frequency")
    columns = {}
    for name in COLUMNS:
        if header.count(name) != 2:
            raise LoopError(f"{path}: header lacks the complex vector {name} (real and imaginary columns)")
        columns[name] = header.index(name)

    frequency = []
    vectors = {name: [] for name in COLUMNS}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise LoopError(f"{path} line {number}: {len(words)} columns, the header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"{path} line {number}: not a number in {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path} line {number}: a value is not finite")
        if frequency and values[0] <= frequency[-1]:
            raise LoopError(f"{path} line {number}: frequency does not rise")
        frequency.append(values[0])
        for name, column in columns.items():
            vectors[name].append(complex(values[column], values[column + 1]))
    if len(frequency) < 2:
        raise LoopError(f"{path}: fewer than two frequency points")
    return frequency, vectors


def return_ratios(vectors):
    """Voltage and current return ratios at each frequency."""
    ratios = []
    for va, vb, iv in zip(vectors["va"], vectors["vb"], vectors["iv"]):
        if vb == 0 or iv == 1:
            raise LoopError("injection gave a zero load-side signal, so the break is not in the loop")
        ratios.append((-va / vb, iv / (1 - iv)))
    return ratios


def tian(voltage_ratio, current_ratio):
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def unwrapped_phase(loop):
    """Phase in degrees, continuous from the first point."""
    phases = []
    for value in loop:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def crossings(frequency, loop):
    """(frequency, phase margin) at each downward unity crossing of |T|."""
    if loop[0].real <= 0:
        raise LoopError("the loop gain is not positive at the lowest frequency, "
                        "so the loop is not a negative-feedback loop or an injection sign is swapped")
    magnitude = [abs(value) for value in loop]
    phase = unwrapped_phase(loop)
    found = []
    for k in range(len(loop) - 1):
        if magnitude[k] >= 1 > magnitude[k + 1]:
            # log-log interpolation of |T| between the two points
            low, high = math.log(magnitude[k]), math.log(magnitude[k + 1])
            share = low / (low - high)
            log_frequency = math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k]))
            crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
            found.append((math.exp(log_frequency), 180 + crossing_phase))
    if not found:
        if magnitude[0] < 1:
            raise LoopError("the loop gain is below one at the lowest frequency, so there is no crossover")
        raise LoopError("the loop gain stays above one up to the highest frequency, so the sweep misses the crossover")
    return found


def margin(frequency, loop):
    """Lowest phase margin over the crossings, with its frequency."""
    return min(crossings(frequency, loop), key=lambda crossing: crossing[1])


def loop_margin(path, method="tian"):
    frequency, vectors = read_loop(path)
    ratios = return_ratios(vectors)
    if method == "tian":
        loop = [tian(tv, ti) for tv, ti in ratios]
    elif method == "voltage":
        loop = [tv for tv, _ in ratios]
    else:
        raise ValueError(method)
    try:
        return margin(frequency, loop)
    except LoopError as error:
        raise LoopError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("files", nargs="*", help="wrdata files (default: loopgain_*.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    files = [Path(name) for name in arguments.files]
    if not files:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("loopgain: no files given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        files = sorted(Path(folder).glob("loopgain_*.txt"))
        if not files:
            print(f"loopgain: no loopgain_*.txt in {folder}", file=sys.stderr)
            return 1

    results = []
    try:
        for path in files:
            tag = path.stem.removeprefix("loopgain_")
            crossover, phase_margin = loop_margin(path)
            print(f"phase_margin_{tag}_deg = {phase_margin:.2f}")
            print(f"crossover_{tag}_hz = {crossover:.4g}")
            # The voltage injection alone is shown for comparison. It often never crosses one,
            # because the feedback gate's capacitance returns a fixed share of the signal.
            try:
                _, voltage_margin = loop_margin(path, method="voltage")
                print(f"voltage_only_margin_{tag}_deg = {voltage_margin:.2f}")
            except LoopError:
                pass
            results.append((phase_margin, crossover))
    except LoopError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1

    # the row is judged on the worst loop
    phase_margin, crossover = min(results)
    print(f"phase_margin_deg = {phase_margin:.2f}")
    print(f"crossover_hz = {crossover:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Fails a run whose operating points did not converge.

When gmin and source stepping both fail, ngspice falls back to its transient op: it ramps the
sources and takes the end of that transient as the operating point. Nodes that move on picoamps
are then left where the ramp stopped, not at their DC solution, so a figure measured on such a
point is not a measurement. The script reads the run's ngspice log and stops with an error when
any operating point of the run took that fallback, or when the log shows no analysis at all.
"""
import argparse
import sys

from benchlog import read_log

FALLBACK = "Transient op started"
ANALYSIS = "Doing analysis at TEMP"


def fallbacks(text):
    """Number of operating points in the log that took the transient op, and of analyses run."""
    lines = text.splitlines()
    taken = sum(1 for line in lines if FALLBACK in line)
    analyses = sum(1 for line in lines if ANALYSIS in line)
    return taken, analyses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    log, text = read_log(options.log, "opcheck")
    taken, analyses = fallbacks(text)
    if analyses == 0:
        raise SystemExit(f"opcheck: {log}: no analysis in the log")
    if taken:
        raise SystemExit(
            f"opcheck: {log}: {taken} of {analyses} analyses took ngspice's transient op,"
            " so their operating points are not DC solutions"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())

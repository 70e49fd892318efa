"""The ngspice log that a post script reads, and the row of pixels it must cover."""
import os
from pathlib import Path


def read_log(path, tool):
    """Text of the given log, or of run.log in $SIGNOFF_DIR; a missing log stops the script."""
    log = Path(path) if path else Path(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    if not log.is_file():
        raise SystemExit(f"{tool}: no log at {log}")
    return log, log.read_text(errors="replace")


PIXELS = 16


def pixel_gaps(rows):
    """Pixels of the row with no entry, and entries for pixels outside it, both sorted."""
    return sorted(set(range(PIXELS)) - set(rows)), sorted(set(rows) - set(range(PIXELS)))

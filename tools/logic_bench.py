#!/usr/bin/env python3
"""Controller benches in Icarus: the self-checking bench and the reset test, with their summed failures."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/ocore_ctrl.sv"
BENCHES = {
    "ocore_ctrl_tb": ["tb/channel_model.sv", "tb/ocore_ctrl_tb.sv"],
    "ocore_ctrl_reset_tb": ["tb/ocore_ctrl_reset_tb.sv"],
}
CELL_FOLDER = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
CELL_FILES = ("primitives.v", "sky130_fd_sc_hd.v")
CELL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=")
FAILURES_LINE = re.compile(r"^failures\b.*$", re.M)
FAILURES_VALUE = re.compile(r"^failures = (\d+)\s*$")


class BenchError(RuntimeError):
    pass


def cell_models(pdk_root=None):
    """Icarus arguments for the kit's functional cell models, which hold the comparator's clock gate."""
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    files = [Path(root, CELL_FOLDER, name) for name in CELL_FILES]
    for path in files:
        if not path.is_file():
            raise BenchError(f"no kit cell model at {path}")
    return list(CELL_DEFINES) + [str(path) for path in files]


def read_failures(text, bench):
    """The count on the bench's one 'failures = N' line."""
    lines = FAILURES_LINE.findall(text)
    if not lines:
        raise BenchError(f"{bench}: no 'failures = N' line in its output")
    if len(lines) > 1:
        raise BenchError(f"{bench}: {len(lines)} failures lines in its output, one expected")
    match = FAILURES_VALUE.match(lines[0])
    if not match:
        raise BenchError(f"{bench}: unreadable failures line: {lines[0]!r}")
    return int(match.group(1))


def total_failures(outputs):
    """Sum of the failures of each bench, from a mapping of bench name to output text."""
    return sum(read_failures(text, bench) for bench, text in outputs.items())


def run_bench(bench, folder, rtl=RTL):
    """Compiles and runs one bench in folder, and returns its output."""
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{bench}.vvp"
    sources = [str(rtl)] + [str(ROOT / source) for source in BENCHES[bench]]
    command = ["iverilog", "-g2012", "-s", bench, "-o", str(binary)] + cell_models() + sources
    try:
        compiled = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    if compiled.returncode != 0:
        raise BenchError(f"{bench} does not compile:\n{compiled.stdout}{compiled.stderr}")

    try:
        done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("vvp is not installed") from None
    (folder / f"{bench}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{bench} stopped with exit code {done.returncode}:\n{done.stdout[-2000:]}{done.stderr}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="controller source (default: rtl/ocore_ctrl.sv)")
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR, or build/logic_bench)")
    options = parser.parse_args(argv)
    folder = options.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic_bench")

    outputs = {}
    try:
        for bench in BENCHES:
            outputs[bench] = run_bench(bench, folder, options.rtl)
            for line in outputs[bench].splitlines():
                if line.startswith("FAIL"):
                    print(f"{bench}: {line}", file=sys.stderr)
            print(f"{bench}: {read_failures(outputs[bench], bench)} failures", file=sys.stderr)
        total = total_failures(outputs)
    except BenchError as error:
        raise SystemExit(f"logic_bench: {error}")
    print(f"failures = {total}")


if __name__ == "__main__":
    main()

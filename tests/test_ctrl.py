import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import logic_bench  # noqa: E402


def run_bench(tmp_path, source=ROOT / "rtl/ocore_ctrl.sv"):
    binary = tmp_path / "ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "ctrl_tb", "-o", str(binary), *logic_bench.cell_models(),
                    str(source), str(ROOT / "tests/ctrl_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    return done.stdout, dict((name, int(value)) for name, value in re.findall(r"(?m)^(\w+) = (-?\d+)$", done.stdout))


def test_search_and_decisions(tmp_path):
    out, figures = run_bench(tmp_path)
    assert figures.get("failures") == 0, out
    assert figures["cal_cycles"] <= 100
    assert figures["code"] == 20


def test_pair_timing_follows_the_settling_cycles(tmp_path):
    out, figures = run_bench(tmp_path)
    settle = figures["settle_cycles"]
    assert figures["pair_cycles"] == 4 + settle, out
    assert figures["positive_capture"] == 2 + settle, out


def test_no_valid_during_the_hold(tmp_path):
    out, figures = run_bench(tmp_path)
    assert figures["early_valids"] == 0, out
    assert figures["first_valid_after_done"] == figures["hold_cycles"] + figures["pair_cycles"], out


def test_a_compare_before_the_buses_settle_is_caught(tmp_path):
    # The same controller with two settling cycles decides on the disturbed bus.
    short = tmp_path / "ocore_ctrl_short.sv"
    text = (ROOT / "rtl/ocore_ctrl.sv").read_text()
    short.write_text(re.sub(r"SETTLE_CYCLES = \d+", "SETTLE_CYCLES = 2", text, count=1))
    out, figures = run_bench(tmp_path, short)
    assert figures["failures"] > 0, out

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import logic_bench  # noqa: E402

TOOL = ROOT / "tools/logic_bench.py"
RTL = ROOT / "rtl/ocore_ctrl.sv"


def bench_output(failures):
    return f"calibrations = 419\npairs = 3800\nfailures = {failures}\nbench.sv:119: $finish called\n"


def run_tool(tmp_path, rtl=RTL):
    return subprocess.run([sys.executable, str(TOOL), "--rtl", str(rtl), "--out", str(tmp_path / "run")],
                          capture_output=True, text=True)


def slipped_copy(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "ocore_ctrl.sv"
    copy.write_text(text.replace(old, new))
    return copy


def test_reader_sums_both_benches():
    outputs = {"ocore_ctrl_tb": bench_output(2), "ocore_ctrl_reset_tb": bench_output(3)}
    assert logic_bench.total_failures(outputs) == 5
    swapped = {"ocore_ctrl_tb": bench_output(3), "ocore_ctrl_reset_tb": bench_output(2)}
    assert logic_bench.total_failures(swapped) == 5


def test_reader_ignores_fail_lines_and_other_figures():
    text = "FAIL short_hold edge_flags: thr 3, code 20, pixel 4\nfailures = 7\nchecked_cycles = 603\n"
    assert logic_bench.read_failures(text, "bench") == 7


def test_missing_failures_line_fails():
    with pytest.raises(logic_bench.BenchError, match="no 'failures = N' line"):
        logic_bench.read_failures("calibrations = 419\npairs = 3800\n", "bench")


@pytest.mark.parametrize("line", ["failures = x", "failures = ", "failures = -1", "failures = 2.5", "failures: 0"])
def test_garbled_failures_line_fails(line):
    with pytest.raises(logic_bench.BenchError, match="unreadable"):
        logic_bench.read_failures(f"pairs = 3800\n{line}\n", "bench")


def test_second_failures_line_fails():
    with pytest.raises(logic_bench.BenchError, match="2 failures lines"):
        logic_bench.read_failures(bench_output(0) + "failures = 0\n", "bench")


def test_compile_error_stops_the_tool(tmp_path):
    broken = slipped_copy(tmp_path, "endmodule", "endmodul")
    done = run_tool(tmp_path, broken)
    assert done.returncode != 0
    assert "does not compile" in done.stderr
    assert "failures =" not in done.stdout


def test_controller_passes(tmp_path):
    done = run_tool(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "failures = 0"
    log = (tmp_path / "run/ocore_ctrl_tb.log").read_text()
    assert re.search(r"(?m)^cal_cycles = 54$", log)


def test_search_on_the_wrong_comparator_sense_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl/ocore_ctrl.sv").write_text(RTL.read_text())
    patch = ROOT / "tests/faults/logic_search_sense.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(patch)], check=True)
    done = run_tool(tmp_path, tmp_path / "rtl/ocore_ctrl.sv")
    assert done.returncode == 0, done.stderr
    assert int(re.fullmatch(r"failures = (\d+)\s*", done.stdout).group(1)) > 0
    assert "search_code" in done.stderr


def test_one_settling_cycle_short_is_caught(tmp_path):
    short = slipped_copy(tmp_path, "SETTLE_CYCLES = 6,", "SETTLE_CYCLES = 5,")
    output = logic_bench.run_bench("ocore_ctrl_tb", tmp_path / "run", short)
    assert logic_bench.read_failures(output, "ocore_ctrl_tb") > 0
    assert "edge_flags" in output


def test_flag_left_out_of_reset_is_caught_by_the_reset_test(tmp_path):
    loose = slipped_copy(tmp_path, "      edge_pos  <= 1'b0;\n", "")
    output = logic_bench.run_bench("ocore_ctrl_reset_tb", tmp_path / "run", loose)
    assert logic_bench.read_failures(output, "ocore_ctrl_reset_tb") > 0
    assert "unknown_output edge_pos" in output

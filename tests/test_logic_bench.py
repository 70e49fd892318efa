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


def figure(text, name):
    return int(re.search(rf"(?m)^{name} = (\d+)$", text).group(1))


def run_tool(tmp_path, rtl=RTL):
    return subprocess.run([sys.executable, str(TOOL), "--rtl", str(rtl), "--out", str(tmp_path / "run")],
                          capture_output=True, text=True)


def slipped_copy(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "ocore_ctrl.sv"
    copy.write_text(text.replace(old, new))
    return copy


def patched_copy(tmp_path, fault):
    """The controller's RTL in tmp_path with the planted fault's patch applied."""
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl/ocore_ctrl.sv").write_text(RTL.read_text())
    patch = ROOT / f"tests/faults/{fault}.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(patch)], check=True)
    return tmp_path / "rtl/ocore_ctrl.sv"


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


# kit cell models
def fake_kit(tmp_path, files=logic_bench.CELL_FILES):
    folder = tmp_path / "pdk" / logic_bench.CELL_FOLDER
    folder.mkdir(parents=True)
    for name in files:
        (folder / name).write_text("")
    return tmp_path / "pdk"


def test_cell_models_come_from_the_kit(tmp_path):
    root = fake_kit(tmp_path)
    folder = root / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    assert logic_bench.cell_models(str(root)) == [
        "-DFUNCTIONAL", "-DUNIT_DELAY=", str(folder / "primitives.v"), str(folder / "sky130_fd_sc_hd.v")]


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(logic_bench.BenchError, match="PDK_ROOT is not set"):
        logic_bench.cell_models()


def test_missing_cell_model_fails(tmp_path):
    root = fake_kit(tmp_path, files=["primitives.v"])
    with pytest.raises(logic_bench.BenchError, match="no kit cell model at .*sky130_fd_sc_hd.v"):
        logic_bench.cell_models(str(root))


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

    # Six trials a search and two compares a pair, each read once. Two power-ups are cut short by
    # a reset, and a reset may fall between a fire and its read.
    calibrations, pairs = figure(log, "calibrations"), figure(log, "pairs")
    reads, fires = figure(log, "reads"), figure(log, "fires")
    assert 6 * (calibrations - 2) + 2 * pairs <= reads <= 6 * calibrations + 2 * pairs
    assert reads <= fires <= reads + 4

    # Every scan starts at pixel 0, and a reset may cut a frame short.
    frames = figure(log, "frames")
    assert pairs - 15 * calibrations <= 16 * frames <= pairs

    # one reset in each cycle of the sweep, most of them on set map bits
    reset_log = (tmp_path / "run/ocore_ctrl_reset_tb.log").read_text()
    assert figure(reset_log, "sweep_resets") == 400
    assert figure(reset_log, "resets_on_maps") > 200


def test_search_on_the_wrong_comparator_sense_fails(tmp_path):
    done = run_tool(tmp_path, patched_copy(tmp_path, "logic_search_sense"))
    assert done.returncode == 0, done.stderr
    assert int(re.fullmatch(r"failures = (\d+)\s*", done.stdout).group(1)) > 0
    assert "search_code" in done.stderr


def test_late_enable_fails(tmp_path):
    done = run_tool(tmp_path, patched_copy(tmp_path, "logic_late_enable"))
    assert done.returncode == 0, done.stderr
    assert int(re.fullmatch(r"failures = (\d+)\s*", done.stdout).group(1)) > 0
    assert "read_without_fire" in done.stderr
    assert "unfired_read" in done.stderr


def test_fire_on_every_edge_is_caught_by_the_reset_test(tmp_path):
    free = slipped_copy(tmp_path, "cmp_enable <= (state == SEARCH", "cmp_enable <= 1'b1 || (state == SEARCH")
    output = logic_bench.run_bench("ocore_ctrl_reset_tb", tmp_path / "run", free)
    assert logic_bench.read_failures(output, "ocore_ctrl_reset_tb") > 0
    assert "stray_fire" in output


def test_gate_without_a_latch_is_caught_by_the_reset_test(tmp_path):
    # A reset in a fire's high phase clears the enable, which cuts the pulse of a plain AND.
    text = RTL.read_text()
    gate = re.search(r"(?s)  sky130_fd_sc_hd__dlclkp_1 cmp_clock_gate \(.*?\);\n", text).group(0)
    plain = slipped_copy(tmp_path, gate, "  assign clk_cmp = clk & cmp_enable;\n")
    output = logic_bench.run_bench("ocore_ctrl_reset_tb", tmp_path / "run", plain)
    assert logic_bench.read_failures(output, "ocore_ctrl_reset_tb") > 0
    assert "fire_width" in output


def test_one_settling_cycle_short_is_caught(tmp_path):
    short = slipped_copy(tmp_path, "SETTLE_CYCLES = 6,", "SETTLE_CYCLES = 5,")
    output = logic_bench.run_bench("ocore_ctrl_tb", tmp_path / "run", short)
    assert logic_bench.read_failures(output, "ocore_ctrl_tb") > 0
    assert "address_settle" in output


def test_address_moving_after_valid_is_caught(tmp_path):
    late = slipped_copy(tmp_path, "          phase <= phase + 1'b1;\n          if (phase == PHASE_BITS'(SETTLE_CYCLES + 1))",
                        "          phase <= phase + 1'b1;\n          if (phase == '0 && valid) addr <= addr + 1'b1;\n"
                        "          if (phase == PHASE_BITS'(SETTLE_CYCLES + 1))")
    text = late.read_text()
    late.write_text(text.replace("            addr     <= addr + 1'b1;\n", ""))
    output = logic_bench.run_bench("ocore_ctrl_tb", tmp_path / "run", late)
    assert logic_bench.read_failures(output, "ocore_ctrl_tb") > 0
    assert "address_step" in output


def test_frame_on_the_wrong_pixel_is_caught(tmp_path):
    early = slipped_copy(tmp_path, "frame    <= addr == 4'd15;", "frame    <= addr == 4'd14;")
    output = logic_bench.run_bench("ocore_ctrl_tb", tmp_path / "run", early)
    assert logic_bench.read_failures(output, "ocore_ctrl_tb") > 0
    assert "frame_pulse" in output


def test_map_bit_of_the_next_pixel_is_caught(tmp_path):
    shifted = slipped_copy(tmp_path, "edge_neg_map[addr] <=", "edge_neg_map[addr + 1'b1] <=")
    output = logic_bench.run_bench("ocore_ctrl_tb", tmp_path / "run", shifted)
    assert logic_bench.read_failures(output, "ocore_ctrl_tb") > 0
    assert "edge_map" in output


def test_search_line_held_past_cal_done_is_caught(tmp_path):
    held = slipped_copy(tmp_path, "              search   <= 1'b0;\n", "")
    output = logic_bench.run_bench("ocore_ctrl_tb", tmp_path / "run", held)
    assert logic_bench.read_failures(output, "ocore_ctrl_tb") > 0
    assert "search_line" in output


def test_flag_left_out_of_reset_is_caught_by_the_reset_test(tmp_path):
    loose = slipped_copy(tmp_path, "      edge_pos  <= 1'b0;\n", "")
    output = logic_bench.run_bench("ocore_ctrl_reset_tb", tmp_path / "run", loose)
    assert logic_bench.read_failures(output, "ocore_ctrl_reset_tb") > 0
    assert "unknown_output edge_pos" in output


def test_map_left_out_of_reset_is_caught_by_the_reset_test(tmp_path):
    kept = slipped_copy(tmp_path, "      edge_neg_map <= '0;\n    end else", "    end else")
    output = logic_bench.run_bench("ocore_ctrl_reset_tb", tmp_path / "run", kept)
    assert logic_bench.read_failures(output, "ocore_ctrl_reset_tb") > 0
    assert "reset_value" in output
    assert "unknown_output edge_neg_map" in output

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import decisions  # noqa: E402


def log_text(flags, responses=None):
    lines = ["some ngspice output", "cal_cycles = 55"]
    for pixel, (pos, neg) in enumerate(flags):
        response = responses[pixel] if responses else 0.0
        lines.append(f"decision pixel {pixel} pos {pos} neg {neg} response_mv {response}")
    return "\n".join(lines) + "\n"


def step_flags():
    flags = [(0, 0)] * 16
    flags[7] = (0, 1)
    flags[8] = (1, 0)
    return flags


def test_right_step_has_no_wrong_pixel():
    rows = decisions.read_decisions(log_text(step_flags()))
    assert decisions.wrong_decisions(rows, {8}, {7}) == 0


def test_swapped_signs_count_both_pixels():
    flags = step_flags()
    flags[7], flags[8] = flags[8], flags[7]
    rows = decisions.read_decisions(log_text(flags))
    assert decisions.wrong_decisions(rows, {8}, {7}) == 2


def test_extra_positive_edge_counts_once():
    flags = step_flags()
    flags[9] = (1, 0)
    rows = decisions.read_decisions(log_text(flags))
    assert decisions.wrong_decisions(rows, {8}, {7}) == 1


def test_responses_are_kept_per_pixel():
    responses = [0.1 * pixel for pixel in range(16)]
    rows = decisions.read_decisions(log_text(step_flags(), responses))
    assert rows[8][2] == pytest.approx(0.8)
    assert rows[3][2] == pytest.approx(0.3)


def test_missing_pixel_fails():
    text = log_text(step_flags()).replace("decision pixel 12 ", "decision pixel 99 ")
    with pytest.raises(decisions.DecisionError):
        decisions.read_decisions(text)


def test_garbled_line_fails():
    text = log_text(step_flags()).replace("neg 0 response_mv 0.0\ndecision pixel 3", "neg x response_mv 0.0\ndecision pixel 3")
    with pytest.raises(decisions.DecisionError):
        decisions.read_decisions(text)


def test_flag_that_is_not_a_bit_fails():
    text = log_text(step_flags()).replace("decision pixel 8 pos 1", "decision pixel 8 pos 2")
    with pytest.raises(decisions.DecisionError):
        decisions.read_decisions(text)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="no log"):
        decisions.main(["--log", str(tmp_path / "run.log"), "--positive", "8"])


def test_main_prints_the_count(tmp_path, capsys):
    log = tmp_path / "run.log"
    flags = step_flags()
    flags[0] = (0, 1)
    log.write_text(log_text(flags))
    decisions.main(["--log", str(log), "--positive", "8", "--negative", "7"])
    assert "wrong_decisions = 1" in capsys.readouterr().out


def test_margins_take_the_weaker_lobe_in_either_order():
    responses = [0.0] * 16
    responses[8], responses[7], responses[9] = 12.0, -9.0, 3.0
    rows = decisions.read_decisions(log_text(step_flags(), responses))
    assert decisions.margins(rows, {8}, {7}) == (9.0, 3.0)
    responses[8], responses[7], responses[6] = 9.0, -12.0, -3.5
    rows = decisions.read_decisions(log_text(step_flags(), responses))
    assert decisions.margins(rows, {8}, {7}) == (9.0, 3.5)


def test_a_lobe_of_the_wrong_sign_is_negative():
    responses = [0.0] * 16
    responses[8], responses[7] = 12.0, 2.0
    rows = decisions.read_decisions(log_text(step_flags(), responses))
    assert decisions.margins(rows, {8}, {7})[0] == -2.0


def test_main_prints_right_and_window(tmp_path, capsys):
    responses = [0.5] * 16
    responses[8], responses[7] = 10.0, -8.0
    log = tmp_path / "run.log"
    log.write_text(log_text(step_flags(), responses))
    decisions.main(["--log", str(log), "--positive", "8", "--negative", "7"])
    out = capsys.readouterr().out
    assert "right = 1" in out
    assert "window_mv = 7.5" in out


def dim_text(flags):
    return log_text(flags).replace("decision pixel", "decision_dim pixel")


def test_the_dim_set_is_read_apart_from_the_first():
    dim = step_flags()
    dim[9] = (1, 0)
    text = log_text(step_flags()) + dim_text(dim)
    assert decisions.wrong_decisions(decisions.read_decisions(text), {8}, {7}) == 0
    assert decisions.wrong_decisions(decisions.read_decisions(text, decisions.DIM), {8}, {7}) == 1


def test_either_set_may_come_first_in_the_log():
    dim = step_flags()
    dim[7], dim[8] = dim[8], dim[7]
    first_then_dim = log_text(step_flags()) + dim_text(dim)
    dim_then_first = dim_text(dim) + log_text(step_flags())
    for text in (first_then_dim, dim_then_first):
        assert decisions.wrong_decisions(decisions.read_decisions(text, decisions.DIM), {8}, {7}) == 2
        assert decisions.wrong_decisions(decisions.read_decisions(text), {8}, {7}) == 0


def test_garbled_dim_line_fails():
    text = log_text(step_flags()) + dim_text(step_flags()).replace("decision_dim pixel 5 pos 0", "decision_dim pixel 5 pos ?")
    with pytest.raises(decisions.DecisionError):
        decisions.read_decisions(text, decisions.DIM)


def test_main_prints_the_dim_count(tmp_path, capsys):
    dim = step_flags()
    dim[9] = (1, 0)
    dim[10] = (1, 0)
    dim[8] = (0, 0)
    log = tmp_path / "run.log"
    log.write_text(log_text(step_flags()) + dim_text(dim))
    decisions.main(["--log", str(log), "--positive", "8", "--negative", "7", "--dim"])
    out = capsys.readouterr().out
    assert "wrong_decisions = 0" in out
    assert "wrong_decisions_dim = 3" in out


def test_a_missing_dim_set_fails_when_asked_for(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_text(step_flags()))
    with pytest.raises(SystemExit, match="no 'decision_dim' lines"):
        decisions.main(["--log", str(log), "--positive", "8", "--negative", "7", "--dim"])


def vref_lines(first_1, settled_1, first_2, settled_2):
    return (f"vref_settling power_up 1 first_v {first_1} settled_v {settled_1}\n"
            f"vref_settling power_up 2 first_v {first_2} settled_v {settled_2}\n")


def test_vref_error_is_the_larger_distance_in_either_order():
    rows = decisions.read_vref_settling(vref_lines(1.1030, 1.1000, 1.1000, 1.1005))
    assert decisions.vref_first_error_mv(rows) == pytest.approx(3.0)
    rows = decisions.read_vref_settling(vref_lines(1.1000, 1.1005, 1.1030, 1.1000))
    assert decisions.vref_first_error_mv(rows) == pytest.approx(3.0)


def test_vref_below_its_settled_value_counts_as_much_as_above():
    rows = decisions.read_vref_settling(vref_lines(1.0960, 1.1000, 1.1, 1.1))
    assert decisions.vref_first_error_mv(rows) == pytest.approx(4.0)


def test_missing_or_garbled_vref_lines_fail():
    with pytest.raises(decisions.DecisionError, match="no 'vref_settling'"):
        decisions.read_vref_settling(log_text(step_flags()))
    with pytest.raises(decisions.DecisionError, match="unreadable"):
        decisions.read_vref_settling("vref_settling power_up 1 first_v nan? settled_v 1.1\n")
    with pytest.raises(decisions.DecisionError, match="two vref"):
        decisions.read_vref_settling(vref_lines(1.1, 1.1, 1.1, 1.1).replace("power_up 2", "power_up 1"))


def test_main_prints_vref_first(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(log_text(step_flags()) + vref_lines(1.1002, 1.1, 1.1, 1.1))
    decisions.main(["--log", str(log), "--positive", "8", "--negative", "7", "--vref"])
    assert "vref_first_mv = 0.2" in capsys.readouterr().out


def map_text(flags, label="map", gap_ns=3.0, power_up=1):
    lines = [f"frame power_up {power_up} valid_gap_ns {gap_ns}"]
    lines += [f"{label} pixel {pixel} pos {pos} neg {neg}" for pixel, (pos, neg) in enumerate(flags)]
    return "\n".join(lines) + "\n"


def test_maps_that_match_the_flags_have_no_error():
    text = log_text(step_flags()) + map_text(step_flags())
    rows = decisions.read_decisions(text)
    maps = decisions.read_maps(text)
    gaps = decisions.read_frame_gaps(text)
    assert decisions.map_errors(maps, rows, gaps[1]) == 0


def test_each_differing_map_bit_counts():
    flags = step_flags()
    wrong = list(flags)
    wrong[7], wrong[8] = wrong[8], wrong[7]
    rows = decisions.read_decisions(log_text(flags))
    maps = decisions.read_maps(map_text(wrong))
    assert decisions.map_errors(maps, rows, 0.0) == 4
    # the same swap read the other way round
    rows = decisions.read_decisions(log_text(wrong))
    maps = decisions.read_maps(map_text(flags))
    assert decisions.map_errors(maps, rows, 0.0) == 4


def test_an_empty_map_against_a_step_misses_both_edges():
    rows = decisions.read_decisions(log_text(step_flags()))
    maps = decisions.read_maps(map_text([(0, 0)] * 16))
    assert decisions.map_errors(maps, rows, 0.0) == 2


def test_a_late_frame_pulse_counts_once():
    rows = decisions.read_decisions(log_text(step_flags()))
    maps = decisions.read_maps(map_text(step_flags()))
    assert decisions.map_errors(maps, rows, 1000.0) == 1
    assert decisions.map_errors(maps, rows, -1000.0) == 1


def test_map_lines_of_the_second_power_up_are_kept_apart():
    text = map_text(step_flags()) + map_text([(0, 0)] * 16, label="map_dim", power_up=2)
    assert decisions.read_maps(text)[8] == (1, 0)
    assert decisions.read_maps(text, "map_dim")[8] == (0, 0)
    assert decisions.read_frame_gaps(text) == {1: 3.0, 2: 3.0}


def test_missing_map_pixel_fails():
    text = map_text(step_flags()).replace("map pixel 5 ", "map pixel 50 ")
    with pytest.raises(decisions.DecisionError):
        decisions.read_maps(text)


def test_garbled_map_bit_fails():
    text = map_text(step_flags()).replace("map pixel 3 pos 0", "map pixel 3 pos 0.5")
    with pytest.raises(decisions.DecisionError):
        decisions.read_maps(text)


def test_the_frame_node_in_the_operating_point_listing_is_not_a_frame_line():
    text = "frame                                        0\n" + map_text(step_flags())
    assert decisions.read_frame_gaps(text) == {1: 3.0}


def test_garbled_frame_line_fails():
    text = map_text(step_flags()).replace("valid_gap_ns 3.0", "valid_gap_ns late")
    with pytest.raises(decisions.DecisionError):
        decisions.read_frame_gaps(text)


def test_missing_frame_line_fails():
    with pytest.raises(decisions.DecisionError):
        decisions.read_frame_gaps(log_text(step_flags()))


def test_main_prints_map_errors_and_fails_without_maps(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(log_text(step_flags()) + map_text(step_flags()))
    decisions.main(["--positive", "8", "--negative", "7", "--maps", "--log", str(log)])
    assert "map_errors = 0" in capsys.readouterr().out
    log.write_text(log_text(step_flags()))
    with pytest.raises(SystemExit, match="frame"):
        decisions.main(["--positive", "8", "--negative", "7", "--maps", "--log", str(log)])

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import margin  # noqa: E402

GAIN = 4.0
# DAC shift of each compare at the output, thr = 7 codes of 2 mV
SHIFT = 14.0


def step_inputs():
    inputs = [0.5 * ((pixel % 3) - 1) for pixel in range(16)]
    inputs[6] = -2.0
    inputs[7] = -11.0
    inputs[8] = 13.0
    inputs[9] = 3.0
    return inputs


def log_text(inputs, gain=GAIN, shift=SHIFT):
    lines = ["some ngspice output", "trim_code = 31"]
    for pixel, value in enumerate(inputs):
        positive = gain * value - shift
        negative = gain * value + shift
        lines.append(
            f"compare pixel {pixel} positive_out_mv {positive:.6g} positive_in_mv {value:.6g}"
            f" negative_out_mv {negative:.6g} negative_in_mv {value:.6g}"
        )
    return "\n".join(lines) + "\n"


def worst(text):
    rows = margin.read_compares(text)
    gain = margin.readout_gain(rows)
    margins = margin.compare_margins(rows, gain, {8}, {7})
    return min(margins.items(), key=lambda item: item[1])


def test_gain_comes_from_the_compares():
    rows = margin.read_compares(log_text(step_inputs(), gain=3.5))
    assert margin.readout_gain(rows) == pytest.approx(3.5, rel=1e-4)


def test_margin_of_a_clean_step():
    # threshold 3.5 mV: the weakest is pixel 9 at 3 mV, 0.5 mV inside
    (pixel, compare), value = worst(log_text(step_inputs()))
    assert value == pytest.approx(0.5, abs=1e-4)
    assert (pixel, compare) == (9, "positive")


def test_weak_lobe_sets_the_margin():
    inputs = step_inputs()
    inputs[7] = -3.8
    (pixel, compare), value = worst(log_text(inputs))
    assert value == pytest.approx(0.3, abs=1e-4)
    assert (pixel, compare) == (7, "negative")


def test_worst_is_picked_in_both_orders():
    first = step_inputs()
    first[2], first[12] = -3.25, 1.0
    second = step_inputs()
    second[2], second[12] = 1.0, -3.25
    for inputs, pixel in ((first, 2), (second, 12)):
        (found, compare), value = worst(log_text(inputs))
        assert (found, compare) == (pixel, "negative")
        assert value == pytest.approx(0.25, abs=1e-4)


def test_wrong_compare_is_negative():
    inputs = step_inputs()
    inputs[8] = 2.0
    (pixel, compare), value = worst(log_text(inputs))
    assert (pixel, compare) == (8, "positive")
    assert value == pytest.approx(-1.5, abs=1e-4)


def test_swapped_edge_gives_negative_margin():
    inputs = step_inputs()
    inputs[7], inputs[8] = inputs[8], inputs[7]
    _, value = worst(log_text(inputs))
    assert value < -10


def test_missing_pixel_fails():
    text = log_text(step_inputs()).replace("compare pixel 5 ", "compare pixel 55 ")
    with pytest.raises(margin.MarginError):
        margin.read_compares(text)


def test_garbled_line_fails():
    text = log_text(step_inputs()).replace("negative_in_mv 13", "negative_in_mv x13")
    with pytest.raises(margin.MarginError):
        margin.read_compares(text)


def test_flat_inputs_fail():
    text = log_text([0.0] * 16)
    rows = margin.read_compares(text)
    with pytest.raises(margin.MarginError):
        margin.readout_gain(rows)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        margin.main(["--log", str(tmp_path / "run.log")])


def test_main_prints_the_margin(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(log_text(step_inputs()))
    margin.main(["--log", str(log), "--positive", "8", "--negative", "7"])
    printed = capsys.readouterr().out
    assert "margin_mv = 0.5" in printed
    assert "compare_gain = 4" in printed


def threshold_log(positive_threshold, negative_threshold, gain=GAIN):
    """Compares whose input-referred thresholds are known, on a row with some spread of inputs."""
    lines = ["trim_code = 30"]
    for pixel, value in enumerate(step_inputs()):
        positive = gain * (value - positive_threshold)
        negative = gain * (value - negative_threshold)
        lines.append(
            f"compare pixel {pixel} positive_out_mv {positive:.6g} positive_in_mv {value:.6g}"
            f" negative_out_mv {negative:.6g} negative_in_mv {value:.6g}"
        )
    return "\n".join(lines) + "\n"


def test_half_widths_of_known_thresholds():
    # asymmetric on purpose, so a swapped pair or a lost sign shows
    rows = margin.read_compares(threshold_log(7.2, -6.4))
    gain = margin.readout_gain(rows)
    positive, negative = margin.half_widths(rows, gain)
    assert positive == pytest.approx(7.2, abs=1e-3)
    assert negative == pytest.approx(6.4, abs=1e-3)


def test_half_widths_follow_the_fitted_gain():
    # a threshold taken at the output, or with the gain twice over, would be off by the gain
    rows = margin.read_compares(threshold_log(7.0, -7.0, gain=2.0))
    positive, negative = margin.half_widths(rows, margin.readout_gain(rows))
    assert positive == pytest.approx(7.0, abs=1e-3)
    assert negative == pytest.approx(7.0, abs=1e-3)


def test_main_prints_the_half_widths(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(threshold_log(7.5, -6.5))
    margin.main(["--log", str(log)])
    printed = capsys.readouterr().out
    assert "half_width_positive_mv = 7.5\n" in printed
    assert "half_width_negative_mv = 6.5\n" in printed


def test_garbled_log_stops_with_its_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(threshold_log(7.5, -6.5).replace("positive_out_mv", "positive_out_mv nan", 1))
    with pytest.raises(SystemExit, match="unreadable compare line"):
        margin.main(["--log", str(log)])

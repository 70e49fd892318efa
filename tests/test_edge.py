import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import edge  # noqa: E402


def step_row(peak, dark=-0.010, tail=0.0):
    row = [0.0] * 16
    row[8], row[7], row[9], row[6] = peak, dark, 0.25 * peak, 0.25 * dark
    row[12] = tail
    return row


def log_text(peaks, tails=(0.0, 0.0, 0.0), flat=0.0001):
    lines = ["ngspice says hello"]
    for (background, peak), tail in zip(peaks.items(), tails):
        lines += [f"edge {background:g} 10 {p} {v}" for p, v in enumerate(step_row(peak, tail=tail))]
    for ratio, peak in ((3, 0.005), (100, 0.02)):
        lines += [f"edge 1e-10 {ratio} {p} {v}" for p, v in enumerate(step_row(peak))]
    for background in (1e-11, 1e-8):
        lines += [f"flat {background:g} {p} {flat if p == 0 else 0.0}" for p in range(16)]
    return "\n".join(lines) + "\n"


PEAKS = {1e-11: 0.010, 1e-10: 0.012, 1e-9: 0.014}


def test_spread_is_the_largest_distance_from_the_mean():
    result = edge.figures(*edge.read_responses(log_text(PEAKS)))
    assert result["peak_spread_pct"] == pytest.approx(100 * 0.002 / 0.012)
    assert result["peak_100p_mv"] == pytest.approx(12.0)
    assert result["peak_10to1_mv"] == pytest.approx(12.0)
    assert result["peak_3to1_mv"] == pytest.approx(5.0)
    assert result["peak_100to1_mv"] == pytest.approx(20.0)


def test_spread_does_not_depend_on_which_background_is_largest():
    reversed_peaks = {1e-11: 0.014, 1e-10: 0.012, 1e-9: 0.010}
    one = edge.figures(*edge.read_responses(log_text(PEAKS)))
    other = edge.figures(*edge.read_responses(log_text(reversed_peaks)))
    assert one["peak_spread_pct"] == pytest.approx(other["peak_spread_pct"])


@pytest.mark.parametrize("tails", [(0.001, 0.0, 0.0), (0.0, 0.0, -0.0014)])
def test_tail_is_the_worst_ratio_in_either_order(tails):
    result = edge.figures(*edge.read_responses(log_text(PEAKS, tails)))
    assert result["tail_pct"] == pytest.approx(10.0)


def test_flat_offset_takes_the_magnitude():
    result = edge.figures(*edge.read_responses(log_text(PEAKS, flat=-0.0004)))
    assert result["flat_offset_mv"] == pytest.approx(0.4)


def test_negative_peak_fails():
    with pytest.raises(edge.EdgeError, match="not a positive"):
        edge.figures(*edge.read_responses(log_text({1e-11: -0.010, 1e-10: 0.012, 1e-9: 0.014})))


def test_missing_background_fails():
    text = "\n".join(line for line in log_text(PEAKS).splitlines() if not line.startswith("edge 1e-09 "))
    with pytest.raises(edge.EdgeError, match="no 10:1 step"):
        edge.figures(*edge.read_responses(text))


def test_short_row_fails():
    text = log_text(PEAKS).replace("edge 1e-10 10 15 0.0\n", "")
    with pytest.raises(edge.EdgeError, match="15 pixels"):
        edge.read_responses(text)


def test_garbled_value_fails():
    text = log_text(PEAKS).replace("edge 1e-10 10 8 0.012", "edge 1e-10 10 8 nope")
    with pytest.raises(edge.EdgeError, match="unreadable"):
        edge.read_responses(text)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="no log"):
        edge.main(["--log", str(tmp_path / "run.log")])

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import datasheet_plots  # noqa: E402


def write_sample(spec, corner, index, before, after):
    folder = spec / "cal_offset" / f"{corner}_sample_{index}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"noise\noffset_before_mv = {before}\noffset_after_mv = {after}\n")


def test_offsets_keep_each_sample_and_sign(tmp_path):
    for corner in datasheet_plots.CORNERS:
        write_sample(tmp_path, corner, 1, 4.5, -0.375)
        write_sample(tmp_path, corner, 2, -1.5, 0.25)
    found = datasheet_plots.offsets(tmp_path)
    assert found["slow"] == ([4.5, -1.5], [-0.375, 0.25])


def test_sample_without_its_figures_fails(tmp_path):
    for corner in datasheet_plots.CORNERS:
        write_sample(tmp_path, corner, 1, 1.5, 0.1)
    (tmp_path / "cal_offset" / "fast_sample_1" / "run.log").write_text("offset_before_mv = 1.5\n")
    with pytest.raises(datasheet_plots.PlotError, match="lacks"):
        datasheet_plots.offsets(tmp_path)


def test_missing_corner_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, 1.5, 0.1)
    with pytest.raises(datasheet_plots.PlotError, match="no samples at slow"):
        datasheet_plots.offsets(tmp_path)


def test_edge_rows_in_millivolts(tmp_path):
    for corner in datasheet_plots.CORNERS:
        folder = tmp_path / "edge_light" / corner
        folder.mkdir(parents=True)
        lines = [f"edge {b:g} 10 {p} {0.002 * (p - 7.5):g}" for b in datasheet_plots.BACKGROUNDS for p in range(16)]
        (folder / "run.log").write_text("\n".join(lines) + "\n")
    rows = datasheet_plots.edge_rows(tmp_path)
    assert rows["fast"][1e-10][8] == pytest.approx(1.0)
    assert rows["tt"][1e-11][7] == pytest.approx(-1.0)


def test_edge_log_missing_fails(tmp_path):
    with pytest.raises(datasheet_plots.PlotError, match="missing"):
        datasheet_plots.edge_rows(tmp_path)


def test_contrast_points_from_the_record(tmp_path):
    for corner in datasheet_plots.CORNERS:
        folder = tmp_path / f"model_contrast-{corner}"
        folder.mkdir()
        (folder / "sim.txt").write_text(
            f"model_contrast {corner}: peak_error_pct=3.1, peak_c1p2_mv=1.1, model_peak_c1p2_mv=1.09, "
            "peak_c1000_mv=40.5, model_peak_c1000_mv=38.25\n")
    points = datasheet_plots.contrast(tmp_path)
    assert points["fast"] == [(1.2, 1.09, 1.1), (1000.0, 38.25, 40.5)]


def test_contrast_record_missing_fails(tmp_path):
    with pytest.raises(datasheet_plots.PlotError, match="missing"):
        datasheet_plots.contrast(tmp_path)

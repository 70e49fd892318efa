import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import placement_yield  # noqa: E402


def samples(folder, flags):
    for index, flag in enumerate(flags, start=1):
        sample = folder / f"slow_sample_{index}"
        sample.mkdir()
        (sample / "post.log").write_text(f"wrong_decisions = {1 - flag}\nright = {flag}\nlobe_min_mv = 8\n")


def test_counts_right_samples(tmp_path):
    samples(tmp_path, [1, 0, 1, 1, 0])
    assert placement_yield.count_right(tmp_path) == (3, 5)


def test_page_names_the_count_and_command(tmp_path):
    samples(tmp_path, [1, 1, 0])
    out = tmp_path / "yield.md"
    placement_yield.main([str(tmp_path), "--command", "signoff sim X", "--out", str(out)])
    text = out.read_text()
    assert "2 of 3" in text
    assert "signoff sim X" in text


def test_missing_post_log_fails(tmp_path):
    samples(tmp_path, [1, 1])
    (tmp_path / "slow_sample_2" / "post.log").unlink()
    with pytest.raises(placement_yield.YieldError):
        placement_yield.count_right(tmp_path)


def test_garbled_flag_fails(tmp_path):
    samples(tmp_path, [1])
    (tmp_path / "slow_sample_1" / "post.log").write_text("right = yes\n")
    with pytest.raises(placement_yield.YieldError):
        placement_yield.count_right(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        placement_yield.main([str(tmp_path), "--command", "x", "--out", str(tmp_path / "y.md")])


def test_short_run_fails(tmp_path):
    samples(tmp_path, [1, 1, 1])
    with pytest.raises(SystemExit):
        placement_yield.main([str(tmp_path), "--command", "x", "--out", str(tmp_path / "y.md"), "--expect", "100"])

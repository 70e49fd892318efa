import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import flat_field  # noqa: E402


def write_run(folder, responses_by_sample):
    folder.mkdir(parents=True, exist_ok=True)
    for index, responses in enumerate(responses_by_sample, start=1):
        sample = folder / f"slow_iph0_1e-10_sample_{index}"
        sample.mkdir()
        lines = ["trim_code = 31"]
        for pixel, value in enumerate(responses):
            lines.append(f"decision pixel {pixel} pos 0 neg 0 response_mv {value}")
        (sample / "run.log").write_text("\n".join(lines) + "\n")


def test_sigma_pools_pixels_and_samples(tmp_path):
    # two samples of +1 and -1 mV about a 0.5 mV mean: sigma of 32 values is sqrt(32 / 31)
    first = [1.5, -0.5] * 8
    second = [-0.5, 1.5] * 8
    write_run(tmp_path / "run", [first, second])
    samples = flat_field.run_responses(tmp_path / "run", expect=2)
    mean, sigma, largest = flat_field.spread(samples)
    assert mean == pytest.approx(0.5)
    assert sigma == pytest.approx(math.sqrt(32 / 31))
    assert largest == pytest.approx(1.5)


def test_page_names_levels_and_commands(tmp_path):
    # 48 values of +-0.2 mV: sigma is 0.2 sqrt(48 / 47)
    write_run(tmp_path / "dim", [[0.2, -0.2] * 8] * 3)
    write_run(tmp_path / "bright", [[0.4, -0.4] * 8] * 3)
    out = tmp_path / "flat_field.md"
    flat_field.main(["--level", "100 pA", str(tmp_path / "dim"), "--level", "1 nA", str(tmp_path / "bright"),
                     "--command", "signoff sim one", "--command", "signoff sim two", "--expect", "3",
                     "--out", str(out)])
    text = out.read_text()
    assert "| 100 pA | 3 | 0.000 mV | 0.202 mV | 0.200 mV |" in text
    assert "| 1 nA | 3 | 0.000 mV | 0.404 mV | 0.400 mV |" in text
    assert "signoff sim one\nsignoff sim two\n" in text
    assert "tools/flat_field.py" in text


def test_missing_sample_log_fails(tmp_path):
    write_run(tmp_path / "run", [[0.1] * 16, [0.2] * 16])
    (tmp_path / "run" / "slow_iph0_1e-10_sample_2" / "run.log").unlink()
    with pytest.raises(SystemExit, match="sample_2: no run.log"):
        flat_field.main(["--level", "100 pA", str(tmp_path / "run"), "--command", "x"])


def test_short_run_fails(tmp_path):
    write_run(tmp_path / "run", [[0.1] * 16, [0.2] * 16])
    with pytest.raises(SystemExit, match="2 samples .* expected 30"):
        flat_field.main(["--level", "100 pA", str(tmp_path / "run"), "--command", "x", "--expect", "30"])


def test_garbled_log_fails(tmp_path):
    write_run(tmp_path / "run", [[0.1] * 16, [0.2] * 16])
    log = tmp_path / "run" / "slow_iph0_1e-10_sample_1" / "run.log"
    log.write_text(log.read_text().replace("response_mv 0.1\n", "response_mv zero\n", 1))
    with pytest.raises(SystemExit, match="sample_1: unreadable decision line"):
        flat_field.main(["--level", "100 pA", str(tmp_path / "run"), "--command", "x"])


def test_missing_pixel_fails(tmp_path):
    write_run(tmp_path / "run", [[0.1] * 15])
    with pytest.raises(SystemExit, match=r"no decision for pixels \[15\]"):
        flat_field.main(["--level", "100 pA", str(tmp_path / "run"), "--command", "x"])


def test_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no sample folders"):
        flat_field.main(["--level", "100 pA", str(tmp_path), "--command", "x"])

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import light  # noqa: E402


def write(tmp_path, lines):
    path = tmp_path / "light.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_default_pattern_is_a_step_on_100_pa():
    currents = light.read_pattern(ROOT / "tests/cases/light_step_100p.txt")
    assert currents[:8] == [100e-12] * 8
    assert currents[8:] == [1e-9] * 8


def test_comments_and_blank_lines_are_skipped(tmp_path):
    path = write(tmp_path, ["# dim row", ""] + ["1e-11"] * 15 + ["1e-8  # brightest"])
    assert light.read_pattern(path)[-1] == 1e-8


def test_wrong_count_fails(tmp_path):
    with pytest.raises(light.LightError, match="15 photocurrents"):
        light.read_pattern(write(tmp_path, ["1e-10"] * 15))


def test_value_that_is_not_a_number_names_its_line(tmp_path):
    lines = ["1e-10"] * 16
    lines[4] = "100p"
    with pytest.raises(light.LightError, match="line 5"):
        light.read_pattern(write(tmp_path, lines))


@pytest.mark.parametrize("value", ["9e-12", "2e-8", "-1e-10", "nan"])
def test_current_outside_the_range_names_its_line(tmp_path, value):
    lines = ["1e-10"] * 16
    lines[10] = value
    with pytest.raises(light.LightError, match="line 11"):
        light.read_pattern(write(tmp_path, lines))


def test_missing_file_fails(tmp_path):
    with pytest.raises(light.LightError, match="no such"):
        light.read_pattern(tmp_path / "absent.txt")


def test_parameters_follow_the_pixel_order():
    text = light.spice_params([1e-11 * (pixel + 1) for pixel in range(16)])
    assert text.splitlines()[0] == ".param iph0=1e-11"
    assert text.splitlines()[15] == ".param iph15=1.6e-10"

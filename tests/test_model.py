import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402
import modelfit  # noqa: E402

THERMAL = modelfit.thermal_voltage(27)


# fits on synthetic data
def test_receptor_law_is_recovered():
    light = np.logspace(-11, -8, 10)
    outputs = 0.68 + 0.072 * np.log10(light / 1e-12)
    slope, offset = modelfit.fit_receptor(light, outputs)
    assert slope == pytest.approx(0.072, rel=1e-6)
    assert offset == pytest.approx(0.68, rel=1e-6)


def test_receptor_slope_keeps_its_sign():
    light = np.logspace(-11, -8, 10)
    slope, _ = modelfit.fit_receptor(light, 1.2 - 0.065 * np.log10(light / 1e-12))
    assert slope == pytest.approx(-0.065, rel=1e-6)


def element_currents(difference, ibias, k, n):
    shape = np.tanh(difference / (2 * n * THERMAL))
    return ibias * (1 + (k + 0.5) * shape), ibias * (1 - (k + 0.5) * shape)


@pytest.mark.parametrize("ibias, k, n", [(26e-9, 2.0, 1.6), (13e-9, 1.0, 1.1), (50e-9, 4.0, 2.2)])
def test_element_law_is_recovered(ibias, k, n):
    difference = np.linspace(-0.3, 0.3, 121)
    fitted = modelfit.fit_element(difference, *element_currents(difference, ibias, k, n), THERMAL)
    assert fitted == pytest.approx((ibias, k, n), rel=2e-3)


def test_element_with_swapped_nodes_fails():
    difference = np.linspace(-0.3, 0.3, 121)
    into_a, into_b = element_currents(difference, 26e-9, 2.0, 1.6)
    with pytest.raises(modelfit.ModelError, match="wrong way"):
        modelfit.fit_element(difference, into_b, into_a, THERMAL)


def test_element_without_bias_fails():
    difference = np.linspace(-0.3, 0.3, 121)
    with pytest.raises(modelfit.ModelError, match="not a bias current"):
        modelfit.fit_element(difference, np.zeros(121), np.zeros(121), THERMAL)


def test_follower_slope_is_recovered():
    extra = np.linspace(-40e-9, 60e-9, 21)
    outputs = 1.25 + 0.05 * np.log((95e-9 - extra) / 95e-9)
    assert modelfit.fit_follower_slope(extra, outputs, 95e-9) == pytest.approx(0.05, rel=1e-6)


def test_follower_draw_beyond_its_current_fails():
    extra = np.linspace(0, 100e-9, 11)
    with pytest.raises(modelfit.ModelError, match="reaches the device current"):
        modelfit.fit_follower_slope(extra, np.zeros(11), 95e-9)


@pytest.mark.parametrize("gain", [4.3, -4.3])
def test_readout_gain_and_offset_are_recovered(gain):
    inputs = np.linspace(-0.04, 0.04, 21)
    outputs = gain * (inputs - 0.002)
    fitted_gain, offset = modelfit.fit_readout(inputs, outputs)
    assert fitted_gain == pytest.approx(gain, rel=1e-6)
    assert offset == pytest.approx(0.002, rel=1e-6)


# peak error
def row(peak, dark):
    values = {pixel: 0.0 for pixel in range(16)}
    values[8], values[7] = peak, dark
    return values


BACKGROUNDS = [1e-11, 1e-10, 1e-9]


def steps(peaks):
    return {(background, 10): row(peak, -0.8 * peak) for background, peak in zip(BACKGROUNDS, peaks)}


@pytest.mark.parametrize("model_peaks", [(0.0132, 0.014, 0.014), (0.0168, 0.014, 0.014)])
def test_peak_error_counts_a_model_above_or_below(model_peaks):
    _, error = modelfit.peak_errors(steps(model_peaks), steps((0.014, 0.014, 0.014)), BACKGROUNDS)
    assert error == pytest.approx(100 * abs(model_peaks[0] - 0.014) / 0.014)


def test_peak_error_is_the_worst_background_in_either_order():
    transistor = steps((0.014, 0.014, 0.014))
    one = modelfit.peak_errors(steps((0.0147, 0.014, 0.0126)), transistor, BACKGROUNDS)[1]
    other = modelfit.peak_errors(steps((0.0126, 0.014, 0.0147)), transistor, BACKGROUNDS)[1]
    assert one == pytest.approx(10.0)
    assert other == pytest.approx(10.0)


def test_peak_is_the_largest_magnitude_on_either_lobe():
    assert modelfit.peak(row(0.010, -0.012)) == pytest.approx(0.012)


def test_missing_background_fails():
    transistor = steps((0.014, 0.014, 0.014))
    model = steps((0.014, 0.014, 0.014))
    del model[(1e-9, 10)]
    with pytest.raises(modelfit.ModelError, match="model: no 10:1 step on 1e-09"):
        modelfit.peak_errors(model, transistor, BACKGROUNDS)


# ngspice output
def test_table_is_read_by_column(tmp_path):
    table = tmp_path / "element.txt"
    table.write_text(" v-sweep i(vsm7) i(vsm8)\n -0.1 1e-9 2e-9\n 0.1 3e-9 4e-9\n")
    columns = modelfit.read_table(table, ["v-sweep", "i(vsm8)"])
    assert list(columns["i(vsm8)"]) == [2e-9, 4e-9]


def test_missing_table_fails(tmp_path):
    with pytest.raises(modelfit.ModelError, match="no simulation output"):
        modelfit.read_table(tmp_path / "element.txt", ["v-sweep"])


@pytest.mark.parametrize("text, message", [
    (" v-sweep i(vsm7)\n -0.1 nan(ind)\n", "unreadable row"),
    (" v-sweep i(vsm7)\n -0.1\n", "unreadable row"),
    (" v-sweep i(vsm7)\n", "no rows"),
    (" v-sweep i(vsm9)\n -0.1 1e-9\n", "no column i\\(vsm7\\)"),
])
def test_garbled_table_fails(tmp_path, text, message):
    table = tmp_path / "element.txt"
    table.write_text(text)
    with pytest.raises(modelfit.ModelError, match=message):
        modelfit.read_table(table, ["v-sweep", "i(vsm7)"])


def test_garbled_edge_line_fails():
    text = "\n".join(f"edge 1e-10 10 {pixel} {'x' if pixel == 8 else 0.0}" for pixel in range(16))
    with pytest.raises(modelfit.ModelError, match="model row: unreadable"):
        model_bench.read_steps(text, "model row")


def test_failed_ngspice_run_fails(tmp_path):
    deck = "broken deck\nr1 a 0 1k\nv1 a 0 nonsense(\n.control\nop\n.endc\n.end\n"
    with pytest.raises(modelfit.ModelError, match="ngspice run broken failed"):
        model_bench.run_ngspice(deck, "broken", tmp_path)


def test_bench_outside_signoff_exits_non_zero():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "tools/model_bench.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "runs under signoff" in result.stderr


def contrast_text(ratios, scale=1.0):
    lines = []
    for ratio in ratios:
        for pixel in range(16):
            value = scale * ratio * (1e-3 if pixel == 8 else -0.5e-3 if pixel == 7 else 0)
            lines.append(f"contrast {ratio:g} {pixel} {value:g}")
    return "\n".join(lines) + "\n"


def test_contrast_peaks_keep_each_ratio():
    peaks = modelfit.read_contrast(contrast_text([1.2, 1000]))
    assert peaks[1.2] == pytest.approx(1.2e-3)
    assert peaks[1000] == pytest.approx(1.0)


def test_contrast_peak_is_the_larger_lobe_either_sign():
    peaks = modelfit.read_contrast(contrast_text([3], scale=-1.0))
    assert peaks[3] == pytest.approx(3e-3)


def test_contrast_garbled_or_short_fails():
    with pytest.raises(modelfit.ModelError, match="unreadable"):
        modelfit.read_contrast("contrast 30 12 7.864Note: Starting dynamic gmin stepping\n")
    with pytest.raises(modelfit.ModelError, match="pixels"):
        modelfit.read_contrast("\n".join(contrast_text([2]).splitlines()[:15]))
    with pytest.raises(modelfit.ModelError, match="no contrast"):
        modelfit.read_contrast("edge 1e-11 10 0 0.1\n")

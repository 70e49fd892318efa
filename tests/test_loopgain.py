import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import loopgain  # noqa: E402

TOOL = ROOT / "tools/loopgain.py"
TOLERANCE_DEG = 0.5


# loop model
# The driver pushes -g(s) vb into node a against its own admittance yd, the load side draws yl,
# so the loop gain is g/(yd + yl) whatever the split between yd and yl.
def two_pole(gain, first_pole_hz, driver_conductance, load_conductance, load_capacitance):
    def parts(frequency):
        s = 2j * math.pi * frequency
        transadmittance = gain * (driver_conductance + load_conductance) / (1 + s / (2 * math.pi * first_pole_hz))
        return transadmittance, driver_conductance, load_conductance + s * load_capacitance
    return parts


def injections(parts, frequency):
    g, yd, yl = parts(frequency)
    vb = yd / (yd + g + yl)
    va = vb - 1
    node = 1 / (g + yd + yl)
    iv = (g + yd) * node
    return va, vb, iv


def true_margin(parts, low=1.0, high=1e9):
    """Phase margin of g/(yd + yl) by bisection on |T| = 1, independent of the tool."""
    def loop(frequency):
        g, yd, yl = parts(frequency)
        return g / (yd + yl)
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(loop(low))), low


def write_loop(path, parts, points_per_decade=40, start=1.0, stop=1e8, flip_current=False):
    decades = math.log10(stop / start)
    lines = ["frequency va va vb vb iv iv"]
    for k in range(int(decades * points_per_decade) + 1):
        frequency = start * 10 ** (k / points_per_decade)
        va, vb, iv = injections(parts, frequency)
        if flip_current:
            iv = -iv
        lines.append(" ".join(f"{value:.10e}" for value in
                              (frequency, va.real, va.imag, vb.real, vb.imag, iv.real, iv.imag)))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_tool(*arguments, env=None):
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)],
                          capture_output=True, text=True, env=env)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# known answers
STIFF = two_pole(gain=100, first_pole_hz=1e3, driver_conductance=1e-3, load_conductance=1e-5,
                 load_capacitance=1e-3 / (2 * math.pi * 50e3))
SOFT = two_pole(gain=100 / 11, first_pole_hz=1e3, driver_conductance=1e-5, load_conductance=1e-6,
                load_capacitance=1.1e-5 / (2 * math.pi * 10e3))


def test_tian_formula_recovers_the_loop():
    for frequency in (10.0, 1e4, 1e6):
        g, yd, yl = SOFT(frequency)
        va, vb, iv = injections(SOFT, frequency)
        voltage_ratio, current_ratio = loopgain.return_ratios({"va": [va], "vb": [vb], "iv": [iv]})[0]
        assert abs(loopgain.tian(voltage_ratio, current_ratio) - g / (yd + yl)) < 1e-9 * abs(g / (yd + yl))


@pytest.mark.parametrize("parts", [STIFF, SOFT])
def test_two_pole_margin(tmp_path, parts):
    expected, crossover = true_margin(parts)
    found_crossover, found = loopgain.loop_margin(write_loop(tmp_path / "loopgain_x.txt", parts))
    assert abs(found - expected) < TOLERANCE_DEG
    assert abs(found_crossover / crossover - 1) < 0.02


def test_tolerance_catches_a_factor_of_two():
    expected, _ = true_margin(STIFF)
    doubled = two_pole(gain=200, first_pole_hz=1e3, driver_conductance=1e-3, load_conductance=1e-5,
                       load_capacitance=1e-3 / (2 * math.pi * 50e3))
    assert abs(true_margin(doubled)[0] - expected) > 10 * TOLERANCE_DEG


def test_swapped_current_sign_is_not_read_as_the_margin(tmp_path):
    expected, _ = true_margin(SOFT)
    path = write_loop(tmp_path / "loopgain_x.txt", SOFT, flip_current=True)
    try:
        _, found = loopgain.loop_margin(path)
    except loopgain.LoopError:
        return
    assert abs(found - expected) > 10 * TOLERANCE_DEG


def test_positive_feedback_fails(tmp_path):
    inverted = two_pole(gain=-100 / 11, first_pole_hz=1e3, driver_conductance=1e-5, load_conductance=1e-6,
                        load_capacitance=1.1e-5 / (2 * math.pi * 10e3))
    with pytest.raises(loopgain.LoopError, match="not positive"):
        loopgain.loop_margin(write_loop(tmp_path / "loopgain_x.txt", inverted))


def test_voltage_injection_alone_over_reads(tmp_path):
    # driver resistance 100 kOhm against the load capacitance near the crossover
    expected, _ = true_margin(SOFT)
    path = write_loop(tmp_path / "loopgain_x.txt", SOFT)
    _, tian_margin = loopgain.loop_margin(path)
    _, voltage_margin = loopgain.loop_margin(path, method="voltage")
    assert abs(tian_margin - expected) < TOLERANCE_DEG
    assert voltage_margin - expected > 20


def test_ngspice_deck_of_ideal_elements(tmp_path):
    # the deck's elements are those of SOFT
    shutil.copy(ROOT / "tests/cases/two_pole.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "two_pole.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    result = run_tool(tmp_path / "loopgain_two_pole.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected, crossover = true_margin(SOFT)
    assert abs(values["phase_margin_deg"] - expected) < TOLERANCE_DEG
    assert abs(values["crossover_hz"] / crossover - 1) < 0.02
    assert values["voltage_only_margin_two_pole_deg"] - expected > 20


# worst of several loops
@pytest.mark.parametrize("order", [("stiff", "soft"), ("soft", "stiff")])
def test_lowest_margin_in_either_order(tmp_path, order):
    paths = {"stiff": write_loop(tmp_path / "loopgain_stiff.txt", STIFF),
             "soft": write_loop(tmp_path / "loopgain_soft.txt", SOFT)}
    result = run_tool(*(paths[name] for name in order))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    lowest = min(true_margin(STIFF)[0], true_margin(SOFT)[0])
    assert abs(values["phase_margin_deg"] - lowest) < TOLERANCE_DEG
    assert values["phase_margin_deg"] == min(values["phase_margin_stiff_deg"], values["phase_margin_soft_deg"])


def test_signoff_folder_is_searched(tmp_path):
    write_loop(tmp_path / "loopgain_soft.txt", SOFT)
    result = run_tool(env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert abs(figures(result.stdout)["phase_margin_deg"] - true_margin(SOFT)[0]) < TOLERANCE_DEG


# bad inputs
def test_missing_file(tmp_path):
    result = run_tool(tmp_path / "loopgain_none.txt")
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_no_files_in_the_folder(tmp_path):
    result = run_tool(env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "no loopgain_" in result.stderr


def test_empty_file(tmp_path):
    path = tmp_path / "loopgain_x.txt"
    path.write_text("")
    result = run_tool(path)
    assert result.returncode != 0
    assert "empty" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("frequency va va vb vb iv iv\n1 0.1 0 0.2 nan 0.3 0\n2 0.1 0 0.2 0 0.3 0\n", "not finite"),
    ("frequency va va vb vb iv iv\n1 0.1 0 0.2 0 0.3 0\n2 0.1 0 zero 0 0.3 0\n", "not a number"),
    ("frequency va va vb vb iv iv\n1 0.1 0 0.2 0 0.3 0\n2 0.1 0 0.2 0\n", "columns"),
    ("frequency va va vb vb\n1 0.1 0 0.2 0\n2 0.1 0 0.2 0\n", "iv"),
    ("1 0.1 0 0.2 0 0.3 0\n", "header"),
    ("frequency va va vb vb iv iv\n2 0.1 0 0.2 0 0.3 0\n1 0.1 0 0.2 0 0.3 0\n", "does not rise"),
])
def test_garbled_file(tmp_path, text, message):
    path = tmp_path / "loopgain_x.txt"
    path.write_text(text)
    result = run_tool(path)
    assert result.returncode != 0
    assert message in result.stderr


def test_sweep_that_misses_the_crossover(tmp_path):
    path = write_loop(tmp_path / "loopgain_x.txt", STIFF, start=1.0, stop=1e3)
    result = run_tool(path)
    assert result.returncode != 0
    assert "misses the crossover" in result.stderr

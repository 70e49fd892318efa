import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import threshold_window as window  # noqa: E402

GAIN = 4.0
CODE = 30
BENCH_THR = 9
STEP = {8: 10.0, 7: -9.0, 9: 3.5}


def ladder_mv(code):
    # 1 mV a code above the trim code and 2 mV a code below it, at the read-out input
    return -GAIN * (code - CODE) if code >= CODE else -2 * GAIN * (code - CODE)


def responses(lobes, shift=None):
    rows = {pixel: 0.5 if pixel % 2 else -0.5 for pixel in range(16)}
    rows.update(lobes)
    if shift:
        rows.update({pixel: rows[pixel] + value for pixel, value in shift.items()})
    return rows


def run_log(lobes, code=CODE, thr=BENCH_THR, ladder=True, shift=None):
    high, low = window.compare_codes(code, thr)
    lines = ["Circuit: OCORE placement", f"trim_code = {code}"]
    for pixel, response in responses(lobes, shift).items():
        positive = GAIN * response + ladder_mv(high)
        negative = GAIN * response + ladder_mv(low)
        lines.append(f"compare pixel {pixel} positive_out_mv {positive:g} positive_in_mv {response:g} "
                     f"negative_out_mv {negative:g} negative_in_mv {response:g}")
    if ladder:
        lines.append(f"ladder thr {thr}")
        lines += [f"ladder code {c} out_mv {ladder_mv(c):g}" for c in range(max(code - 15, 0), min(code + 15, 63) + 1)]
    return "\n".join(lines) + "\n"


def write_sample(folder, index, text, gain=GAIN):
    path = folder / f"slow_x_sample_{index}"
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)
    (path / "post.log").write_text(f"right = 1\ncompare_gain = {gain:g}\nmargin_mv = 1\n")
    return path


def test_step_is_right_only_where_both_thresholds_allow():
    code, rows = window.read_run(run_log(STEP), "x")
    thr, ladder = window.read_ladder(run_log(STEP), "x")
    runs = {1: (code, rows, GAIN, thr, ladder)}
    table = window.window(runs, window.PATTERNS["step"])
    # positive threshold t mV keeps pixel 9 (3.5 mV) out from t = 4, negative threshold -2t mV
    # flags pixel 7 (-9 mV) up to t = 4
    assert [t for t, row in table.items() if row[0] == 1] == [4]
    right, (margin, index, pixel, compare), high, low = table[4]
    assert margin == pytest.approx(0.5)
    assert (index, pixel, compare) == (1, 9, "positive")
    assert high == pytest.approx(4.0)
    assert low == pytest.approx(-8.0)
    # a miss gives the wrong side's distance as a negative margin
    assert table[6][1][0] == pytest.approx(-3.0)
    assert table[6][1][1:] == (1, 7, "negative")


def test_compare_codes_clip_at_the_dac_ends():
    assert window.compare_codes(58, 9) == (63, 49)
    assert window.compare_codes(5, 9) == (14, 0)


def test_least_margin_in_either_pixel_order():
    for first, second in ((1.0, 2.5), (2.5, 1.0)):
        outputs = {pixel: (-4.0 * 3, 4.0 * 3) for pixel in range(16)}
        outputs[3] = (-GAIN * first, GAIN * 3)
        outputs[12] = (-GAIN * second, GAIN * 3)
        right, worst = window.judge(outputs, GAIN, set(), set())
        assert right
        assert worst[0] == pytest.approx(min(first, second))
        assert worst[1] == (3 if first < second else 12)


def test_least_margin_in_either_sample_order():
    for order in ((1, 2), (2, 1)):
        runs = {}
        for index, shift in zip(order, (None, {9: 0.25})):
            text = run_log(STEP, shift=shift)
            code, rows = window.read_run(text, "x")
            thr, ladder = window.read_ladder(text, "x")
            runs[index] = (code, rows, GAIN, thr, ladder)
        table = window.window(dict(sorted(runs.items())), window.PATTERNS["step"])
        assert table[4][1][0] == pytest.approx(0.25)
        assert table[4][1][1] == order[1]


def test_bright_pixel_shares_the_step_ladder(tmp_path):
    write_sample(tmp_path / "step", 1, run_log(STEP))
    bright = {8: 12.0, 7: -8.0, 9: -8.0}
    write_sample(tmp_path / "bright", 1, run_log(bright, ladder=False))
    step = window.read_ladder_runs(tmp_path / "step", 1)
    runs = window.read_ladder_runs(tmp_path / "bright", 1, shared=step)
    table = window.window(runs, window.PATTERNS["bright"])
    # both side lobes at -8 mV need -2t above them, so t up to 3, and pixels at 0.5 mV need t >= 1
    assert [t for t, row in table.items() if row[0] == 1] == [1, 2, 3]
    assert table[3][1][0] == pytest.approx(2.0)


def test_bright_pixel_with_another_trim_code_fails(tmp_path):
    write_sample(tmp_path / "step", 1, run_log(STEP))
    write_sample(tmp_path / "bright", 1, run_log(STEP, code=31, ladder=False))
    step = window.read_ladder_runs(tmp_path / "step", 1)
    with pytest.raises(window.WindowError, match="trim code 31, but 30"):
        window.read_ladder_runs(tmp_path / "bright", 1, shared=step)


def test_direct_check_reports_the_signed_largest_difference(tmp_path):
    write_sample(tmp_path / "step", 1, run_log(STEP))
    write_sample(tmp_path / "step", 2, run_log(STEP))
    step = window.read_ladder_runs(tmp_path / "step", 2)
    direct = {1: window.read_run(run_log(STEP, thr=6, ladder=False), "x") + (GAIN,),
              2: window.read_run(run_log(STEP, thr=6, ladder=False, shift={4: 0.2}), "x") + (GAIN,)}
    (difference, where), agree, count = window.check_direct(step, direct, 6, window.PATTERNS["step"])
    assert difference == pytest.approx(-0.2)
    assert where == (2, 4, "positive")
    assert (agree, count) == (2, 2)


def test_direct_runs_by_thr_from_folder_names(tmp_path):
    for thr in (6, 12):
        for index in (1, 2):
            path = tmp_path / f"slow_thr_{thr}.0_sample_{index}"
            path.mkdir()
            (path / "run.log").write_text(run_log(STEP, thr=thr, ladder=False))
            (path / "post.log").write_text("compare_gain = 4\n")
    found = window.read_direct_runs(tmp_path, 2)
    assert sorted(found) == [6, 12]
    assert sorted(found[12]) == [1, 2]
    (tmp_path / "slow_thr_12.0_sample_2" / "run.log").unlink()
    with pytest.raises(window.WindowError, match="no run.log"):
        window.read_direct_runs(tmp_path, 2)


def test_missing_post_log_fails(tmp_path):
    path = write_sample(tmp_path, 1, run_log(STEP))
    (path / "post.log").unlink()
    with pytest.raises(window.WindowError, match="no post.log"):
        window.read_ladder_runs(tmp_path, 1)


def test_missing_sample_fails(tmp_path):
    write_sample(tmp_path, 1, run_log(STEP))
    with pytest.raises(window.WindowError, match="expected 1 to 2"):
        window.read_ladder_runs(tmp_path, 2)


def test_garbled_compare_line_fails(tmp_path):
    write_sample(tmp_path, 1, run_log(STEP).replace("negative_out_mv", "negative_out", 1))
    with pytest.raises(window.WindowError, match="unreadable compare line"):
        window.read_ladder_runs(tmp_path, 1)


def test_garbled_ladder_line_fails(tmp_path):
    write_sample(tmp_path, 1, run_log(STEP).replace("ladder code 25 out_mv", "ladder code 25 out", 1))
    with pytest.raises(window.WindowError, match="unreadable ladder line"):
        window.read_ladder_runs(tmp_path, 1)


def test_missing_pixel_fails(tmp_path):
    text = "\n".join(line for line in run_log(STEP).splitlines() if not line.startswith("compare pixel 5 "))
    write_sample(tmp_path, 1, text)
    with pytest.raises(window.WindowError, match="not 0 to 15"):
        window.read_ladder_runs(tmp_path, 1)


def test_short_ladder_fails():
    text = "\n".join(line for line in run_log(STEP).splitlines() if not line.startswith("ladder code 45 "))
    code, rows = window.read_run(text, "x")
    thr, ladder = window.read_ladder(text, "x")
    with pytest.raises(window.WindowError, match=r"lacks codes \[45\]"):
        window.window({1: (code, rows, GAIN, thr, ladder)}, window.PATTERNS["step"])


def test_missing_gain_fails(tmp_path):
    path = write_sample(tmp_path, 1, run_log(STEP))
    (path / "post.log").write_text("right = 1\n")
    with pytest.raises(window.WindowError, match="compare_gain"):
        window.read_ladder_runs(tmp_path, 1)


def test_spans():
    assert window.spans({3, 4, 5, 9, 11, 12}) == "3 to 5, 9, 11 to 12"
    assert window.spans(set()) == "none"


def test_main_writes_the_page_and_names_its_generator(tmp_path):
    write_sample(tmp_path / "step", 1, run_log(STEP))
    write_sample(tmp_path / "bright", 1, run_log({8: 12.0, 7: -8.0, 9: -8.0}, ladder=False))
    direct = tmp_path / "direct" / "slow_thr_6.0_sample_1"
    direct.mkdir(parents=True)
    (direct / "run.log").write_text(run_log(STEP, thr=6, ladder=False))
    (direct / "post.log").write_text("compare_gain = 4\n")
    out = tmp_path / "page.md"
    window.main(["--step", str(tmp_path / "step"), "--bright", str(tmp_path / "bright"),
                 "--direct", str(tmp_path / "direct"), "--expect", "1", "--command", "make x", "--out", str(out)])
    text = out.read_text()
    assert "tools/threshold_window.py" in text and "make x" in text
    assert "| both | none |" in text
    assert "| 10:1 step on 100 pA | 4 |" in text


def test_main_fails_clearly_without_runs(tmp_path):
    with pytest.raises(SystemExit, match="threshold_window: no run folder"):
        window.main(["--step", str(tmp_path / "a"), "--bright", str(tmp_path / "b"),
                     "--direct", str(tmp_path / "c"), "--out", str(tmp_path / "page.md")])


def test_window_note_flags_a_margin_within_the_ladder_error():
    tables = {"step": {7: (30, (0.48, 11, 9, "positive"), 5.6, -5.9)},
              "bright": {7: (30, (0.02, 29, 7, "negative"), 5.7, -6.0)}}
    checks = {6: ((0.0294, (11, 7, "negative")), 30, 30), 12: ((-0.0345, (7, 3, "positive")), 30, 30)}
    text = " ".join(window.window_notes(tables, {7}, checks))
    assert "0.48 mV for the step and 0.02 mV for the single bright pixel." in text
    assert "For the single bright pixel that is within" in text
    assert "(0.035 mV)" in text
    tables["bright"][7] = (30, (0.5, 29, 7, "negative"), 5.7, -6.0)
    assert "within" not in " ".join(window.window_notes(tables, {7}, checks))

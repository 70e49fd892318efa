import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import record  # noqa: E402

PRINTOUT = """\
receptor_loop slow iph=1e-11: phase_margin_deg=98.5, crossover_hz=812
receptor_loop slow iph=1e-08: phase_margin_deg=-12.25, crossover_hz=6.5e+05
row receptor_stability, missed on the schematic: -12.25 deg (at least 45) at slow iph=1e-08
Not a sign-off. Schematic of bias; runs in build/x/spec
"""


def test_figures_keep_value_sign_and_run():
    runs = record.read_figures(PRINTOUT, "receptor_loop")
    assert list(runs) == [("slow", "iph=1e-11"), ("slow", "iph=1e-08")]
    assert runs[("slow", "iph=1e-11")]["phase_margin_deg"] == 98.5
    assert runs[("slow", "iph=1e-08")]["phase_margin_deg"] == -12.25
    assert runs[("slow", "iph=1e-08")]["crossover_hz"] == 6.5e5


def test_sample_ranges_and_rows():
    text = "cal_offset fast_low: offset_after_mv=-0.8..1.1, trim_code=31\nrow trim_offset, met: 1.2 mV\n"
    runs = record.read_figures(text, "cal_offset")
    assert runs[("fast_low", "")] == {"offset_after_mv": "-0.8..1.1", "trim_code": 31.0}
    assert record.read_rows(text) == {"trim_offset": "met: 1.2 mV"}


def test_other_benches_are_left_out():
    assert record.read_figures(PRINTOUT, "level_loop") == {}


def test_garbled_figure_fails():
    with pytest.raises(record.RecordError, match="unreadable figure"):
        record.read_figures("readout_dc tt: gain 4.1, lsb_mv=0.8\n", "readout_dc")


def test_run_without_figures_is_recorded_as_a_miss():
    lines, good = record.section("x", ["signoff", "sim"], 1, "ngspice: ERROR: fatal\n", "channel", [])
    assert not good
    assert "exited with status 1" in "\n".join(lines)
    assert "ngspice: ERROR: fatal" in "\n".join(lines)


def test_cut_short_printout_reads_the_command_log(tmp_path):
    log = tmp_path / "spec" / "model_contrast" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("peak_c5_mv = 10.04\nmodel_peak_c5_mv = 10.024\npeak_c1000_mv = -40.5\n")
    text = "model_contrast tt: peak_c5_mv=10.04, model_peak_c5_mv=10.024 and 1 more\n"
    lines, good = record.section("x", ["signoff"], 0, text, "model_contrast", [], tmp_path)
    table = "\n".join(lines)
    assert good and "-40.5" in table and "and 1 more" not in table


def test_cut_short_printout_without_its_log_fails(tmp_path):
    runs = {("tt", ""): {"a": "1 and 2 more"}}
    with pytest.raises(record.RecordError, match="cut short"):
        record.full_figures(tmp_path, "model_contrast", runs)


def deck_run(tmp_path, post=None):
    run_dir = tmp_path / "spec" / "channel" / "slow_high"
    run_dir.mkdir(parents=True)
    (run_dir / "run.log").write_text(
        "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n"
        "tcal                =  1.600000e-05\n"
        "cal_cycles = 69\nvref_v = 1.3374\nearly_valids = 0\n")
    if post is not None:
        (run_dir / "post.log.cmd").write_text("python3 tools/decisions.py\n")
        (run_dir / "post.log").write_text(post)
    return {("slow_high", ""): {"cal_cycles": "69 and 20 more"}}


def test_cut_short_deck_reads_run_and_post_logs(tmp_path):
    runs = deck_run(tmp_path, post="vref_first_mv = 0.23\nearly_valids = 2\n")
    figures = record.full_figures(tmp_path, "channel", runs)[("slow_high", "")]
    # ngspice's own lines and padded measures are not figures; the post script's figure stands
    assert figures == {"cal_cycles": 69.0, "vref_v": 1.3374, "vref_first_mv": 0.23, "early_valids": 2.0}


def test_cut_short_deck_without_its_post_log_fails(tmp_path):
    runs = deck_run(tmp_path, post="x = 1\n")
    (tmp_path / "spec" / "channel" / "slow_high" / "post.log").unlink()
    with pytest.raises(record.RecordError, match="post.log is missing"):
        record.full_figures(tmp_path, "channel", runs)


def test_cut_short_deck_with_a_garbled_figure_fails(tmp_path):
    runs = deck_run(tmp_path, post="vref_first_mv = 0.2x\n")
    with pytest.raises(record.RecordError, match="unreadable figure line"):
        record.full_figures(tmp_path, "channel", runs)


def test_mismatch_summary_keeps_ranges_and_sigma():
    text = ("placement fast_low mismatch: trim_code=25..38(sigma 3.33), right=0..1(sigma 0.379), "
            "margin_mv=-0.42309..4.5027(sigma 1.24)\n")
    runs = record.read_figures(text, "placement")
    assert runs[("fast_low", "mismatch")]["margin_mv"] == "-0.42309..4.5027(sigma 1.24)"
    assert runs[("fast_low", "mismatch")]["right"] == "0..1(sigma 0.379)"


def test_reread_without_a_finished_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="no finished run"):
        record.reread((tmp_path, ["signoff"]))


EDGE_PRINTOUT = """\
edge_light slow_rc_low: peak_10p_mv=13.25, follower_headroom_v=0.1654, tdone=6.4e-05, vsrc_v=0.1497
row follower_headroom, met on the schematic: 0.165366 V (at least 0.15) at slow_rc_low
row vsrc_headroom, met on the schematic: 0.149659 V (at least 0.1) at slow_rc_low
"""


def test_bench_names_keep_only_their_figures_and_every_row():
    names = record.parse_names(["edge_light=follower_headroom_v,vsrc_v", "right"], {"edge_light", "channel"})
    assert names == {"edge_light": ["follower_headroom_v", "vsrc_v"], None: ["right"]}
    lines, good = record.section("x", ["signoff"], 0, EDGE_PRINTOUT, "edge_light", names["edge_light"], strict=True)
    page = "\n".join(lines)
    assert good
    assert "| follower_headroom_v | 0.1654 |" in page and "| vsrc_v | 0.1497 |" in page
    assert "tdone" not in page and "peak_10p_mv" not in page
    assert "| follower_headroom | met on the schematic" in page
    assert "| vsrc_headroom | met on the schematic" in page


def test_bench_name_that_was_not_printed_fails_its_section():
    lines, good = record.section("x", ["signoff"], 0, EDGE_PRINTOUT, "edge_light", ["vsrc_v", "gate_min_v"], strict=True)
    assert not good
    assert "did not print: gate_min_v" in "\n".join(lines)


def test_shared_names_leave_a_gap_where_a_bench_has_no_such_figure():
    lines, good = record.section("x", ["signoff"], 0, EDGE_PRINTOUT, "edge_light", ["vsrc_v", "cal_cycles"])
    assert good
    assert "| cal_cycles | - |" in "\n".join(lines)


def test_names_for_a_bench_that_does_not_run_fail():
    with pytest.raises(record.RecordError, match="no run names"):
        record.parse_names(["edge_lite=vsrc_v"], {"edge_light"})


def test_names_given_twice_for_a_bench_fail():
    with pytest.raises(record.RecordError, match="given twice"):
        record.parse_names(["edge_light=vsrc_v", "edge_light=gate_min_v"], {"edge_light"})


def test_empty_names_fail():
    with pytest.raises(record.RecordError, match="names no figure"):
        record.parse_names(["edge_light="], {"edge_light"})

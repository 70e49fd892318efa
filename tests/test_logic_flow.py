import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import logic_flow  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "logic_flow"
DESIGN = Path("sky130hd", "ocore_ctrl", "base")


def figures(capsys, work):
    logic_flow.main(["--work", str(work)])
    lines = capsys.readouterr().out.splitlines()
    return dict((name, float(value)) for name, value in (line.split(" = ") for line in lines))


def copy_case(tmp_path):
    work = tmp_path / "work"
    shutil.copytree(CASE, work)
    return work


def rewrite_report(work, change):
    path = work / "logs" / DESIGN / "6_report.json"
    data = json.loads(path.read_text())
    data = change(data)
    path.write_text(json.dumps(data, indent="\t"))
    return path


def fails(work, *words):
    with pytest.raises(SystemExit) as stop:
        logic_flow.main(["--work", str(work)])
    message = str(stop.value.code)
    assert message.startswith("logic_flow: ")
    for word in words:
        assert word in message


# known figures
def test_case_figures(capsys):
    values = figures(capsys, CASE)
    assert values["setup_slack_ns"] == pytest.approx(187.25, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.2375, abs=1e-4)
    assert values["route_violations"] == 3
    assert values["area_um2"] == pytest.approx(2718.5, abs=0.1)
    assert values["cells"] == 347
    assert values["power_slow_uw"] == pytest.approx(5.12, abs=1e-3)
    assert values["power_fast_uw"] == pytest.approx(3.84, abs=1e-3)


def test_negative_slack_keeps_its_sign(tmp_path, capsys):
    work = copy_case(tmp_path)

    def late(data):
        data["finish__timing__setup__ws__corner:fast"] = -1.5
        data["finish__timing__setup__ws"] = -1.5
        return data

    rewrite_report(work, late)
    assert figures(capsys, work)["setup_slack_ns"] == pytest.approx(-1.5, abs=1e-4)


# worst of the two corners
@pytest.mark.parametrize("slow_first", [True, False])
@pytest.mark.parametrize("worst_corner", ["slow", "fast"])
def test_worst_corner_in_either_order(tmp_path, capsys, slow_first, worst_corner):
    work = copy_case(tmp_path)
    other = "fast" if worst_corner == "slow" else "slow"
    order = ["slow", "fast"] if slow_first else ["fast", "slow"]
    slack = {worst_corner: (12.5, 0.125), other: (25.0, 0.75)}

    def reorder(data):
        kept = {key: value for key, value in data.items() if "__corner:" not in key}
        for corner in order:
            kept[f"finish__timing__setup__ws__corner:{corner}"] = slack[corner][0]
            kept[f"finish__timing__hold__ws__corner:{corner}"] = slack[corner][1]
        kept["finish__timing__setup__ws"] = 12.5
        kept["finish__timing__hold__ws"] = 0.125
        return kept

    rewrite_report(work, reorder)
    values = figures(capsys, work)
    assert values["setup_slack_ns"] == pytest.approx(12.5, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.125, abs=1e-4)


def test_corner_figures_must_match_the_flow_worst(tmp_path):
    work = copy_case(tmp_path)

    def doubled(data):
        data["finish__timing__hold__ws"] = 0.475
        return data

    rewrite_report(work, doubled)
    fails(work, "hold", "0.2375", "0.475")


# missing or garbled reports
def test_missing_report(tmp_path):
    work = copy_case(tmp_path)
    (work / "logs" / DESIGN / "5_2_route.json").unlink()
    fails(work, "no metrics file", "5_2_route.json")


def test_missing_folder(tmp_path):
    fails(tmp_path / "nothing", "no metrics file")


def test_truncated_json(tmp_path):
    work = copy_case(tmp_path)
    path = work / "logs" / DESIGN / "6_report.json"
    path.write_text(path.read_text()[:200])
    fails(work, "not readable JSON", "6_report.json")


def test_missing_corner(tmp_path):
    work = copy_case(tmp_path)

    def drop_fast(data):
        del data["finish__timing__hold__ws__corner:fast"]
        return data

    rewrite_report(work, drop_fast)
    fails(work, "finish__timing__hold__ws__corner:fast")


def test_slack_that_is_not_a_number(tmp_path):
    work = copy_case(tmp_path)

    def text(data):
        data["finish__timing__setup__ws__corner:slow"] = "N/A"
        return data

    rewrite_report(work, text)
    fails(work, "finish__timing__setup__ws__corner:slow", "not a number")


def test_route_count_missing(tmp_path):
    work = copy_case(tmp_path)
    path = work / "logs" / DESIGN / "5_2_route.json"
    data = json.loads(path.read_text())
    del data["detailedroute__route__drc_errors"]
    path.write_text(json.dumps(data))
    fails(work, "detailedroute__route__drc_errors")


def test_power_table_missing_corner(tmp_path):
    work = copy_case(tmp_path)
    path = work / "reports" / DESIGN / "6_finish.rpt"
    text = path.read_text()
    path.write_text(text[: text.index("Corner: fast")])
    fails(work, "no power table", "fast")


def test_garbled_power_total(tmp_path):
    work = copy_case(tmp_path)
    path = work / "reports" / DESIGN / "6_finish.rpt"
    text = path.read_text().replace("5.12e-06 100.0%", "5.12e-06 -nan%")
    path.write_text(text)
    fails(work, "unreadable power total", "slow")


# the comparator's generated clock
def test_case_clocks():
    path = CASE / "reports" / DESIGN / "6_finish.rpt"
    assert logic_flow.report_clocks(path) == ["clk", "clk_cmp"]


def test_missing_generated_clock(tmp_path):
    work = copy_case(tmp_path)
    path = work / "reports" / DESIGN / "6_finish.rpt"
    path.write_text(path.read_text().replace("clk_cmp period_min = 0.00 fmax = inf\n", ""))
    fails(work, "no clock clk_cmp")


def test_missing_clock_table(tmp_path):
    work = copy_case(tmp_path)
    path = work / "reports" / DESIGN / "6_finish.rpt"
    path.write_text(path.read_text().replace("finish report_clock_min_period", "finish report_clock_skew"))
    fails(work, "no finish report_clock_min_period section")

#!/usr/bin/env python3
"""Slack, route violations, area and power of the controller, from the stock flow's own reports."""
import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
DESIGN_FOLDER = Path("sky130hd", "ocore_ctrl", "base")
FLOW_CORES = 2

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
CORNER_LINE = re.compile(r"^Corner: (\S+)\s*$")
CLOCKS = ("clk", "clk_cmp")
CLOCK_SECTION = "finish report_clock_min_period"
CLOCK_LINE = re.compile(r"^(\S+) period_min = ")
TOTAL_LINE = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")


class FlowReportError(ValueError):
    pass


def read_metrics(path):
    if not path.is_file():
        raise FlowReportError(f"no metrics file at {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowReportError(f"{path} is not readable JSON: {error}") from None
    if not isinstance(data, dict):
        raise FlowReportError(f"{path} holds no metrics object")
    return data


def metric(data, key, path):
    if key not in data:
        raise FlowReportError(f"{path} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def worst_slacks(path):
    """Worst setup and hold slack in ns over the flow's corners."""
    data = read_metrics(path)
    slacks = {}
    for check in ("setup", "hold"):
        by_corner = {corner: metric(data, f"finish__timing__{check}__ws__corner:{corner}", path) for corner in CORNERS}
        worst = min(by_corner.values())

        # the flow's own figure is already the worst over all corners, so the two must agree
        overall = metric(data, f"finish__timing__{check}__ws", path)
        if abs(overall - worst) > 1e-3:
            raise FlowReportError(
                f"{path}: worst {check} slack over {', '.join(CORNERS)} is {worst:g} ns"
                f" but the flow's finish__timing__{check}__ws is {overall:g} ns"
            )
        slacks[check] = worst
    return slacks


def route_violations(path):
    data = read_metrics(path)
    count = metric(data, "detailedroute__route__drc_errors", path)
    if count < 0 or count != int(count):
        raise FlowReportError(f"{path}: detailedroute__route__drc_errors is {count:g}, not a count")
    return int(count)


def cell_area(path):
    """Standard-cell area in um2 and cell count, fill cells left out."""
    data = read_metrics(path)
    area = metric(data, "finish__design__instance__area__stdcell", path)
    count = metric(data, "finish__design__instance__count__stdcell", path)
    if area <= 0 or count <= 0 or count != int(count):
        raise FlowReportError(f"{path}: cell area {area:g} um2 over {count:g} cells")
    return area, int(count)


def corner_power(path):
    """Total power in W at each corner, from the report_power tables of the final report."""
    if not path.is_file():
        raise FlowReportError(f"no final report at {path}")
    power = {}
    corner = None
    for line in path.read_text(errors="replace").splitlines():
        match = CORNER_LINE.match(line)
        if match:
            corner = match.group(1)
            continue
        if corner is None or not line.startswith("Total"):
            continue
        match = TOTAL_LINE.match(line.strip())
        if not match:
            raise FlowReportError(f"{path}: unreadable power total for corner {corner}: {line!r}")
        if corner in power:
            raise FlowReportError(f"{path}: corner {corner} has two power tables")
        internal, switching, leakage, total = (float(match.group(i)) for i in (1, 2, 3, 4))
        if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
            raise FlowReportError(f"{path}: power parts of corner {corner} do not add up to {total:g} W")
        power[corner] = total
        corner = None
    missing = [name for name in CORNERS if name not in power]
    if missing:
        raise FlowReportError(f"{path}: no power table for corner {', '.join(missing)}")
    return power


def report_clocks(path):
    """Clock names in the final report's clock table, which must hold clk and the comparator's gated clock."""
    if not path.is_file():
        raise FlowReportError(f"no final report at {path}")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    if CLOCK_SECTION not in lines:
        raise FlowReportError(f"{path} has no {CLOCK_SECTION} section")
    names = []
    for line in lines[lines.index(CLOCK_SECTION) + 1:]:
        if line.startswith("===="):
            break
        match = CLOCK_LINE.match(line)
        if match:
            names.append(match.group(1))
    missing = [name for name in CLOCKS if name not in names]
    if missing:
        raise FlowReportError(
            f"{path}: no clock {', '.join(missing)} in the final timing, so the constraints did not take"
        )
    return names


def run_flow(work):
    log = work.parent / f"{work.name}.log"
    work.parent.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", str(ROOT), "flow", f"FLOW_WORK={work}", f"FLOW_CORES={FLOW_CORES}"]
    with log.open("w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise SystemExit(f"logic_flow: the flow stopped with status {result.returncode}, log in {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="the flow's WORK_HOME, read without running the flow")
    options = parser.parse_args(argv)

    if options.work:
        work = Path(options.work)
    else:
        # Under signoff every run gets its own folder, so the flow goes there.
        work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build"), "flow").resolve()
        run_flow(work)

    logs = work / "logs" / DESIGN_FOLDER
    reports = work / "reports" / DESIGN_FOLDER
    try:
        slacks = worst_slacks(logs / "6_report.json")
        violations = route_violations(logs / "5_2_route.json")
        area, cells = cell_area(logs / "6_report.json")
        power = corner_power(reports / "6_finish.rpt")
        report_clocks(reports / "6_finish.rpt")
    except FlowReportError as error:
        raise SystemExit(f"logic_flow: {error}") from None

    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")
    print(f"route_violations = {violations}")
    print(f"area_um2 = {area:.1f}")
    print(f"cells = {cells}")
    for corner in CORNERS:
        print(f"power_{corner}_uw = {power[corner] * 1e6:.3f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Datasheet plots from the run folders of one `signoff run signoff/ocore.toml`."""
import argparse
import math
import re
import sys
from pathlib import Path

import edge
import loopgain
import record

CORNERS = ("tt", "slow", "fast")
BACKGROUNDS = (1e-11, 1e-10, 1e-9)
FIGURE = re.compile(r"^(offset_before_mv|offset_after_mv) = (\S+)$", re.M)


class PlotError(Exception):
    pass


def edge_rows(spec):
    """{corner: {background: [16 responses in mV]}} for the 10:1 steps of edge_light."""
    rows = {}
    for corner in CORNERS:
        log = spec / "edge_light" / corner / "run.log"
        if not log.exists():
            raise PlotError(f"{log}: missing")
        steps, _ = edge.read_responses(log.read_text(errors="replace"))
        rows[corner] = {}
        for background in BACKGROUNDS:
            table = next((t for (b, ratio), t in steps.items() if ratio == 10 and math.isclose(b, background)), None)
            if table is None:
                raise PlotError(f"{log}: no 10:1 step on {background:g} A")
            rows[corner][background] = [1000 * table[p] for p in range(edge.PIXELS)]
    return rows


def offsets(spec):
    """{corner: (before, after)} in mV over the cal_offset samples."""
    found = {}
    for corner in CORNERS:
        before, after = [], []
        for log in sorted((spec / "cal_offset").glob(f"{corner}_sample_*/run.log")):
            values = dict(FIGURE.findall(log.read_text(errors="replace")))
            if set(values) != {"offset_before_mv", "offset_after_mv"}:
                raise PlotError(f"{log}: lacks offset_before_mv or offset_after_mv")
            before.append(float(values["offset_before_mv"]))
            after.append(float(values["offset_after_mv"]))
        if not before:
            raise PlotError(f"{spec / 'cal_offset'}: no samples at {corner}")
        found[corner] = (before, after)
    return found


def loop(path):
    """Frequencies, gain in dB and phase in degrees of one loop-gain file, by Tian's method."""
    frequency, vectors = loopgain.read_loop(path)
    gain = [loopgain.tian(v, i) for v, i in loopgain.return_ratios(vectors)]
    phase = loopgain.unwrapped_phase(gain)
    return frequency, [20 * math.log10(abs(g)) for g in gain], phase


def loops(spec):
    files = {
        "receptor, 10 pA": spec / "receptor_loop" / "{corner}_iph_1e-11" / "loopgain_receptor.txt",
        "receptor, 10 nA": spec / "receptor_loop" / "{corner}_iph_1e-08" / "loopgain_receptor.txt",
        "level, row at 10 pA": spec / "level_loop" / "{corner}" / "loopgain_row10p.txt",
        "level, row at 10 nA": spec / "level_loop" / "{corner}" / "loopgain_row10n.txt",
    }
    return {(name, corner): loop(Path(str(path).format(corner=corner)))
            for name, path in files.items() for corner in CORNERS}


def light(amperes):
    return f"{amperes * 1e9:g} nA" if amperes >= 1e-9 else f"{amperes * 1e12:g} pA"


def plot(spec, out, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    styles = {"tt": "-", "slow": "--", "fast": ":"}

    rows = edge_rows(spec)
    figure, axis = plt.subplots(figsize=(7.2, 3.4))
    for background, colour in zip(BACKGROUNDS, ("tab:blue", "tab:orange", "tab:green")):
        for corner in CORNERS:
            axis.plot(range(edge.PIXELS), rows[corner][background], styles[corner], marker="o", markersize=3,
                      color=colour, label=f"{light(background)}, {corner}")
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("pixel (10:1 step between 7 and 8)")
    axis.set_ylabel("raw - smoothed (mV)")
    axis.set_xticks(range(edge.PIXELS))
    # The legend stands right of the axes, since every corner of them holds a curve.
    axis.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.02, 1), borderaxespad=0)
    axis.set_title(f"Edge response, extracted network ({run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "datasheet_edge.png", dpi=90)
    plt.close(figure)

    found = offsets(spec)
    figure, axis = plt.subplots(figsize=(6, 3))
    for index, corner in enumerate(CORNERS):
        before, after = found[corner]
        axis.plot([index - 0.12] * len(before), before, "o", color="tab:grey", markersize=3,
                  label="before trim" if index == 0 else None)
        axis.plot([index + 0.12] * len(after), after, "o", color="tab:red", markersize=3,
                  label="after trim" if index == 0 else None)
    axis.set_xticks(range(len(CORNERS)), [f"{c} ({len(found[c][0])} samples)" for c in CORNERS])
    axis.set_ylabel("input-referred offset (mV)")
    axis.axhline(0, color="black", linewidth=0.5)
    axis.legend(fontsize=7)
    axis.set_title(f"Read-out offset, cal_offset, schematic ({run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "datasheet_offset.png", dpi=90)
    plt.close(figure)

    curves = loops(spec)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.6))
    colours = dict(zip(("receptor, 10 pA", "receptor, 10 nA", "level, row at 10 pA", "level, row at 10 nA"),
                       ("tab:blue", "tab:red", "tab:green", "tab:purple")))
    for (name, corner), (frequency, gain, phase) in curves.items():
        top.semilogx(frequency, gain, styles[corner], color=colours[name], label=f"{name}, {corner}")
        bottom.semilogx(frequency, phase, styles[corner], color=colours[name])
    top.axhline(0, color="black", linewidth=0.5)
    top.set_ylim(-60, 100)
    top.set_ylabel("loop gain (dB)")
    top.legend(fontsize=5, ncol=2)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title(f"Loop gain, Tian's method, schematic ({run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "datasheet_loops.png", dpi=90)
    plt.close(figure)


def contrast(folder):
    """{corner: [(ratio, model mV, transistor mV)]} from the model_contrast record's printouts."""
    found = {}
    for corner in CORNERS:
        printout = folder / f"model_contrast-{corner}" / "sim.txt"
        if not printout.exists():
            raise PlotError(f"{printout}: missing")
        runs = record.read_figures(printout.read_text(errors="replace"), "model_contrast")
        if any(isinstance(value, str) for figures in runs.values() for value in figures.values()):
            runs = record.full_figures(printout.parent, "model_contrast", runs)
        if len(runs) != 1:
            raise PlotError(f"{printout}: {len(runs)} runs printed, one expected")
        (figures,) = runs.values()
        points = []
        for name, value in figures.items():
            match = re.fullmatch(r"peak_c(\w+)_mv", name)
            if match and f"model_{name}" in figures:
                points.append((float(match.group(1).replace("p", ".")), figures[f"model_{name}"], value))
        if not points:
            raise PlotError(f"{printout}: no contrast figures")
        found[corner] = sorted(points)
    return found


def plot_contrast(folder, out, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    styles = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner, points in contrast(folder).items():
        ratios = [p[0] for p in points]
        axis.semilogx(ratios, [p[1] for p in points], "-", color=styles[corner], label=f"model, {corner}")
        axis.semilogx(ratios, [p[2] for p in points], "o", color=styles[corner], markersize=4,
                      label=f"transistors, {corner}")
    axis.set_xlabel("step contrast on 10 pA")
    axis.set_ylabel("edge peak (mV)")
    axis.legend(fontsize=7)
    axis.set_title(f"Edge peak, Verilog-A model and extracted network ({run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "model_contrast.png", dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a signoff run, or with --contrast the record's folder")
    parser.add_argument("--run", required=True, help="the run's name, printed on each plot")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--contrast", action="store_true", help="plot the model_contrast record instead")
    options = parser.parse_args(argv)
    try:
        if options.contrast:
            plot_contrast(Path(options.spec), Path(options.out), options.run)
        else:
            plot(Path(options.spec), Path(options.out), options.run)
    except (PlotError, edge.EdgeError, loopgain.LoopError, record.RecordError) as error:
        raise SystemExit(f"datasheet_plots: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Fits the Verilog-A blocks to the transistors at one corner and compares the two rows' edge peaks."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelfit  # noqa: E402
from edge import EdgeError, read_responses  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODULES = ["receptor", "follower", "element", "readout"]
BACKGROUNDS = [1e-11, 1e-10, 1e-9]
RATIO = 10
PIXELS = 16
LIGHT = [1e-11, 2e-11, 5e-11, 1e-10, 2e-10, 5e-10, 1e-9, 2e-9, 5e-9, 1e-8]

BIAS = """\
iipr ipr 0 200n
iisf isf 0 125n
iisat vdd isat 25n
iird vdd ird 1u
iidac vdd idac 60n
"""

# one step between pixels 7 and 8, each pixel's raw minus smoothed echoed under tag
STEP = """\
foreach p 0 1 2 3 4 5 6 7
  alter ipd$p dc = {background:g}
end
foreach p 8 9 10 11 12 13 14 15
  alter ipd$p dc = {bright:g}
end
op
foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let d = v({prefix}raw$p) - v({prefix}sm$p)
  echo "{tag} $p $&d"
{extra}end
"""
CONTRAST_BACKGROUND = 1e-11


def step_control(prefix, background, ratio, tag, extra=""):
    return STEP.format(background=background, bright=background * ratio, prefix=prefix, tag=tag,
                       extra=extra.format(background=f"{background:g}"))


def steps_control(prefix, extra=""):
    """edge_light's three 10:1 steps, as 'edge BACKGROUND RATIO PIXEL VOLTS' lines."""
    return "".join(step_control(prefix, background, RATIO, f"edge {background:g} {RATIO}", extra)
                   for background in BACKGROUNDS)


def contrast_control(prefix, ratios):
    """Steps of growing contrast on one background, for the record outside CI."""
    return "".join(step_control(prefix, CONTRAST_BACKGROUND, ratio, f"contrast {ratio:g}") for ratio in ratios)


def ratio_label(ratio):
    return f"{ratio:g}".replace(".", "p")


def pixel_list(name):
    return " ".join(f"{name}{pixel}" for pixel in range(PIXELS))


def light_sources(background):
    return "".join(f"ipd{pixel} pd{pixel} 0 {background}\n" for pixel in range(PIXELS))


# decks
def transistor_row_deck(header, netlist, vdd, control=None):
    outputs = '  let o = v(xch.out$p)\n  echo "out {background} $p $&o"\n'
    control = control or steps_control('xch.', outputs)
    return f"""OCORE model bench, transistor row on edge_light's steps
.include {header}
.include {netlist}
.include {ROOT / 'spice/channel.spice'}

vdd vdd 0 {vdd}
{BIAS}iilvl ilvl 0 3n
{light_sources(1e-10)}
* logic lines held as in edge_light, the search line on cal as in the scan
vcal cal 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {vdd}
vclk clk 0 0
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0

xch {pixel_list('pd')}
+ a0 a1 a2 a3 cal cal vdd vdd d0 d1 d2 d3 d4 d5 clk q ipr isf isat ird idac ilvl vdd 0 channel

.control
set num_threads=1
{control}
let vref = v(xch.vref)
echo "level $&vref"
.endc
.end
"""


def deck_head(title, header, netlist, vdd):
    return f"""OCORE model bench, {title}
.include {header}
.include {netlist}

vdd vdd 0 {vdd}
{BIAS}xbias ipr isf isat ird idac vdd 0 bias
"""


SWEEP_CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{sweeps}
.endc
.end
"""


def receptor_deck(header, netlist, vdd):
    light = " ".join(f"{current:g}" for current in LIGHT)
    return deck_head("transistor receptor on the level block's vsrc", header, netlist, vdd) + f"""iilvl ilvl 0 3n
xlevel vsrc vref ilvl ipr 0 vdd 0 level
ipd pd 0 100p
vstart start 0 0
xrec pd out vsrc ipr start vdd 0 receptor

.control
set num_threads=1
foreach light {light}
  alter ipd dc = $light
  op
  let o = v(out)
  echo "receptor $light $&o"
end
.endc
.end
"""


def follower_deck(header, netlist, vdd, follower_input, follower_range):
    low, high = follower_range
    return deck_head("transistor followers of the extracted network", header, netlist, vdd) + f"""
* all inputs together, extra draw on raw7
* The network has its own supply, so its current is the 32 follower loads.
vddf vddf 0 {vdd}
vin fin 0 {follower_input}
xfol {' '.join(['fin'] * PIXELS)}
+ {pixel_list('rawf')}
+ {pixel_list('smf')}
+ isf isat vddf 0 network
iextra rawf7 0 0
""" + SWEEP_CONTROL.format(sweeps=f"""dc vin {low:.6f} {high:.6f} 0.005
wrdata follower_gain.txt v(rawf7)
dc iextra -40n 60n 5n
wrdata follower_draw.txt v(rawf7) i(vddf)""")


def element_deck(header, netlist, vdd, level):
    ports = " ".join(["ea"] * 7 + ["s7", "s8"] + ["eb"] * 7)
    return deck_head("transistor element 7 of the extracted network", header, netlist, vdd) + f"""
* followers off
* Loads and inputs sit at VDD, so each network node carries only its element halves.
vdde vdde 0 {vdd}
vdv dv 0 0
bea ea 0 v = {level} + v(dv) / 2
beb eb 0 v = {level} - v(dv) / 2
vsm7 ea s7 0
vsm8 eb s8 0
vrawe rawe 0 {level}
xele {' '.join(['vdde'] * PIXELS)}
+ {' '.join(['rawe'] * PIXELS)}
+ {ports}
+ vdde isat vdde 0 network
""" + SWEEP_CONTROL.format(sweeps="""dc vdv -0.3 0.3 0.005
wrdata element.txt i(vsm7) i(vsm8)""")


def readout_deck(header, netlist, vdd, level):
    return deck_head("transistor read-out", header, netlist, vdd) + f"""
* inputs about the level
vdr dr 0 0
vlevel lvl 0 {level}
brawr rawr 0 v = {level} + v(dr) / 2
bsmr smr 0 v = {level} - v(dr) / 2
vcalr calr 0 0
xread rawr smr lvl calr outp outn ird vdd 0 readout
""" + SWEEP_CONTROL.format(sweeps="""dc vdr -0.04 0.04 0.004
wrdata readout.txt v(outp) v(outn)""")


def model_row_deck(cards, temp, control=None):
    control = control or steps_control('')
    loads = "".join(f"pre_osdi {ROOT / 'build/model' / (name + '.osdi')}\n" for name in MODULES)
    return f"""OCORE model bench, Verilog-A row on edge_light's steps
.option reltol=1e-4 gmin=1e-15
.temp {temp}
.include {ROOT / 'model/row.spice'}
{cards}
{light_sources(1e-10)}
xrow {pixel_list('pd')}
+ {pixel_list('raw')}
+ {pixel_list('sm')} ocore_row

.control
set num_threads=1
{loads}{control}
.endc
.end
"""


# runs
def run_ngspice(deck, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log, messages = folder / f"{name}.log", folder / f"{name}.err"
    # ngspice's notes go to stderr and would break echoed lines if they shared one file
    with open(log, "w") as output, open(messages, "w") as notes:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=notes).returncode
    text = log.read_text(errors="replace")
    lines = text.splitlines() + messages.read_text(errors="replace").splitlines()
    errors = [line for line in lines if re.match(r"\s*error", line, re.IGNORECASE)]
    if status != 0 or errors:
        detail = errors[0] if errors else f"exit status {status}"
        raise modelfit.ModelError(f"ngspice run {name} failed ({detail}), see {log}")
    return text


def read_pairs(text, tag, name):
    """Lines 'TAG KEY... VALUE' of a log, as a list of number lists."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise modelfit.ModelError(f"{name}: unreadable line {line!r}") from None
    if not rows:
        raise modelfit.ModelError(f"{name}: no '{tag}' lines")
    return rows


def read_steps(text, name):
    try:
        steps, _ = read_responses(text)
    except EdgeError as error:
        raise modelfit.ModelError(f"{name}: {error}") from None
    return steps


def model_cards(fit):
    return "\n".join([
        f".model receptor_fit ocore_receptor offset={fit['receptor_offset']:.6g} slope={fit['receptor_slope']:.6g}",
        f".model follower_fit ocore_follower gain={fit['follower_gain']:.6g} offset={fit['follower_offset']:.6g}"
        f" iload={fit['follower_load']:.6g} vslope={fit['follower_slope']:.6g}",
        f".model element_fit ocore_element k={fit['element_k']:.6g} ibias={fit['element_ibias']:.6g} n={fit['element_n']:.6g}",
        f".model half_fit ocore_element k=0 ibias={fit['element_ibias'] / 2:.6g} n={fit['element_n']:.6g}",
    ])


def fit_blocks(text, folder, thermal):
    fit = {}

    light = np.array(read_pairs(text, "receptor", "receptor"))
    fit["receptor_slope"], fit["receptor_offset"] = modelfit.fit_receptor(light[:, 0], light[:, 1])
    law = fit["receptor_offset"] + fit["receptor_slope"] * np.log10(light[:, 0] / 1e-12)
    fit["receptor_residual"] = float(np.max(np.abs(law - light[:, 1])))

    gain = modelfit.read_table(folder / "follower_gain.txt", ["v-sweep", "v(rawf7)"])
    fit["follower_gain"], raw_offset = modelfit.fit_line(gain["v-sweep"], gain["v(rawf7)"])

    element = modelfit.read_table(folder / "element.txt", ["v-sweep", "i(vsm7)", "i(vsm8)"])
    fit["element_ibias"], fit["element_k"], fit["element_n"] = modelfit.fit_element(
        element["v-sweep"], element["i(vsm7)"], element["i(vsm8)"], thermal)

    # the raw follower's device carries its load less the dummy's Ibias
    draw = modelfit.read_table(folder / "follower_draw.txt", ["i-sweep", "v(rawf7)", "i(vddf)"])
    unloaded = np.argmin(np.abs(draw["i-sweep"]))
    fit["follower_load"] = -float(draw["i(vddf)"][unloaded]) / (2 * PIXELS)
    device = fit["follower_load"] - fit["element_ibias"]
    fit["follower_slope"] = modelfit.fit_follower_slope(draw["i-sweep"], draw["v(rawf7)"], device)
    fit["follower_offset"] = raw_offset - fit["follower_slope"] * np.log(device / fit["follower_load"])

    readout = modelfit.read_table(folder / "readout.txt", ["v-sweep", "v(outp)", "v(outn)"])
    fit["readout_gain"], fit["readout_offset"] = modelfit.fit_readout(
        readout["v-sweep"], readout["v(outp)"] - readout["v(outn)"])
    return fit


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--contrast", help="comma-separated step ratios on 10 pA, run on both rows after the fit")
    options = parser.parse_args(argv)
    try:
        ratios = [float(word) for word in options.contrast.split(",")] if options.contrast else []
    except ValueError:
        raise SystemExit(f"model: unreadable ratios {options.contrast!r}")
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise SystemExit(f"model: {error.args[0]} is not set; the bench runs under signoff")
    except ValueError as error:
        raise SystemExit(f"model: unreadable corner setting ({error})")
    missing = [name for name in MODULES if not (ROOT / "build/model" / f"{name}.osdi").is_file()]
    if missing:
        raise SystemExit(f"model: no compiled {', '.join(missing)} in build/model; run make model")

    try:
        # transistor row first, for the level and the receptor output range
        text = run_ngspice(transistor_row_deck(header, netlist, vdd), "transistor_row", folder)
        transistor_steps = read_steps(text, "transistor row")
        level = read_pairs(text, "level", "transistor row")[0][0]
        outputs = [row[-1] for row in read_pairs(text, "out", "transistor row")]
        follower_input = float(np.mean(outputs))
        follower_range = (min(outputs) - 0.03, max(outputs) + 0.03)

        receptor = run_ngspice(receptor_deck(header, netlist, vdd), "receptor", folder)
        run_ngspice(follower_deck(header, netlist, vdd, follower_input, follower_range), "follower", folder)
        run_ngspice(element_deck(header, netlist, vdd, level), "element", folder)
        run_ngspice(readout_deck(header, netlist, vdd, level), "readout", folder)
        fit = fit_blocks(receptor, folder, modelfit.thermal_voltage(temp))

        text = run_ngspice(model_row_deck(model_cards(fit), temp), "model_row", folder)
        model_steps = read_steps(text, "model row")
        peaks, error = modelfit.peak_errors(model_steps, transistor_steps, BACKGROUNDS, RATIO)

        contrast = {}
        if ratios:
            deck = transistor_row_deck(header, netlist, vdd, contrast_control("xch.", ratios))
            transistor = modelfit.read_contrast(run_ngspice(deck, "transistor_contrast", folder))
            deck = model_row_deck(model_cards(fit), temp, contrast_control("", ratios))
            model = modelfit.read_contrast(run_ngspice(deck, "model_contrast", folder))
            for ratio in ratios:
                if ratio not in transistor or ratio not in model:
                    raise modelfit.ModelError(f"no {ratio:g}:1 step in the contrast runs")
                contrast[ratio] = (model[ratio], transistor[ratio])
    except modelfit.ModelError as error:
        raise SystemExit(f"model: {error}")

    figures = {
        "peak_error_pct": error,
        "receptor_slope_mv": 1000 * fit["receptor_slope"],
        "receptor_offset_mv": 1000 * fit["receptor_offset"],
        "receptor_residual_mv": 1000 * fit["receptor_residual"],
        "follower_gain": fit["follower_gain"],
        "follower_offset_mv": 1000 * fit["follower_offset"],
        "follower_load_na": 1e9 * fit["follower_load"],
        "follower_slope_mv": 1000 * fit["follower_slope"],
        "element_ibias_na": 1e9 * fit["element_ibias"],
        "element_k": fit["element_k"],
        "element_n": fit["element_n"],
        "readout_gain": fit["readout_gain"],
        "readout_offset_mv": 1000 * fit["readout_offset"],
        "level_v": level,
    }
    for background, (model, transistor) in peaks.items():
        label = f"{background * 1e12:.0f}p" if background < 1e-9 else f"{background * 1e9:.0f}n"
        figures[f"peak_{label}_mv"] = 1000 * transistor
        figures[f"model_peak_{label}_mv"] = 1000 * model
    for ratio, (model, transistor) in contrast.items():
        figures[f"peak_c{ratio_label(ratio)}_mv"] = 1000 * transistor
        figures[f"model_peak_c{ratio_label(ratio)}_mv"] = 1000 * model
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Draws the OCORE resistive network with its followers (cell network) into build/gds/network.gds."""

import argparse
import os
import subprocess
from pathlib import Path

import gdstk

# device sizes, as in spice/network.spice (w is the total width)
FOLLOWER_INPUT = {"w": 50, "l": 8, "nf": 2}
FOLLOWER_LOAD = {"w": 24, "l": 16, "nf": 2}
ELEMENT_PMOS = {"w": 4, "l": 2, "nf": 1}
ELEMENT_SINK = {"w": 2, "l": 16, "nf": 1}

PIXELS = 16

# kit layers (sky130A.map and the kit's layer table)
NWELL = (64, 20)
TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LABEL = {MET2: (69, 5)}

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
TRACK = 0.32
RISER = 0.4
WELL_GAP = 2.0


def magic_devices():
    """Has Magic's own kit generators write each device as a GDS cell in build/layout."""
    BUILD.mkdir(parents=True, exist_ok=True)
    devices = {
        "dev_input": ("pfet_01v8_lvt", FOLLOWER_INPUT),
        "dev_load": ("pfet_01v8", FOLLOWER_LOAD),
        "dev_element": ("pfet_01v8_lvt", ELEMENT_PMOS),
        "dev_sink": ("nfet_01v8", ELEMENT_SINK),
    }
    lines = []
    for name, (kind, size) in devices.items():
        # Magic takes the width of one finger.
        finger = size["w"] / size["nf"]
        lines += [
            f"load {name} -force",
            "box 0 0 0 0",
            f"magic::gencell sky130::sky130_fd_pr__{kind} x{name} w {finger} l {size['l']} nf {size['nf']} guard 0",
            f"gds write {BUILD / name}.gds",
        ]
    lines.append("quit -noprompt")
    script = BUILD / "devices.tcl"
    script.write_text("\n".join(lines) + "\n")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                            cwd=BUILD, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise SystemExit(f"network.py: magic failed\n{result.stdout}{result.stderr}")

    cells = {}
    for name in devices:
        source = gdstk.read_gds(str(BUILD / f"{name}.gds"))
        inner = [cell for cell in source.cells if cell.name.startswith("sky130_fd_pr__")]
        if len(inner) != 1:
            raise SystemExit(f"network.py: Magic wrote no single device cell for {name}")
        cells[name] = Device(inner[0])
    return cells


class Device:
    """A kit device cell centred on its origin, with its contact strips and gate bars on met1."""

    def __init__(self, cell):
        self.cell = cell
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        strips, bars = [], []
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) != MET1:
                continue
            (left, bottom), (right, top) = polygon.bounding_box()
            if top - bottom > right - left:
                strips.append(((left + right) / 2, top))
            elif bottom > 0:
                bars.append(((left + right) / 2, (bottom + top) / 2))
        self.strips = sorted(x for x, _ in strips)
        self.half_height = strips[0][1]
        self.bars = sorted(bars)
        self.bar_y = self.bars[0][1]

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


class Drawing:
    def __init__(self, top):
        self.top = top

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cut(self, layer, x, y, size):
        """A square cut of the given size with its lower left corner on the grid."""
        x, y = snap(x), snap(y)
        self.rect(layer, x, y, x + size, y + size)

    def place(self, device, x, y):
        self.top.add(gdstk.Reference(device.cell, (snap(x), snap(y))))

    def via1(self, x, y):
        self.rect(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.cut(VIA, x - 0.075, y - 0.075, 0.15)

    def via2(self, x, y):
        self.rect(MET2, x - RISER / 2, y - RISER / 2, x + RISER / 2, y + RISER / 2)
        self.cut(VIA2, x - 0.1, y - 0.1, 0.2)

    def track(self, y, x0, x1, vias=()):
        self.rect(MET2, x0 - TRACK / 2, y - TRACK / 2, x1 + TRACK / 2, y + TRACK / 2)
        for x in vias:
            self.via1(x, y)

    def riser(self, x, y0, y1):
        self.column(x, (y0, y1))

    def label(self, layer, text, x, y):
        self.top.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def tap_strip(self, x0, y0, x1, y1, ntap):
        """Tap diffusion with contacts up to met1; horizontal when wider than tall."""
        self.rect(TAP, x0, y0, x1, y1)
        self.rect(NSDM if ntap else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.rect(LI, x0, y0, x1, y1)
        self.rect(MET1, x0, y0, x1, y1)
        horizontal = x1 - x0 > y1 - y0
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = int((length - 0.24 - 0.17) // 0.51) + 1
        start = ((length - 0.17 - (count - 1) * 0.51) / 2)
        for k in range(count):
            offset = start + k * 0.51
            if horizontal:
                corner = (x0 + offset, (y0 + y1) / 2 - 0.085)
            else:
                corner = ((x0 + x1) / 2 - 0.085, y0 + offset)
            self.cut(LICON, *corner, 0.17)
            self.cut(MCON, *corner, 0.17)

    def column(self, x, heights):
        """A met3 riser through several met2 tracks, with a via on each."""
        self.rect(MET3, x - RISER / 2, min(heights) - RISER / 2, x + RISER / 2, max(heights) + RISER / 2)
        for y in heights:
            self.via2(x, y)


def draw(devices):
    library = gdstk.Library("ocore_network", unit=1e-6, precision=5e-9)
    for device in devices.values():
        library.add(device.cell)
    top = library.new_cell("network")
    d = Drawing(top)

    follower_in = devices["dev_input"]
    load = devices["dev_load"]
    pmos = devices["dev_element"]
    sink = devices["dev_sink"]

    # Devices keep their own met1. Wiring runs along the rows on met2 tracks, which drop a via
    # onto the strips of their own net and pass over the rest, and met3 risers join the rows.

    # column and pitch
    tap_offset = 1.2
    input_span = follower_in.width + 2 * (tap_offset + 0.41)
    column = max(input_span, load.width) + 2.0
    gap = 2.0
    pmos_pitch = pmos.width + 0.6
    sink_pitch = sink.width + 0.6
    pitch = max(2 * column + 2 * gap, 2 * sink_pitch + 2.0, 4 * pmos_pitch + 8.0)

    # rows, bottom up
    y_vss = 0.0
    y_dummy_sinks = 2.0 + sink.height / 2
    y_element_sinks = y_dummy_sinks + sink.height + 1.0
    y_pmos_tap = y_element_sinks + sink.height / 2 + 2.0
    y_pmos = y_pmos_tap + 0.205 + 0.125 + 0.4 + pmos.height / 2
    pmos_well_top = y_pmos + pmos.y1 + 0.5
    y_input = pmos_well_top + WELL_GAP + follower_in.y1
    input_well_top = y_input + follower_in.y1
    load_well_bottom = input_well_top + WELL_GAP
    y_load = load_well_bottom - load.y0
    y_vdd = y_load + load.y1 + 0.6
    load_well_top = y_vdd + 0.205 + 0.18

    first_raw = 6.0 + sink_pitch / 2 + sink.width / 2 + (column + gap) / 2

    def x_raw(i):
        return first_raw + i * pitch

    def x_sm(i):
        return x_raw(i) + column + gap

    def x_element(i):
        return (x_sm(i) + x_raw(i + 1)) / 2

    x_start = 1.0
    x_end = x_element(PIXELS - 1) + 6.0

    # rails and wells
    d.tap_strip(x_start, y_vss - 0.205, x_end, y_vss + 0.205, ntap=False)
    d.track(y_vss, x_start, x_end)
    for x in frange(x_start + 1.0, x_end - 1.0, 5.0):
        d.via1(x, y_vss)
    d.label(MET2, "VSS", x_start + 0.5, y_vss)

    d.rect(NWELL, x_start - 0.18, y_pmos_tap - 0.385, x_end + 0.18, pmos_well_top)
    d.tap_strip(x_start, y_pmos_tap - 0.205, x_end, y_pmos_tap + 0.205, ntap=True)
    d.track(y_pmos_tap, x_start, x_end)
    for x in frange(x_start + 1.0, x_end - 1.0, 5.0):
        d.via1(x, y_pmos_tap)

    d.rect(NWELL, x_start - 0.18, load_well_bottom, x_end + 0.18, load_well_top)
    d.tap_strip(x_start, y_vdd - 0.205, x_end, y_vdd + 0.205, ntap=True)
    d.track(y_vdd, x_start, x_end)
    for x in frange(x_start + 1.0, x_end - 1.0, 5.0):
        d.via1(x, y_vdd)
    d.label(MET2, "VDD", x_start + 0.5, y_vdd)

    # sinks: row buses
    sink_vss, sink_gate, sink_drain = -sink.half_height / 2, sink.bar_y, sink.half_height / 2
    for y in (y_dummy_sinks, y_element_sinks):
        d.track(y + sink_vss, x_start, x_end)
        d.track(y + sink_gate, x_start, x_end)
    d.riser(x_start + 0.5, y_dummy_sinks + sink_gate, y_element_sinks + sink_gate)
    d.label(MET2, "vsatb", x_start + 0.5, y_dummy_sinks + sink_gate)

    # loads: row buses
    load_source, load_drain = load.half_height / 2, -load.half_height / 2
    d.track(y_load + load_source, x_start, x_end)
    d.track(y_load + load.bar_y, x_start, x_end)
    d.label(MET2, "vsfb", x_start + 0.5, y_load + load.bar_y)
    d.riser(x_start + 1.5, y_pmos_tap, y_load + load_source)
    d.riser(x_start + 1.5, y_load + load_source, y_vdd)

    def sinks(x_centre, y, count):
        """Sinks left of and right of x_centre, each drain on the shared gate node."""
        centres = [x_centre - sink_pitch / 2, x_centre + sink_pitch / 2][:count]
        drains = []
        for x in centres:
            d.place(sink, x, y)
            source, drain = x + sink.strips[0], x + sink.strips[-1]
            d.via1(source, y + sink_vss)
            d.via1(drain, y + sink_drain)
            drains.append(drain)
            for bar_x, bar_y in sink.bars:
                d.via1(x + bar_x, y + bar_y)
        d.track(y + sink_drain, min(drains + [x_centre]), max(drains + [x_centre]))

    def pmos_row(x_first, count):
        """count element pMOS in a row; returns their left and right strip positions."""
        strips = []
        for k in range(count):
            x = x_first + k * pmos_pitch
            d.place(pmos, x, y_pmos)
            strips.append((x + pmos.strips[0], x + pmos.strips[-1]))
        return strips

    def gate_track(x_first, count, x_node):
        bars = [x_first + k * pmos_pitch + bar_x for k in range(count) for bar_x, _ in pmos.bars]
        d.track(y_pmos + pmos.bar_y, min(bars + [x_node]), max(bars + [x_node]), vias=bars)

    row_a, row_g, row_b = y_pmos + pmos.half_height / 2, y_pmos, y_pmos - pmos.half_height / 2

    def follower(x, name, input_tracks):
        """Follower input in its own well with its source tap, load above; returns the input bars."""
        d.place(follower_in, x, y_input)

        # A tap on either side keeps every part of a long input within the 15 um latch-up
        # distance of its well tap.
        reach = follower_in.x1 - 0.18 + tap_offset + 0.205
        strip_top = y_input + follower_in.half_height
        strip_bottom = y_input - follower_in.half_height
        for tap_x in (x - reach, x + reach):
            d.tap_strip(tap_x - 0.205, strip_bottom, tap_x + 0.205, strip_top, ntap=True)
        d.rect(NWELL, x - reach - 0.385, y_input + follower_in.y0, x + reach + 0.385, y_input + follower_in.y1)

        out_y = y_input + follower_in.half_height / 2
        vss_y = y_input - follower_in.half_height / 2
        sources = [x + s for s in follower_in.strips[0::2]]
        drains = [x + s for s in follower_in.strips[1::2]]
        d.track(out_y, x - reach, x + reach, vias=[x - reach, x + reach] + sources)
        d.track(vss_y, x - 1.0, max(drains), vias=drains)
        d.riser(x - 1.0, vss_y, y_vss)
        for y in (y_dummy_sinks, y_element_sinks):
            d.via2(x - 1.0, y + sink_vss)
        d.label(MET2, name, x + 1.0, out_y)

        d.place(load, x, y_load)
        load_sources = [x + s for s in load.strips[0::2]]
        load_drains = [x + s for s in load.strips[1::2]]
        for s in load_sources:
            d.via1(s, y_load + load_source)
        for bar_x, bar_y in load.bars:
            d.via1(x + bar_x, y_load + bar_y)
        d.track(y_load + load_drain, min(load_drains), max(load_drains + [x + 1.0]), vias=load_drains)
        d.riser(x + 1.0, out_y, y_load + load_drain)
        input_tracks.extend(x + bar_x for bar_x, _ in follower_in.bars)
        return x + 1.0

    for i in range(PIXELS):
        # followers
        bars = []
        raw_node = follower(x_raw(i), f"raw{i}", bars)
        sm_node = follower(x_sm(i), f"sm{i}", bars)
        y_in = y_input + follower_in.bar_y
        d.track(y_in, min(bars), max(bars), vias=bars)
        d.label(MET2, f"in{i}", (x_raw(i) + x_sm(i)) / 2, y_in)

        # raw-side dummy
        first = x_raw(i) - pmos_pitch / 2
        (m1_left, m1_right), (m2_left, m2_right) = pmos_row(first, 2)
        gate_track(first, 2, x_raw(i))
        d.track(row_a, m1_left, max(m2_right, raw_node), vias=[m1_left, m2_right])
        d.track(row_g, m1_right, m2_left, vias=[m1_right, m2_left])
        d.riser(raw_node, row_a, y_input + follower_in.half_height / 2)
        d.column(x_raw(i), (y_dummy_sinks + sink_drain, row_g, y_pmos + pmos.bar_y))
        sinks(x_raw(i), y_dummy_sinks, 2)

        # element to the right, or the end half-element
        x_e = x_element(i)
        if i < PIXELS - 1:
            first = x_e - 1.5 * pmos_pitch
            m1, dma, dmb, m2 = pmos_row(first, 4)
            gate_track(first, 4, x_e)
            d.track(row_a, sm_node, dmb[0], vias=[m1[0], dma[0], dmb[0]])
            d.track(row_b, dma[1], x_sm(i + 1) + 1.0, vias=[dma[1], dmb[1], m2[1]])
            d.track(row_g, m1[1], m2[0], vias=[m1[1], m2[0]])
            d.riser(sm_node, row_a, y_input + follower_in.half_height / 2)
            d.riser(x_sm(i + 1) + 1.0, row_b, row_a)
            count = 2
        else:
            first = x_e - pmos_pitch / 2
            (m1,) = pmos_row(first, 1)
            gate_track(first, 1, x_e)
            d.track(row_a, sm_node, m1[0], vias=[m1[0]])
            d.track(row_g, m1[1], x_e, vias=[m1[1]])
            d.riser(sm_node, row_a, y_input + follower_in.half_height / 2)
            count = 1
        d.column(x_e, (y_element_sinks + sink_drain, row_g, y_pmos + pmos.bar_y))
        sinks(x_e, y_element_sinks, count)

    # end half-element left of pixel 0
    x_e = x_element(-1)
    first = x_e - pmos_pitch / 2
    (m1,) = pmos_row(first, 1)
    gate_track(first, 1, x_e)
    d.track(row_b, m1[0], x_sm(0) + 1.0, vias=[m1[0]])
    d.track(row_g, m1[1], x_e, vias=[m1[1]])
    d.riser(x_sm(0) + 1.0, row_b, y_input + follower_in.half_height / 2)
    d.column(x_e, (y_element_sinks + sink_drain, row_g, y_pmos + pmos.bar_y))
    sinks(x_e, y_element_sinks, 1)

    return library, top


def snap(value):
    return round(value * 200) / 200


def frange(start, stop, step):
    value = start
    while value <= stop:
        yield value
        value += step


def picture(top, path, close_up=140.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = {NWELL: "#e6dca0", TAP: "#3c9c3c", (65, 20): "#7fc97f", (66, 20): "#d04040",
               MET1: "#4060d0", MET2: "#b050b0", MET3: "#20a0a0"}
    flat = top.copy("picture").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    figure, (whole, detail) = plt.subplots(2, 1, figsize=(12, 6.5), dpi=100,
                                           gridspec_kw={"height_ratios": [1, 3.2]})
    for axes in (whole, detail):
        for layer, colour in colours.items():
            shapes = [p.points for p in flat.polygons if (p.layer, p.datatype) == layer]
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.6))
        axes.set_ylim(y0, y1)
        axes.set_aspect("equal")
    whole.set_xlim(x0, x1)
    whole.set_title(f"network, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    detail.set_xlim(x0, x0 + close_up)
    detail.set_title("left end: half-element, pixels 0 and 1")
    detail.set_xlabel("um")
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/gds/network.gds"))
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()

    library, top = draw(magic_devices())
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"network = {x1 - x0:.2f} x {y1 - y0:.2f} um")
    if args.png:
        picture(top, args.png)


if __name__ == "__main__":
    main()

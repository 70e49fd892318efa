#!/usr/bin/env python3
"""gm/ID tables of the kit devices that the blocks use, at the three corners."""
import argparse
import csv
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

DEVICES = {
    "nfet_01v8_lvt": "n",
    "pfet_01v8_lvt": "p",
    "nfet_01v8": "n",
    "pfet_01v8": "p",
}
CORNERS = {"tt": ("tt", 1.8, 27), "slow": ("ss", 1.62, 0), "fast": ("ff", 1.98, 70)}
LENGTHS = [0.5, 1, 2, 4, 8]
WIDTH = 4.0
VDS = 0.5
STEP = 0.01


def deck(device, process, vdd, temp, length):
    polarity = DEVICES[device]
    model = f"msky130_fd_pr__{device}"
    lib = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    sweep = f"{vdd:.3f}"
    # pMOS: source and bulk at vdd, gate and drain referred down from it
    if polarity == "n":
        nodes = "d g 0 0"
        supplies = f"vd d 0 {VDS}\nvg g 0 0"
    else:
        nodes = "d g s s"
        supplies = f"vs s 0 {vdd}\nvd d 0 {vdd - VDS}\nvg g 0 {vdd}"
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    probe = f"@m.xm1.{model}"
    return f"""* gm/ID sweep
.lib {lib} {process}
.temp {temp}
{supplies}
xm1 {nodes} sky130_fd_pr__{device} w={WIDTH} l={length} nf=1 ad={area:.3f} as={area:.3f} pd={perimeter:.3f} ps={perimeter:.3f}
.control
set num_threads=1
save {probe}[id] {probe}[gm] {probe}[gds] {probe}[vth] {probe}[cgg]
dc vg {0 if polarity == 'n' else vdd} {sweep if polarity == 'n' else 0} {STEP if polarity == 'n' else -STEP}
wrdata table.txt {probe}[id] {probe}[gm] {probe}[gds] {probe}[vth] {probe}[cgg]
.endc
.end
"""


def sweep(device, corner, length):
    process, vdd, temp = CORNERS[corner]
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "gmid.sp").write_text(deck(device, process, vdd, temp, length))
        done = subprocess.run(["ngspice", "-b", "gmid.sp"], cwd=folder, capture_output=True, text=True)
        table = Path(folder, "table.txt")
        if done.returncode != 0 or not table.exists():
            raise SystemExit(f"gmid: ngspice failed for {device} at {corner}, L = {length}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        rows = []
        for line in table.read_text().split("\n"):
            words = line.split()
            if not words:
                continue
            if len(words) != 10:
                raise SystemExit(f"gmid: unexpected line in the sweep of {device}: {line!r}")
            gate = float(words[0])
            current, gm, gds, vth, cgg = (abs(float(words[i])) for i in (1, 3, 5, 7, 9))
            vgs = gate if DEVICES[device] == "n" else vdd - gate
            if current <= 0 or gm <= 0:
                continue
            rows.append({
                "l_um": length, "vgs": round(vgs, 4), "id_per_w": current / WIDTH, "gm_id": gm / current,
                "gm_gds": gm / gds if gds > 0 else float("inf"), "vth": vth, "ft_hz": gm / (2 * 3.14159265 * cgg) if cgg > 0 else 0.0,
            })
        return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid", help="folder of the tables")
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args()
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    work = [(device, corner, length) for device in DEVICES for corner in CORNERS for length in LENGTHS]
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda args: sweep(*args), work))
    tables = {}
    for (device, corner, _), rows in zip(work, results):
        tables.setdefault((device, corner), []).extend(rows)
    for (device, corner), rows in tables.items():
        with open(out / f"{device}_{corner}.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
    print(f"gmid: {len(tables)} tables in {out}")


if __name__ == "__main__":
    sys.exit(main())

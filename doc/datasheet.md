# OCORE edge-extraction channel, datasheet

OCORE is one 16-pixel row of an edge-extraction channel for a retinal-prosthesis chip in SKY130
(sky130A). Each pixel's photocurrent is compressed by an adaptive logarithmic photoreceptor and
smoothed by a network of saturating resistive elements. The channel reports, pixel by pixel, whether
the pixel's own value lies above or below its smoothed value by more than a threshold. Because the
smoothing current saturates, the edge peak is set by the element's bias and not by the size of the
step, so an edge on a dim background is about as large as one on a bright background. The read-out
trims its own offset at every power-up.

## Block diagram

```
 pd0..pd15 (photocurrents)                            ilvl
     |                                                  |
 receptor x16, sources on vsrc  <--- vsrc ---  level: vsrc target, amplifier, line driver;
     | out0..15  (parked on vsrc until caldone)        replica receptor and follower, output vref
                                                       (replica parked on vsrc until run)
 network (drawn): raw and network followers, 15 saturating elements
     | raw0..15               | sm0..15
 mux16 (raw)  <-- a[3:0] -->  mux16 (smooth)
     |                        |
 read-out: degenerated nMOS pair, res_high_po loads  <--  trim DAC (6 bit)
     | outp, outn
 StrongARM + SR latch  <-- clk_cmp from the logic (clk, gated to the compares)
     | q
 ocore_ctrl (logic) --> d[5:0], run, cal, search, caldone, addr[3:0], clk_cmp
                    --> edge_pos, edge_neg, valid, frame, edge_pos_map[15:0], edge_neg_map[15:0]
```

## Pins

The analog channel is the subcircuit `channel` (spice/channel.spice) and the logic is the module
`ocore_ctrl` (rtl/ocore_ctrl.sv). In the product they are joined as in the channel bench: the
logic's dac, run, cal, search, cal_done, addr and clk_cmp drive the channel's d0..d5, run, cal,
search, caldone, a0..a3 and clk, and the channel's q drives the logic's cmp. Every logic line meets
two kit inverters inside the channel before any analog gate.

| Pin | Block | Dir | Range | Meaning |
|---|---|---|---|---|
| pd0..pd15 | channel | in | 10 pA to 10 nA | photodiode nodes; the bench's photocurrent is drawn out of each |
| a0..a3 | channel | in | logic | pixel address, a0 the LSB (from the logic's addr) |
| cal | channel | in | logic | read-out inputs on vref while high (from the logic) |
| search | channel | in | logic | switches the trim DAC's half unit onto outn while high (from the logic) |
| caldone | channel | in | logic | releases the receptors' start-up switches (from the logic) |
| run | channel | in | logic | releases the level block's replica receptor, parked on vsrc while low (from the logic) |
| d0..d5 | channel | in | logic | trim DAC code (from the logic) |
| clk | channel | in | logic | clock of the StrongARM, from the logic's clk_cmp; low between fires, with the StrongARM in precharge |
| q | channel | out | logic | comparator decision, 1 when the read-out's outp is above outn |
| ipr | channel | bias | 200 nA out of the pin | receptor load reference; each receptor's load carries about 280 nA at tt (W/L 2/8 against 1/8) |
| isf | channel | bias | 125 nA out of the pin | follower load reference |
| isat | channel | bias | 25 nA into the pin | element saturation current |
| ird | channel | bias | 1 uA into the pin | read-out tail reference |
| idac | channel | bias | 60 nA into the pin | trim DAC reference; the DAC's chain scales it to 384 nA over 96 units, 4 nA a unit by design |
| ilvl | channel | bias | 3 nA out of the pin | level block's replica photocurrent; vref is the replica pixel's level at this light |
| VDD, VSS | channel | supply | 1.62 to 1.98 V | analog supply and ground |
| clk | logic | in | 1 MHz | clock of the logic |
| rst_n | logic | in | logic | power-up reset, active low |
| cmp | logic | in | logic | the channel's q |
| thr[3:0] | logic | in | 0 to 15 | edge threshold in trim LSBs (default 8, see Threshold window) |
| dac[5:0] | logic | out | 0 to 63 | trim code |
| run | logic | out | logic | low for 16 cycles after reset release, then high until the next reset |
| cal, cal_done | logic | out | logic | calibration in progress, trim code settled |
| search | logic | out | logic | high while the trim code is searched (the wait and the search), low otherwise |
| addr[3:0] | logic | out | 0 to 15 | pixel under compare; 0 until the scan, then moves on the edge that raises valid |
| edge_pos, edge_neg | logic | out | logic | decision for the pixel addressed in the cycle before valid, read on valid |
| valid | logic | out | logic | one-cycle pulse once both flags of a pair are fresh |
| edge_pos_map[15:0], edge_neg_map[15:0] | logic | out | logic | every pixel's last flags, bit i for pixel i, written with pixel i's valid; cleared by reset |
| frame | logic | out | logic | one-cycle pulse with pixel 15's valid, when both maps hold the whole scan |
| clk_cmp | logic | out | logic | clk passed by the kit's clock gate in the cycles whose decision is read (six a search, two a pair), low otherwise |

## Operating conditions

| Condition | Min | Typ | Max | Note |
|---|---|---|---|---|
| Supply VDD | 1.62 V | 1.8 V | 1.98 V | |
| Temperature | 0 C | 27 C | 70 C | |
| Photocurrent | 10 pA | | 10 nA | per pixel |
| Clock | | 1 MHz | | every wait is counted in cycles |
| ipr, isf, isat, ird, idac, ilvl | | as in the pin table | | every bench ran at these values; no tolerance was characterised |

Note that the edge peak scales with isat, since isat sets the element's saturation current, and
the threshold scales with idac, since idac sets the trim LSB.

## Operation

rst_n may be released at any time once the supply has reached its level, at the end of the ramp
included; the logic synchronises it over two clock cycles. The benches ramp the supply and the bias
currents from 0 in 10 us; the reset_release bench releases rst_n at the ramp's end and the channel
bench 5 us after it. A release during the ramp, or a slower ramp, was not run. From the first cycle
after that the logic raises cal, which ties the read-out inputs to vref, and holds run low for 16
cycles: the level block's replica receptor stays parked on vsrc and the bias boost brings the
follower-load and element-sink lines down with extra diode units at many times their own current.
run then rises, which releases the replica and turns the boost off, and the logic waits until 40
cycles after the release for the replica and the lines to settle before it searches the trim code
MSB first, two cycles a bit. cal_done rises 53 to 55 cycles after reset release. It releases the
receptors, whose outputs were parked on vsrc through the supply ramp, over about 30 us. The start
line falls on a starved sink of about 6 nA, and its pull-up is a long pMOS (l=0.5) that leaks only
picoamps, so the released line sits a few microvolts above ground at every corner (the start_line
row holds it under 50 mV over 30 mismatch samples). The logic then holds valid and both edge flags
low for 1100 cycles (1.1 ms at 1 MHz) while the row settles. From then on each pixel takes a pair of
10 cycles (six settling cycles after the address change, one compare at code + thr and one at
code - thr, and valid), so a scan of the row takes 160 cycles. edge_pos is set when the pixel lies
above code + thr and edge_neg when it lies below code - thr.

The logic addresses the pixels itself, 0 to 15 and round again, so no address comes from outside.
addr moves on the clock edge that raises valid, which starts the next pixel's six settling cycles,
so edge_pos and edge_neg on valid belong to the pixel addressed in the cycle before. The same edge
writes both flags into bit i of edge_pos_map and edge_neg_map. frame rises with pixel 15's valid,
160 cycles after the previous frame, and the maps then hold one complete scan. The first frame comes
at the 16th valid after the hold. A reset clears both maps. The trim DAC's half unit is switched
by the logic's search line, which in this calibration has cal's timing.

The StrongARM fires only on the rising edges whose decision the logic reads at the next rising
edge: each of the search's six trials and the two compares of a pair. The logic sets an enable on
the falling edge before and passes clk through the kit's clock gate (sky130_fd_sc_hd__dlclkp_1) to
clk_cmp. Between fires the comparator sits in precharge and the SR latch holds q. Its trip point
does not depend on how long it idled: over 10 mismatch samples at each corner it moved by at most
0.055 mV at its inputs between idle times of 1 us, 8 us and 1.1 ms (CI strongarm_idle, against the comparator_idle row's 0.1 mV). The
offset rows come from the cal_offset bench, whose search fires the comparator from the logic's
gated clock as in the channel. Its two ramps, before the search (in reset) and after it (in the
power-up hold), run while the logic fires nothing, so the bench clocks the comparator itself there,
at every edge.

### Threshold window

One thr must keep a step's bright-side neighbour out and still flag the side lobes of a small
feature. `make threshold-window` (doc/threshold_window.md) gives the thr codes at which every one
of 30 mismatch samples at slow (ss, 1.62 V, 0 C; extracted network, schematic elsewhere) places
each pattern right. The placement runs were made at thr 9, and the other codes are derived from
the trim DAC's ladder, read in the same runs; direct runs at thr 6 and 12 gave the same verdicts
within 0.023 mV.

| Pattern | thr codes, 30 of 30 samples right | Least margin at the best code |
|---|---|---|
| 10:1 step on 100 pA (pixel 8 positive, pixel 7 negative) | 7 to 9 | 1.03 mV at thr 8 |
| single bright pixel, 100 pA on 10 pA (pixel 8 positive, 7 and 9 negative) | 5 | 0.08 mV at thr 5 |
| both | none | |

No thr code places both patterns right on all 30 samples. The default thr is 8, the code at which
the step, the specification's placement pattern, has its largest least margin; there the single
bright pixel is right in 17 of 30 samples. A user who must flag both side lobes of a one-pixel
feature sets thr 5, where the step is right in 22 of 30. The limit on both sides is one pixel's own
mismatch in raw minus smoothed (sample 15, pixel 7, whose lobe is -8.4 mV on the step and -5.5 mV beside the bright pixel,
about 2 mV weaker than the mean of the 30 samples, at the compare's input),
which the specification's calibration of the read-out's offset does not remove.

## Characteristics

Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, res and cap high) and fast (ff, 1.98 V, 70 C,
res and cap low). Min, typ and max are the least, the tt and the greatest figure over the three
corners unless a row says otherwise. Runs:

- CI: the clean-clone `.ci/run` of commit 3c7389a, whose `signoff run signoff/ocore.toml` figures
  the README's results table gives. The network is simulated from its drawn layout's extraction
  (capacitance only) and every other block from its schematic.
- Records: `make receptor-sweep` (doc/receptor_light_sweep.md), `make crossings`
  (doc/crossing_runs.md), `make power-up` (doc/power_up.md) and `make model-contrast`
  (doc/model_contrast.md), schematic and extracted network as in CI.
- Flow: the logic routed by the stock OpenROAD flow in CI's logic_flow bench, which
  `signoff sim signoff/ocore.toml logic_flow` also runs on its own (the `make flow` target in its
  own run folder, doc/logic_flow.md).
- Model: the `model` bench in CI fits the Verilog-A blocks (model/) at each corner and compares
  the model's edge peak with the extracted transistors; `make model-contrast` extends it to contrasts
  from 1.2:1 to 1000:1.

| Characteristic | Min | Typ | Max | Unit | Run, netlist |
|---|---|---|---|---|---|
| Edge peak, 10:1 step on 10 pA | 12.45 | 13.27 | 14.12 | mV | CI edge_light, extracted |
| Edge peak, 10:1 step on 100 pA | 12.72 | 13.53 | 15.00 | mV | CI edge_light, extracted |
| Edge peak, 10:1 step on 1 nA | 13.27 | 14.05 | 15.56 | mV | CI edge_light, extracted |
| Edge peak spread over the three backgrounds | 3.18 | 3.18 | 5.17 | % of mean | CI edge_light, extracted |
| Edge response 3 pixels from the step | 1.38 | 1.53 | 1.74 | % of peak | CI edge_light, extracted |
| Edge peak on 100 pA, 3:1 step | 6.02 | 6.43 | 7.12 | mV | CI edge_light, extracted |
| Edge peak on 100 pA, 100:1 step | 23.79 | 24.78 | 26.71 | mV | CI edge_light, extracted |
| Receptor slope at 10 pA | 61.2 | 67.2 | 73.1 | mV/decade | CI receptor_loop, schematic |
| Receptor slope at 10 nA | 64.1 | 69.9 | 79.3 | mV/decade | CI receptor_loop, schematic |
| Photodiode node dark current | 0.001 | 0.009 | 1.33 | pA | CI receptor_loop, schematic |
| Read-out gain | 3.88 | 4.25 | 4.46 | | CI readout_dc, schematic |
| Trim LSB, input-referred | 0.820 | 0.853 | 0.895 | mV | CI readout_dc, schematic |
| Offset before trim, mean - 3 sigma to mean + 3 sigma, 30 samples | -8.76 | | 8.84 | mV | CI cal_offset, schematic |
| Offset after trim, mean - 3 sigma to mean + 3 sigma, 30 samples | -1.02 | | 0.63 | mV | CI cal_offset, schematic |
| Comparator trip point shift after 8 us or 1.1 ms idle, against 1 us, 10 samples a corner | 0 | | 0.055 | mV at its inputs | CI strongarm_idle, schematic |
| Threshold at thr = N, input-referred | 0.820 N | 0.853 N | 0.895 N | mV | from the trim LSB |
| Calibration, reset release to cal_done | 53 | 53 | 53 | cycles | make power-up channel at 95a7370, extracted |
| Pair, address change to valid | 10 | 10 | 10 | cycles | logic |
| Scan of the row | 160 | 160 | 160 | cycles | logic |
| Row settling after cal_done, 10:1 step on 10 pA | 522.0 | 522.0 | 601.3 | us | make power-up startup at 95a7370, extracted |
| Row settling after cal_done, 10:1 step on 5 pA, fast_rc_high | | 1206 (past the 1100 us hold) | | us | make power-up startup at 95a7370, extracted |
| Row settling after cal_done, 10:1 step on 100 pA | 108.2 | 126.7 | 126.7 | us | make power-up startup at 95a7370, extracted |
| Start line after the row's release, 30 samples a corner | 0.0008 | 0.0027 | 0.0085 | mV | CI start_line, schematic |
| Supply ramp to first valid | 1178 | 1178 | 1178 | us | make power-up channel at 95a7370, extracted |
| Early valid pulses after power-up | 0 | 0 | 0 | | CI channel, extracted |
| Receptor loop phase margin at 10 pA (receptor and its two followers, no network) | 117.1 | 118.1 | 118.8 | deg | CI receptor_loop, schematic |
| Receptor loop phase margin at 10 nA (receptor and its two followers, no network) | 69.1 | 71.1 | 71.1 | deg | CI receptor_loop, schematic |
| Level loop phase margin | 64.2 | 68.5 | 71.3 | deg | CI level_loop, schematic |
| Supply current of the analog channel | 13.64 | 13.64 | 14.40 | uA | make power-up channel at 95a7370, extracted |
| Placement, seeds right at slow | | 30 of 30 (b) | | | CI placement, extracted |
| Least placement margin of 30 samples at slow | | 1.03 (b) | | mV | CI placement, extracted |
| Logic power, flow default activity | 8.64 (fast) | | 9.13 (slow) | uW | Flow, CI logic_flow |
| Logic area, standard cells | | 5257.5 | | um2 | Flow, CI logic_flow |
| Network area, 1219.85 x 61.41 um | | 74917 | | um2 | layout/network.py |
| Model edge peak error against the transistors, 10:1 on three backgrounds | 4.10 | 4.10 | 5.06 | % | CI model, model and extracted |
| Element K, fitted | 1.88 | 1.91 | 1.95 | | CI model, extracted |
| Element Ibias, fitted | 25.95 | 26.44 | 26.93 | nA | CI model, extracted |
| Element slope factor n, fitted | 1.50 | 1.62 | 1.71 | | CI model, extracted |

These margins are the receptor's with each follower on 20 fF and vsrc through 10 kOhm. In the row
the network behind the smoothed follower lowers the margin at 10 nA, and no run of the project
measures it there.

(b) All 30 samples place the edge right and meet the placement margin row's 1 mV. Over 100
samples (`make placement-yield` at commit 95a7370, doc/placement_yield.md) all place it right,
and 1 is under 1 mV (0.21 mV, sample 96, pixel 9), so the margin can miss on another draw of 30.

The supply ramp to the first valid is set by the logic. Reset is released 15 us into the ramp in
the channel bench, calibration takes 53 cycles, the power-up hold 1100 and the first pair 10 more,
so the first valid comes 1178 us after the ramp starts at every corner and on both lights
(`make power-up`, doc/power_up.md). The hold is about 1.5 times the slowest row settling at
10 pA met over the corners and the crossings, 740 us at fast_rc_high (`make power-up` at commit
95a7370, extracted network). That settling is set by the receptor's 4 x 4 um Miller capacitor,
which holds the loop's margin at slow_rc_low; it was 534 us before the receptors were sized for
mismatch (design review, finding R31), and the runs do not split that change between the
receptor's devices. The slow start release keeps the photodiode nodes from overshooting (doc/attempts/first_valid_time_1 to 3). The dim settling grows faster
than the photocurrent falls: on a 10:1 step on 5 pA it takes 1206 us at fast_rc_high, past the
1100-cycle hold, and the startup_settle row is printed missed there in doc/power_up.md. Between
the two runs, a power law through them puts the dimmest background that the hold covers at
fast_rc_high near 6 pA; no run was made between 5 and 10 pA. Below 10 pA, the lower end of the
specification's light range, the first scans after a power-up may decide on a row that has not
settled.

## At the crossings of the ranges

The signoff corners pair the slow process with the low supply and cold and the fast process with
the high supply and hot. `make crossings` at commit 95a7370 (doc/crossing_runs.md, extracted network, schematic
elsewhere) also ran fast_low (ff, 1.62 V, 70 C), slow_high (ss, 1.98 V, 0 C), and the resistors
and capacitors at the other corner from the transistors: fast_rc_high (ff, 1.98 V, 70 C, high) and
slow_rc_low (ss, 1.62 V, 0 C, low).

| Figure | fast_low | slow_high | fast_rc_high | slow_rc_low |
|---|---|---|---|---|
| Wrong decisions, both power-ups | 0 | 0 | | |
| Calibration, cycles | 53 | 53 | | |
| vref at the search's first compare less settled, mV (at most 1) | 0.001 | 0.000 | | |
| Same, reset released at the ramp's end (reset_release), mV (at most 1) | 0.0008 | 0.0005 | | |
| Latest bias line within 1 mV, us after the ramp (at most 42) | 21.7 | 21.4 | | |
| Supply current, uA | 13.86 | 13.85 | | |
| Offset after trim, 3 sigma of 30 samples, mV | -1.04 to 0.43 | -1.05 to 0.64 | | |
| Placement, seeds right of 30 | 30 | 30 | | |
| Least placement margin of 30 samples, mV (at least 1) | 1.27 | 0.015, missed (a) | | |
| Edge peak spread, % (at most 25) | 5.25 | 3.52 | 5.17 | 3.54 |
| Edge response 3 pixels out, % of peak | 1.53 | 1.52 | 1.38 | 1.75 |
| vsrc, V | 0.179 | 0.149 | 0.179 | 0.150 |
| Follower-load headroom, V (at least 0.15) | 0.679 | 0.539 | 1.039 | 0.178 |
| Read-out gain | 3.88 | 4.25 | 4.46 | | CI readout_dc, schematic |
| Receptor phase margin at 10 nA (receptor and its two followers, no network), deg | | | 73.0 | 65.8 |
| Level loop phase margin, deg | | | 69.8 | 65.9 |
| Row settling at 10 pA, us | 598 | | 740 | 135 |
| Start line after the release, mV (at most 50) | 0.0013 (30 samples) | | 0.0085 (30 samples) | |
| Replica release step, vref from run to the first compare, mV (at least 300) | 501 | 736 | | |

(a) One of the 30 samples at slow_high is under the placement margin row's 1 mV: sample 15, whose
pixel 7 (the step's dark-side lobe) comes within 0.015 mV of code - thr, the same sample that has
the least margin at slow. The next is at 1.23 mV. The item stands in `signoff/pending`
(crossing_placement, doc/attempts/crossing_placement_5.md). vref at the first compare is within
0.001 mV of its
settled value at both supply crossings, with reset released 5 us after the ramp (channel) and at
its end (reset_release).

## Plots

The edge response across the row for a 10:1 step on the three backgrounds at every corner (CI
edge_light, extracted network):

![edge response](datasheet_edge.png)

The read-out's input-referred offset before and after trim over the 30 mismatch samples at each
corner (CI cal_offset, schematic):

![offset](datasheet_offset.png)

The gain and phase of the receptor loop at 10 pA and 10 nA (receptor and its two followers, no
network) and of the level loop with the row at 10 pA and 10 nA (CI receptor_loop and level_loop,
schematic, Tian's method):

![loops](datasheet_loops.png)

The edge peak against the step's contrast on 10 pA, the Verilog-A model fitted at each corner
beside the transistors with the extracted network (`make model-contrast`, doc/model_contrast.md):

![edge peak against contrast](model_contrast.png)

The drawn network (layout/network.py):

![network layout](network_layout.png)

The plots are written by `python3 tools/datasheet_plots.py build/signoff/ocore/spec --run NAME` from
the folders of a `signoff run signoff/ocore.toml`. The edge, offset and loop plots are from the CI
run, and the contrast plot is from `make model-contrast`.

# OCORE

OCORE is one 16-pixel row of an edge-extraction channel for a retinal-prosthesis chip in SKY130.
Each pixel's light is compressed by an adaptive logarithmic photoreceptor, smoothed by a network of
saturating resistive elements, and compared with its own unsmoothed value. A trimmed read-out
decides the sign of that difference against a threshold, and trims its own offset at every
power-up.

```
make run           # the channel at the typical corner on tests/cases/light_step_100p.txt
make test          # builds everything, runs the project's tests and signoff
```

`make run LIGHT=FILE` takes another pattern: 16 photocurrents in amperes, one a line, pixel 0
first, each from 10 pA to 10 nA (`#` starts a comment). It runs the channel bench at tt with the
pattern, so the channel powers up, trims its read-out and scans the row after the power-up hold.
It runs one power-up, without the bench's second, dimmed one. It prints each pixel's photocurrent,
edge response and decision, the two edge maps of the first frame and the run's length (3.1
minutes on this machine at commit 95a7370, with other runs sharing its cores), and writes `build/run/responses.png`. A bad file stops with the line that is wrong, before anything is
simulated.

`signoff` is a tool that this project needs, and the last line of `make test` is its verdict.
Only SIGNOFF PASS is signed off. At present the network configuration ends SIGNOFF PASS and the
channel SIGNOFF OPEN, which is not signed off: every row is met, and one planted fault is no longer
caught and stands in `signoff/pending` (see Results). That list also holds the project's own open
items, which are runs outside CI that still miss a project row, and aims that are not rows.
`make test` prints it first.

## Block diagram

```
 pd0..pd15 (bench photocurrents)                    ilvl
     |                                                |
 receptor x16, sources on vsrc  <--- vsrc ---  level: vsrc target, amplifier, line driver; replica
     | out0..15   (parked on vsrc until caldone)       receptor and follower, whose output is vref
                                                       (replica parked on vsrc until run)
 network (drawn): raw and network followers, 15 saturating elements
     | raw0..15               | sm0..15
 mux16 (raw)  <-- a[3:0] -->  mux16 (smooth)
     |                        |
 readout: degenerated nMOS pair, res_high_po loads  <--  trimdac (6 bit, half unit while search)
     | outp, outn                                          (inputs on vref in cal)
 strongarm + SR latch  <-- clk_cmp (clk passed by the logic's clock gate on the compares)
     | q
 ocore_ctrl (SystemVerilog, co-simulated) --> dac[5:0], run, cal, search, cal_done, addr[3:0], clk_cmp
                                          --> edge_pos, edge_neg, valid, frame, edge_pos_map, edge_neg_map
```

| File | Block |
|---|---|
| `spice/receptor.spice` | source-follower feedback photoreceptor with its photodiode junction and start-up switch |
| `spice/level.spice` | vsrc held at a weak-inversion target, and a replica pixel whose follower output is vref |
| `spice/network.spice` | followers, saturating elements, dummies (drawn by `layout/network.py`) |
| `spice/mux16.spice` | 16:1 transmission-gate tree |
| `spice/readout.spice` | degenerated pair, calibration switches |
| `spice/trimdac.spice` | 6-bit current-steering trim DAC with the search's half unit |
| `spice/strongarm.spice` | StrongARM latch with SR latch |
| `spice/bias.spice` | the bench currents' reference diodes |
| `spice/channel.spice` | the channel top and its logic input buffers |
| `rtl/ocore_ctrl.sv` | power-up wait, trim search, power-up hold, edge compares, comparator clock gate |
| `layout/network.py` | the network's layout, written to `build/gds/network.gds` |

`signoff/ocore.toml` holds every row of the specification and simulates the network from its
extraction. `signoff/network.toml` signs off the drawn network alone (DRC, LVS, extraction and its
flat-field offset). `make test` runs both.

## Operation

Reset may be released at any time once the supply is up, including at the end of its ramp. The
controller synchronises it over two cycles, then raises cal, which ties the read-out inputs to
vref, and holds run low for 16 cycles. Meanwhile the level block's replica receptor stays parked
on vsrc, and the bias boost brings the follower-load and element-sink lines down to their levels.
run then releases the replica and turns the boost off. 40 cycles after the release the controller
searches the trim code MSB first, and it raises cal_done 53 to 55 cycles after reset release.

cal_done releases the receptors, whose outputs are parked on vsrc through the supply ramp. The
controller then holds valid and both edge flags low for 1100 cycles (1.1 ms at 1 MHz) while the
row settles. From then on each pixel takes a pair of 10 cycles, made of six settling cycles after
the address change, the compare at code + thr, the compare at code - thr, and a valid pulse. A scan
of the row takes 160 cycles.

The controller drives the address itself and scans the row continuously, pixel 0 first. addr moves
on the clock edge that raises valid, so the flags read on valid belong to the pixel addressed in the
cycle before, and the next pixel gets its six settling cycles from there. Each pair also writes its
two flags into bit i of edge_pos_map and edge_neg_map, and frame pulses for one cycle together with
pixel 15's valid, when both maps hold the whole row. A stimulator can therefore read the maps once
a frame (every 160 us at 1 MHz) instead of following valid. A reset clears both maps and starts
over at pixel 0 after the calibration and the hold. The address lines, like every other logic line,
pass through two kit inverters inside the channel before they reach the multiplexers.

The DAC's half unit, which centres the trim residual, is switched by the controller's search line.
In this calibration it rises and falls with cal, but it is a line of its own so that a search with
the read-out on the multiplexers (cal low) keeps it.

The StrongARM fires only in the cycles whose decision the controller reads: the six trials of the
search and the two compares of each pair. The controller sets an enable on the falling edge of clk
and passes the next high phase through the kit's latch-based clock gate
(sky130_fd_sc_hd__dlclkp_1) to its clk_cmp output, which drives the channel's clk pin. In the
reset, the wait, the hold and the six settling cycles of a pair the comparator stays in precharge,
so it puts no kickback on the read-out and the buses, and the co-simulated benches skip the time
steps that every fire costs. The SR latch holds q between fires, and the controller samples it on
the falling edge after a fire as before.

The default threshold is thr = 8 LSB, and the placement and channel benches run at it
(doc/attempts/placement_margin_9.md; the threshold window, below).

## Results

Every figure below was printed by the clean-clone CI run of commit 3c7389a, unless the text names
another run. That run ended SIGNOFF PASS for the network configuration. For the channel all 37 rows
were met at tt, slow and fast, and 4 of the 5 planted faults of `signoff/ocore.toml` were caught:
the receptor's Miller capacitor wired to vsrc no longer fails receptor_stability on the receptor
sized for mismatch, so that run ended SIGNOFF FAIL, and the miss now stands in `signoff/pending`
(open items, below). The clean-clone CI runs of commit ae27047, with that row in the list and
only comments, the fault's text and documents changed, and of commit 3dd75a0, with the log readers
sharing their line loops, printed the same figures and ended SIGNOFF OPEN with exit 0 (803 s and
810 s of wall time, 79.6 and 81.7 core-minutes of user time). The network is simulated from its drawn layout's
extraction (capacitance only) and every other block from its schematic. Corners are tt (1.8 V,
27 C), slow (ss, 1.62 V, 0 C) and fast (ff, 1.98 V, 70 C).

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| edge_spread (10:1 on 10 pA, 100 pA, 1 nA) | at most 25 % | 3.18 % | 3.54 % | 5.17 % |
| edge_falloff | at most 10 % | 1.53 % | 1.74 % | 1.38 % |
| trim_offset, 3 sigma of 30 samples | within 6 mV | -1.02 to 0.58 mV | -0.87 to 0.63 mV | -0.98 to 0.53 mV |
| offset_before_trim, 3 sigma of 30 samples | reported | -7.6 to 8.8 mV | -7.3 to 8.5 mV | -8.8 to 8.8 mV |
| cal_settle | at most 100 cycles | 53 | 53 | 53 |
| edge_decisions (wrong pixels) | 0 | 0 | 0 | 0 |
| placement, 30 samples | at least 28 of 30 | | 30 of 30 | |
| supply_current | at most 18 uA | 13.6 uA | | |
| receptor_stability, 10 pA / 10 nA, receptor and its two followers, no network | at least 45 deg | 118.1 / 71.1 | 117.1 / 69.3 | 118.8 / 69.1 |
| level_stability | at least 45 deg | 68.5 | 71.3 | 64.2 |
| readout_gain (project row) | 3.7 to 4.9 | 4.25 | 4.46 | 3.88 |
| gate_min (project row) | at least 0.15 V | 0.528 V | 0.715 V | 0.310 V |
| flat_offset (project row) | at most 0.3 mV | 0.00005 mV | 0.00002 mV | 0.0003 mV |
| vsrc_headroom (project row) | at least 0.1 V | 0.160 V | 0.150 V | 0.179 V |
| follower_headroom (project row) | at least 0.15 V | 0.582 V | 0.178 V | 1.039 V |
| vref_first_compare (project row) | at most 1 mV | 0.000 mV | 0.000 mV | 0.002 mV |
| reset_vref_first, reset released at the ramp's end (project row) | at most 1 mV | 0.0002 mV | 0.0003 mV | 0.0010 mV |
| bias_settle, latest bias line within 1 mV after the ramp (project row) | at most 42 us | 21.5 us | 21.4 us | 27.7 us |
| cal_code_dim (project row) | 0 codes | 0 | 0 | 0 |
| edge_decisions_dim, 10:1 on 10 pA after a power-up (project row) | 0 | 0 | 0 | 0 |
| early_valids (project row) | 0 | 0 | 0 | 0 |
| edge_map, map bits against the flags read on valid, and frame pulses, both power-ups (project row) | 0 bits | 0 | 0 | 0 |
| startup_settle at 10 pA (project row) | at most 1100 us | 522 us | 551 us | 601 us |
| startup_start_line, 2 ms after the release (project row) | at most 50 mV | 0.0016 mV | 0.00001 mV | 0.0090 mV |
| startup_lobes, smaller step lobe after the release (project row) | at least 5 mV | 11.18 mV | 10.52 mV | 11.90 mV |
| start_line, released start line, each of 30 samples (project row) | at most 50 mV | 0.0027 mV | 0.0008 mV | 0.0085 mV |
| reset_run_time, run's rise after the ramp (project row) | 17.5 to 18.5 us | 18.0 us | 18.0 us | 18.0 us |
| replica_release_step, vref from run to the first compare (project row) | at least 300 mV | 636 mV | 735 mV | 501 mV |
| comparator_fires, fires less decisions, both power-ups (project row) | 0 | 0 | 0 | 0 |
| comparator_idle, trip point shift after 8 us or 1.1 ms idle, each of 10 samples (project row) | at most 0.1 mV | 0.039 mV | 0.039 mV | 0.055 mV |
| placement_margin, each of 30 samples (project row) | at least 1 mV | | 1.03 mV (a) | |
| model_agreement | at most 10 % | 4.10 % | 4.76 % | 5.06 % |
| element_k, fitted by the model bench (project row) | 1.5 to 2.5 | 1.91 | 1.88 | 1.95 |
| logic_bench (failures) | 0 | 0 | | |
| logic_setup_slack, slow and fast, 5% derate | at least 0 ns | 199.43 ns | | |
| logic_hold_slack, slow and fast, 5% derate | at least 0 ns | 0.145 ns | | |
| logic_route (violations) | 0 | 0 | | |

(a) All 30 samples place the edge right. The compare closest to its threshold is 1.03 mV away
(sample 15, pixel 7, its compare at code - thr), at the default thr 8, and the 30 samples' least
margins span 1.03 to 4.30 mV. The placement window of a sample, its smaller step lobe less its
largest other response (window_mv), is 4.48 mV at the least (sample 15) and 9.10 mV at the most. The resized receptors and trim DAC chain change
the order in which ngspice draws the mismatch, so these 30 samples are another draw from those of
commit 859cc5e (least 1.58 mV). `make placement-yield` on the present circuit places 100 of 100
right and has 1 of its 100 samples under 1 mV (0.21 mV, sample 96, pixel 9, doc/placement_yield.md),
so the row can still miss on another draw. That stands in `signoff/pending` as
placement_yield_margin. Each sample's two effective half-widths, compare input less output over
gain, spread by 0.36 mV (code + thr) and 0.40 mV (code - thr) sigma over these 30 samples
(threshold_half_width in `signoff/pending`).

The threshold window (doc/threshold_window.md, `make threshold-window`, 30 samples at slow on the
present circuit, derived from runs at thr 9 through the trim DAC's ladder): a 10:1 step on 100 pA
is placed right in every sample at thr 7 to 9, a single bright pixel (100 pA on 10 pA) only at
thr 5, and no code serves both. thr 8 gives the step its largest least margin, 1.03 mV, and is the
default; the datasheet's section on the threshold window gives the trade.

The trim offset's stretch row (2 mV at 3 sigma) is met at every corner. cal_offset fires its
search from the controller's gated clock. Its two ramps run in reset and in the power-up hold, where
the controller fires nothing, so the bench clocks the comparator there itself, at every edge. The
strongarm_idle bench backs this: it finds the comparator's trip point by bisection after idle
times of 1 us, 8 us and 1.1 ms (comparator_idle in the table). The search runs with half
a DAC unit on outn, so the residual is centred on the trimmed zero.

### Network layout

The network is drawn by `layout/network.py` and is 1219.85 x 61.41 um (74917 um2).
`signoff run signoff/network.toml` ends SIGNOFF PASS with DRC and LVS clean and a flat-field offset
on the extraction under 0.0002 mV at every corner, and LVS catches the planted layout fault.
doc/network_layout.md describes the floorplan.

![Network layout](doc/network_layout.png)

### Datasheet

`doc/datasheet.md` gives the pins, the operating conditions, the characteristics with min, typ and
max over the corners, and the main curves, each figure with the run that made it.

### Logic

`logic_bench` (`python3 tools/logic_bench.py`, about 4 s) runs the self-checking testbench in `tb/`
around a behavioural read-out, over 422 calibrations, 6742 pairs and 417 frames, and the Icarus
reset test that drives X on every input and asserts reset in every cycle up to the end of the
second frame. Both report no failure. The bench checks each pair's flags and the maps against its
behavioural channel, with an edge that moves between frames, thr from 0 to 15 and resets in the
middle of a frame, and it checks that the address moves only on valid and that frame comes once a
frame with pixel 15. The behavioural comparator fires on clk_cmp alone, and the bench fails any
decision read without a fire since the DAC last moved. The reset test samples clk_cmp in every high
phase of clk and fails a fire outside the read cycles. Every Icarus build takes the clock gate's
functional model from the PDK's own Verilog. The controller is routed on sky130hd by the stock
OpenROAD flow (`make flow`, about 2 minutes on 2 cores, doc/logic_flow.md), where clk_cmp is a
clock generated at the gate's output. In CI's logic_flow bench (clean-clone run of 3c7389a) it has 5257.5 um2 of
standard cells in 603 cells (81 flip-flops, 32 of them the maps) and draws 9.13 uW at slow and
8.64 uW at fast with the flow's default activity. The worst slack over slow and fast with a 5%
derate is 199.43 ns for setup and 0.145 ns for hold, with no detailed-route violation. Yosys merges
cal and search into one flip-flop, since the two are equal in this calibration.

### Model

`model/` contains the Verilog-A blocks, compiled by OpenVAF (`make model`). They are the
receptor's log law, the follower, the saturating element with its tanh law, and the read-out.
`model/row.spice` builds the row from them. The `model` bench fits them at each corner to block
runs on the transistors (the network from its extraction), runs both rows on edge_light's three
10:1 steps, and prints the largest difference of the edge peaks (model_agreement in the table). It
takes about 25 s a corner. The element and the read-out are fitted about vref, which sits at the
replica's 3 nA level.

Note that the model's peak is the same on every background, since a pure log law turns a 10:1 step
into the same voltage step everywhere. The transistors' peak grows by 2 to 8 % from 10 pA to
1 nA. `make model-contrast` runs both rows on steps of 1.2:1 to 1000:1 and writes
doc/model_contrast.md.

### Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each must fail its row.
The figures in brackets come from `signoff sim` at tt on a patched copy, with the receptor's
schematic and the network's extraction.

| Fault | Patch | Caught by |
|---|---|---|
| the receptor's Miller capacitor wired to vsrc instead of pd | `tests/faults/receptor_miller_node.patch` | receptor_stability (33 deg at 10 nA, tt) |
| the start driver's pull-up at minimum length | `tests/faults/start_pullup_min_length.patch` | start_line (436 to 819 mV at fast over 30 samples) |
| MDM drawn as one copy, K = 1, in schematic and layout | `tests/faults/element_mdm_one_copy.patch` | element_k (0.96 at tt) |
| the search keeping a bit on the wrong comparator sense | `tests/faults/logic_search_sense.patch` | logic_bench |
| the comparator's clock enable one cycle late, so each read takes the fire before | `tests/faults/logic_late_enable.patch` | logic_bench (43419 failures) |
| a missing contact at each element's M2 (`signoff/network.toml`) | `tests/faults/layout_element_contact.patch` | lvs |

### Power-up and scan timing

Each receptor's output is parked on vsrc until cal_done, and the level block's replica receptor
until run rises 16 cycles after reset release. The replica is therefore released once vsrc has
settled, and the row comes up from below once released. The replica is lit by 3 nA, which brings
it within 0.2 mV of its level about 10 us after run (doc/attempts/crossing_vref_first_compare_3.md).
While run is low, the bias boost drives the follower-load and element-sink lines from extra diode
units. The reset_release bench releases reset at the end of a 10 us supply ramp, and in it every
bias line is within 1 mV of its settled value 21.5 to 27.7 us after the ramp, and vref at the
first compare is within 0.002 mV (bias_settle and reset_vref_first in the table). With the
comparator idle through the wait, no kickback reaches vref before the search's first compare.

cal_done releases the row through a start line that falls on about 6 nA, so the receptors let go
over about 30 us and their photodiode nodes do not overshoot. The start driver's pull-up is a
pMOS at l=0.5, which leaks picoamps at fast, so the released line sits a few microvolts above
ground. A minimum-length pull-up leaks about 21 nA there and would hold the line at about 0.6 V
with every start switch partly on (design review, finding R40). The start_line bench holds the
released line under 50 mV over 30 mismatch samples at every corner.

The controller then holds valid low for 1100 cycles. The startup bench releases the row as the
logic does, with a 10:1 step on 10 pA. In the power-up record (`make power-up`, doc/power_up.md)
of commit 95a7370 the row settles within 0.5 mV in 522 us at tt, 551 us at slow and 601 us at
fast, and on 100 pA in 108 to 127 us. The slowest settling is at fast_rc_high (ff, 1.98 V, 70 C,
res and cap high), 740 us on 10 pA, and the hold is about 1.5 times that. It was 534 us
before the receptors were sized for mismatch (design review, finding R31). On 5 pA it takes 1206 us at
fast_rc_high, past the hold, so the hold covers the specification's light range down to its
10 pA and not below; a power law through the two runs puts the limit near 6 pA there. startup_settle's project limit is the hold itself, so a slower row fails at once.
startup also judges the start line and the step pixels' final responses at the end of its run, so
a row left parked fails there even though its settling time reads zero (design review, finding
R41). In the power-up record the first valid flag comes 1178 us after the start of the supply
ramp on both power-ups at every corner.

The channel bench runs a controller built with a 4-cycle hold and stops its clock for the other
1096 cycles. The row then sees the product's timing while the co-simulation skips the idle cycles.
The startup bench shows the settling that this skips.

After an address change, the charge left on the buses and read-out gates pulls the new pixel's
followers, and through their gate capacitance its receptor output, for up to 5.2 us at fast
(doc/failures/mux_address_settling.md). The controller therefore waits six cycles before the
first compare of a pair.

`make run` at tt on a 10:1 step on 100 pA decides pixel 7 negative at -11.37 mV and pixel 8
positive at 13.52 mV and nothing else (schematic blocks, extracted network, commit 95a7370 at the
default thr 8), prints edge_pos_map 0000000100000000 and edge_neg_map
0000000010000000 (pixel 15 first), and draws `doc/channel_step_tt.png`.

### Run time

The clean-clone `.ci/run` of commit 3c7389a took 824 s (13.7 minutes) of wall time on this 8-core
machine with nothing else running, and 83.2 core-minutes of user time and 2.4 of system time (GNU
time). That covers pytest, `signoff run signoff/network.toml` and `signoff run
signoff/ocore.toml`, and it is under the 100 core-minutes that a 2-core CI machine allows within
CI's 120 minutes. The table gives each bench's core-minutes by its run folders' file times, before
the comparator's clock was gated (the same kind of run at commit c24dbcf), after it (commit
859cc5e) and now, with the receptors and the trim DAC's chain sized for mismatch and the logic's
scan. The user time of a whole run varies by up to about a quarter between quiet runs on this
machine.

| Bench | Runs | c24dbcf | 859cc5e | 3c7389a |
|---|---|---|---|---|
| channel | 3 | 45.1 | 19.0 | 16.9 |
| cal_offset | 90 | 31.6 | 23.4 | 30.6 |
| placement | 30 | 30.8 | 20.7 | 18.4 |
| strongarm_idle | 30 | | 2.7 | 3.3 |
| reset_release | 3 | 4.8 | 1.7 | 1.8 |
| edge_light | 3 | 1.3 | 1.4 | 1.0 |
| start_line | 90 | 1.1 | 0.8 | 1.0 |
| startup | 3 | 0.7 | 0.6 | 0.6 |
| level_loop, readout_dc, receptor_loop | 3 each | 0.3 | 0.3 | 0.4 |
| all deck benches | | 115.6 | 70.5 | 74.0 |
| planted faults | | 1.0 | 1.2 | 2.4 |
| `.ci/run`, user time | | 121.0 | 78.6 | 83.2 |

cal_offset rose by about a third between 859cc5e and 3c7389a, a span in which the trim DAC's ratio
chain grew; no run split that rise by its causes.
The rest of this section compares c24dbcf and 859cc5e.
Most of the saving comes from the comparator's fires. About 145 time points follow each fire, and
the comparator now fires on 2 of each pair's 10 cycles and on the search's 6 trials, instead of on
every edge. placement re-parses its deck no more and steps its transient up to 1 us (it moved
margin_mv by at most 0.004 mV over the 30 samples), and the bias boost's 96 units are now eight
devices. A DC sweep of the placement search over the 64 codes was slower than its six operating
points (doc/failures/placement_search_dc_sweep.md). The figures moved by no more than the rows'
noise. The trim codes of cal_offset are unchanged at tt and slow and one of 30 moved by a code at
fast, and the offset after trim moved by at most one ramp step (0.25 mV) in a sample, which leaves
its 3 sigma figures within 0.09 mV of the run before. cal_settle stays 53 cycles, and every channel
decision is unchanged with its response within 0.004 mV at each corner. placement's samples are a new draw (note (a) above). The attempts are in
doc/attempts/ci_core_minutes_1.md to ci_core_minutes_4.md.

## Open items

`signoff/pending` lists what is not met, each with its reason:

- placement_yield_margin: `make placement-yield` at commit 95a7370 places 100 of 100 right at
  slow (doc/placement_yield.md), and 1 of its 100 samples is under the placement margin row's
  1 mV: 0.21 mV in sample 96 at pixel 9, the neighbour on the bright side (as `signoff/pending`
  gives it, since the record holds only the count); the next is 1.03 mV. CI's 30 samples meet the
  row. Nine recorded attempts on the row are in doc/attempts/ (placement_margin_1.md to
  placement_margin_9.md).
- receptor_dark_current: the photodiode node leaks 1.33 pA at fast with no light, against an aim
  of 1 pA. The best of three recorded attempts is kept (doc/attempts/receptor_dark_current_1.md to
  receptor_dark_current_3.md).
- crossing_placement: in `make crossings` at commit 95a7370 all 30 samples place the edge right
  at fast_low and at slow_high. The least margin is 1.27 mV at fast_low, which meets the row, and
  0.015 mV at slow_high, where one sample (15, pixel 7) is under 1 mV and the next is at 1.23 mV.
  Five recorded attempts are in doc/attempts/ (crossing_placement_1.md to
  crossing_placement_5.md).
- threshold_half_width: the compare thresholds' one-sided half-widths spread by 0.36 mV (code +
  thr) and 0.40 mV (code - thr) sigma over CI's 30 samples at slow (CI run of commit 3c7389a, on
  placement's 10:1 step; 0.37 and 0.41 mV in a flat 100 pA field, `make flat-field`), against an
  aim of 0.2 mV. The
  trim DAC's ratio chain sets their mean, which now spreads by 0.175 mV. The rest comes from the
  read-out: its trim residual and its offset between the calibration's common mode and the
  scan's. Three recorded attempts are in doc/attempts/ (threshold_half_width_1.md to
  threshold_half_width_3.md).
- threshold_window: no thr code places both a 10:1 step on 100 pA and a single bright pixel right
  in all 30 samples at slow (doc/threshold_window.md); the default thr 8 places the bright pixel
  right in 17 of 30. The limit is one pixel's own mismatch in raw minus smoothed, which the
  specification's calibration does not remove.
- ocore:faults:receptor_miller_node: the planted fault that wires the receptor's Miller capacitor
  to vsrc is no longer caught. On the receptor sized for mismatch the loop keeps 55 to 57 deg at
  10 nA at tt, slow and fast with it (CI run of commit 3c7389a), above receptor_stability's 45.
  The case stays in as planted, and a row that catches it is still to be found.

Calibration with reset released at the end of the supply ramp (design review, finding R34) is
held by the reset_release bench and its rows reset_vref_first and bias_settle at tt, slow and
fast, and `make crossings` runs it at fast_low and slow_high. The level reference at slow with low
resistors (design review, finding P3) is checked at slow_rc_low by `make crossings`
(doc/attempts/crossing_level_reference_1.md).

## Documents

- `doc/design_review.rst`: the design review's findings and the test or run that covers each.
- `doc/network_sizing.md`: how the followers were sized for the placement window.
- `doc/crossings.md`: the short benches at the supply crossings of the corner ranges.
- `doc/failures/`: design failures met on the way, each with its cause and fix.
- `doc/attempts/`: the recorded attempts at limits and aims, one file an attempt.
- `doc/network_layout.md`: the network's floorplan.
- `doc/datasheet.md`: the channel's datasheet.
- `doc/placement_yield.md`: placement over 100 samples at slow, written by `make placement-yield`.
- `doc/threshold_window.md`: the thr codes at which every one of 30 samples at slow places a 10:1
  step and a single bright pixel right, and their overlap, written by `make threshold-window`.
- `doc/flat_field.md`: the spread of raw minus smoothed in a flat field of 100 pA and of 1 nA at
  slow over CI's 30 samples, written by `make flat-field`.
- `doc/receptor_light_sweep.md`, `doc/crossing_runs.md`, `doc/power_up.md`, `doc/model_contrast.md`:
  records outside CI, written by `make receptor-sweep`, `make crossings`, `make power-up` and
  `make model-contrast`. `make records` runs all four.
- `doc/logic_flow.md`: the logic on the stock OpenROAD flow.
- `tb/README.md`: the logic's self-checking testbench and reset test.

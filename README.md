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
first, each from 10 pA to 10 nA (`#` starts a comment). It prints each pixel's photocurrent, edge
response and decision, and writes `build/run/responses.png`. A bad file stops with the line that is
wrong, before anything is simulated.

`signoff` is a tool that this project needs, and `make test` ends with its verdict. Only SIGNOFF
PASS is signed off. Today the project ends SIGNOFF OPEN, because the rows and parts listed in
`signoff/pending` are still open.

## Block diagram

```
 pd0..pd15 (bench photocurrents)                    ilvl
     |                                                |
 receptor x16, sources on vsrc  <--- vsrc ---  level: replica receptor and follower, reference vref,
     | out0..15   (parked on vsrc until caldone)       amplifier, line driver
 network (drawn): raw and network followers, 15 saturating elements
     | raw0..15               | sm0..15
 mux16 (raw)  <-- a[3:0] -->  mux16 (smooth)
     |                        |
 readout: degenerated nMOS pair, res_high_po loads  <--  trimdac (6 bit, half unit during cal)
     | outp, outn                                          (inputs on vref in cal)
 strongarm + SR latch  <-- clk
     | q
 ocore_ctrl (SystemVerilog, co-simulated) --> dac[5:0], cal, cal_done, edge_pos, edge_neg, valid
```

| File | Block |
|---|---|
| `spice/receptor.spice` | source-follower feedback photoreceptor with its photodiode junction and start-up switch |
| `spice/level.spice` | replica level loop on vsrc, and the reference vref |
| `spice/network.spice` | followers, saturating elements, dummies (drawn by `layout/network.py`) |
| `spice/mux16.spice` | 16:1 transmission-gate tree |
| `spice/readout.spice` | degenerated pair, calibration switches |
| `spice/trimdac.spice` | 6-bit current-steering trim DAC with the search's half unit |
| `spice/strongarm.spice` | StrongARM latch with SR latch |
| `spice/bias.spice` | the bench currents' reference diodes |
| `spice/channel.spice` | the channel top and its logic input buffers |
| `rtl/ocore_ctrl.sv` | power-up wait, trim search, power-up hold, edge compares |
| `layout/network.py` | the network's layout, written to `build/gds/network.gds` |

`signoff/ocore.toml` holds every row of the specification and simulates the network from its
extraction. `signoff/network.toml` signs off the drawn network alone (DRC, LVS, extraction and its
flat-field offset), and `make test` runs both.

## Operation

After reset release the controller waits 40 cycles, searches the trim code with the read-out
inputs on vref (calibration ends 53 cycles after release), then raises cal_done. cal_done releases
the receptors, whose outputs are parked on vsrc through the supply ramp, and the controller then
holds valid and both edge flags low for 7000 cycles (7 ms at 1 MHz) while the row settles. From
then on each pixel takes a pair of 10 cycles: six settling cycles after the address change, the
compare at code + thr and the compare at code - thr, and a valid pulse. A scan of the row takes
160 cycles. The address may change only in the cycle after valid. The default threshold is
thr = 8 LSB.

## Results

Every figure below is from the schematic (no block is drawn yet) and was printed by CI's
`signoff run signoff/ocore.toml`, unless the table names another run. Corners are tt (1.8 V,
27 C), slow (ss, 1.62 V, 0 C) and fast (ff, 1.98 V, 70 C).

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| edge_spread (10:1 on 10 pA, 100 pA, 1 nA) | at most 25 % | 4.6 % | 4.3 % | 10.3 % |
| edge_falloff | at most 10 % | 1.41 % | 1.51 % | 1.36 % |
| trim_offset, 3 sigma of 30 samples | within 6 mV | -1.30 to 0.55 mV | -1.24 to 0.34 mV | -1.39 to 0.47 mV |
| offset_before_trim, 3 sigma of 30 samples | reported | -9.8 to 12.4 mV | -9.5 to 11.9 mV | -11.1 to 13.1 mV |
| cal_settle | at most 100 cycles | 53 | 53 | 53 |
| edge_decisions (wrong pixels) | 0 | 0 | 0 | 0 |
| placement, 30 samples | at least 28 of 30 | | 28 of 30 | |
| supply_current | at most 18 uA | 12.3 uA | | |
| receptor_stability, 10 pA / 10 nA | at least 45 deg | 101.3 / 57.9 | 100.2 / 58.7 | 102.7 / 56.7 |
| level_stability, lower of 10 pA and 10 nA rows | at least 45 deg | 89.9 | 92.1 | 88.0 |
| readout_gain (project row) | 3.7 to 4.9 | 4.26 | 4.46 | 3.95 |
| gate_min (project row) | at least 0.15 V | 0.675 V | 0.701 V | 0.664 V |
| flat_offset (project row) | at most 0.3 mV | 0.0024 mV | 0.0025 mV | 0.0027 mV |
| vsrc_headroom (project row) | at least 0.1 V | 0.295 V | 0.180 V | 0.453 V |
| cal_code_dim (project row) | 0 codes | 0 | 0 | 0 |

The stretch row of the trim offset (2 mV at 3 sigma) is met at every corner as well. The residual
is one-sided, between -1 LSB and 0, because the search keeps a bit only when the comparator says
so.

`make run` on the default pattern (10:1 step on 100 pA, tt, schematic, the whole channel with the
logic co-simulated) decides pixel 7 negative and pixel 8 positive and nothing else, with responses
of -11.46 and 13.53 mV. `doc/channel_step_tt.png` is that run's plot, written by
`tools/run_channel.py`.

![Edge response of the default pattern](doc/channel_step_tt.png)

### Datasheet figures without a limit

| Figure | tt | slow | fast |
|---|---|---|---|
| edge peak, 10:1 on 10 pA / 100 pA / 1 nA (mV) | 13.0 / 13.8 / 14.1 | 12.1 / 12.7 / 13.1 | 13.4 / 15.4 / 15.9 |
| dark lobe, 10:1 on 100 pA (mV) | -11.4 | -10.7 | -12.7 |
| edge peak, 3:1 / 10:1 / 100:1 on 100 pA (mV) | 6.6 / 13.8 / 24.6 | 6.1 / 12.7 / 23.1 | 7.3 / 15.4 / 27.1 |
| receptor decade step at 10 pA / 10 nA (mV) | 67.7 / 72.2 | 62.3 / 66.2 | 69.5 / 81.8 |
| photodiode node dark current, receptor_loop (pA) | 1.36 | 0.99 | 4.64 |
| receptor loop step overshoot at 10 nA (%) | 13.7 | 13.2 | 14.3 |
| vref, the calibration level (V) | 1.251 | 1.349 | 1.135 |
| read-out LSB, input-referred (mV) | 0.875 | 0.852 | 0.901 |
| placement window over 30 samples (mV) | | 1.57 | |

The peak follows the step up to about one decade and grows more slowly past it (0.48, 1 and 1.8
times the 10:1 peak for 3:1, 10:1 and 100:1 at tt), so the element's saturation acts from about
one decade on. The placement window is the weakest lobe over the 30 samples (6.45 mV) less the
largest response of any other pixel (4.88 mV). Two samples place the edge wrongly, which is
exactly what the row allows, so placement has no margin yet.

The row takes time to settle after power-up. The photodiode nodes are charged high during the
supply ramp and can only be discharged by their photocurrents, so a 100 pA row settles in about
0.4 ms at tt and needs more than 0.6 ms at slow, and a 10 pA row about ten times longer. The
channel bench holds its clock low while the row settles and reads one scan afterwards.

### Run time

`.ci/run` took 1044 s (17 minutes) on this 8-core machine, measured on a clean clone with an empty
HOME, for a run that ended SIGNOFF OPEN. Most of it is cal_offset (90 co-simulated transients), the
channel bench (three co-simulated transients of about 6 minutes each) and placement (30 samples at
slow). `.ci/run` prints the time on its last line.

## Open items

`signoff/pending` lists what is not built or not met, each with its reason: the Verilog-A model,
the logic bench and flow, the drawn network with its extraction (the edge rows are judged on the
network schematic until then), the four planted faults, the photodiode node's dark current at fast
(4.6 pA against an aim of 1 pA), the receptor light sweep, and the runs at the crossings of the
corner ranges.

## Documents

- `doc/design_review.rst`: the review's findings and the test or run that covers each.
- `doc/network_sizing.md`: how the followers were sized for the placement window.
- `doc/crossings.md`: the short benches at the supply crossings of the corner ranges.
- `doc/failures/`: design failures met on the way, each with its cause and fix.

# Read-out controller

`ocore_ctrl.sv` holds the trim search, the row's scan and the edge decisions. `ocore_cosim.sv` wraps
it in vectors for ngspice's d_cosim, and `make rtl` compiles both with Icarus into
`build/rtl/ocore_ctrl.vvp`. It also builds `build/rtl/ocore_ctrl_bench.vvp` with a 4-cycle
power-up hold for the channel bench, which stops its clock for the rest of the hold, and
`build/rtl/ocore_ctrl_trim.vvp` with no boost and a 2-cycle wait for the trim bench, which starts
from its operating point.

The comparator's clock gate is the PDK's own cell, so every Icarus build also reads the kit's
functional models from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog` (`primitives.v` and
`sky130_fd_sc_hd.v`, with `FUNCTIONAL` defined and `UNIT_DELAY` empty). Nothing of the kit is
copied into the repository. The whole cell file is compiled each time, which takes about 0.07 s a
build.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | bench clock, 1 MHz |
| rst_n | in | 1 | power-up reset, active low, asserted at once and released on the clock |
| cmp | in | 1 | SR latch output, 1 when outp > outn, sampled on the falling clock edge |
| thr | in | 4 | edge threshold in trim LSBs |
| dac | out | 6 | trim DAC code, 32 in reset |
| cal | out | 1 | read-out inputs shorted during the search |
| search | out | 1 | the trim DAC's half unit, high from the start of the wait until cal_done |
| cal_done | out | 1 | trim code settled, also the receptors' start-up release |
| edge_pos, edge_neg | out | 1 each | decisions for the pixel addressed before valid |
| valid | out | 1 | one-cycle pulse once both decisions of a pair are fresh |
| addr | out | 4 | pixel on the multiplexers (a0..a3), 0 until the scan, then 0 to 15 over and over |
| edge_pos_map, edge_neg_map | out | 16 each | every pixel's decisions from its last valid, bit i for pixel i, 0 in reset |
| frame | out | 1 | one-cycle pulse with pixel 15's valid, when both maps hold the whole row |
| run | out | 1 | low in reset and for RELEASE_CYCLES after it, while the channel boosts its bias lines and parks its level replica |
| clk_cmp | out | 1 | the StrongARM's clock, clk passed by the clock gate in the compare cycles only, low otherwise |

## Sequence

Reset release passes a two-stage synchroniser. The controller then raises cal and keeps run low
for RELEASE_CYCLES while the channel boosts its bias lines with the level replica parked, raises
run, and starts the search WAIT_CYCLES after the release, once the lines and the replica have
settled. The search takes two cycles a bit: the trial code is set on a rising edge, the StrongARM
fires on the next rising edge, and the decision is read on the edge after that. A bit is kept
when cmp is 1, since a higher code lowers outp - outn. cal_done rises 53 to 55 cycles after reset
release in the channel and reset_release benches, as the release falls against the clock.

search switches the trim DAC's half unit, which centres the search's residual on the trimmed zero
(design review, finding R28). It rises and falls with cal in this calibration, but it is a
register and a line of its own, since a per-pixel search will run with cal low.

cal_done releases the receptors from their start-up, and the row then needs milliseconds to
settle. The controller holds valid and both flags low for HOLD_CYCLES after cal_done and only
then starts the first pair, on pixel 0. addr stays 0 from reset through the wait, the search and
the hold.

| Parameter | Value | Set by |
|---|---|---|
| RELEASE_CYCLES | 16 | bias boost after reset release, run low and the level replica parked |
| WAIT_CYCLES | 40 | release plus the 24 cycles in which the boosted lines and the replica settle, 20.7 / 20.7 / 25.6 us after the ramp at tt / slow / fast (schematic, `signoff sim signoff/ocore.toml reset_release --corner C`) |
| SETTLE_CYCLES | 6 | bus settling after an address change, 5.2 us at fast (schematic probe, in the failure note "Edge compare taken before the buses settle") |
| HOLD_CYCLES | 1100 | row settling after cal_done at 10 pA, at most 538 us over the corners and crossings (fast_rc_high, schematic with the extracted network, `make crossings` on the circuit of commit 3eb5867), with about twice that margin (doc/attempts/first_valid_time_1 to 3) |

A pair takes 4 + SETTLE_CYCLES = 10 cycles. Counting from the rising edge E0 that raises valid:

| Edge | Action |
|---|---|
| E0 | valid, DAC to code + thr, addr to the next pixel, both map bits of the pixel before, frame after pixel 15 |
| E7 (E1 + SETTLE_CYCLES) | StrongARM compares at code + thr |
| E8 | edge_pos captured, DAC to code - thr |
| E9 | StrongARM compares at code - thr |
| E10 (the next E0) | edge_neg captured, valid |

The address moves on the same edge as valid, so the new pixel has the SETTLE_CYCLES after E0 to
settle before its first compare, and while valid is high addr already shows the next pixel. The
flags on valid, and the map bits written on the same edge, belong to the pixel addressed in the
cycle before. A map bit changes only on its own pixel's valid and keeps its value through the
rest of the frame. After pixel 15 the scan wraps to pixel 0, so frame comes every 160 cycles
(160 us at 1 MHz). For example, the 10:1 step of `make run` is decided negative at pixel 7 and
positive at pixel 8, which the frame pulse finds as edge_pos_map = 16'h0100 and edge_neg_map =
16'h0080. The first valid comes 1110 cycles after cal_done. Codes saturate at 0 and 63.

## Comparator clock

The StrongARM fires only on the rising edges whose decision the logic reads on the edge after:
the edge after each trial code is set, and E7 and E9 of each pair. That is 6 fires a search and 2 in
each pair of 10 cycles, and none in reset, in the wait or in the hold. In terms of the registered
state at the firing edge:

| State | Phase | Fire | Decision read |
|---|---|---|---|
| SEARCH | 0 | trial code | next edge, bit kept when cmp is 1 |
| SCAN | SETTLE_CYCLES | code + thr | next edge, into edge_pos |
| SCAN | PAIR_CYCLES - 2 | code - thr | next edge, into edge_neg |

A register on the falling edge of clk (`cmp_enable`) decodes these from the state and the phase,
and the kit's latch-based clock gate `sky130_fd_sc_hd__dlclkp_1` (instance `cmp_clock_gate`)
passes the next high phase of clk to `clk_cmp`. The cell is instantiated by name, because the
stock flow's own clock-gate wrapper is a plain wire unless the flow defines it. The enable only
changes while clk is low, so the gate cannot make a runt pulse. Reset clears the enable at once,
through the synchroniser's asynchronous clear, which keeps `clk_cmp` low while rst_n is low. A
reset asserted in the high phase of a fire leaves that pulse whole, since the gate's latch is
closed then.

The SR latch holds q between fires, so the logic still samples cmp on the falling edge after a
fire and reads it on the next rising edge, as before. In the flow's constraints `clk_cmp` is a
generated clock on the gate's GCLK pin, and cmp's input delay is referred to it, so the gate's
delay is part of the timed path into `cmp_sampled`.

## Co-simulation

`ocore_cosim` has one input vector and 51 output bits:

| Bits | Signal |
|---|---|
| inputs[0] | clk |
| inputs[1] | rst_n |
| inputs[2] | cmp |
| inputs[6:3] | thr |
| outputs[5:0] | dac |
| outputs[6] | cal |
| outputs[7] | cal_done |
| outputs[8] | edge_pos |
| outputs[9] | edge_neg |
| outputs[10] | valid |
| outputs[11] | run |
| outputs[12] | clk_cmp |
| outputs[13] | search |
| outputs[17:14] | addr |
| outputs[18] | frame |
| map_outputs[34:19] | edge_pos_map |
| map_outputs[50:35] | edge_neg_map |

The Icarus shim of d_cosim keeps each port's value in one 32-bit word, and a wider port comes out
garbled. The output bits are therefore split over two ports, `map_outputs[50:19]` and
`outputs[18:0]`, whose bit numbers continue each other. d_cosim takes the ports in the order they
are declared and each one MSB first, and `map_outputs` is declared first, so an instance lists
the 51 output nodes as one vector from bit 50 down to bit 0:

```
actrl [thr3 thr2 thr1 thr0 dcmp drst dclk]
+ [dnm15 dnm14 dnm13 dnm12 dnm11 dnm10 dnm9 dnm8 dnm7 dnm6 dnm5 dnm4 dnm3 dnm2 dnm1 dnm0
+  dpm15 dpm14 dpm13 dpm12 dpm11 dpm10 dpm9 dpm8 dpm7 dpm6 dpm5 dpm4 dpm3 dpm2 dpm1 dpm0
+  dframe da3 da2 da1 da0 dsearch dclkcmp drun dvalid dneg dpos ddone dcal dd5 dd4 dd3 dd2 dd1 dd0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ocore_ctrl.vvp"]
```

Note that a shorter list is taken from bit 50 down with no more than a warning on the mismatched
output counts, so the 13-node list of a bench written for `outputs[12:0]` alone reads the negative
map. Every bench must list all 51 nodes.

Analog nodes reach it through an adc_bridge with its threshold at half the supply, and its
outputs leave through a dac_bridge with 1 ns edges set on purpose, into the gates of the analog
blocks' own inverters.

```
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
```

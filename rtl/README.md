# Read-out controller

`ocore_ctrl.sv` holds the trim search and the edge decisions. `ocore_cosim.sv` wraps it in one input
and one output vector for ngspice's d_cosim, and `make rtl` compiles both with Icarus into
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
| cal_done | out | 1 | trim code settled, also the receptors' start-up release |
| edge_pos, edge_neg | out | 1 each | decisions for the addressed pixel |
| valid | out | 1 | one-cycle pulse once both decisions of a pair are fresh |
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

cal_done releases the receptors from their start-up, and the row then needs milliseconds to
settle. The controller holds valid and both flags low for HOLD_CYCLES after cal_done and only
then starts the first pair.

| Parameter | Value | Set by |
|---|---|---|
| RELEASE_CYCLES | 16 | bias boost after reset release, run low and the level replica parked |
| WAIT_CYCLES | 40 | release plus the 24 cycles in which the boosted lines and the replica settle, 20.7 / 20.7 / 25.6 us after the ramp at tt / slow / fast (schematic, `signoff sim signoff/ocore.toml reset_release --corner C`) |
| SETTLE_CYCLES | 6 | bus settling after an address change, 5.2 us at fast (schematic probe, in the failure note "Edge compare taken before the buses settle") |
| HOLD_CYCLES | 1100 | row settling after cal_done at 10 pA, at most 538 us over the corners and crossings (fast_rc_high, schematic with the extracted network, `make crossings` on the circuit of commit 3eb5867), with about twice that margin (doc/attempts/first_valid_time_1 to 3) |

A pair takes 4 + SETTLE_CYCLES = 10 cycles. Counting from the rising edge E0 that raises valid:

| Edge | Action |
|---|---|
| E0 | valid, DAC to code + thr; the address may change just after it |
| E7 (E1 + SETTLE_CYCLES) | StrongARM compares at code + thr |
| E8 | edge_pos captured, DAC to code - thr |
| E9 | StrongARM compares at code - thr |
| E10 (the next E0) | edge_neg captured, valid |

The flags are read on valid, and the address may change only in the cycle after it. A scan of
the 16 pixels takes 160 cycles (160 us at 1 MHz), and the first valid comes 7010 cycles after
cal_done. Codes saturate at 0 and 63.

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

d_cosim lists vector bits MSB first, so the node lists run from the top bit down:

```
actrl [thr3 thr2 thr1 thr0 dcmp drst dclk] [dclkcmp drun dvalid dneg dpos ddone dcal dd5 dd4 dd3 dd2 dd1 dd0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ocore_ctrl.vvp"]
```

Analog nodes reach it through an adc_bridge with its threshold at half the supply, and its
outputs leave through a dac_bridge with 1 ns edges set on purpose, into the gates of the analog
blocks' own inverters.

```
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
```

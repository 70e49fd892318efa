# Read-out controller

`ocore_ctrl.sv` holds the trim search and the edge decisions. `ocore_cosim.sv` wraps it in one input
and one output vector for ngspice's d_cosim, and `make rtl` compiles both with Icarus into
`build/rtl/ocore_ctrl.vvp`. It also builds `build/rtl/ocore_ctrl_bench.vvp` with a 4-cycle
power-up hold for the channel bench, which stops its clock for the rest of the hold, and
`build/rtl/ocore_ctrl_trim.vvp` with no boost and a 2-cycle wait for the trim bench, which starts
from its operating point.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | bench clock, 1 MHz, also the StrongARM clock |
| rst_n | in | 1 | power-up reset, active low, asserted at once and released on the clock |
| cmp | in | 1 | SR latch output, 1 when outp > outn, sampled on the falling clock edge |
| thr | in | 4 | edge threshold in trim LSBs |
| dac | out | 6 | trim DAC code, 32 in reset |
| cal | out | 1 | read-out inputs shorted during the search |
| cal_done | out | 1 | trim code settled, also the receptors' start-up release |
| edge_pos, edge_neg | out | 1 each | decisions for the addressed pixel |
| valid | out | 1 | one-cycle pulse once both decisions of a pair are fresh |
| run | out | 1 | low in reset and for RELEASE_CYCLES after it, while the channel boosts its bias lines and parks its level replica |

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

## Co-simulation

d_cosim lists vector bits MSB first, so the node lists run from the top bit down:

```
actrl [thr3 thr2 thr1 thr0 dcmp drst dclk] [dvalid dneg dpos ddone dcal dd5 dd4 dd3 dd2 dd1 dd0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ocore_ctrl.vvp"]
```

Analog nodes reach it through an adc_bridge with its threshold at half the supply, and its
outputs leave through a dac_bridge with 1 ns edges set on purpose, into the gates of the analog
blocks' own inverters.

```
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
```

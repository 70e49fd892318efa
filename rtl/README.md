# Read-out controller

`ocore_ctrl.sv` holds the trim search and the edge decisions. `ocore_cosim.sv` wraps it in one input
and one output vector for ngspice's d_cosim, and `make rtl` compiles both with Icarus into
`build/rtl/ocore_ctrl.vvp`.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | bench clock, 1 MHz, also the StrongARM clock |
| rst_n | in | 1 | power-up reset, active low, asserted at once and released on the clock |
| cmp | in | 1 | SR latch output, 1 when outp > outn, sampled on the falling clock edge |
| thr | in | 4 | edge threshold in trim LSBs |
| dac | out | 6 | trim DAC code, 32 in reset |
| cal | out | 1 | read-out inputs shorted during the search |
| cal_done | out | 1 | trim code settled |
| edge_pos, edge_neg | out | 1 each | decisions for the addressed pixel |
| valid | out | 1 | one-cycle pulse once both decisions of a pair are fresh |

## Sequence

Reset release passes a two-stage synchroniser, then the controller waits 40 cycles for the bias
and DAC lines. The search takes two cycles a bit: the trial code is set on a rising edge, the
StrongARM fires on the next rising edge, and the decision is read on the edge after that. A bit is
kept when cmp is 1, since a higher code lowers outp - outn. cal_done rises about 54 cycles after
reset release.

After the search the controller compares at code + thr and at code - thr, two cycles each, so a
pair takes four cycles and ends with valid. The pixel address may change only in the cycle after
valid, and the flags are read on valid. Codes saturate at 0 and 63.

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

# Logic on the stock flow

The controller (`rtl/ocore_ctrl.sv`, top `ocore_ctrl`) is placed and routed on sky130hd by the
stock OpenROAD flow scripts in `$FLOW_HOME`. Our part is the design configuration
`flow/config.mk`, the constraints `flow/constraint.sdc` and a short hook, `flow/corner_slack.tcl`,
that adds each corner's worst slack to the flow's final metrics. Yosys reads the RTL as it
stands through the slang front end.

## Running it

`make flow` runs the whole flow from a clean `build/flow` on two cores (`FLOW_CORES`, passed to
the flow as `NUM_CORES`). The flow writes only into that folder, never into its own tree.

The sign-off bench runs the same target in its own run folder and reads the flow's reports:

    signoff sim signoff/ocore.toml logic_flow --corner tt --out build/sim-flow

`tools/logic_flow.py --work DIR` reads a finished flow folder without running it. It takes the
slacks and the cell area from the final metrics (`6_report.json`), the violation count from the
detailed-route metrics (`5_2_route.json`) and the power from the `report_power` tables of the
final report (`6_finish.rpt`). A missing file, key or table stops it with an error.

## Timing

The flow times two corners in one session, each with a 5% derate (0.95 early, 1.05 late) and a
0.1 ns hold margin for repair:

| Corner | Liberty | Channel corner it stands for |
|---|---|---|
| slow | ss, 1.60 V, 100 C | ss, 1.62 V, 0 C |
| fast | ff, 1.95 V, -40 C | ff, 1.98 V, 70 C |

The clock is 1 MHz (period 1000 ns) on `clk`. The comparator's clock `clk_cmp` is clk passed by
the kit's clock gate (`cmp_clock_gate`, sky130_fd_sc_hd__dlclkp_1) and is declared as a clock
generated on the gate's GCLK pin, so the gate's delay lies in the path from a fire to the capture
of cmp. Port budgets are set against the rising edges:

| Port | Direction | Budget | Reason |
|---|---|---|---|
| `cmp` | in | arrives 0 to 300 ns after the rising edge of `clk_cmp` | the StrongARM fires on the rising edge of `clk_cmp` and the logic samples its latch on the falling edge of clk |
| `thr[3:0]` | in | arrives 0 to 300 ns after the rising edge | a static threshold setting (9 LSB by default), given the same budget as `cmp` |
| `rst_n` | in | not timed | the two-stage reset synchroniser takes its release |
| `dac[5:0]`, `run`, `cal`, `search`, `cal_done`, `edge_pos`, `edge_neg`, `valid`, `addr[3:0]` | out | settled 500 ns before the next rising edge, 10 fF load | each drives small analog inverters |
| `frame`, `edge_pos_map[15:0]`, `edge_neg_map[15:0]` | out | settled 500 ns before the next rising edge, 10 fF load | outputs to the chip's logic, given the same budget |
| `clk_cmp` | out | a clock, 10 fF load, no output delay | it drives the channel's clock buffer |

Inputs are driven by an `inv_1`. The reset synchroniser's output is timed as usual, so its
recovery and removal checks are part of the slack.

## Results

The figures below come from `signoff sim signoff/ocore.toml logic_flow --corner tt --out
build/h1-flow2` at commit 9fadcc3, on the logic that drives the address and keeps both edge maps.
The bench prints the worst slack over both corners, and each corner's slack, the die, the tap
cells and the flip-flops were read from the same run's metrics (`6_report.json`) and final
netlist. The second column is the logic_flow bench of the clean-clone CI run of commit 859cc5e,
before the address, the search line and the maps were added. The logic_flow bench of the
clean-clone CI run of commit 3c7389a printed the same setup and hold slacks, route violations,
area, cell count and power as the 9fadcc3 column.

| Figure | 9fadcc3 | CI, 859cc5e | Limit |
|---|---|---|---|
| Worst setup slack, both corners | 199.43 ns | 199.40 ns | at least 0 |
| Worst setup slack, slow / fast | 199.43 / 199.47 ns | | |
| Worst hold slack, both corners | 0.145 ns | 0.119 ns | at least 0 |
| Worst hold slack, slow / fast | 0.371 / 0.145 ns | | |
| Detailed-route violations | 0 | 0 | at most 0 |
| Standard-cell area | 5257.5 um2 | 3450.8 um2 | |
| Standard cells | 603 (136 tap cells, 81 flip-flops) | 422 | |
| Die | 112.2 um x 112.2 um, 51% of the core used | not printed by the bench | |
| Power at slow | 9.13 uW | 5.51 uW | |
| Power at fast | 8.64 uW | 5.22 uW | |

The setup figure is the `cmp` budget: 300 ns before the falling edge leaves 200 ns, of which the
path uses under 1 ns, the clock gate and its buffer included (clk_cmp arrives 0.62 ns after clk at
slow in a run of the flow on its own). The worst hold path runs from `thr[0]`, with its 0 ns
minimum input delay, through the code adder into `dac[0]` at the fast corner. Next comes the
removal check of the synchronised reset on `phase[2]` at fast, 0.16 ns. Power is the flow's own
estimate with OpenSTA's default switching activity, since no activity file is given. At slow
(100 C) 3.45 uW of it is leakage.

The maps add 32 flip-flops with their write decode, and addr and frame five more. Yosys merges the
cal and search registers into one flip-flop (`search`), which drives both outputs, because the two
are equal in this calibration. The RTL keeps them apart, since a per-pixel search will run with cal
low and search high, and the netlist will then hold both.

The core sits 5 um inside the die, because with the flow's default margin of 1 um detailed routing
kept four met3 spacing violations between VDD and two edge pins.

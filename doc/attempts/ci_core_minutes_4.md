# CI's core-minutes, attempt 4: the comparator fired only on the compares

The earlier attempts changed solver settings. This one changed what the benches spend their time
on. The controller now gates the StrongARM's clock, so the comparator fires only on the search's
six trials and on two of each pair's ten cycles. In a profile of cal_offset about 145 accepted time
points followed each fire (the regeneration after the rising edge and the precharge after the
falling one), against about 36 in a cycle without one. The change also took in:

- channel and reset_release take the gated clock on the channel's clk pin, with 20 fF on the
  bench clock so that a quiet edge is still a point of the transient;
- cal_offset fires its search from the gated clock and its ramps from a bench clock;
- placement alters the DAC lines' levels instead of re-parsing the deck for each trial, and its
  transient steps up to 1 us;
- the bias boost's 96 units became eight devices;
- a new bench, strongarm_idle, costs 2.7 core-minutes.

| Bench, core-minutes by the run folders' file times | c24dbcf | 859cc5e |
|---|---|---|
| channel | 45.1 | 19.0 |
| cal_offset | 31.6 | 23.4 |
| placement | 30.8 | 20.7 |
| reset_release | 4.8 | 1.7 |
| strongarm_idle | | 2.7 |
| every other deck bench | 3.3 | 3.0 |
| all deck benches | 115.6 | 70.5 |
| `.ci/run`, user time (GNU time) | 121.0 | 78.6 |
| `.ci/run`, wall time on 8 cores | 1279 s | 745 s |

Runs: the quiet clean-clone `.ci/run` of each commit on this machine, with an empty HOME. The
figure is under the 100 core-minutes that a 2-core CI machine allows, so ci_core_minutes leaves
`signoff/pending`.

# CI's core-minutes, attempt 1: the default trtol in the co-simulated benches

ngspice sets trtol to 1 in any deck that holds XSPICE 'A' devices, where every analog bench runs
at the default of 7. The channel, reset_release and cal_offset benches co-simulate the logic
through d_cosim, so their time step was cut by the truncation-error test alone. `set xtrtol=7`
gives the default back. It first stood before each of their `tran` lines and now stands once in
the start-up lines (`[spice] init`) of the sign-off configuration, where it changes nothing in a
deck without such devices: reset_release at tt gave the same figures both ways (vref at the first
compare 0.0948377 mV, bias lines settled at 20.6982 us).

| Run | trtol 1 | xtrtol 7 | Agreement |
|---|---|---|---|
| channel, first 70 us at tt (a probe, the bench stopped after cal_done) | 11025 points, 112 to 138 s | 6497 points, 78 s | vref within 0.3 uV, cal_done on the same edge |
| cal_offset, 2 samples at tt | 34 s a sample | 25 s a sample | the same codes (32 and 29) and offsets after trim (-0.125 and -0.625 mV) |
| channel at slow and fast, whole bench | | 20 and 21 minutes of wall time beside seven other runs | every row met, cal_cycles 53, vref_first_compare 0.07 and 0.135 mV |

Runs: `signoff sim signoff/ocore.toml BENCH --corner C` on this machine, schematic blocks and the
extracted network. The change is kept. The figure for the whole of `signoff run` is the one that
signoff/pending gives.

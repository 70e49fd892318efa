# Placement at the supply crossings, attempt 2

`make crossings` ran to the end on the netlist with the sized trim chain (design review R29), the
default thr 9, the level block that holds vsrc at its own target, and the logic that raises cal at
the start of the 40-cycle wait.

| Figure | fast_low, attempt 1 | fast_low, attempt 2 | slow_high, attempt 1 | slow_high, attempt 2 |
|---|---|---|---|---|
| samples run | 24 | 30 | 10 | 30 |
| right placements | 24 of 24 | 30 of 30 | 9 of 10 | 30 of 30 |
| least margin_mv | 0.01 mV | 0.61 mV (sample 26) | -0.94 mV | 0.28 mV (sample 10) |
| samples with margin_mv under 1 mV | 6 | 2 | 1 | 4 |
| least lobe | | 11.72 mV | | 9.22 mV |
| greatest other response | | 7.05 mV | | 6.17 mV |

Runs: `signoff sim records/crossings.toml placement --corner C --samples 30 -j 2`, started by
`make crossings` into build/records/crossings, extracted network, schematic elsewhere;
doc/crossing_runs.md holds the whole record. Every sample now places the edge right at both
crossings, but the margin row is still missed. As at slow (doc/attempts/placement_margin_7.md),
the samples under 1 mV are the neighbours of the step (pixels 6 to 9) with responses of 6 to 7
mV, so what is left is the spread of the responses, which the threshold and the level cannot move.
The next step is the receptors' mismatch (the receptor load and feedback device sized for
matching, design review R31).

# Placement at the supply crossings, attempt 4: the receptor load in strong inversion

The receptor load at w=1 l=8, with the vprb line's other devices to match
(doc/attempts/placement_margin_8.md), the 56-cycle wait and thr 9.

| Figure, 30 samples | fast_low, attempt 2 | fast_low, attempt 4 | slow_high, attempt 2 | slow_high, attempt 4 |
|---|---|---|---|---|
| right placements | 30 of 30 | 30 of 30 | 30 of 30 | 30 of 30 |
| least margin_mv | 0.61 mV | 0.90 mV (sample 14, pixel 9) | 0.28 mV | 0.37 mV (sample 10, pixel 7) |
| samples with margin_mv under 1 mV | 2 | 1 | 4 | 4 |

Runs: `make crossings` (placement with `--samples 30 -j 2` at fast_low and slow_high, extracted
network, schematic elsewhere), doc/crossing_runs.md. The change is kept, since it meets the
placement margin row at slow. At fast_low the one miss is again pixel 9, the bright-side
neighbour. At slow_high all four misses are pixel 7, the step's dark-side lobe, which is the
weakest there (about 9 mV at the least), so what is left at slow_high is the lobe's size against
the threshold rather than the neighbours' spread.

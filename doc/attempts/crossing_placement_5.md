# Placement at the supply crossings, attempt 5: the receptors and the trim DAC's chain sized for mismatch, thr 8

The receptor's load in strong inversion at w=2 l=8, its feedback device at w=20 l=4 and its
amplifier at w=80 l=2 (design review, finding R31), the trim DAC's ratio chain sized as a whole
(finding R29), and the default thr lowered from 9 to 8 from the threshold window
(doc/attempts/placement_margin_9.md).

| Figure, 30 samples | fast_low, attempt 4 | fast_low, attempt 5 | slow_high, attempt 4 | slow_high, attempt 5 |
|---|---|---|---|---|
| right placements | 30 of 30 | 30 of 30 | 30 of 30 | 30 of 30 |
| least margin_mv | 0.90 mV (sample 14, pixel 9) | 1.27 mV (sample 28, pixel 9) | 0.37 mV (sample 10, pixel 7) | 0.015 mV (sample 15, pixel 7) |
| samples with margin_mv under 1 mV | 1 | 0 | 4 | 1 |

Runs: `make crossings` at commit 95a7370 (placement with `--samples 30 -j 2` at
fast_low and slow_high, extracted network, schematic elsewhere), doc/crossing_runs.md. The
mismatch draw differs from attempt 4's, since the resized devices change the draw's order. At
fast_low the row is now met. At slow_high one sample is left, sample 15, whose pixel 7 is also
the least margin at slow (1.03 mV, doc/attempts/placement_margin_9.md): its own mismatch in raw
minus smoothed takes its dark-side lobe to the code - thr threshold, and the next sample is at
1.23 mV. The specification's calibration trims only the read-out, so this sample is left to the
per-pixel calibration mode that the architecture plans (section "Per-pixel trim").

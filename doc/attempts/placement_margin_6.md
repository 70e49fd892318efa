# Placement margin, attempt 6

The fifth attempt's ratio chain (eight xdacb copies, 16 um2 pMOS mirror, 96-unit local diode) is
kept, and the default threshold moves from thr 8 to thr 9, to centre the tighter threshold in the
window between the bright-side neighbour (pixel 9) and the weakest lobe.

| Figure, slow, 30 samples | Attempt 5 (thr 8) | Attempt 6 (thr 9) |
|---|---|---|
| right placements | 28 of 30 | 30 of 30 |
| least margin_mv | -0.08 mV | 0.78 mV (sample 14, pixel 9's positive compare) |
| samples with margin_mv under 1 mV | 5 | 2 (samples 14 and 26, both pixel 9) |
| threshold half-width, mean | 6.72 mV | 7.57 mV |
| standard deviation of the half-width | 0.28 mV | 0.33 mV |

Run: `signoff sim signoff/ocore.toml placement --corner slow --samples 30 -j 3` on the working
tree with the new chain and thr 9, extracted network, schematic elsewhere. The half-widths are read
as in attempt 5. The least margin is the best of the six attempts, but it still misses 1 mV: in
samples 14 and 26 pixel 9 itself reaches 6.5 and 6.4 mV, which is the receptors' and followers'
own mismatch in raw minus smoothed, not the threshold's. thr 9 and the new chain are kept in the
product; the channel bench and placement run at thr 9.

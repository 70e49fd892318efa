# Placement margin, attempt 9: thr 8 on the sized receptor and DAC chain

The receptor's feedback device went to w=20 l=4 and its amplifier to w=80 l=2, and the trim DAC's
ratio chain was sized as a whole (doc/attempts/receptor_share_1 to 3 and threshold_half_width_1
to 3). The receptor slope at 10 pA fell from 71.7 to 67.2 mV a decade at tt, so the step's lobes
shrank by about 6 %, and at thr 9 the CI placement bench at slow had one sample at 0.20 mV (sample
15, pixel 7's negative compare). The threshold window rerun on this circuit (make
threshold-window, doc/threshold_window.md) gives the step's least margin at each thr from the
same 30 samples, and thr 8 has the largest, so the default threshold moves from 9 to 8 in the
channel and placement benches.

| Figure, slow, 30 samples | thr 9 | thr 8 (this attempt) |
|---|---|---|
| right placements | 30 of 30 | 30 of 30 |
| least margin_mv | 0.20 mV (sample 15, pixel 7, negative compare) | 1.03 mV (sample 15, pixel 7, negative compare) |
| next smallest | 1.27 mV | 1.64 mV (sample 25, pixel 9, positive compare) |
| single bright pixel right (threshold window page) | 6 of 30 | 17 of 30 |

Runs: thr 9 by `signoff sim signoff/ocore.toml placement --corner slow --samples 30 -j 7 --at
ladder=1` (make threshold-window); thr 8 by `signoff sim signoff/ocore.toml placement --corner
slow --samples 30 -j 5` with thr 8 in the bench, extracted network, schematic elsewhere. The
channel bench at tt with thr 8 meets every row (edge_decisions 0, edge_map 0). The row is met by
0.03 mV: sample 15's pixel 7 has a lobe about 2 mV weaker than the mean of the samples, which is
the pixel's own mismatch in raw minus smoothed and not the threshold's. The change is kept.

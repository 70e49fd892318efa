# Placement margin, attempt 7

On the sixth attempt's netlist (sized trim chain) the threshold moved one step further, to thr 10,
to see which side of the window limits.

| Figure, slow, 30 samples | Attempt 6 (thr 9) | Attempt 7 (thr 10) |
|---|---|---|
| least margin_mv | 0.78 mV | 0.56 mV (sample 14) |
| samples with margin_mv under 1 mV | 2 | 5 |
| threshold half-width, mean | 7.57 mV | 8.41 mV |
| standard deviation of the half-width | 0.33 mV | 0.35 mV |

Run: `signoff sim signoff/ocore.toml placement --corner slow --samples 30 -j 4` on a copy of the
working tree with thr 10, extracted network, schematic elsewhere. thr 10 moves the misses to the
weak lobes, so thr 9 stays the default. With the threshold's spread at 0.33 mV, what is left is the
spread of the responses themselves: pixel 9 up to 6.5 mV and the weakest lobe down to about
10 mV at slow. The next step is the receptors' mismatch (the receptor's load and feedback device
sized for matching), which no threshold setting can remove.

# Threshold half-width, attempt 1: a larger pMOS mirror at twice the current

The trim DAC's pMOS mirror (xpref and eight xpsrc outputs, w=4 l=4 at 48 nA) became xpref and four
outputs of w=8 l=8 (64 um2, W/L 1) at 96 nA, fed by 16 copies of the xdacb diode instead of 8. The
outputs still put 384 nA into the 96-unit local diode, so the LSB stays. The pref line carries
about the same gate area per nanoampere as before (3.3 against 3 um2/nA), so it still settles in
the wait.

The half-widths are those that tools/margin.py prints for each sample of the placement bench: each
compare's input less its output over the fitted read-out gain, averaged over the 16 pixels. The
positive one is taken at code + thr and the negative one at code - thr. Their mean is set by the
DAC's ratio chain, while half their difference is the trim residual of up to half an LSB, which no
chain sizing changes.

| Figure, slow, 30 samples, thr 9 | Before | This attempt |
|---|---|---|
| half_width_positive_mv, sigma (range) | 0.310 mV (6.64 to 7.89) | 0.259 mV (6.72 to 7.71) |
| half_width_negative_mv, sigma (range) | 0.321 mV (6.95 to 8.29) | 0.312 mV (6.90 to 8.39) |
| mean of the two, sigma | 0.238 mV | 0.188 mV |
| half their difference, sigma | 0.207 mV | 0.216 mV |
| unit current at code 32, sigma over its mean (trimdac_settle, 30 samples) | 4.13 % | 2.55 % |
| trimdac_settle, tt / slow / fast | 26 us at slow | 26.5 / 30.0 / 21.8 us |

The half-widths come from the flat-field run of receptor_share_1.md (`signoff sim
signoff/ocore.toml placement --corner slow --samples 30 -j 2` with `--at iphN=1e-10` for every
pixel), since the thresholds do not depend on the light. The unit spread is from `signoff sim
signoff/ocore.toml trimdac_settle --corner slow --samples 30`.

The chain's own part fell from 0.238 to 0.188 mV, and the change is kept. The 0.2 mV aim for each
one-sided half-width is still missed, because the trim residual alone spreads it by about an LSB
over the square root of 12 (0.21 to 0.24 mV).

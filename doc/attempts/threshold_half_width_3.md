# Threshold half-width, attempt 3: the pMOS mirror in strong inversion

On attempt 2, the pMOS mirror's devices (xpref and four xpsrc outputs) went from w=8 l=8 to w=4
l=16. The gate area stays 64 um2 and so does the pref line's load, but at W/L 1/4 the devices run
in strong inversion at 96 nA, where the same threshold mismatch gives less current mismatch.

| Figure, slow, 30 samples, thr 9 | Attempt 2 | This attempt (same draw) |
|---|---|---|
| half_width_positive_mv, sigma (range) | 0.384 mV (6.52 to 8.17) | 0.372 mV (6.45 to 7.92) |
| half_width_negative_mv, sigma (range) | 0.365 mV (6.96 to 8.36) | 0.411 mV (6.90 to 8.29) |
| mean of the two, sigma | 0.191 mV | 0.176 mV |
| half their difference, sigma | 0.322 mV | 0.350 mV |
| unit current at code 32, sigma over its mean (trimdac_settle, 30 samples) | 1.93 % | 1.67 % |
| trimdac_settle, tt / slow / fast | 29.7 / 34.0 / 24.5 us | 31.2 / 34.9 / 26.3 us |

Runs as in attempt 1, on the flat-field run of receptor_share_3.md, whose longer receptor load
moved the pixels' common mode and with it the read-out's offset between calibration and scan (half
the difference). A probe at w=12 l=12 (144 um2, W/L 1) took the unit spread to 1.49 %, but the
pref line then took the DAC 57 us to settle at slow, past the wait. The longer outputs also lose
some channel-length modulation, so the unit current at tt fell from 4.47 to 4.35 nA and the mean
half-width at slow by 0.06 mV.

The change is kept. The chain's own part of the half-width is now 0.176 mV against 0.238 mV
before the three attempts, but each one-sided half-width still spreads by about 0.4 mV on this
draw, against the 0.2 mV aim. What is left is the read-out's: the trim residual of up to half an
LSB and the offset between the calibration's common mode (vref) and the scan's, and neither is
set by the DAC's chain.

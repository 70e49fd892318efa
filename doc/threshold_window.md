# Threshold window

The edge compares sit at code + thr and code - thr, and one thr must serve every light pattern. A 10:1 step needs a threshold high enough to keep its bright-side neighbour (pixel 9) out, while a single bright pixel needs one low enough to flag both of its side lobes (pixels 7 and 9) negative. This page gives the thr codes at which every mismatch sample at slow (ss, 1.62 V, 0 C) places each pattern right, and their overlap, which is the channel's threshold window.

Every placement run is made at the bench's thr (9). The step's runs then, with `ladder=1`, read outp - outn with the read-out inputs on vref at every code within 15 of the trim code. A compare at another thr is its measured output moved by the ladder's step between the two codes, and taken to the read-out input by the compare gain that tools/margin.py prints. The bright pixel's runs of the same samples use the step's ladder, since it is read with the read-out inputs on vref, away from the pixels, and each must find the same trim code. The method assumes that the DAC's output step does not depend on the read-out's input common mode. Direct runs of the step at other codes check it below.

Margins are input-referred and positive on the right side. The thresholds are the mean over the row and the samples of each compare's input less its output over the gain.

## 10:1 step on 100 pA

Right means positive 8, negative 7 and nothing else.

| thr | Positive threshold (mV) | Negative threshold (mV) | Samples right | Least margin (mV) | Where |
|---|---|---|---|---|---|
| 0 | -0.16 | -0.22 | 0 of 30 | -4.76 | sample 27, pixel 9, positive compare |
| 1 | 0.68 | -1.06 | 0 of 30 | -3.84 | sample 25, pixel 9, positive compare |
| 2 | 1.46 | -1.89 | 0 of 30 | -3.10 | sample 8, pixel 9, positive compare |
| 3 | 2.26 | -2.67 | 1 of 30 | -2.65 | sample 25, pixel 9, positive compare |
| 4 | 3.09 | -3.49 | 12 of 30 | -1.77 | sample 25, pixel 9, positive compare |
| 5 | 3.92 | -4.30 | 22 of 30 | -0.91 | sample 25, pixel 9, positive compare |
| 6 | 4.73 | -5.10 | 29 of 30 | -0.03 | sample 25, pixel 9, positive compare |
| 7 | 5.55 | -5.92 | 30 of 30 | 0.77 | sample 25, pixel 9, positive compare |
| 8 | 6.35 | -6.74 | 30 of 30 | 1.03 | sample 15, pixel 7, negative compare |
| 9 | 7.18 | -7.57 | 30 of 30 | 0.20 | sample 15, pixel 7, negative compare |
| 10 | 8.00 | -8.40 | 29 of 30 | -0.64 | sample 15, pixel 7, negative compare |
| 11 | 8.81 | -9.21 | 25 of 30 | -1.56 | sample 15, pixel 7, negative compare |
| 12 | 9.64 | -10.04 | 22 of 30 | -2.41 | sample 15, pixel 7, negative compare |
| 13 | 10.47 | -10.87 | 11 of 30 | -3.23 | sample 15, pixel 7, negative compare |
| 14 | 11.26 | -11.68 | 3 of 30 | -4.08 | sample 15, pixel 7, negative compare |
| 15 | 12.09 | -12.48 | 0 of 30 | -4.94 | sample 15, pixel 7, negative compare |

## Single bright pixel, 100 pA on 10 pA

Right means positive 8, negative 7, 9 and nothing else.

| thr | Positive threshold (mV) | Negative threshold (mV) | Samples right | Least margin (mV) | Where |
|---|---|---|---|---|---|
| 0 | -0.13 | -0.25 | 0 of 30 | -4.22 | sample 25, pixel 10, negative compare |
| 1 | 0.71 | -1.09 | 0 of 30 | -3.34 | sample 25, pixel 10, negative compare |
| 2 | 1.49 | -1.92 | 4 of 30 | -2.54 | sample 25, pixel 10, negative compare |
| 3 | 2.30 | -2.70 | 19 of 30 | -1.66 | sample 25, pixel 10, negative compare |
| 4 | 3.12 | -3.52 | 27 of 30 | -0.80 | sample 25, pixel 10, negative compare |
| 5 | 3.95 | -4.33 | 30 of 30 | 0.08 | sample 25, pixel 10, negative compare |
| 6 | 4.77 | -5.14 | 29 of 30 | -0.07 | sample 15, pixel 7, negative compare |
| 7 | 5.58 | -5.96 | 28 of 30 | -1.06 | sample 15, pixel 7, negative compare |
| 8 | 6.39 | -6.78 | 17 of 30 | -1.90 | sample 15, pixel 7, negative compare |
| 9 | 7.23 | -7.61 | 6 of 30 | -2.73 | sample 15, pixel 7, negative compare |
| 10 | 8.05 | -8.44 | 0 of 30 | -3.58 | sample 15, pixel 7, negative compare |
| 11 | 8.86 | -9.26 | 0 of 30 | -4.50 | sample 15, pixel 7, negative compare |
| 12 | 9.69 | -10.08 | 0 of 30 | -5.34 | sample 15, pixel 7, negative compare |
| 13 | 10.51 | -10.91 | 0 of 30 | -6.17 | sample 15, pixel 7, negative compare |
| 14 | 11.31 | -11.73 | 0 of 30 | -7.02 | sample 15, pixel 7, negative compare |
| 15 | 12.14 | -12.53 | 0 of 30 | -7.88 | sample 15, pixel 7, negative compare |

## Window

| Pattern | thr codes with every sample right |
|---|---|
| 10:1 step on 100 pA | 7 to 9 |
| Single bright pixel, 100 pA on 10 pA | 5 |
| both | none |

No thr code places both patterns right on every sample.

## Check of the ladder

The step was also run directly at the codes below, each sample with its own trim and gain. The difference is the derived margin less the direct one, the largest over every compare of every sample.

| thr | Samples | Same verdict | Largest difference (mV) | Where |
|---|---|---|---|---|
| 6 | 30 | 30 | -0.0228 | sample 16, pixel 2, positive compare |
| 12 | 30 | 30 | 0.0198 | sample 13, pixel 5, positive compare |

Written by `tools/threshold_window.py` (`make threshold-window`) from these runs:

```
signoff sim signoff/ocore.toml placement --corner slow --samples 30 -j 7 --at ladder=1 --out build/threshold-window/step
signoff sim signoff/ocore.toml placement --corner slow --samples 30 -j 7 --at iph0=1e-11 --at iph1=1e-11 --at iph2=1e-11 --at iph3=1e-11 --at iph4=1e-11 --at iph5=1e-11 --at iph6=1e-11 --at iph7=1e-11 --at iph9=1e-11 --at iph10=1e-11 --at iph11=1e-11 --at iph12=1e-11 --at iph13=1e-11 --at iph14=1e-11 --at iph15=1e-11 --at iph8=1e-10 --out build/threshold-window/bright
signoff sim signoff/ocore.toml placement --corner slow --samples 30 -j 7 --at thr=6,12 --out build/threshold-window/direct
```
